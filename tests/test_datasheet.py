import hashlib
import importlib.util
import json
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, rst_table_rows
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


def cells_netlist(folder, bench, *cells):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n"
                                        + "".join(f"* {cell}, extracted by Magic\n" for cell in cells))


def test_sources_from_the_cells_that_signoff_extracted(tmp_path):
    cells_netlist(tmp_path / "cm1" / "tt", "cm1", "ed_bias", "ed_rnet")
    cells_netlist(tmp_path / "cm1" / "slow", "cm1", "ed_rnet", "ed_bias")
    assert datasheet.source_label(datasheet.bench_source(tmp_path / "cm1")) == "extracted ed_bias and ed_rnet"
    assert datasheet.source_label(frozenset(datasheet.LEAVES)) == "extracted"
    assert datasheet.source_label(frozenset()) == "schematic"


@pytest.mark.parametrize("folders, words", [
    ({"tt": ("step", "ed_core"), "slow": ("step", "ed_core", "ed_bias")}, "different cells"),
    ({"tt": ("loop", "ed_core")}, "no header naming the bench step"),
    ({}, "no run folders"),
])
def test_sources_that_do_not_agree_or_are_missing_fail(tmp_path, folders, words):
    (tmp_path / "step").mkdir()
    for corner, (bench, *cells) in folders.items():
        cells_netlist(tmp_path / "step" / corner, bench, *cells)
    with pytest.raises(DataError, match=words):
        datasheet.bench_source(tmp_path / "step")


# summing nodes

def test_capacitance_of_the_summing_nodes():
    totals = datasheet.net_capacitance(CASES / "datasheet_macro_caps.spice", ("vip", "vim"))
    assert totals["vip"] == pytest.approx(12.0 + 2.0 + 0.5)
    assert totals["vim"] == pytest.approx(11.5 + 2.0 + 0.3)


def test_capacitance_in_picofarads(tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text("C0 vip vss 0.012P\nC1 vim vss 12\n")
    totals = datasheet.net_capacitance(path, ("vip", "vim"))
    assert totals["vip"] == pytest.approx(12.0)
    assert totals["vim"] == pytest.approx(12e15)


@pytest.mark.parametrize("text, words", [
    ("C0 vip vss 1.2e-14\nC1 vim vss 2n\n", "line 2: capacitance '2n' is not a number"),
    ("C0 vip vss 1.2e-14\nC1 vim vss\n", "line 2: expected a capacitor's name"),
    ("C0 vip vss 1.2e-14 m=2\nC1 vim vss 1f\n", "line 1: expected a capacitor's name"),
    ("C0 vip vss 1.2e-14\nC1 outp vss 1f\n", "no capacitor touches the net vim"),
    ("* no capacitors\nR0 vip vim 1k\n", "holds no capacitors"),
])
def test_garbled_extraction_fails(tmp_path, text, words):
    path = tmp_path / "macro.spice"
    path.write_text(text)
    with pytest.raises(DataError, match=words):
        datasheet.net_capacitance(path, ("vip", "vim"))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(DataError, match="no such extracted netlist"):
        datasheet.net_capacitance(tmp_path / "eupnea_drive.spice", ("vip", "vim"))


# the drawn cells' runs

def drawn_run(tmp_path, worst="652.37", where="tt sample 22", figures=None, items=None):
    table = tmp_path / "table.md"
    about = "Output-stage quiescent current with the extracted bias block"
    table.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                     f"| {about} | at least 480, at most 720 | {worst} | uA | {where} | 568.09 | 652.37 | met |\n")
    config = {"corner": [{"name": "tt"}, {"name": "slow"}],
              "spec": [{"name": "iq_output", "figure": "idle.iq_ua", "min": 480, "max": 720, "unit": "uA",
                        "cell": "ed_bias", "about": about, "samples": 2}],
              "bench": [{"name": "idle", "command": "true", "cell": ["ed_bias"]}],
              "cell": [{"name": "ed_bias", "layout": "build/layout/ed_bias.gds"}]}
    values = [datasheet.Value("iq_output", "tt sample 1", 568.09, "uA"),
              datasheet.Value("iq_output", "tt sample 22", 652.372, "uA")]
    report = dict(REPORT, figures=figures if figures is not None else
                  {"ed_bias.area_um2": 1734.4684, "ed_bias.wiring_fF": 131.52642},
                  checks={name: {"status": "pass", "items": items if items is not None else
                                 [{"name": "ed_core", "status": "pass", "text": "other"},
                                  {"name": "ed_bias", "status": "pass", "text": f"{name} of ed_bias"}]}
                          for name in ("drc", "lvs")})
    return datasheet.Run("ed_bias", config, report, values, datasheet.read_table(table))


