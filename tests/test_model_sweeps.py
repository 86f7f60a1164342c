import importlib.util
import json
import math
import sys

import numpy as np
import pytest

from conftest import ROOT, rst_table_rows
from eupnea import model
from eupnea.wrdata import DataError

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("model_sweeps", ROOT / "scripts" / "model_sweeps.py")
model_sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_sweeps)

LOAD_OUTPUT = """\
model tt cload=1p: model_settle_ns=37.725, model_pm_deg=81.329, transistor_settle_ns=38.204, \
transistor_gain=-3.9481, err_pct=1.2525
model tt cload=1.5p: model_settle_ns=36.1, model_pm_deg=76.0, transistor_settle_ns=37.0, \
transistor_gain=-3.9481, err_pct=2.4324
model tt cload=4p: model_settle_ns=31.534, model_pm_deg=64.521, transistor_settle_ns=36.63, \
transistor_gain=-3.9481, err_pct=13.914
row model_settling, met on the schematic: 13.9141 % (at most 15) at tt cload=4p
"""


# signoff output

def test_figures_are_read_for_each_point():
    found = model_sweeps.parse_output(LOAD_OUTPUT, "tt", "cload", ("1p", "1.5p", "4p"))
    assert found["1p"]["err_pct"] == 1.2525
    assert found["1.5p"]["model_settle_ns"] == 36.1
    assert found["4p"]["transistor_settle_ns"] == 36.63
    assert found["4p"]["model_pm_deg"] == 64.521


def test_values_match_in_any_spelling():
    found = model_sweeps.parse_output(LOAD_OUTPUT.replace("cload=1.5p", "cload=1.5e-12"), "tt", "cload",
                                      ("1p", "1.5p", "4p"))
    assert found["1.5p"]["err_pct"] == 2.4324


def test_point_with_no_line_fails():
    found = model_sweeps.parse_output(LOAD_OUTPUT, "tt", "cload", ("1p", "2p"))
    assert found["2p"] == "signoff printed no figures"


def test_other_corner_or_name_is_not_read():
    assert model_sweeps.parse_output(LOAD_OUTPUT, "slow", "cload", ("1p",))["1p"] == "signoff printed no figures"
    assert model_sweeps.parse_output(LOAD_OUTPUT, "tt", "rsource", ("1",))["1"] == "signoff printed no figures"


@pytest.mark.parametrize("old, new, reason", [
    (", err_pct=1.2525", "", "no err_pct"),
    ("err_pct=1.2525", "err_pct=1.2525x", "no err_pct"),
    ("err_pct=1.2525", "err_pct=nan", "no err_pct"),
    ("model_settle_ns=37.725, ", "", "no model_settle_ns"),
])
def test_garbled_figures_fail(old, new, reason):
    found = model_sweeps.parse_output(LOAD_OUTPUT.replace(old, new), "tt", "cload", ("1p",))
    assert found["1p"].startswith(reason)


def test_message_in_place_of_figures_is_the_reason():
    text = "model tt cload=1p: eupnea.model_bench: error: slew: the deck printed no slew_rise\n"
    found = model_sweeps.parse_output(text, "tt", "cload", ("1p",))
    assert found["1p"] == "eupnea.model_bench: error: slew: the deck printed no slew_rise"


# run folders

def folder(out, name, first_line):
    path = out / "spec" / "model" / name
    path.mkdir(parents=True)
    (path / "header.spice").write_text(first_line + "\n.param vdd=1.8\n")
    return path


def test_folders_are_found_by_their_header(tmp_path):
    one = folder(tmp_path, "tt_cload_1p", "* tt cload=1p")
    half = folder(tmp_path, "a_name_that_says_nothing", "* tt cload=1.5p")
    folder(tmp_path, "slow_cload_1p", "* slow cload=1p")
    found = model_sweeps.run_folders(tmp_path, "tt", "cload", ("1p", "1.5p", "4p"))
    assert found == {"1p": one, "1.5p": half}


def test_empty_or_foreign_header_is_no_folder(tmp_path):
    folder(tmp_path, "tt_cload_1p", "")
    folder(tmp_path, "tt_cload_2p", "* tt vicm=0.9")
    assert model_sweeps.run_folders(tmp_path, "tt", "cload", ("1p", "2p")) == {}


# transistor step

def write_step(path, high=0.6, end=700e-9):
    time = np.linspace(0, end, 1401)
    source = np.where((time > 100e-9) & (time < 400e-9), 0.1525, -0.1525)
    output = np.where((time > 100e-9) & (time < 400e-9), -high, high)
    path.write_text("".join(f"{t:.9e} {v:.9e} {t:.9e} {s:.9e}\n" for t, v, s in zip(time, output, source)))


def test_output_step_of_an_inverting_step(tmp_path):
    write_step(tmp_path / "step.txt", high=0.488)
    assert model_sweeps.output_step(tmp_path / "step.txt") == pytest.approx(0.976)


def test_short_or_missing_step_fails(tmp_path):
    write_step(tmp_path / "step.txt", end=300e-9)
    with pytest.raises(DataError, match="does not cover"):
        model_sweeps.output_step(tmp_path / "step.txt")
    with pytest.raises(DataError, match="no such file"):
        model_sweeps.output_step(tmp_path / "missing.txt")


# step size on a known loop

CROSSOVER = 30e6


def parameters(slew):
    frequency = np.logspace(0, 10, 201)
    loop = 1000 / (1 + 1j * frequency / (CROSSOVER / 1000))
    return model.Parameters("test", frequency, loop, 60.0, 4000.0, 16000.0, 50.0, slew, slew,
                            np.array([1e3, 1e9]), np.array([1e-8, 1e-8]))


