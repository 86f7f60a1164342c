import importlib.util
import sys
from pathlib import Path

import pytest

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
    rows, row = [], None
    for line in text.split("Results")[1].splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows[1:]


def test_every_run_has_a_row(tmp_path):
    path = tmp_path / "rz_sweep.rst"
    failures = rz_sweep.record(path, CORNERS, 1.41, 1545.0, {80: (4.16, 1236.0), 100: (5.5, 1545.0),
                                                            120: (6.84, 1853.0)}, results())
    rows = table_rows(path.read_text())
    assert failures == []
    assert len(rows) == len(CORNERS) * len(rz_sweep.SCALES)
    assert all(len(row) == 6 and all(item.strip() for item in row) for row in rows)
    assert ["slow", "120%", "11.2", "11.2", "11.2", "none"] in rows
    assert "Every run printed its figures" in path.read_text()


def test_failed_run_shows_as_failed(tmp_path):
    path = tmp_path / "rz_sweep.rst"
    failures = rz_sweep.record(path, CORNERS, 1.41, 1545.0, {80: (4.16, 1236.0), 100: (5.5, 1545.0),
                                                            120: (6.84, 1853.0)},
                               results(failed=[(80, "fast", "loop")], missed=[(120, "tt", "step")]))
    rows = table_rows(path.read_text())
    text = path.read_text()
    assert [(run.scale, run.corner, run.bench) for run in failures] == [(80, "fast", "loop")]
    assert ["fast", "80%", "**FAILED**", "**FAILED**", "10.8", "loop FAILED"] in rows
    assert ["tt", "120%", "11.2", "11.2", "11.2", "settling"] in rows
    assert "- loop at fast with Rz at 80%: no pm_deg" in text
    assert "Every run printed" not in text