def test_own_row_of_a_drawn_cell(tmp_path):
    (line,) = datasheet.judged_lines(drawn_run(tmp_path), {"idle": "extracted ed_bias"}, ["iq_output"])
    assert line == ["iq_output", "480 to 720", "652.37", "uA", "tt sample 22", "2", "extracted ed_bias", "met"]


def test_own_row_without_a_worst_figure_fails(tmp_path):
    with pytest.raises(DataError, match="row iq_output has no worst figure"):
        datasheet.judged_lines(drawn_run(tmp_path, "n/a"), {"idle": "extracted ed_bias"}, ["iq_output"])


def test_row_missing_from_the_table_fails(tmp_path):
    run = drawn_run(tmp_path)
    run.config["spec"][0]["about"] = "another description"
    with pytest.raises(DataError, match="row iq_output is not in the run's table"):
        run.line("iq_output")


def test_area_of_a_drawn_cell(tmp_path):
    assert datasheet.cell_area(drawn_run(tmp_path), "ed_bias") == [
        "ed_bias", "1734", "132", "pass (drc of ed_bias)", "pass (lvs of ed_bias)", "signoff/ed_bias.toml"]


def test_area_without_its_figure_or_result_fails(tmp_path):
    with pytest.raises(DataError, match="no figure ed_bias.wiring_fF"):
        datasheet.cell_area(drawn_run(tmp_path, figures={"ed_bias.area_um2": 1734.4684}), "ed_bias")
    with pytest.raises(DataError, match="no drc result of ed_bias"):
        datasheet.cell_area(drawn_run(tmp_path, items=[{"name": "ed_core", "status": "pass", "text": "x"}]),
                            "ed_bias")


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
        datasheet.read_table(path)


def test_printed_value_must_be_there_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("iq_ua               =  6.12361e+02\nvos_mv              =  -2.32280e+00\n")
    assert datasheet.read_printed(log, "vos_mv") == -2.3228
    with pytest.raises(DataError, match="0 values of idd_ma"):
        datasheet.read_printed(log, "idd_ma")
    log.write_text("vos_mv = 1\nvos_mv = 2\n")
    with pytest.raises(DataError, match="2 values of vos_mv"):
        datasheet.read_printed(log, "vos_mv")


def test_printed_value_of_a_measure_over_an_interval(tmp_path):
    assert datasheet.read_printed(CASES / "datasheet_pd_run.log", "outp_v") == 0.931204
    assert datasheet.read_printed(CASES / "datasheet_pd_run.log", "pd_ua") == 7.03399
    log = tmp_path / "run.log"
    log.write_text("outp_v              =  failed\n")
    with pytest.raises(DataError, match="0 values of outp_v"):
        datasheet.read_printed(log, "outp_v")
    log.write_text("outp_v = 9.3e-01 from= 5e-07\n")
    with pytest.raises(DataError, match="0 values of outp_v"):
        datasheet.read_printed(log, "outp_v")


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
    with pytest.raises(DataError, match="the pm_differential row has no value at tt"):
        datasheet.by_corner(values, "pm_differential", names=["fs_cold", "tt"])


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


# resistor network mismatch

def judged_network(low, high, count=3):
    return [datasheet.Value("gain_network", f"tt, 3sigma of {count} samples", value, "V/V")
            for value in (low, high)]


