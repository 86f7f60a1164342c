import hashlib
import importlib.util
import json
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from eupnea import model
from eupnea.wrdata import DataError

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

REPORT = {"version": "1.6c", "verdict": "OPEN", "not_run": [], "figures": {"spec.settling": 51.6},
          "checks": {}, "inputs": {}}
HEADER = "row,where,value,unit,netlist\n"


# report

def write_report(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    return path


def test_report_read(tmp_path):
    report = datasheet.read_report(write_report(tmp_path, json.dumps(REPORT)))
    assert report["figures"]["spec.settling"] == 51.6


def test_missing_report_fails(tmp_path):
    with pytest.raises(DataError, match="no such report"):
        datasheet.read_report(tmp_path / "report.json")


def test_report_cut_short_fails(tmp_path):
    with pytest.raises(DataError, match="not JSON"):
        datasheet.read_report(write_report(tmp_path, json.dumps(REPORT)[:40]))


@pytest.mark.parametrize("key", ["verdict", "figures", "inputs"])
def test_report_without_a_key_fails(tmp_path, key):
    report = {name: value for name, value in REPORT.items() if name != key}
    with pytest.raises(DataError, match=f"report has no {key}"):
        datasheet.read_report(write_report(tmp_path, json.dumps(report)))


def test_report_with_a_wrong_type_fails(tmp_path):
    with pytest.raises(DataError, match="figures of the report is not a dict"):
        datasheet.read_report(write_report(tmp_path, json.dumps(dict(REPORT, figures=[51.6]))))


# run against its commit

def test_inputs_match_their_commit():
    step = subprocess.run(["git", "show", "HEAD:benches/step.sp"], cwd=ROOT, capture_output=True,
                          check=True).stdout
    report = dict(REPORT, inputs={"benches/step.sp": hashlib.sha256(step).hexdigest(),
                                  "benches/../build/netlist/ed_rnet.spice": "0" * 64})
    datasheet.check_inputs(report, datasheet.commit_of("HEAD"), "eupnea")
    report["inputs"]["benches/step.sp"] = "0" * 64
    with pytest.raises(DataError, match="input benches/step.sp differs from commit"):
        datasheet.check_inputs(report, datasheet.commit_of("HEAD"), "eupnea")


def test_run_without_committed_inputs_fails():
    report = dict(REPORT, inputs={"build/layout/ed_core.gds": "0" * 64})
    with pytest.raises(DataError, match="no committed inputs"):
        datasheet.check_inputs(report, datasheet.commit_of("HEAD"), "eupnea")


def test_sources_of_the_benches():
    found = datasheet.sources(datasheet.load(datasheet.CONFIG))
    assert found["step"] == found["loop"] == found["noise"] == "extracted core"
    assert found["cm1"] == found["headroom"] == found["stage_ac"] == "schematic"
    assert found["model"] == "model and extracted core"


# values

def write_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_read_with_quoted_place(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, HEADER + (
        "settling,sf_hot vicm=0.95,51.5812,ns,schematic\n"
        'offset_sigma,"tt, sigma of 30 samples",1.278,mV,schematic\n')))
    assert [(value.row, value.corner, value.value) for value in values] == [
        ("settling", "sf_hot", 51.5812), ("offset_sigma", "tt", 1.278)]
    assert values[0].folder == "sf_hot_vicm_0.95"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such values file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (HEADER, "holds no figures"),
    ("row,where,value,unit\nsettling,tt,34,ns\n", "line 1: expected the header"),
    (HEADER + "settling,tt,34.0,ns\n", "line 2: 4 fields"),
    (HEADER + "settling,tt,34.0.1,ns,schematic\n", "line 2: value '34.0.1' is not a number"),
    (HEADER + "settling,tt,34,ns,schematic\nsettling,slow,nan,ns,schematic\n", "line 3: value nan is not finite"),
    (HEADER + ",tt,34,ns,schematic\n", "line 2: no row"),
])
def test_garbled_values_file_fails(tmp_path, text, words):
    with pytest.raises(DataError, match=words):
        datasheet.read_values(write_values(tmp_path, text))


def test_table_without_status_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| settling | at most 100 | 51.6 |\n")
    with pytest.raises(DataError, match="no Row or no Status"):
        datasheet.read_statuses(path)