def write_parameters(folder, slew):
    (folder / "model.json").write_text(json.dumps(parameters(slew).to_dict()))


def test_small_step_settles_as_a_single_pole(tmp_path):
    write_parameters(tmp_path, 1e12)
    settle = model_sweeps.step_sweep(tmp_path, steps=(0.1, 1.6))

    # one pole at the crossover, plus half of the 1 ns edge
    expected = math.log(1000) / (2 * math.pi * CROSSOVER) * 1e9 + 0.5
    assert settle[0.1] == pytest.approx(expected, rel=0.02)
    assert settle[1.6] == pytest.approx(settle[0.1], rel=0.01)
    assert model_sweeps.slewing_onset(settle) is None


def test_slow_slew_shows_in_large_steps(tmp_path):
    write_parameters(tmp_path, 50e6)
    settle = model_sweeps.step_sweep(tmp_path, steps=(0.1, 0.4, 1.6))
    assert settle[1.6] > 1.3 * settle[0.1]
    assert model_sweeps.slewing_onset(settle) in (0.4, 1.6)


def test_onset_is_the_first_step_past_the_share():
    assert model_sweeps.slewing_onset({0.1: 30.0, 0.4: 31.0, 0.8: 31.6, 1.6: 40.0}) == 0.8
    assert model_sweeps.slewing_onset({1.6: 40.0, 0.8: 31.6, 0.1: 30.0, 0.4: 31.0}) == 0.8


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such parameter file"):
        model_sweeps.step_sweep(tmp_path)
    (tmp_path / "model.json").write_text('{"corner": "tt", "frequency": [1, 2')
    with pytest.raises(DataError, match="not JSON"):
        model_sweeps.step_sweep(tmp_path)
    with pytest.raises(DataError, match="no run folder"):
        model_sweeps.step_sweep(None)


# page

def point(corner, name, value, err=5.0, failure=""):
    figures = {} if failure else {"model_settle_ns": 40.0, "transistor_settle_ns": 40.0 * (1 + err / 100),
                                  "err_pct": err, "model_pm_deg": 75.0, "transistor_gain": -3.95}
    return model_sweeps.Point(corner, name, value, figures, failure=failure,
                              log=ROOT / "build" / "model-sweeps" / f"{name}-{corner}.log")


def table_rows(text, section):
    return rst_table_rows(text.split(f"\n{section}\n")[1].split("\n.. image::")[0])


def page(tmp_path, loads, sources, at_step, steps):
    path = tmp_path / "model_sweeps.rst"
    listed = model_sweeps.record(path, "abc1234", "2026-12-25", loads, sources, at_step, steps, 12.0)
    return path.read_text(), listed


def test_every_point_has_a_row(tmp_path):
    loads = [point(corner, "cload", value) for corner in model_sweeps.LOAD_CORNERS for value in model_sweeps.LOADS]
    sources = [point("tt", "rsource", value) for value in model_sweeps.SOURCES]
    at_step = {value: (1.2, 40.0) for value in model_sweeps.SOURCES}
    steps = {corner: {step: 30.0 + step for step in model_sweeps.STEPS} for corner in model_sweeps.LOAD_CORNERS}
    text, listed = page(tmp_path, loads, sources, at_step, steps)

    assert listed == []
    assert text.startswith(".. Generated by scripts/model_sweeps.py (make model-sweeps) at commit abc1234")
    assert "Every point ran, and every one was within 15%." in text
    load_rows = table_rows(text, "Load capacitance\n----------------")
    assert len(load_rows) == len(loads)
    assert ["slow", "1.5", "40.0", "42.0", "5.0", "75.0", "within"] in load_rows
    source_rows = table_rows(text, "Source resistance\n-----------------")
    assert ["1000", "40.0", "42.0", "5.0", "1.200", "40.0", "4.8", "75.0", "within"] in source_rows
    step_rows = table_rows(text, "Step size\n---------")
    assert len(step_rows) == len(model_sweeps.STEPS)
    assert ["1.6", "31.6", "5.0", "31.6", "5.0"] in step_rows


def test_failures_and_misses_stay_in(tmp_path):
    loads = [point("tt", "cload", "1p"), point("tt", "cload", "4p", err=18.4),
             point("slow", "cload", "2p", failure="no err_pct in the figures")]
    sources = [point("tt", "rsource", "50"), point("tt", "rsource", "1000")]
    at_step = {"50": (1.204, 40.1), "1000": "step.txt: no such file"}
    steps = {"tt": {0.1: 30.0, 1.6: 33.0}, "slow": "the slow cload=2p point failed"}
    text, listed = page(tmp_path, loads, sources, at_step, steps)

    flat = " ".join(text.split())
    assert [failed for _, failed in listed] == [False, True, True, True]
    assert "- tt cload=4p: err_pct 18.4, over 15%" in text
    assert "- slow cload=2p: failed, no err_pct in the figures" in text
    assert "model at the transistors' step failed, step.txt: no such file" in text
    assert "- step size at slow: failed, the slow cload=2p point failed." in text
    assert "Every point ran" not in text
    assert "The worst err_pct is 18.4% at tt cload=4p." in flat

    load_rows = table_rows(text, "Load capacitance\n----------------")
    assert ["tt", "4", "40.0", "47.4", "18.4", "75.0", "**over 15%**"] in load_rows
    assert ["slow", "2", "", "", "", "", "**FAILED** (no err_pct in the figures)"] in load_rows
    source_rows = table_rows(text, "Source resistance\n-----------------")
    assert source_rows[1][5] == "**FAILED**"
    step_rows = table_rows(text, "Step size\n---------")
    assert step_rows == [["0.1", "30.0", "0.0", "**FAILED**", ""], ["1.6", "33.0", "10.0", "**FAILED**", ""]]
