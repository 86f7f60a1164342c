#!/usr/bin/env python3
"""Datasheet of Eupnea-drive from a finished sign-off run of every configuration and the model."""

import argparse
import hashlib
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pages import ROOT, Value, list_table, load, read_report, read_table, read_values

from eupnea import model, wake
from eupnea.settling import window_mean
from eupnea.tian import loop_gain
from eupnea.wrdata import DataError, read_text, read_wrdata

CONFIG = "signoff/eupnea.toml"
RUNS = ROOT / "build" / "signoff"
RUN = RUNS / "eupnea"
# the configurations of the drawn cells, each named after the cell it signs off
DRAWN = ("ed_core", "ed_bias", "ed_rnet", "eupnea_drive")
MACRO = "eupnea_drive"
LEAVES = {"ed_core", "ed_bias", "ed_rnet"}
SUMMING_NODES = ("vip", "vim")
TEMPLATE = ROOT / "doc" / "datasheet.rst.in"
PAGE = ROOT / "doc" / "datasheet.rst"
TABLES = ROOT / "doc" / "datasheet_tables.rst"
PLOTS = ROOT / "doc" / "plots"
SAMPLING_PLOT = PLOTS / "sampling_track.png"

EDGES = (100e-9, 400e-9)
FINAL = 20e-9
RESIDUE_AFTER = 100e-9
NOMINAL_GAIN = -4.0
FULL_SCALE = model.STEP
PLOT_BYTES = 80_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a .meas over an interval prints its from= and to= after the value
FIGURE_LINE = rf"^\s*{{name}}\s*=\s*({NUMBER})(?:\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?\s*$"
EXTRACTED_LINE = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)

# normal row, low-power row and what they give, in the order of the low-power table
MODES = [("supply_current", "supply_current_lp", "Supply current at tt"),
         ("iq_output", "iq_output_lp", "Output-stage current, least to greatest"),
         ("settling", "settling_lp", "0.1% settling"),
         ("pm_differential", "pm_differential_lp", "Differential phase margin"),
         ("pm_cm_first", "pm_cm_first_lp", "First-stage common-mode phase margin"),
         ("pm_cm_output", "pm_cm_output_lp", "Output common-mode phase margin"),
         ("dc_gain", "dc_gain_lp", "Open-loop DC gain"),
         ("noise", "noise_lp", "Input noise at 1 MHz, 125 C"),
         ("cm_error_idle", "cm_error_idle_lp", "Output common-mode error at rest"),
         ("cm_error_step", "cm_error_step_lp", "Output common-mode error after a step"),
         ("headroom", "headroom_lp", "Headroom"),
         ("pd_current", "pd_current_lp", "Current with pd high"),
         ("lp_open_iq", None, "Output-stage current, lp unconnected"),
         (None, "mode_change", "Mode change, either edge of lp")]
SAMPLING_ROWS = ("sample_error", "sample_error_lp", "pm_light_load")
WAKE_ROWS = ("wakeup", "wakeup_short", "wakeup_ramp")
PD_FIGURES = ("vdd_pd_ua", "vddo_pd_ua", "ibias_pd_ua", "outp_v", "outm_v")


# readers

def read_printed(path, name):
    """The one value that a run printed as NAME = VALUE in its log."""
    pattern = re.compile(FIGURE_LINE.format(name=re.escape(name)), re.MULTILINE)
    found = pattern.findall(read_text(path, "run log"))
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} values of {name}, expected one")
    return float(found[0])


