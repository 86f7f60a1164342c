import importlib.util
import sys
from pathlib import Path

import pytest

from conftest import rst_table_rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("rz_sweep", ROOT / "scripts" / "rz_sweep.py")
rz_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rz_sweep)

SCHEMATIC = (ROOT / "xschem" / "ed_stage2.sch").read_text()


# schematic edit

def test_only_the_length_of_both_resistors_changes():
    found, (width, length) = rz_sweep.resistor_lines(SCHEMATIC)
    changed = rz_sweep.with_length(SCHEMATIC, found, 4.16)

    before, after = SCHEMATIC.splitlines(), changed.splitlines()
    differ = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after)
    assert sorted(differ) == sorted(index for index, _, _ in found.values())
    for index in differ:
        assert after[index] == before[index].replace(f" L={length:g} ", " L=4.16 ")
        assert f" W={width:g} " in after[index]


def test_missing_resistor_stops_the_sweep():
    with pytest.raises(SystemExit, match="Rz2 not found"):
        rz_sweep.resistor_lines(SCHEMATIC.replace("name=Rz2 ", "name=Rz9 "))


def test_unequal_resistors_stop_the_sweep():
    found, (_, length) = rz_sweep.resistor_lines(SCHEMATIC)
    lines = SCHEMATIC.splitlines(keepends=True)
    index = found["Rz2"][0]
    lines[index] = lines[index].replace(f" L={length:g} ", " L=9 ")
    with pytest.raises(SystemExit, match="different sizes"):
        rz_sweep.resistor_lines("".join(lines))


# record

CORNERS = [{"name": "tt"}, {"name": "slow", "res": "high"}, {"name": "fast", "res": "low"}]


def results(failed=(), missed=()):
    table = {}
    for scale in rz_sweep.SCALES:
        for corner in CORNERS:
            for bench, names in rz_sweep.FIGURES.items():
                run = rz_sweep.Run(scale, corner["name"], bench,
                                   values={name: 10.0 + scale / 100 for name in names})
                if (scale, corner["name"], bench) in failed:
                    run.values, run.failure = {}, "no pm_deg at source common mode 0.85 V"
                if (scale, corner["name"], bench) in missed:
                    run.missed = ["settling"]
                table[scale, corner["name"], bench] = run
    return table


def table_rows(text):
    return rst_table_rows(text.split("Results")[1])


def test_every_run_has_a_row(tmp_path):
    path = tmp_path / "rz_sweep.rst"
    failures = rz_sweep.record(path, CORNERS, 1.41, 1545.0, {80: (4.16, 1236.0), 100: (5.5, 1545.0),
                                                            120: (6.84, 1853.0)}, results())
    rows = table_rows(path.read_text())
    assert failures == []
    assert len(rows) == len(CORNERS) * len(rz_sweep.SCALES)
    assert all(len(row) == 9 and all(item.strip() for item in row) for row in rows)
    assert ["slow", "120%", "11.2", "11.2", "11.2", "11.2", "11.2", "11.2", "none"] in rows
    assert "Every run printed its figures" in path.read_text()
    assert "The worst err_pct is 11.2% at tt with Rz at 120%." in " ".join(path.read_text().split())


def test_failed_run_shows_as_failed(tmp_path):
    path = tmp_path / "rz_sweep.rst"
    failures = rz_sweep.record(path, CORNERS, 1.41, 1545.0, {80: (4.16, 1236.0), 100: (5.5, 1545.0),
                                                            120: (6.84, 1853.0)},
                               results(failed=[(80, "fast", "loop"), (100, "slow", "model")],
                                       missed=[(120, "tt", "step")]))
    rows = table_rows(path.read_text())
    text = path.read_text()
    assert [(run.scale, run.corner, run.bench) for run in failures] == [(100, "slow", "model"),
                                                                        (80, "fast", "loop")]
    assert ["fast", "80%", "**FAILED**", "**FAILED**", "10.8", "10.8", "10.8", "10.8", "loop FAILED"] in rows
    assert ["slow", "100%", "11.0", "11.0", "11.0", "**FAILED**", "**FAILED**", "**FAILED**",
            "model FAILED"] in rows
    assert ["tt", "120%", "11.2", "11.2", "11.2", "11.2", "11.2", "11.2", "settling"] in rows
    assert "- loop at fast with Rz at 80%: no pm_deg" in text
    assert "Every run printed" not in text


# signoff output

LOOP_OUTPUT = """\
loop tt vicm=0.85: pm_deg=73.9, ugf_mhz=31.7
loop tt vicm=0.95: pm_deg=72.5, ugf_mhz=32.4
row pm_differential, met on the schematic: 72.5 deg (at least 55) at tt vicm=0.95
"""

MODEL_OUTPUT = """\
model slow: model_settle_ns=45.1, model_pm_deg=79.3, transistor_settle_ns=47.9, err_pct=5.8
row model_settling, met on the schematic: 5.8 % (at most 15) at slow
"""


def test_loop_takes_the_worst_source_common_mode():
    run = rz_sweep.read_output(rz_sweep.Run(100, "tt", "loop"), LOOP_OUTPUT, 0)
    assert run.failure == ""
    assert run.values == {"pm_deg": 72.5, "ugf_mhz": 31.7}


def test_model_runs_at_one_source_common_mode():
    run = rz_sweep.read_output(rz_sweep.Run(80, "slow", "model"), MODEL_OUTPUT, 0)
    assert run.failure == ""
    assert run.values == {"model_settle_ns": 45.1, "transistor_settle_ns": 47.9, "err_pct": 5.8}


def test_model_over_the_bound_is_a_missed_row():
    output = MODEL_OUTPUT.replace("5.8", "18.2").replace("met on", "missed on")
    run = rz_sweep.read_output(rz_sweep.Run(80, "slow", "model"), output, 1)
    assert run.failure == ""
    assert run.missed == ["model_settling"]
    assert run.values["err_pct"] == 18.2


@pytest.mark.parametrize("output", [
    "",
    MODEL_OUTPUT.replace("err_pct=5.8", "err_pct=nan"),
    MODEL_OUTPUT.replace("err_pct=5.8", "err_pct=5.8x"),
    MODEL_OUTPUT.replace(", err_pct=5.8", ""),
    "model slow: eupnea.model_bench: error: loop: ngspice exited with 1\n",
])
def test_missing_or_garbled_model_figures_fail(output):
    run = rz_sweep.read_output(rz_sweep.Run(80, "slow", "model"), output, 1)
    assert run.failure.startswith("no ")
    assert run.values == {}


def test_exit_without_a_missed_row_fails():
    run = rz_sweep.read_output(rz_sweep.Run(80, "slow", "model"), MODEL_OUTPUT, 1)
    assert run.failure == "signoff exited 1 without a missed row"


def test_complaint_is_quoted_in_the_failure():
    output = "model slow: eupnea.model_bench: error: loop: ngspice exited with 1\n"
    run = rz_sweep.read_output(rz_sweep.Run(80, "slow", "model"), output, 1)
    assert "ngspice exited with 1" in run.failure