def test_printed_value_must_be_there_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("iq_ua               =  6.12361e+02\nvos_mv              =  -2.32280e+00\n")
    assert datasheet.read_printed(log, "vos_mv") == -2.3228
    with pytest.raises(DataError, match="0 values of idd_ma"):
        datasheet.read_printed(log, "idd_ma")
    log.write_text("vos_mv = 1\nvos_mv = 2\n")
    with pytest.raises(DataError, match="2 values of vos_mv"):
        datasheet.read_printed(log, "vos_mv")


# run folders

def test_run_without_model_folders_fails(tmp_path):
    with pytest.raises(DataError, match="no model bench folders"):
        datasheet.model_corners(tmp_path, ["tt"])


def test_missing_model_corner_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(DataError, match="no such parameter file"):
        datasheet.model_corners(tmp_path, ["tt"])


def test_model_corner_without_bench_log_fails(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(0, 10, 201)
    params = model.Parameters("tt", frequency, 1000 / (1 + 1j * frequency / 3e4), 60.0, 4000.0, 16000.0,
                              50.0, 1e8, 1e8, np.array([1e3, 1e9]), np.array([1e-8, 1e-8]))
    (folder / "model.json").write_text(json.dumps(params.to_dict()))
    with pytest.raises(DataError, match="command.log"):
        datasheet.model_corners(tmp_path, ["tt"])


def test_sample_without_offset_fails(tmp_path):
    folder = tmp_path / "spec" / "idle" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("idd_ma = 1.03704e+00\n")
    with pytest.raises(DataError, match="0 values of vos_mv"):
        datasheet.offset_samples(tmp_path)


def test_offset_sigma_must_match_the_run():
    samples = {"tt": [-1.0, 0.0, 1.0]}
    judged = [datasheet.Value("offset_sigma", "tt, sigma of 3 samples", 1.0, "mV")]
    datasheet.check_offset(samples, judged)
    judged[0].value = 0.8165
    with pytest.raises(DataError, match="judged offset_sigma at 0.8165 mV"):
        datasheet.check_offset(samples, judged)


# worst corner

@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_is_the_largest_in_either_order(order):
    figures = {"slow": 51.6, "fast": 23.3}
    assert datasheet.worst({name: figures[name] for name in order}) == ("slow", 51.6)
    assert datasheet.worst({name: figures[name] for name in order}, larger_is_worse=False) == ("fast", 23.3)


def test_worst_of_nothing_fails():
    with pytest.raises(DataError, match="no figures"):
        datasheet.worst({})


@pytest.mark.parametrize("first, second", [(66.0, 82.3), (82.3, 66.0)])
def test_worst_place_of_each_corner_in_either_order(first, second):
    values = [datasheet.Value("pm_differential", "fs_cold vicm=0.85", first, "deg"),
              datasheet.Value("pm_differential", "fs_cold vicm=0.95", second, "deg"),
              datasheet.Value("settling", "fs_cold vicm=0.85", 23.7, "ns")]
    least = datasheet.by_corner(values, "pm_differential", larger_is_worse=False)["fs_cold"]
    greatest = datasheet.by_corner(values, "pm_differential")["fs_cold"]
    assert least.value == min(first, second) and greatest.value == max(first, second)
    assert least.folder == ("fs_cold_vicm_0.85" if first < second else "fs_cold_vicm_0.95")


def test_slowest_corner_joins_tt_and_fast():
    values = [datasheet.Value("settling", where, value, "ns") for where, value in
              [("tt vicm=0.85", 34.0), ("fast vicm=0.85", 23.3), ("slow vicm=0.95", 50.1),
               ("sf_hot vicm=0.95", 51.6)]]
    assert datasheet.plot_corners(values) == ["tt", "fast", "sf_hot"]
    values[3].value = 40.0
    assert datasheet.plot_corners(values) == ["tt", "fast", "slow"]


# settling error left after the edge

def test_residue_of_a_known_exponential():
    time = np.arange(0, 700e-9, 0.05e-9)
    tau = 10e-9
    output = np.where(time < 100e-9, 0.0, 1.2 * (1 - np.exp(-(time - 100e-9) / tau)))
    falling = time >= 400e-9
    output[falling] = 1.2 * (1 - np.exp(-300e-9 / tau)) * np.exp(-(time[falling] - 400e-9) / tau)
    # exp(-10) after 100 ns, both edges
    assert datasheet.residue(time, output, [100e-9, 400e-9]) == pytest.approx(np.exp(-10), rel=0.02)


def test_residue_inside_the_final_window_fails():
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(DataError, match="falls in the final window"):
        datasheet.residue(time, np.ones_like(time), [100e-9])