@pytest.mark.parametrize("order", [1, -1])
def test_network_spread_of_the_judged_range(order):
    corner, count, mean, relative = datasheet.network_spread(judged_network(-4.3, -3.7)[::order])
    assert (corner, count) == ("tt", 3)
    assert mean == pytest.approx(-4.0)
    assert relative == pytest.approx(0.025)


@pytest.mark.parametrize("judged", [
    judged_network(-4.3, -3.7)[:1], [],
    [datasheet.Value("gain_network", "tt, sigma of 3 samples", 0.1, "V/V")] * 2,
])
def test_network_spread_without_a_judged_range_fails(judged):
    with pytest.raises(DataError, match="no 3 sigma range of gain_network"):
        datasheet.network_spread(judged)


def test_gain_rows_carry_the_mismatch():
    gain = {"loop_gain": -0.00067, "ratio": 0.0, "source": -0.01479, "total": -0.01545}
    spread = ("tt", 30, -3.95, 0.004)
    rows = dict(datasheet.gain_rows(gain, spread))
    assert rows["total, as drawn"] == "-1.545 %"
    assert rows["resistor mismatch, sigma (30 samples at tt)"] == "0.400 %"
    assert rows["resistor mismatch, 3 sigma"] == "+- 1.200 %"
    assert rows["total with 3 sigma of mismatch"] == "-2.745 % to -0.345 %"


# power-down

PD_LOG = (CASES / "datasheet_pd_run.log").read_text()