def commit_of(name):
    result = subprocess.run(["git", "rev-parse", "--short", f"{name}^{{commit}}"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(f"{name} is not a commit of this clone")
    return result.stdout.strip()


def check_inputs(report, commit, label):
    """Each committed input of the run must equal its copy in COMMIT."""
    checked = 0
    for path, digest in sorted(report["inputs"].items()):
        name = os.path.normpath(path)
        if name.startswith("build" + os.sep):
            continue
        checked += 1
        result = subprocess.run(["git", "show", f"{commit}:{name}"], cwd=ROOT, capture_output=True)
        if result.returncode != 0:
            raise DataError(f"{label}: input {name} is not in commit {commit}")
        if hashlib.sha256(result.stdout).hexdigest() != digest:
            raise DataError(f"{label}: input {name} differs from commit {commit}; "
                            f"name the commit that was run (make datasheet COMMIT=...)")
    if not checked:
        raise DataError(f"{label}: the report lists no committed inputs, so its commit cannot be checked")


@dataclass
class Run:
    name: str
    config: dict
    report: dict
    values: list
    table: dict

    @property
    def path(self):
        return f"signoff/{self.name}.toml"

    @property
    def folder(self):
        return RUNS / self.name

    def spec(self, row):
        found = [spec for spec in self.config["spec"] if spec["name"] == row]
        if len(found) != 1:
            raise DataError(f"{self.path} has {len(found)} rows named {row}, expected one")
        return found[0]

    def line(self, row):
        """The line of the run's table.md that judged ROW."""
        about = self.spec(row).get("about", row)
        if about not in self.table:
            raise DataError(f"{self.folder}: row {row} is not in the run's table")
        return self.table[about]

    def judged(self, row):
        """The worst figure of ROW and its place, as the run's table gives them."""
        line = self.line(row)
        try:
            return Value(row, line["Where"], float(line["Worst"]), line["Unit"])
        except (KeyError, ValueError):
            raise DataError(f"{self.folder}: row {row} has no worst figure in the table") from None


def read_run(name, commit):
    """The run of signoff/NAME.toml in build/signoff/NAME, checked against COMMIT."""
    folder = RUNS / name
    report = read_report(folder / "report.json")
    check_inputs(report, commit, f"signoff/{name}.toml")
    return Run(name, load(f"signoff/{name}.toml"), report, read_values(folder / "spec" / "values.csv"),
               read_table(folder / "spec" / "table.md"))


# what each bench simulated

def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_source(folder):
    """The cells that signoff put in the bench as extracted, from the cells.spice of each run folder."""
    found = set()
    for path in sorted(folder.glob("*/cells.spice")):
        text = read_text(path, "cell netlist")
        if not text.startswith(f"* The cells of bench {folder.name}\n"):
            raise DataError(f"{path}: no header naming the bench {folder.name}")
        cells = frozenset(EXTRACTED_LINE.findall(text))
        found.add(cells)
    if len(found) != 1:
        raise DataError(f"{folder}: {'no run folders' if not found else 'run folders with different cells'}")
    return found.pop()


def source_label(cells):
    if not cells:
        return "schematic"
    return "extracted" if cells == LEAVES else "extracted " + listing(sorted(cells))


def sources(run):
    """The Source label of each bench of a run that a row reads."""
    found = {}
    for spec in run.config["spec"]:
        bench = spec["figure"].split(".")[0]
        if bench not in found and not spec["figure"].endswith(".area_um2"):
            label = source_label(bench_source(run.folder / "spec" / bench))
            found[bench] = ("model and " + label) if bench == "model" else label
    return found


def source_of(run, benches, row):
    figure = run.spec(row)["figure"]
    return "extracted layout" if figure.endswith(".area_um2") else benches[figure.split(".")[0]]


def sources_table(run, benches):
    body = [[bench, ", ".join(spec["name"] for spec in run.config["spec"] if spec["figure"].startswith(bench + ".")),
             label] for bench, label in benches.items()]
    return list_table(["Testbench", "Rows", "Simulated"], body, "14 56 30")


# rows

def number(value, digits=4):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}".replace("e-0", "e-").replace("e+0", "e")


def limit_text(spec, with_unit=False):
    unit = f" {spec['unit']}" if with_unit and spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"{number(high)}{unit} or less"
    return f"{number(low)}{unit} or more"


def status_text(status):
    return "met" if status.startswith("met") else status.replace(" (stretch)", "")


def label_of(run, spec, locked=()):
    if spec.get("stretch"):
        return f"{spec['name']} (stretch)"
    return spec["name"] if spec["name"] in locked or run.name != RUN.name else f"{spec['name']} (project)"


def performance_table(run, benches, locked):
    """Every row with its least, typical and greatest value; typical is the mean at tt."""
    body = []
    for spec in run.config["spec"]:
        name = spec["name"]
        status = status_text(run.line(name)["Status"])
        own = [value.value for value in run.values if value.row == name]
        typical = [value.value for value in run.values if value.row == name and value.corner == "tt"]
        figures = [number(min(own)), number(np.mean(typical)) if typical else "", number(max(own))] if own else [""] * 3
        body.append([label_of(run, spec, locked), limit_text(spec), *figures, spec.get("unit", ""),
                     source_of(run, benches, name), status])
    return list_table(["Row", "Limit", "Min", "Typical", "Max", "Unit", "Source", "Status"], body,
                      "18 12 9 9 9 8 17 9")


def judged_lines(run, benches, names):
    """The worst figure of each row and its place, as the run's table gives them."""
    body = []
    for name in names:
        spec, line = run.spec(name), run.line(name)
        judged = run.judged(name)
        count = sum(1 for value in run.values if value.row == name)
        body.append([label_of(run, spec), limit_text(spec), line["Worst"], judged.unit, judged.where, str(count),
                     source_of(run, benches, name), status_text(line["Status"])])
    return body


def cells_table(runs):
    body = []
    for run in runs:
        names = [spec["name"] for spec in run.config["spec"]]
        body += [[run.name, *line] for line in judged_lines(run, sources(run), names)]
    return list_table(["Cell", "Row", "Limit", "Worst", "Unit", "Where", "Values", "Source", "Status"], body,
                      "13 12 12 9 7 15 8 15 9")


def sampling_table(run, benches):
    return list_table(["Row", "Limit", "Worst", "Unit", "Where", "Values", "Source", "Status"],
                      judged_lines(run, benches, SAMPLING_ROWS), "16 10 10 8 24 8 14 10")


# low-power mode

def lp_pin(run):
    """The largest current into the lp pin that the idle testbench printed, in each mode, with its place."""
    places = {value.folder: value.where for value in run.values
              if run.spec(value.row)["figure"].startswith("idle.")}
    found = {}
    for folder in sorted((run.folder / "spec" / "idle").iterdir()):
        if folder.name not in places:
            raise DataError(f"{folder}: a run folder of no judged value")
        mode = "lp" if re.search(r"\blp=1\b", places[folder.name]) else "normal"
        current = read_printed(folder / "run.log", "lp_ua")
        if mode not in found or abs(current) > abs(found[mode].value):
            found[mode] = Value("lp_ua", places[folder.name], current, "uA")
    if set(found) != {"normal", "lp"}:
        raise DataError(f"{run.folder}: the idle testbench has no run in each mode")
    return found


def low_power_table(run, benches):
    body = []
    for normal, low, what in MODES:
        cells, limits, units, source = [], [], set(), ""
        for row in (normal, low):
            if row is None:
                cells += ["not applicable"] * 2
                continue
            line, judged = run.line(row), run.judged(row)
            figure = f"{line['Least']} to {line['Greatest']}" if row.startswith("iq_output") else line["Worst"]
            cells += [figure, judged.where]
            limits.append(limit_text(run.spec(row)))
            units.add(judged.unit)
            source = source_of(run, benches, row)
        body.append([what, *cells, " / ".join(limits), listing(sorted(units)), source])
    pin = lp_pin(run)
    body.append(["Current into the lp pin, printed and not judged", number(pin["normal"].value),
                 pin["normal"].where, number(pin["lp"].value), pin["lp"].where, "none", "uA", benches["idle"]])
    return list_table(["Figure", "Normal", "Where", "Low power", "Where", "Limits", "Unit", "Source"], body,
                      "22 10 14 10 14 12 6 12")


# area and the summing nodes

def cell_area(run, cell):
    """The area, wiring capacitance and DRC and LVS results of CELL in its own run."""
    cells = [cell]
    for name in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        value = run.report["figures"].get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DataError(f"{run.folder / 'report.json'}: no figure {name}")
        cells.append(f"{value:.0f}")
    for check in ("drc", "lvs"):
        entry = run.report["checks"].get(check)
        items = [item for item in entry.get("items", []) if item.get("name") == cell] if isinstance(entry, dict) else []
        if len(items) != 1 or "text" not in items[0] or "status" not in items[0]:
            raise DataError(f"{run.folder / 'report.json'}: no {check} result of {cell}")
        cells.append(f"{items[0]['status']} ({items[0]['text']})")
    return cells + [run.path]


SCALES = {"": 1e15, "f": 1.0, "p": 1e3}


def net_capacitance(path, nets):
    """Each net's total in fF over every capacitor of an extracted netlist that touches it."""
    totals = {net: 0.0 for net in nets}
    touched = {net: 0 for net in nets}
    joined = []
    for line_number, line in enumerate(read_text(path, "extracted netlist").splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((line_number, line))
    capacitors = 0
    for line_number, line in joined:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise DataError(f"{path}: line {line_number}: expected a capacitor's name, two nodes and a value")
        match = re.fullmatch(rf"({NUMBER})([fp]?)", words[3], re.IGNORECASE)
        if not match:
            raise DataError(f"{path}: line {line_number}: capacitance {words[3]!r} is not a number in F, fF or pF")
        capacitors += 1
        for net in nets:
            if net in (words[1], words[2]):
                totals[net] += float(match.group(1)) * SCALES[match.group(2).lower()]
                touched[net] += 1
    if not capacitors:
        raise DataError(f"{path}: the netlist holds no capacitors")
    missing = [net for net in nets if not touched[net]]
    if missing:
        raise DataError(f"{path}: no capacitor touches the net {missing[0]}")
    return totals


# model corners and the error budget

@dataclass
class Corner:
    name: str
    folder: Path
    params: model.Parameters
    step_v: float
    settle_ns: float = None
    residue: float = None


def residue(time, output, edges, after=RESIDUE_AFTER, final=FINAL):
    """Largest |error| AFTER each edge, as a fraction of that edge's settled step."""
    boundaries = list(edges[1:]) + [time[-1]]
    worst_error = 0.0
    for start, end in zip(edges, boundaries):
        if start + after >= end - final:
            raise DataError(f"{after * 1e9:g} ns after the edge at {start * 1e9:g} ns falls in the final window")
        before = window_mean(time, output, start - final, start)
        settled = window_mean(time, output, end - final, end)
        if settled == before:
            raise DataError(f"output does not step at the edge at {start * 1e9:g} ns")
        error = abs(float(np.interp(start + after, time, output)) - settled) / abs(settled - before)
        worst_error = max(worst_error, error)
    return worst_error


def model_corners(run, names):
    """Each corner's model.json, with the model's own settling and residue, from the model bench's folders."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise DataError(f"{folder}: no model bench folders in the run")
    corners = []
    for name in names:
        path = folder / name / "model.json"
        params = model.Parameters.load(path)
        if params.corner != name:
            raise DataError(f"{path}: parameters of corner {params.corner}, expected {name}")
        log = folder / name / "command.log"
        # the output step that the bench gave the model, from its own gain and the step deck's input step
        corner = Corner(name, folder / name, params, read_printed(log, "model_step_v"),
                        read_printed(log, "model_settle_ns"))
        start, interval = 20e-9, 300e-9
        time, _, output = model.step_response(params, step=corner.step_v, interval=interval, start=start,
                                              loop=model.fitted_loop(params))
        corner.residue = residue(np.asarray(time), np.asarray(output), [start, start + interval])
        corners.append(corner)
    return corners


def worst(figures, larger_is_worse=True):
    """The (key, value) pair of FIGURES with the worst value; on a tie the first one."""
    if not figures:
        raise DataError("no figures to pick a worst from")
    return (max if larger_is_worse else min)(figures.items(), key=lambda item: item[1])


def by_corner(values, row, larger_is_worse=True, names=()):
    """Each corner's worst value of ROW, which must have one at every corner of NAMES."""
    found = {}
    for value in values:
        held = found.get(value.corner)
        if value.row == row and (held is None or (value.value > held.value if larger_is_worse
                                                  else value.value < held.value)):
            found[value.corner] = value
    missing = [name for name in names if name not in found] if found else ["any corner"]
    if missing:
        raise DataError(f"the {row} row has no value at {missing[0]}")
    return found


def network_spread(values):
    """Count, mean and sigma of the network gain from the two ends of the 3 sigma range that signoff judged."""
    judged = [value for value in values if value.row == "gain_network"]
    match = re.fullmatch(r"[^,]+, 3sigma of (\d+) samples", judged[0].where) if len(judged) == 2 else None
    if not match:
        raise DataError("the run has no 3 sigma range of gain_network")
    low, high = sorted(value.value for value in judged)
    return judged[0].corner, int(match.group(1)), (low + high) / 2, (high - low) / 6 / abs((low + high) / 2)


def describe(corner):
    """A corner's name with its process, supply, temperature and passives."""
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"res and cap {corner['res']}")
    return f"{corner['name']} ({', '.join(part for part in parts if part)})"


def percent(fraction):
    return f"{100 * fraction:.3f} %"


def small_voltage(volts):
    return f"{volts * 1e3:.3g} mV" if abs(volts) >= 1e-3 else f"{volts * 1e6:.3g} uV"


def frequency_text(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def gain_rows(gain, spread):
    """The gain error table: the drawn terms and their total, then the resistor mismatch and the range."""
    corner, count, _, relative = spread
    low, high = gain["total"] - 3 * relative, gain["total"] + 3 * relative
    return [["finite loop gain", percent(gain["loop_gain"])],
            ["resistor ratio, as drawn", percent(gain["ratio"])],
            ["source resistance", percent(gain["source"])],
            ["total, as drawn", percent(gain["total"])],
            [f"resistor mismatch, sigma ({count} samples at {corner})", percent(relative)],
            ["resistor mismatch, 3 sigma", f"+- {percent(3 * relative)}"],
            ["total with 3 sigma of mismatch", f"{percent(low)} to {percent(high)}"]]


def budget(corners, values, conditions, fields):
    """The budget's tables, each item at its worst corner, and the figures that its text names."""
    by_name = {corner.name: corner for corner in corners}
    spread = network_spread(values)
    offset = [value for value in values if value.row == "offset_sigma"]
    if len(offset) != 1 or offset[0].corner not in by_name:
        raise DataError("the run has no one offset_sigma at a corner of the model bench")
    offset = offset[0]

    gain_corner, _ = worst({corner.name: abs(model.gain_error(corner.params, NOMINAL_GAIN)["total"])
                            for corner in corners})
    gain = model.gain_error(by_name[gain_corner].params, NOMINAL_GAIN)
    offset_params = by_name[offset.corner].params
    three_sigma = 3 * offset.value * 1e-3 / model.feedback_factor(offset_params)
    noise_corner, noise = worst({corner.name: model.integrated_noise(corner.params) for corner in corners})
    noise_gain = abs(model.closed_loop_gain(by_name[noise_corner].params))
    settle = by_name[worst({corner.name: corner.residue for corner in corners})[0]]
    low, high = model.ADC_BAND
    band = f"{frequency_text(low)} to {frequency_text(high)}"
    measured = max((value for value in values if value.row == "function" and value.corner == gain_corner),
                   key=lambda value: abs(value.value / NOMINAL_GAIN - 1))

    fields.update(
        gain_corner=describe(conditions[gain_corner]), model_corners=len(corners),
        spread_corner=describe(conditions[spread[0]]), spread_count=spread[1],
        spread_mean=f"{spread[2]:.4f}", spread_3sigma=percent(3 * spread[3]),
        gain_measured=f"{measured.value:.4f}", gain_measured_where=measured.where,
        gain_measured_error=percent(measured.value / NOMINAL_GAIN - 1),
        offset_corner=describe(conditions[offset.corner]), noise_corner=describe(conditions[noise_corner]),
        noise_gain=f"{noise_gain:.3f}",
        band_low=frequency_text(low), band_high=frequency_text(high),
        noise_top=frequency_text(by_name[noise_corner].params.noise_frequency[-1]),
        noise_sampled=small_voltage(model.sampled_noise(by_name[noise_corner].params)),
        settle_corner=describe(conditions[settle.name]), settle_model_ns=f"{settle.settle_ns:.1f}")
    items = [["gain error", gain_corner, f"{percent(gain['total'])} +- {percent(3 * spread[3])} (3 sigma)",
              f"up to {small_voltage(FULL_SCALE * (abs(gain['total']) + 3 * spread[3]))}"],
             ["offset, 3 sigma", offset.corner,
              f"{small_voltage(three_sigma / abs(model.closed_loop_gain(offset_params)))} at inp, inm",
              small_voltage(three_sigma)],
             [f"noise, {band}", noise_corner, f"{small_voltage(noise)} rms at the source",
              f"{small_voltage(noise * noise_gain)} rms"],
             [f"settling error {RESIDUE_AFTER * 1e9:g} ns after the edge", settle.name,
              f"{settle.residue * 1e6:.3g} ppm of the step", small_voltage(FULL_SCALE * settle.residue)]]
    return (list_table(["Item", "Worst corner", "Figure", "At the output, 1.2 V step"], items, "30 16 30 24")
            + list_table([f"Gain error at {gain_corner}", "Against -4"], gain_rows(gain, spread), "50 50"))


def agreement_table(corners, values):
    judged = {value.corner: value for value in values if value.row == "model_settling"}
    body = [[corner.name, f"{corner.settle_ns:.1f}",
             f"{read_printed(corner.folder / 'command.log', 'transistor_settle_ns'):.1f}",
             f"{judged[corner.name].value:.1f}" if corner.name in judged else "not judged"] for corner in corners]
    return list_table(["Corner", "Model (ns)", "Transistors (ns)", "err_pct"], body, "28 24 24 24")


# power-down and wake-up

def power_down(run, values, names):
    """Each corner's power-down current as judged, with its split by pin and the output levels from the pd log."""
    totals = by_corner(values, "pd_current", names=names)
    return [[name, totals[name].value] + [read_printed(Path(run) / "spec" / "pd" / totals[name].folder / "run.log",
                                                       figure) for figure in PD_FIGURES] for name in names]


def leakage_table(leakages):
    body = [[name, *(number(value) for value in figures[:4]), *(f"{level:.3f}" for level in figures[4:])]
            for name, *figures in leakages]
    return list_table(["Corner", "Total (uA)", "vdd (uA)", "vddo (uA)", "ibias pin (uA)", "outp (V)",
                       "outm (V)"], body, "22 13 13 13 13 13 13")


def common_mode(value):
    """The source common mode of a place such as 'tt vicm=0.85'."""
    match = re.search(rf"\bvicm=({NUMBER})(?:[ ,]|$)", value.where)
    if not match:
        raise DataError(f"{value.row} at {value.where!r}: no source common mode in the place")
    return float(match.group(1))


def wake_table(values, names):
    picks = {row: by_corner(values, row, names=names) for row in WAKE_ROWS}
    body = [[name] + [text for row in WAKE_ROWS for text in (number(picks[row][name].value),
                                                               f"{common_mode(picks[row][name]):g}")]
            for name in names]
    return list_table(["Corner", "wakeup (ns)", "vicm (V)", "wakeup_short (ns)", "vicm (V)",
                       "wakeup_ramp (mV)", "vicm (V)"], body, "22 13 13 13 13 13 13")


def release_names(config):
    """The names that the wake bench's extractor gives the releases of pd, in order."""
    bench = next((bench for bench in config.get("bench", []) if bench["name"] == "wake"), {})
    words = shlex.split(bench.get("post", ""))
    if "--names" not in words[:-1]:
        raise DataError(f"{CONFIG} has no wake bench whose post command names the releases")
    return [name.strip() for name in words[words.index("--names") + 1].split(",")]


def release(path, names, name):
    """Time from the release NAME of pd in a wake.txt, the two outputs, and the time until pd rises again."""
    table = read_wrdata(path, 3)
    time, (output, common, pin) = table.scale, table.vectors
    falling, rising = wake.crossings(time, pin, (pin.max() + pin.min()) / 2)
    if len(falling) < len(names):
        raise DataError(f"{path}: {len(falling)} releases of pd, expected {len(names)}")
    edge = falling[names.index(name)]
    end = min([moment for moment in rising if moment > edge], default=time[-1])
    return time - edge, output, common, end - edge


# plots

def plot_corners(values):
    """tt, fast and the slowest-settling corner (slow in its place if that is tt or fast)."""
    settle = by_corner(values, "settling", names=["tt", "slow", "fast"])
    slowest, _ = worst({name: value.value for name, value in settle.items()})
    return ["tt", "fast", slowest] if slowest not in ("tt", "fast") else ["tt", "slow", "fast"]


def figure(rows, columns, size, sharex=False):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    canvas, axes = pyplot.subplots(rows, columns, figsize=size, dpi=100, sharex=sharex)
    return pyplot, canvas, axes


def save(pyplot, canvas, axes, name, description):
    for axis in np.atleast_1d(axes):
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": "scripts/datasheet.py", "Description": description})
    pyplot.close(canvas)
    if path.stat().st_size > PLOT_BYTES:
        raise DataError(f"{path}: {path.stat().st_size // 1000} kB, too large for the datasheet")
    return path


def plot_step(run, picked, values, label):
    settle = by_corner(values, "settling")
    pyplot, canvas, axes = figure(1, 2, (6.4, 3.2))
    for name in picked:
        place = settle[name]
        table = read_wrdata(Path(run) / "spec" / "step" / place.folder / "step.txt", 2)
        time, output = table.scale, table.vectors[0]
        for axis, start, end, edge in zip(axes, EDGES, [EDGES[1], time[-1]], ("rising", "falling")):
            before = window_mean(time, output, start - FINAL, start)
            settled = window_mean(time, output, end - FINAL, end)
            inside = (time >= start) & (time <= end - FINAL)
            error = np.abs(output[inside] - settled) / abs(settled - before)
            axis.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-7), label=place.where)
            axis.set_title(f"{edge} edge", fontsize=9)
    for axis in axes:
        axis.axhline(1e-3, color="gray", linestyle="--", linewidth=0.8)
        axis.set(xlim=(0, 150), ylim=(1e-6, 2), xlabel="time after the edge (ns)")
    axes[0].set_ylabel("|error| / step")
    axes[1].legend(fontsize=7)
    return save(pyplot, canvas, axes, "step_error.png", f"Settling error of the step testbench, {label}")


def plot_loop(run, picked, values, label):
    margin = by_corner(values, "pm_differential", larger_is_worse=False)
    pyplot, canvas, (magnitude, phase) = figure(2, 1, (6.4, 4.0))
    for name in picked:
        place = margin[name]
        table = read_wrdata(Path(run) / "spec" / "loop" / place.folder / "loop.txt", 4, complex_values=True)
        loop = loop_gain(*table.vectors)
        magnitude.semilogx(table.scale, 20 * np.log10(np.abs(loop)), label=f"{place.where}, {place.value:.1f} deg")
        phase.semilogx(table.scale, np.degrees(np.unwrap(np.angle(loop))))
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.legend(fontsize=7)
    phase.set(ylabel="phase of T (deg)", xlabel="frequency (Hz)", ylim=(-360, 20), yticks=[-360, -270, -180, -90, 0])
    phase.axhline(-180, color="gray", linewidth=0.8)
    for axis in (magnitude, phase):
        axis.set_xlim(1e3, 1e9)
    return save(pyplot, canvas, (magnitude, phase), "loop_gain.png",
                f"Differential loop gain by Tian's method, {label}")


def plot_noise(corners, picked, label):
    by_name = {corner.name: corner for corner in corners}
    pyplot, canvas, axis = figure(1, 1, (6.4, 3.2))
    for name in picked:
        params = by_name[name].params
        axis.loglog(params.noise_frequency, params.noise_density * 1e9, label=name)
    axis.axvspan(*model.ADC_BAND, color="gray", alpha=0.15, label="ADC band")
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (nV/rtHz)")
    axis.set_yticks([10, 20, 50, 100, 200], labels=["10", "20", "50", "100", "200"])
    axis.minorticks_off()
    axis.legend(fontsize=7)
    return save(pyplot, canvas, axis, "input_noise.png", f"Input-referred noise spectrum, {label}")