def pd_run(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "spec" / "pd" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def pd_values(**corners):
    values = []
    for corner, (total, pin) in corners.items():
        values += [datasheet.Value("pd_current", corner, total, "uA"),
                   datasheet.Value("ibias_pd", corner, pin, "uA")]
    return values


def tt_log():
    return (PD_LOG.replace("1.71402e+00", "1.20000e-02").replace("5.31877e+00", "3.00000e-02")
            .replace("1.20000e-03", "2.00000e-05").replace("7.03399e+00", "4.20200e-02")
            .replace("9.312040e-01", "9.480000e-01"))


def test_power_down_of_each_corner(tmp_path):
    run = pd_run(tmp_path, {"tt": tt_log(), "fast_hot_high": PD_LOG})
    leakages = datasheet.power_down(run, pd_values(tt=(0.04202, 2e-5), fast_hot_high=(7.03399, 1.2e-3)),
                                    ["tt", "fast_hot_high"])
    assert leakages == [["tt", 0.04202, 0.012, 0.03, 2e-5, 0.948, 0.870211],
                        ["fast_hot_high", 7.03399, 1.71402, 5.31877, 1.2e-3, 0.931204, 0.870211]]
    rows = rst_table_rows("\n".join(datasheet.leakage_table(leakages)))
    assert rows[1] == ["fast_hot_high", "7.034", "1.714", "5.319", "0.0012", "0.931", "0.870"]


@pytest.mark.parametrize("log, values, words", [
    (PD_LOG.replace("outm_v  ", "outn_v  "), pd_values(fast_hot_high=(7.03399, 1.2e-3)), "0 values of outm_v"),
    (PD_LOG, pd_values(tt=(7.03399, 1.2e-3)), "the pd_current row has no value at fast_hot_high"),
])
def test_power_down_that_does_not_read_fails(tmp_path, log, values, words):
    run = pd_run(tmp_path, {"fast_hot_high": log})
    with pytest.raises(DataError, match=words):
        datasheet.power_down(run, values, ["fast_hot_high"])


def test_power_down_without_its_log_fails(tmp_path):
    with pytest.raises(DataError, match="no such run log"):
        datasheet.power_down(tmp_path, pd_values(tt=(0.04, 2e-5)), ["tt"])


# wake-up

def test_common_mode_of_a_place():
    assert datasheet.common_mode(datasheet.Value("wakeup", "fs_cold vicm=0.95", 640.0, "ns")) == 0.95
    with pytest.raises(DataError, match="no source common mode"):
        datasheet.common_mode(datasheet.Value("wakeup", "fs_cold", 640.0, "ns"))


def wake_values(first, second):
    values = []
    for row in datasheet.WAKE_ROWS:
        values += [datasheet.Value(row, "tt vicm=0.85", first, "ns"),
                   datasheet.Value(row, "tt vicm=0.95", second, "ns"),
                   datasheet.Value(row, "slow vicm=0.85", 700.0, "ns")]
    return values


@pytest.mark.parametrize("first, second", [(612.4, 655.1), (655.1, 612.4)])
def test_slowest_wake_up_of_each_corner_in_either_order(first, second):
    rows = rst_table_rows("\n".join(datasheet.wake_table(wake_values(first, second), ["tt", "slow"])))
    vicm = "0.95" if second > first else "0.85"
    assert rows[0] == ["tt"] + ["655.1", vicm] * 3
    assert rows[1] == ["slow"] + ["700", "0.85"] * 3


def test_wake_up_missing_at_a_corner_fails():
    with pytest.raises(DataError, match="the wakeup row has no value at fast_hot_high"):
        datasheet.wake_table(wake_values(612.4, 655.1), ["tt", "slow", "fast_hot_high"])


def test_release_names_from_the_post_command():
    config = datasheet.load(datasheet.CONFIG)
    assert datasheet.release_names(config) == ["ramp", "long", "short"]
    config["bench"] = [bench for bench in config["bench"] if bench["name"] != "wake"]
    with pytest.raises(DataError, match="no wake bench"):
        datasheet.release_names(config)


TAU = 100e-9
CM_TAU = 50e-9
# pd as the wake testbench drives it: through the supply ramp to 3 us, 4.5 us to 9.5 us, and 20 ns from 11 us
PD_EDGES = [(0.5e-6, 3.0005e-6), (4.5005e-6, 9.5005e-6), (11.0005e-6, 11.0205e-6)]
STEPS = [0.5, 0.5, 0.05]


def write_wake(path, edges=PD_EDGES):
    time = np.linspace(0, 12.5e-6, 25001)
    pin = np.interp(time, [0, 1e-6], [0, 1.8])
    output = np.full_like(time, -0.4 + STEPS[0])
    common = np.full_like(time, 0.9)
    # the outputs answer pd 10 ns late, so that the final window before each rising edge sees no jump
    for (rise, fall), step in zip(edges, STEPS):
        held = (time > rise + 10e-9) & (time <= fall)
        after = time > fall
        if rise > 1e-6:
            pin[(time > rise) & (time <= fall)] = 1.8
        pin[after] = 0.0
        output[held] = -0.4 + step
        output[after] = -0.4 + step * np.exp(-(time[after] - fall) / TAU)
        common[after] = 0.9 + 0.05 * np.exp(-(time[after] - fall) / CM_TAU)
    np.savetxt(path, np.column_stack([time, output, time, common, time, pin]), fmt="% .10e")
    return path


def test_releases_of_a_known_wake_up(tmp_path):
    time, output, _, end = datasheet.release(write_wake(tmp_path / "wake.txt"), ["ramp", "long", "short"], "long")
    assert end == pytest.approx(1.5e-6, rel=1e-4)
    assert -time[0] == pytest.approx(9.5005e-6, abs=0.5e-9)
    assert np.interp(-1e-9, time, output) == pytest.approx(0.1)
    assert np.interp(TAU, time, output) == pytest.approx(-0.4 + 0.5 * np.exp(-1), rel=5e-3)
    *_, short_end = datasheet.release(tmp_path / "wake.txt", ["ramp", "long", "short"], "short")
    assert short_end == pytest.approx(12.5e-6 - 11.0205e-6, rel=1e-3)


def test_wake_file_with_a_release_too_few_fails(tmp_path):
    path = write_wake(tmp_path / "wake.txt", PD_EDGES[:2])
    with pytest.raises(DataError, match="2 releases of pd, expected 3"):
        datasheet.release(path, ["ramp", "long", "short"], "long")


def test_missing_or_garbled_wake_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        datasheet.release(tmp_path / "wake.txt", ["ramp", "long", "short"], "long")
    path = write_wake(tmp_path / "wake.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100][:30]] + lines[101:]) + "\n")
    with pytest.raises(DataError, match="line 101"):
        datasheet.release(path, ["ramp", "long", "short"], "long")


def test_wake_up_plot_is_small(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "PLOTS", tmp_path / "plots")
    path = write_wake(tmp_path / "wake.txt")
    traces = {"tt vicm=0.85": (datasheet.release(path, ["ramp", "long", "short"], "long"), 602.0),
              "slow vicm=0.95": (datasheet.release(path, ["ramp", "long", "short"], "short"), 371.0)}
    path = datasheet.plot_wake(traces,
                               "extracted core, synthetic")
    assert path == tmp_path / "plots" / "wakeup.png"
    assert 0 < path.stat().st_size <= datasheet.PLOT_BYTES


# low-power mode

def idle_run(tmp_path, printed):
    spec = [{"name": "cm_error_idle", "figure": "idle.vocm_err_mv", "about": "at rest"},
            {"name": "cm_error_idle_lp", "figure": "idle.vocm_err_mv", "about": "at rest with lp high"}]
    values = []
    for where, current in printed.items():
        row = "cm_error_idle_lp" if "lp=1" in where else "cm_error_idle"
        values.append(datasheet.Value(row, where, 1.0, "mV"))
        folder = tmp_path / "eupnea" / "spec" / "idle" / values[-1].folder
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"lp_ua               =  {current:e}\n")
    return datasheet.Run("eupnea", {"spec": spec}, REPORT, values, {})


@pytest.mark.parametrize("order", [1, -1])
def test_lp_pin_current_of_each_mode_in_either_order(tmp_path, monkeypatch, order):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    printed = {"tt vicm=0.85": 9e-8, "slow vicm=0.85": -2e-7, "tt lp=1 vicm=0.85": 0.18,
               "fast lp=1 vicm=0.95": 0.21}
    found = datasheet.lp_pin(idle_run(tmp_path, dict(list(printed.items())[::order])))
    assert (found["normal"].where, found["normal"].value) == ("slow vicm=0.85", -2e-7)
    assert (found["lp"].where, found["lp"].value) == ("fast lp=1 vicm=0.95", 0.21)


def test_lp_pin_current_that_was_not_printed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    run = idle_run(tmp_path, {"tt vicm=0.85": 9e-8, "tt lp=1 vicm=0.85": 0.18})
    (tmp_path / "eupnea" / "spec" / "idle" / "tt_lp_1_vicm_0.85" / "run.log").write_text("lp_ua = failed\n")
    with pytest.raises(DataError, match="0 values of lp_ua"):
        datasheet.lp_pin(run)


def test_lp_pin_current_without_a_low_power_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(DataError, match="no run in each mode"):
        datasheet.lp_pin(idle_run(tmp_path, {"tt vicm=0.85": 9e-8}))


def test_low_power_rows_of_the_run():
    config = datasheet.load(datasheet.CONFIG)
    names = {spec["name"] for spec in config["spec"]}
    rows = [row for normal, low, _ in datasheet.MODES for row in (normal, low) if row]
    assert set(rows) <= names
    assert {"mode_change", "lp_open_iq", "pd_current_lp"} <= set(rows)


# page

def test_page_with_a_figure_the_generator_does_not_give_fails():
    assert datasheet.fill("at commit {commit}", {"commit": "765be8d"}) == "at commit 765be8d"
    with pytest.raises(DataError, match="names 'settle_ns'"):
        datasheet.fill("settles in {settle_ns} ns", {"commit": "765be8d"})


def test_plot_that_does_not_say_its_run_fails(tmp_path):
    from PIL import Image
    path = tmp_path / "track.png"
    with pytest.raises(DataError, match="track.png"):
        datasheet.plot_description(path)
    Image.new("RGB", (4, 4)).save(path)
    with pytest.raises(DataError, match="does not say what it was drawn from"):
        datasheet.plot_description(path)