def plot_wake(traces, label):
    """Differential output and common mode after the release of pd, one curve per run folder."""
    pyplot, canvas, (output, common) = figure(2, 1, (6.4, 4.0), sharex=True)
    end = min(trace[3] for trace, _ in traces.values())
    for where, ((time, differential, mode, _), wake_ns) in traces.items():
        shown = (time >= -0.1 * end) & (time <= end)
        line, = output.plot(time[shown] * 1e9, differential[shown], linewidth=1, label=f"{where}, {wake_ns:.0f} ns")
        common.plot(time[shown] * 1e9, mode[shown], linewidth=1, color=line.get_color())
        for axis in (output, common):
            axis.axvline(wake_ns, color=line.get_color(), linestyle="--", linewidth=0.8)
    output.set_ylabel("v(outp, outm) (V)")
    output.legend(fontsize=7)
    common.set(ylabel="common mode (V)", xlabel="time after pd falls (ns)")
    for axis in (output, common):
        axis.axvline(0, color="gray", linewidth=0.8)
    return save(pyplot, canvas, (output, common), "wakeup.png", f"Wake-up after power-down, {label}")


def plot_description(path):
    """What the plot of another make target says it was drawn from."""
    from PIL import Image
    try:
        with Image.open(path) as picture:
            text = picture.info.get("Description")
    except OSError as error:
        raise DataError(f"{path}: {error}") from None
    if not text:
        raise DataError(f"{path}: the plot does not say what it was drawn from")
    return text


# page

def open_items(runs):
    """A sentence on each item that a run did not pass, and whether signoff/pending lists it."""
    pending = read_text(ROOT / "signoff" / "pending", "pending list").split()
    words = []
    for run in runs:
        for check, entry in run.report["checks"].items():
            for item in entry.get("items", []) if entry.get("status") not in ("pass", "n/a") else []:
                if item.get("status") != "pass":
                    listed = "lists" if f"{run.name}:{check}:{item.get('name')}" in pending else "does not list"
                    words.append(f"The {check} item {item.get('name')} of {run.path} did not pass "
                                 f"({item.get('status')}), and signoff/pending {listed} it.")
    return " ".join(words) or "Every item of every run passed."


def section(name, lines):
    return [f".. begin {name}", ""] + lines + [f".. end {name}", ""]


def fill(template, fields):
    """The page from its template, with every {name} filled in."""
    try:
        return template.format_map(fields)
    except KeyError as error:
        raise DataError(f"{TEMPLATE.relative_to(ROOT)} names {error}, a figure the generator does not give") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--commit", default="HEAD", help="the commit that the sign-off runs were made of")
    args = parser.parse_args(argv)

    try:
        commit = commit_of(args.commit)
        whole = read_run(RUN.name, commit)
        runs = [read_run(name, commit) for name in DRAWN]
        config, values = whole.config, whole.values
        names = [corner["name"] for corner in config["corner"]]
        limits = [name for name in config.get("include", []) if name.endswith(".limits.toml")]
        locked = {spec["name"] for name in limits for spec in load(name).get("spec", [])}
        if not locked:
            raise DataError(f"{CONFIG} includes no locked limits file")
        benches = sources(whole)
        run_label = f"signoff run at commit {commit}"
        fields = {"commit": commit, "config": CONFIG, "version": whole.report["version"],
                  "verdict": whole.report["verdict"], "runs": listing([CONFIG] + [run.path for run in runs]),
                  "cell_verdicts": listing(f"{run.report['verdict']} ({run.name})" for run in runs),
                  "sampling_plot": plot_description(SAMPLING_PLOT)}
        skipped = [f"{run.path} lists as not run {listing(map(str, run.report['not_run']))}"
                   for run in [whole] + runs if run.report["not_run"]]
        fields["not_run"] = ("The run of " + ", and the run of ".join(skipped) + "." if skipped
                             else "No run lists a check as not run.")
        fields["open_items"] = open_items([whole] + runs)

        corners = model_corners(RUN, names)
        tables = section("sources", sources_table(whole, benches))
        tables += section("performance", performance_table(whole, benches, locked))
        tables += section("conditions", list_table(["Row", "Measured"], [[spec["name"], spec.get("about", spec["name"])]
                                                                         for spec in config["spec"]], "20 80"))
        tables += section("cells", cells_table(runs))
        conditions = {corner["name"]: corner for corner in config["corner"]}
        tables += section("budget", budget(corners, values, conditions, fields))
        tables += section("area", list_table(["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "Run"],
                                             [cell_area(run, run.name) for run in runs], "14 11 11 18 26 20"))
        tables += section("agreement", agreement_table(corners, values))
        tables += section("power-down", leakage_table(power_down(RUN, values, names)))
        tables += section("wake-up", wake_table(values, names))
        tables += section("low-power", low_power_table(whole, benches))
        tables += section("sampling", sampling_table(whole, benches))

        extraction = RUNS / MACRO / "netlists" / f"{MACRO}.spice"
        (first, one), (second, other) = net_capacitance(extraction, SUMMING_NODES).items()
        fields.update(extraction=extraction.relative_to(ROOT).as_posix(), first_net=first, second_net=second,
                      first_ff=f"{one:.1f}", second_ff=f"{other:.1f}", net_difference=f"{one - other:+.1f}",
                      net_share=f"{100 * abs(one - other) / ((one + other) / 2):.1f}")

        picked = plot_corners(values)
        shown = ["tt"] + [corner for corner in [worst({name: value.value for name, value in
                                                        by_corner(values, "wakeup").items()})[0]] if corner != "tt"]
        wakes, order = by_corner(values, "wakeup", names=names), release_names(config)
        long_name = whole.spec("wakeup")["figure"].removeprefix("wake.").removesuffix("_ns")
        if long_name not in order:
            raise DataError("the wakeup row reads a release that the wake bench does not name")
        traces = {wakes[name].where: (release(RUN / "spec" / "wake" / wakes[name].folder / "wake.txt", order,
                                              long_name), wakes[name].value) for name in shown}
        fields.update(
            plotted=listing(picked), wake_shown=" and ".join(shown), run_label=run_label,
            step_plot=plot_step(RUN, picked, values, f"{benches['step']}, {run_label}").name,
            loop_plot=plot_loop(RUN, picked, values, f"{benches['loop']}, {run_label}").name,
            noise_plot=plot_noise(corners, picked, f"{benches['model']}, {run_label}").name,
            wake_plot=plot_wake(traces, f"{benches['wake']}, {run_label}").name,
            **{f"source_{bench}": label for bench, label in benches.items()})
        page = fill(TEMPLATE.read_text(encoding="utf-8"), fields)
    except (DataError, OSError) as error:
        sys.stderr.write(f"datasheet: error: {error}\n")
        return 1

    generated = (f"Generated by scripts/datasheet.py (make datasheet) from the signoff runs of "
                 f"{listing([CONFIG] + [run.path for run in runs])} at commit {commit}")
    PAGE.write_text(f".. {generated} and from doc/datasheet.rst.in. Edit the template and run it again "
                    f"rather than editing this file.\n\n" + page, encoding="utf-8")
    TABLES.write_text(f".. {generated}. Run it again rather than editing this file.\n\n"
                      + "\n".join(tables).rstrip() + "\n", encoding="utf-8")
    print(f"datasheet: wrote {PAGE.relative_to(ROOT)}, {TABLES.relative_to(ROOT)} and the plots of commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
