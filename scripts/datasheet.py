#!/usr/bin/env python3
"""Tables and plots of doc/datasheet.rst from a finished sign-off run and the model."""

import argparse
import hashlib
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from pages import ROOT, Value, list_table, load, paragraph, read_report, read_table, read_values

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
SUMMING_NODES = ("vip", "vim")
TABLES = ROOT / "doc" / "datasheet_tables.rst"
PLOTS = ROOT / "doc" / "plots"
COMMAND = "make datasheet"

EDGES = (100e-9, 400e-9)
FINAL = 20e-9
RESIDUE_AFTER = 100e-9
NOMINAL_GAIN = -4.0
FULL_SCALE = model.STEP
PLOT_BYTES = 80_000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a .meas over an interval prints its from= and to= after the value
FIGURE_LINE = rf"^\s*{{name}}\s*=\s*({NUMBER})(?:\s+from=\s*{NUMBER}\s+to=\s*{NUMBER})?\s*$"


# readers

def read_printed(path, name):
    """The one value that a run printed as NAME = VALUE in its log."""
    pattern = re.compile(FIGURE_LINE.format(name=re.escape(name)), re.MULTILINE)
    found = pattern.findall(read_text(path, "run log"))
    if len(found) != 1:
        raise DataError(f"{path}: {len(found)} values of {name}, expected one")
    return float(found[0])


# picking

def worst(figures, larger_is_worse=True):
    """The (key, value) pair of FIGURES with the worst value; on a tie the first one."""
    if not figures:
        raise DataError("no figures to pick a worst from")
    pick = max if larger_is_worse else min
    return pick(figures.items(), key=lambda item: item[1])


def by_corner(values, row, larger_is_worse=True):
    """Each corner's worst value of ROW and the place it came from."""
    found = {}
    for value in values:
        if value.row != row:
            continue
        held = found.get(value.corner)
        if held is None or (value.value > held.value if larger_is_worse else value.value < held.value):
            found[value.corner] = value
    if not found:
        raise DataError(f"the run has no values of the row {row}")
    return found


# run and sources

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


def drawn_cells(config):
    """The cells that CONFIG gives a layout, which signoff simulates as extracted."""
    found = set()
    library = config.get("library", {})
    if "layout" in library:
        found.update(library.get("cells", []))
    found.update(cell["name"] for cell in config.get("cell", []) if "layout" in cell)
    return found


def deck_lines(path):
    """The lines of a deck and of every file that it includes, with continuation lines joined."""
    joined = []
    for line in read_text(path, "deck").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            found += deck_lines(Path(path).parent / match.group(1))
        else:
            found.append(line)
    return found


@dataclass
class Subcircuit:
    children: list
    devices: int = 0


def hierarchy(lines):
    """The subcircuits that LINES define, and the cells that the top of the deck instantiates."""
    cells, top, current, control = {}, Subcircuit([]), None, False
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
            continue
        if control:
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], Subcircuit([]))
            continue
        if words[0] == ".ends":
            current = None
            continue
        held = top if current is None else current
        if words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            held.children.append(names[-1])
        elif not words[0].startswith("."):
            held.devices += 1
    return top, cells


def simulated(path, drawn):
    """The project's cells that a deck simulates, as (extracted, schematic) sets of names."""
    top, cells = hierarchy(deck_lines(ROOT / path))
    extracted, schematic = set(), set()

    # a drawn cell stops the descent, because signoff puts its extraction in place of all below it
    def visit(name):
        if name in drawn:
            extracted.add(name)
            return
        if name not in cells:
            return
        cell = cells[name]
        if cell.devices or any(child not in cells for child in cell.children):
            schematic.add(name)
        for child in cell.children:
            visit(child)

    for name in top.children:
        visit(name)
    if not extracted and not schematic:
        raise DataError(f"{path}: the deck simulates none of the project's cells")
    return extracted, schematic


def source_label(extracted, schematic):
    if not extracted:
        return "schematic"
    if not schematic and len(extracted) > 1:
        return "extracted"
    return "extracted " + " and ".join(sorted(extracted))


@dataclass
class Source:
    bench: str
    label: str
    extracted: set
    schematic: set


def bench_sources(config):
    """What each bench of CONFIG simulates: the model, schematic cells or extracted layouts."""
    drawn = drawn_cells(config)
    found = {}
    for bench in config.get("bench", []):
        if "command" in bench:
            cells = set(bench.get("cell", []))
            if not cells:
                raise DataError(f"the {bench['name']} bench runs a command and names no cell")
            extracted, schematic = cells & drawn, cells - drawn
            label = "model and " + source_label(extracted, schematic)
            found[bench["name"]] = Source(bench["name"], label, extracted, schematic)
            continue
        extracted, schematic = simulated(bench["deck"], drawn)
        found[bench["name"]] = Source(bench["name"], source_label(extracted, schematic), extracted, schematic)
    return found


def sources(config):
    """The Source label of each bench of CONFIG."""
    return {name: source.label for name, source in bench_sources(config).items()}


def sources_table(config, found):
    body = []
    for source in found.values():
        rows = [spec["name"] for spec in config["spec"] if spec["figure"].split(".")[0] == source.bench]
        if not rows:
            continue
        body.append([source.bench, ", ".join(rows),
                     ", ".join(sorted(source.extracted)) or "none", ", ".join(sorted(source.schematic)) or "none"])
    return list_table(["Testbench", "Rows", "Extracted", "Schematic"], body, "14 40 24 22")


# performance table

def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def frequency_text(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:g} {unit}"
    return f"{value:g} Hz"


def small_voltage(volts):
    if abs(volts) >= 1e-3:
        return f"{volts * 1e3:.3g} mV"
    return f"{volts * 1e6:.3g} uV"


def limit_text(spec, with_unit=False):
    unit = f" {spec['unit']}" if with_unit and spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}{unit}"
    if high is not None:
        return f"{number(high)}{unit} or less"
    return f"{number(low)}{unit} or more"


def status_text(status):
    if status.startswith("met"):
        return "met"
    return status.replace(" (stretch)", "")


@dataclass
class Row:
    name: str
    about: str
    limit: str
    unit: str
    source: str
    status: str
    kind: str
    least: float = None
    typical: float = None
    greatest: float = None
    count: int = 0


def locked_rows(config):
    """The rows of the locked limits files that CONFIG includes."""
    includes = config.get("include", [])
    names = [includes] if isinstance(includes, str) else includes
    limits = [name for name in names if name.endswith(".limits.toml")]
    if not limits:
        raise DataError(f"{CONFIG} includes no locked limits file")
    return {spec["name"] for name in limits for spec in load(name).get("spec", [])}


def performance(config, locked, values, statuses, benches):
    rows = []
    for spec in config["spec"]:
        name, about = spec["name"], spec.get("about", spec["name"])
        if about not in statuses:
            raise DataError(f"row {name} is not in the run's table")
        bench = spec["figure"].split(".")[0]
        if spec["figure"].endswith(".area_um2"):
            source = "extracted layout"
        elif bench in benches:
            source = benches[bench]
        else:
            raise DataError(f"row {name}: no bench {bench} in {CONFIG}")
        kind = "stretch" if spec.get("stretch") else ("specification" if name in locked else "project")
        row = Row(name, about, limit_text(spec), spec.get("unit", ""), source,
                  status_text(statuses[about]), kind)
        own = [value.value for value in values if value.row == name]
        if own:
            typical = [value.value for value in values if value.row == name and value.corner == "tt"]
            row.least, row.greatest, row.count = min(own), max(own), len(own)
            row.typical = float(np.mean(typical)) if typical else None
        rows.append(row)
    return rows


def performance_table(rows):
    def cell(value):
        return "" if value is None else number(value)

    body = []
    for row in rows:
        label = row.name if row.kind == "specification" else f"{row.name} ({row.kind})"
        if row.count:
            figures = [cell(row.least), cell(row.typical), cell(row.greatest)]
        else:
            figures = ["", "", ""]
        body.append([label, row.limit] + figures + [row.unit, row.source, row.status])
    return list_table(["Row", "Limit", "Min", "Typical", "Max", "Unit", "Source", "Status"], body,
                      "18 12 9 9 9 8 17 9")


def conditions_table(rows):
    return list_table(["Row", "Measured"], [[row.name, row.about] for row in rows], "20 80")


# the drawn cells' own runs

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


def read_run(name, commit):
    """The run of signoff/NAME.toml in build/signoff/NAME, checked against COMMIT."""
    folder = RUNS / name
    report = read_report(folder / "report.json")
    check_inputs(report, commit, f"signoff/{name}.toml")
    return Run(name, load(f"signoff/{name}.toml"), report, read_values(folder / "spec" / "values.csv"),
               read_table(folder / "spec" / "table.md"))


@dataclass
class OwnRow:
    cell: str
    name: str
    limit: str
    unit: str
    worst: Value
    count: int
    corners: list
    source: str
    status: str
    stretch: bool
    spec: dict


def corner_order(config, names):
    order = [corner["name"] for corner in config["corner"]]
    return sorted(names, key=lambda name: order.index(name) if name in order else len(order))


def own_rows(run):
    """Each row of a drawn cell's run with the worst figure and the place that its table gives."""
    benches = sources(run.config)
    rows = []
    for spec in run.config["spec"]:
        name, about = spec["name"], spec.get("about", spec["name"])
        if about not in run.table:
            raise DataError(f"{run.folder}: row {name} is not in the run's table")
        line = run.table[about]
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise DataError(f"{run.path}: row {name} reads the bench {bench}, which it does not have")
        own = [value for value in run.values if value.row == name]
        try:
            worst_value = Value(name, line["Where"], float(line["Worst"]), spec.get("unit", ""))
        except (KeyError, ValueError):
            raise DataError(f"{run.folder}: row {name} has no worst figure in the table") from None
        corners = corner_order(run.config, {value.corner for value in own})
        rows.append(OwnRow(run.name, name, limit_text(spec), spec.get("unit", ""), worst_value, len(own), corners,
                           benches[bench], status_text(line["Status"]), bool(spec.get("stretch")), spec))
    return rows


def own_rows_table(rows):
    body = []
    for row in rows:
        label = f"{row.name} (stretch)" if row.stretch else row.name
        body.append([row.cell, label, row.limit, number(row.worst.value), row.unit, row.worst.where,
                     str(row.count), row.source, row.status])
    return list_table(["Cell", "Row", "Limit", "Worst", "Unit", "Where", "Values", "Source", "Status"], body,
                      "13 12 12 9 7 15 8 15 9")


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# area and the summing nodes

@dataclass
class Area:
    cell: str
    area: float
    wiring: float
    drc: str
    lvs: str


def cell_area(run, cell):
    """The area, wiring capacitance and DRC and LVS results of CELL in its own run."""
    figures = []
    for name in (f"{cell}.area_um2", f"{cell}.wiring_fF"):
        value = run.report["figures"].get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DataError(f"{run.folder / 'report.json'}: no figure {name}")
        figures.append(float(value))
    results = []
    for check in ("drc", "lvs"):
        entry = run.report["checks"].get(check)
        if not isinstance(entry, dict):
            raise DataError(f"{run.folder / 'report.json'}: no {check} check")
        items = [item for item in entry.get("items", []) if item.get("name") == cell]
        if len(items) != 1 or "text" not in items[0] or "status" not in items[0]:
            raise DataError(f"{run.folder / 'report.json'}: no {check} result of {cell}")
        results.append(f"{items[0]['status']} ({items[0]['text']})")
    return Area(cell, *figures, *results)


def area_table(areas):
    body = [[item.cell, f"{item.area:.0f}", f"{item.wiring:.0f}", item.drc, item.lvs, f"signoff/{item.cell}.toml"]
            for item in areas]
    return list_table(["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "Run"], body, "14 11 11 18 26 20")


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
        value = float(match.group(1)) * SCALES[match.group(2).lower()]
        capacitors += 1
        for net in nets:
            if net in (words[1], words[2]):
                totals[net] += value
                touched[net] += 1
    if not capacitors:
        raise DataError(f"{path}: the netlist holds no capacitors")
    missing = [net for net in nets if not touched[net]]
    if missing:
        raise DataError(f"{path}: no capacitor touches the net {missing[0]}")
    return totals


def summing_text(totals, path):
    (first, one), (second, other) = totals.items()
    return paragraph(
        f"The extraction of the whole macro ({path}) gives {one:.1f} fF on {first} and {other:.1f} fF "
        f"on {second}, over every capacitor that touches each net, the coupling between them included. "
        f"The difference is {one - other:+.1f} fF ({first} against {second}), "
        f"{100 * abs(one - other) / ((one + other) / 2):.1f} % of their mean.")


# model corners

@dataclass
class Corner:
    name: str
    folder: Path
    params: model.Parameters
    step_v: float
    settle_ns: float = None
    residue: float = None
    transistor_residue: float = None


def residue(time, output, edges, after=RESIDUE_AFTER, final=FINAL):
    """Largest |error| AFTER each edge, as a fraction of that edge's settled step."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    boundaries = list(edges[1:]) + [time[-1]]
    worst_error = 0.0
    for start, end in zip(edges, boundaries):
        if start + after >= end - final:
            raise DataError(f"{after * 1e9:g} ns after the edge at {start * 1e9:g} ns falls in the final window")
        before = window_mean(time, output, start - final, start)
        settled = window_mean(time, output, end - final, end)
        step = settled - before
        if step == 0:
            raise DataError(f"output does not step at the edge at {start * 1e9:g} ns")
        error = abs(float(np.interp(start + after, time, output)) - settled) / abs(step)
        worst_error = max(worst_error, error)
    return worst_error


def read_step(path):
    table = read_wrdata(path, 2)
    return table.scale, table.vectors[0], table.vectors[1]


def model_corners(run, names):
    """Each corner's model.json and transistor step from the model bench's folders."""
    folder = Path(run) / "spec" / "model"
    if not folder.is_dir():
        raise DataError(f"{folder}: no model bench folders in the run")
    corners = []
    for name in names:
        path = folder / name / "model.json"
        params = model.Parameters.load(path)
        if params.corner != name:
            raise DataError(f"{path}: parameters of corner {params.corner}, expected {name}")
        # the output step that the bench gave the model, from its own gain and the step deck's input step
        step_v = read_printed(folder / name / "command.log", "model_step_v")
        corners.append(Corner(name, folder / name, params, step_v))
    return corners


def evaluate(corner):
    """The model's settling and residue, and the residue of the transistor step in the same folder."""
    params = corner.params
    loop = model.fitted_loop(params)
    corner.settle_ns = read_printed(corner.folder / "command.log", "model_settle_ns")
    start, interval = 20e-9, 300e-9
    time, _, output = model.step_response(params, step=corner.step_v, interval=interval, start=start,
                                          loop=loop)
    corner.residue = residue(time, output, [start, start + interval])

    step = corner.folder / "step.txt"
    if step.is_file():
        time, output, _ = read_step(step)
        corner.transistor_residue = residue(time, output, EDGES)


@dataclass
class Spread:
    corner: str
    count: int
    mean: float
    sigma: float

    @property
    def relative(self):
        return self.sigma / abs(self.mean)


def network_spread(values):
    """Mean and sigma of the network gain from the two ends of the 3 sigma range that signoff judged."""
    judged = [value for value in values if value.row == "gain_network"]
    match = re.fullmatch(r"[^,]+, 3sigma of (\d+) samples", judged[0].where) if len(judged) == 2 else None
    if not match:
        raise DataError("the run has no 3 sigma range of gain_network")
    low, high = sorted(value.value for value in judged)
    return Spread(judged[0].corner, int(match.group(1)), (low + high) / 2, (high - low) / 6)


def offset_sigma(values):
    """The input offset sigma in mV that signoff judged, and its corner."""
    judged = [value for value in values if value.row == "offset_sigma"]
    if len(judged) != 1:
        raise DataError(f"the run has {len(judged)} values of offset_sigma, expected one")
    return judged[0]


# error budget

def describe(corner):
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"res and cap {corner['res']}")
    return ", ".join(part for part in parts if part)


@dataclass
class Pick:
    corner: str
    value: float
    candidates: int


def budget(corners, offset):
    """The worst corner of each item of the error budget, with its figure; the offset at its judged corner."""
    by_name = {corner.name: corner for corner in corners}
    picks = {}

    errors = {corner.name: abs(model.gain_error(corner.params, NOMINAL_GAIN)["total"]) for corner in corners}
    picks["gain"] = Pick(*worst(errors), len(errors))

    if offset.corner not in by_name:
        raise DataError(f"offset_sigma was judged at {offset.corner}, where the model bench did not run")
    three_sigma = 3 * offset.value * 1e-3 / model.feedback_factor(by_name[offset.corner].params)
    picks["offset"] = Pick(offset.corner, three_sigma, 1)

    band = {corner.name: model.integrated_noise(corner.params) for corner in corners}
    picks["noise"] = Pick(*worst(band), len(band))

    residues = {corner.name: corner.residue for corner in corners}
    picks["settling"] = Pick(*worst(residues), len(residues))
    return picks


def percent(fraction):
    return f"{100 * fraction:.3f} %"


def gain_rows(gain, spread):
    """The gain error table: the drawn terms and their total, then the resistor mismatch and the range."""
    rows = [["finite loop gain", percent(gain["loop_gain"])],
            ["resistor ratio, as drawn", percent(gain["ratio"])],
            ["source resistance", percent(gain["source"])],
            ["total, as drawn", percent(gain["total"])],
            [f"resistor mismatch, sigma ({spread.count} samples at {spread.corner})", percent(spread.relative)],
            ["resistor mismatch, 3 sigma", f"+- {percent(3 * spread.relative)}"]]
    low, high = gain["total"] - 3 * spread.relative, gain["total"] + 3 * spread.relative
    rows.append(["total with 3 sigma of mismatch", f"{percent(low)} to {percent(high)}"])
    return rows


def budget_text(picks, corners, values, conditions, spread, network_source, step_source, transistor_source):
    by_name = {corner.name: corner for corner in corners}
    gain_corner = picks["gain"].corner
    gain = model.gain_error(by_name[gain_corner].params, NOMINAL_GAIN)
    offset = picks["offset"]
    offset_gain = abs(model.closed_loop_gain(by_name[offset.corner].params))
    noise = picks["noise"]
    noise_gain = abs(model.closed_loop_gain(by_name[noise.corner].params))
    settle = by_name[picks["settling"].corner]
    low, high = model.ADC_BAND
    band = f"{frequency_text(low)} to {frequency_text(high)}"

    lines = [
        ["gain error", gain_corner, f"{percent(gain['total'])} +- {percent(3 * spread.relative)} (3 sigma)",
         f"up to {small_voltage(FULL_SCALE * (abs(gain['total']) + 3 * spread.relative))}"],
        ["offset, 3 sigma", offset.corner, f"{small_voltage(offset.value / offset_gain)} at inp, inm",
         small_voltage(offset.value)],
        [f"noise, {band}", noise.corner, f"{small_voltage(noise.value)} rms at the source",
         f"{small_voltage(noise.value * noise_gain)} rms"],
        [f"settling error {RESIDUE_AFTER * 1e9:g} ns after the edge", settle.name,
         f"{settle.residue * 1e6:.3g} ppm of the step", small_voltage(FULL_SCALE * settle.residue)],
    ]
    text = list_table(["Item", "Worst corner", "Figure", "At the output, 1.2 V step"], lines, "30 16 30 24")
    text += list_table([f"Gain error at {gain_corner}", "Against -4"], gain_rows(gain, spread), "50 50")

    terms = {"finite loop gain": gain["loop_gain"], "drawn resistor ratio": gain["ratio"],
             "source resistance": gain["source"], "resistor mismatch": 3 * spread.relative}
    largest, _ = worst({name: abs(value) for name, value in terms.items()})
    words = [f"Gain error is taken at {gain_corner} ({describe(conditions[gain_corner])}), the corner with "
             f"the largest total of the {picks['gain'].candidates} model corners. Its largest term is the "
             f"{largest}."]
    if largest == "source resistance":
        words[-1] += (" The 50 Ohm source adds to Rin, and low resistors make it a larger part of the "
                      "input resistance.")
    elif largest == "resistor mismatch":
        words[-1] += " Its 3 sigma figure is the one compared."
    measured = [value for value in values if value.row == "function" and value.corner == gain_corner]
    if measured:
        farthest = max(measured, key=lambda value: abs(value.value / NOMINAL_GAIN - 1))
        words[-1] += (f" The step testbench measures a gain of {farthest.value:.4f} there "
                      f"({farthest.where}, {step_source}), {100 * (farthest.value / NOMINAL_GAIN - 1):.3f} % "
                      f"from -4.")
    elsewhere = (f" The samples are drawn at {spread.corner} only, and the same relative spread is taken at "
                 f"{gain_corner}, because the kit gives the mismatch of res_high_po as a fraction of the "
                 f"resistance." if spread.corner != gain_corner else "")
    words.append(f"The resistor mismatch is the 3 sigma range of the gain_network row over {spread.count} "
                 f"fixed-seed mismatch samples of the rnet testbench ({network_source}) at {spread.corner} "
                 f"({describe(conditions[spread.corner])}). The network gain with the 50 Ohm source, "
                 f"-Rf/(Rin + 50 Ohm), has a mean of {spread.mean:.4f} there, and 3 sigma is "
                 f"{percent(3 * spread.relative)} of the mean. "
                 f"The range of the total adds 3 sigma of the mismatch either way to the drawn total."
                 + elsewhere)

    words.append(f"Offset is taken at {offset.corner} ({describe(conditions[offset.corner])}), where the "
                 f"offset_sigma row judges the sigma of the input offset over the idle testbench's mismatch "
                 f"samples. The figure at the output is 3 sigma of that over the feedback factor, and at "
                 f"inp, inm it is that over the closed-loop gain.")
    words.append(f"Noise is taken at {noise.corner} ({describe(conditions[noise.corner])}), the corner with "
                 f"the most noise in the band. The band runs from {frequency_text(low)}, where the noise "
                 f"sweep begins, to {frequency_text(high)}, the Nyquist frequency of the ADC's 5 MS/s "
                 f"conversion. The output figure is the source figure times the closed-loop gain "
                 f"({noise_gain:.3f}).")
    top = by_name[noise.corner].params.noise_frequency[-1]
    words.append(f"The ADC samples the driver's noise over the whole closed-loop bandwidth, and the part "
                 f"above the band folds into it. The output spectrum of the same .noise run at "
                 f"{noise.corner}, integrated from {frequency_text(low)} to {frequency_text(top)}, is "
                 f"{small_voltage(model.sampled_noise(by_name[noise.corner].params))} rms at the output.")

    slowest, _ = worst({name: value.value for name, value in by_corner(values, "settling").items()})
    words.append(f"The settling error is taken at {settle.name} ({describe(conditions[settle.name])}), where "
                 f"the model's step leaves the largest error {RESIDUE_AFTER * 1e9:g} ns after an edge. "
                 f"The model settles to 0.1% there in {settle.settle_ns:.1f} ns.")
    if slowest == settle.name:
        words[-1] += " It is also the corner where the step testbench settles slowest."
    if settle.transistor_residue is not None:
        words[-1] += (f" The transistor step of the same model bench folder ({transistor_source}) leaves "
                      f"{settle.transistor_residue * 1e6:.3g} ppm.")
    else:
        words[-1] += " The model bench folder of that corner holds no transistor step."
    for paragraph_words in words:
        text += paragraph(paragraph_words)
    return text


# agreement

def agreement_table(corners, values):
    judged = {value.corner: value for value in values if value.row == "model_settling"}
    body = [[corner.name, f"{corner.settle_ns:.1f}",
             f"{read_printed(corner.folder / 'command.log', 'transistor_settle_ns'):.1f}",
             f"{judged[corner.name].value:.1f}" if corner.name in judged else "not judged"] for corner in corners]
    return list_table(["Corner", "Model (ns)", "Transistors (ns)", "err_pct"], body, "28 24 24 24")


# power-down

PD_FIGURES = ("vdd_pd_ua", "vddo_pd_ua", "ibias_pd_ua", "outp_v", "outm_v")
WAKE_ROWS = ("wakeup", "wakeup_short", "wakeup_ramp")


def row_spec(config, row):
    found = [spec for spec in config["spec"] if spec["name"] == row]
    if len(found) != 1:
        raise DataError(f"{CONFIG} has {len(found)} rows named {row}, expected one")
    return found[0]


def row_figure(config, row, bench):
    """The figure that ROW reads from BENCH (long_ns for wakeup)."""
    spec = row_spec(config, row)
    match = re.fullmatch(rf"{bench}\.(\w+)", spec["figure"])
    if not match:
        raise DataError(f"row {row} reads {spec['figure']}, not a figure of the {bench} bench")
    return match.group(1)


def every_corner(values, row, names):
    """Each corner's worst value of ROW, which must have one at every corner of NAMES."""
    found = by_corner(values, row)
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"the {row} row has no value at {missing[0]}")
    return found


@dataclass
class Leakage:
    corner: str
    total: float
    vdd: float
    vddo: float
    ibias: float
    outp: float
    outm: float


def power_down(run, values, names):
    """Each corner's power-down current as judged, and its split by pin and the output levels from the pd log."""
    totals = every_corner(values, "pd_current", names)
    found = []
    for name in names:
        log = Path(run) / "spec" / "pd" / totals[name].folder / "run.log"
        printed = [read_printed(log, figure) for figure in PD_FIGURES]
        found.append(Leakage(name, totals[name].value, *printed))
    return found


def leakage_table(leakages):
    body = [[item.corner, number(item.total), number(item.vdd), number(item.vddo), number(item.ibias),
             f"{item.outp:.3f}", f"{item.outm:.3f}"] for item in leakages]
    return list_table(["Corner", "Total (uA)", "vdd (uA)", "vddo (uA)", "ibias pin (uA)", "outp (V)",
                       "outm (V)"], body, "22 13 13 13 13 13 13")


def power_down_text(leakages, typical, config, conditions, source):
    highest = max(leakages, key=lambda item: item.total)
    pin = max(leakages, key=lambda item: item.ibias)
    levels = [level for item in leakages for level in (item.outp, item.outm)]
    limits = {row: limit_text(row_spec(config, row), with_unit=True)
              for row in ("pd_current", "pd_current_tt", "ibias_pd")}
    words = (f"The table gives the current of each pin with pd high, from the pd testbench ({source}) at "
             f"every corner, and the level at which each output rests. The IP draws at most "
             f"{number(highest.total)} uA in power-down, at {highest.corner} "
             f"({describe(conditions[highest.corner])}), and the pd_current row allows "
             f"{limits['pd_current']}. At tt it draws {number(typical.value)} uA "
             f"(pd_current_tt, {limits['pd_current_tt']}). The ibias pin takes at most "
             f"{number(pin.ibias)} uA, at {pin.corner} (ibias_pd, {limits['ibias_pd']}). The outputs "
             f"rest between {min(levels):.3f} V and {max(levels):.3f} V.")
    return leakage_table(leakages) + paragraph(words)


# wake-up

def common_mode(value):
    """The source common mode of a place such as 'tt vicm=0.85'."""
    match = re.search(rf"\bvicm=({NUMBER})(?:[ ,]|$)", value.where)
    if not match:
        raise DataError(f"{value.row} at {value.where!r}: no source common mode in the place")
    return float(match.group(1))


def wake_picks(values, names):
    """Each wake-up row's worst value at every corner."""
    return {row: every_corner(values, row, names) for row in WAKE_ROWS}


def wake_table(picks, names):
    body = []
    for name in names:
        cells = [name]
        for row in WAKE_ROWS:
            place = picks[row][name]
            cells += [number(place.value), f"{common_mode(place):g}"]
        body.append(cells)
    return list_table(["Corner", "wakeup (ns)", "vicm (V)", "wakeup_short (ns)", "vicm (V)",
                       "wakeup_ramp (mV)", "vicm (V)"], body, "22 13 13 13 13 13 13")


def duration_text(seconds):
    if seconds >= 1e-6:
        return f"{seconds * 1e6:.3g} us"
    return f"{seconds * 1e9:.3g} ns"


def wake_text(picks, held, names, config, conditions, source):
    words = []
    for row, what in (("wakeup", f"after {duration_text(held['wakeup'])} of power-down"),
                      ("wakeup_short", f"after a pd pulse of {duration_text(held['wakeup_short'])}")):
        corner, _ = worst({name: value.value for name, value in picks[row].items()})
        place = picks[row][corner]
        words.append(f"The slowest wake-up {what} is {number(place.value)} ns, at {corner} "
                     f"({describe(conditions[corner])}) with the source common mode at "
                     f"{common_mode(place):g} V, and the {row} row allows "
                     f"{limit_text(row_spec(config, row), with_unit=True)}.")
    corner, _ = worst({name: value.value for name, value in picks["wakeup_ramp"].items()})
    place = picks["wakeup_ramp"][corner]
    words.append(f"With pd held high through the supply ramp, the state after the release is at most "
                 f"{number(place.value)} mV from the amplifier's own, at {corner} with the source common "
                 f"mode at {common_mode(place):g} V (wakeup_ramp, "
                 f"{limit_text(row_spec(config, 'wakeup_ramp'), with_unit=True)}).")
    words.append(f"Every figure comes from the wake testbench ({source}).")
    return wake_table(picks, names) + paragraph(" ".join(words))


def release_names(config):
    """The names that the wake bench's extractor gives the releases of pd, in order."""
    bench = next((bench for bench in config.get("bench", []) if bench["name"] == "wake"), {})
    words = shlex.split(bench.get("post", ""))
    if "--names" not in words[:-1]:
        raise DataError(f"{CONFIG} has no wake bench whose post command names the releases")
    return [name.strip() for name in words[words.index("--names") + 1].split(",")]


def release_of(config, row):
    """The release of pd whose wake-up time ROW reads (long for wakeup)."""
    figure = row_figure(config, row, "wake")
    if not figure.endswith("_ns"):
        raise DataError(f"row {row} reads wake.{figure}, not a wake-up time")
    return figure[:-len("_ns")]


@dataclass
class Release:
    time: np.ndarray
    output: np.ndarray
    common: np.ndarray
    held: float
    end: float
    wake_ns: float = None


def releases(path, names):
    """Every release of pd in a wake.txt, with time from its falling edge."""
    table = read_wrdata(path, 3)
    time, (output, common, pin) = table.scale, table.vectors
    falling, rising = wake.crossings(time, pin, (pin.max() + pin.min()) / 2)
    if len(falling) < len(names):
        raise DataError(f"{path}: {len(falling)} releases of pd, expected {len(names)}")
    found = {}
    for name, edge in zip(names, falling):
        before = [moment for moment in rising if moment < edge]
        after = [moment for moment in rising if moment > edge]
        if not before:
            raise DataError(f"{path}: pd does not rise before the release {name}")
        end = after[0] if after else time[-1]
        found[name] = Release(time - edge, output, common, edge - before[-1], end - edge)
    return found


def wake_corners(values):
    """tt and the corner that wakes slowest."""
    slowest, _ = worst({name: value.value for name, value in by_corner(values, "wakeup").items()})
    return ["tt"] if slowest == "tt" else ["tt", slowest]


# plots

def plot_corners(values):
    """tt, fast and the slowest-settling corner (slow in its place if that is tt or fast)."""
    settle = {name: value.value for name, value in by_corner(values, "settling").items()}
    slowest, _ = worst(settle)
    picked = ["tt", "fast", slowest] if slowest not in ("tt", "fast") else ["tt", "slow", "fast"]
    missing = [name for name in picked if name not in settle]
    if missing:
        raise DataError(f"the settling row has no value at {missing[0]}")
    return picked


def figure(size=(6.4, 3.4)):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot, pyplot.figure(figsize=size, dpi=100)


def save(pyplot, canvas, name, description):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    canvas.tight_layout()
    canvas.savefig(path, metadata={"Software": "scripts/datasheet.py", "Description": description})
    pyplot.close(canvas)
    if path.stat().st_size > PLOT_BYTES:
        raise DataError(f"{path}: {path.stat().st_size // 1000} kB, too large for the datasheet")
    return path


def plot_step(run, picked, values, source, label):
    settle = by_corner(values, "settling")
    pyplot, canvas = figure((6.4, 3.2))
    axes = [canvas.add_subplot(1, 2, index) for index in (1, 2)]
    for name in picked:
        place = settle[name]
        time, output, _ = read_step(Path(run) / "spec" / "step" / place.folder / "step.txt")
        boundaries = list(EDGES[1:]) + [time[-1]]
        for axis, start, end, edge in zip(axes, EDGES, boundaries, ("rising", "falling")):
            before = window_mean(time, output, start - FINAL, start)
            settled = window_mean(time, output, end - FINAL, end)
            inside = (time >= start) & (time <= end - FINAL)
            error = np.abs(output[inside] - settled) / abs(settled - before)
            axis.semilogy((time[inside] - start) * 1e9, np.maximum(error, 1e-7), label=place.where)
            axis.set_title(f"{edge} edge", fontsize=9)
    for axis in axes:
        axis.axhline(1e-3, color="gray", linestyle="--", linewidth=0.8)
        axis.set_xlim(0, 150)
        axis.set_ylim(1e-6, 2)
        axis.set_xlabel("time after the edge (ns)")
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("|error| / step")
    axes[1].legend(fontsize=7)
    return save(pyplot, canvas, "step_error.png", f"Settling error of the step testbench, {source}, {label}")


def plot_loop(run, picked, values, source, label):
    margin = by_corner(values, "pm_differential", larger_is_worse=False)
    pyplot, canvas = figure((6.4, 4.0))
    magnitude, phase = canvas.add_subplot(2, 1, 1), canvas.add_subplot(2, 1, 2)
    for name in picked:
        place = margin[name]
        table = read_wrdata(Path(run) / "spec" / "loop" / place.folder / "loop.txt", 4, complex_values=True)
        loop = loop_gain(*table.vectors)
        text = f"{place.where}, {place.value:.1f} deg"
        magnitude.semilogx(table.scale, 20 * np.log10(np.abs(loop)), label=text)
        phase.semilogx(table.scale, np.degrees(np.unwrap(np.angle(loop))))
    magnitude.set_ylabel("|T| (dB)")
    magnitude.axhline(0, color="gray", linewidth=0.8)
    magnitude.legend(fontsize=7)
    phase.set_ylabel("phase of T (deg)")
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-360, 20)
    phase.set_yticks([-360, -270, -180, -90, 0])
    for axis in (magnitude, phase):
        axis.set_xlim(1e3, 1e9)
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    return save(pyplot, canvas, "loop_gain.png", f"Differential loop gain by Tian's method, {source}, {label}")


def plot_noise(corners, picked, source, label):
    by_name = {corner.name: corner for corner in corners}
    pyplot, canvas = figure((6.4, 3.2))
    axis = canvas.add_subplot(1, 1, 1)
    for name in picked:
        params = by_name[name].params
        axis.loglog(params.noise_frequency, params.noise_density * 1e9, label=name)
    low, high = model.ADC_BAND
    axis.axvspan(low, high, color="gray", alpha=0.15, label="ADC band")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_yticks([10, 20, 50, 100, 200], labels=["10", "20", "50", "100", "200"])
    axis.minorticks_off()
    axis.tick_params(labelsize=8)
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=7)
    return save(pyplot, canvas, "input_noise.png", f"Input-referred noise spectrum, {source}, {label}")


def plot_wake(traces, label):
    """Differential output and common mode after the release of pd, one curve per run folder."""
    pyplot, canvas = figure((6.4, 4.0))
    output, common = canvas.add_subplot(2, 1, 1), canvas.add_subplot(2, 1, 2, sharex=canvas.axes[0])
    end = min(found.end for found in traces.values())
    for where, found in traces.items():
        shown = (found.time >= -0.1 * end) & (found.time <= end)
        time = found.time[shown] * 1e9
        line, = output.plot(time, found.output[shown], linewidth=1,
                            label=f"{where}, {found.wake_ns:.0f} ns")
        common.plot(time, found.common[shown], linewidth=1, color=line.get_color())
        for axis in (output, common):
            axis.axvline(found.wake_ns, color=line.get_color(), linestyle="--", linewidth=0.8)
    output.set_ylabel("v(outp, outm) (V)")
    output.legend(fontsize=7)
    common.set_ylabel("common mode (V)")
    common.set_xlabel("time after pd falls (ns)")
    for axis in (output, common):
        axis.axvline(0, color="gray", linewidth=0.8)
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)
    return save(pyplot, canvas, "wakeup.png", f"Wake-up after power-down, {label}")


def image(path, caption):
    return [f".. figure:: {path.relative_to(TABLES.parent).as_posix()}", "", *(
        "   " + line if line else "" for line in paragraph(caption))]


# page

def section(name, lines):
    return [f".. begin {name}", ""] + lines + [f".. end {name}", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet", description=__doc__.splitlines()[0])
    parser.add_argument("--commit", default="HEAD", help="the commit that the sign-off runs were made of")
    args = parser.parse_args(argv)

    try:
        commit = commit_of(args.commit)
        whole = read_run(RUN.name, commit)
        report, values, config = whole.report, whole.values, whole.config
        statuses = {about: row["Status"] for about, row in whole.table.items()}
        runs = [read_run(name, commit) for name in DRAWN]

        locked = locked_rows(config)
        conditions = {corner["name"]: corner for corner in config["corner"]}
        found = bench_sources(config)
        benches = {name: source.label for name, source in found.items()}
        rows = performance(config, locked, values, statuses, benches)
        cells = [row for run in runs for row in own_rows(run)]

        corners = model_corners(RUN, list(conditions))
        for corner in corners:
            evaluate(corner)
        spread = network_spread(values)
        picks = budget(corners, offset_sigma(values))

        names = list(conditions)
        leakages = power_down(RUN, values, names)
        typical = every_corner(values, "pd_current_tt", ["tt"])["tt"]
        wakes = wake_picks(values, names)
        order = release_names(config)
        long_name, short_name = release_of(config, "wakeup"), release_of(config, "wakeup_short")

        areas = [cell_area(run, run.name) for run in runs]
        extraction = RUNS / MACRO / "netlists" / f"{MACRO}.spice"
        summing = net_capacitance(extraction, SUMMING_NODES)

        run_label = f"signoff run at commit {commit}"
        picked = plot_corners(values)
        step_plot = plot_step(RUN, picked, values, benches["step"], run_label)
        loop_plot = plot_loop(RUN, picked, values, benches["loop"], run_label)
        noise_plot = plot_noise(corners, picked, benches["model"], run_label)

        plotted, held = {}, {}
        shown = wake_corners(values)
        for name in shown:
            place = wakes["wakeup"][name]
            path = RUN / "spec" / "wake" / place.folder / "wake.txt"
            found_releases = releases(path, order)
            plotted[place.where] = replace(found_releases[long_name], wake_ns=place.value)
            if name == "tt":
                held = {"wakeup": found_releases[long_name].held, "wakeup_short": found_releases[short_name].held}
        wake_plot = plot_wake(plotted, f"{benches['wake']}, {run_label}")
    except DataError as error:
        sys.stderr.write(f"datasheet: error: {error}\n")
        return 1

    configs = [CONFIG] + [run.path for run in runs]
    intro = (f"The figures come from ``signoff run`` of {listing(configs)}, all on commit {commit}, whose "
             f"committed inputs match the hashes in every report. The run of {CONFIG} (signoff "
             f"{report['version']}) has the verdict {report['verdict']}, and the runs of the drawn cells "
             f"have " + ", ".join(f"{run.report['verdict']} ({run.name})" for run in runs) + ".")
    qualified = sorted({status for status in statuses.values()
                        if status not in ("met", "met (stretch)") and status.startswith("met")})
    if qualified:
        intro += f" signoff labels rows of the whole circuit {' and '.join(map(repr, qualified))}."
    for run in [None] + runs:
        listed = (report if run is None else run.report)["not_run"]
        if listed:
            intro += f" The run of {CONFIG if run is None else run.path} lists as not run: {', '.join(map(str, listed))}."
    intro += (" The model figures come from the model bench folders of the same run, and every statistic "
              "of mismatch samples and every err_pct is the one that signoff judged.")

    lines = [f".. Generated by scripts/datasheet.py ({COMMAND}) from the signoff runs of "
             f"{', '.join(configs)} at commit {commit}. Run it again rather than editing this file.", ""]
    lines += section("run", paragraph(intro))
    lines += section("sources", sources_table(config, found))
    lines += section("performance", performance_table(rows))
    lines += section("conditions", conditions_table(rows))
    lines += section("cells", own_rows_table(cells))
    lines += section("budget", budget_text(picks, corners, values, conditions, spread,
                                           benches["rnet"], benches["step"],
                                           benches["model"].removeprefix("model and ")))
    macro = next(item for item in areas if item.cell == MACRO)
    placed = sum(item.area for item in areas if item.cell != MACRO)
    lines += section("area", area_table(areas) + paragraph(
        f"Each figure comes from the extracted layout in the cell's own run. The three cells take "
        f"{placed:.0f} um2, or {100 * placed / macro.area:.0f} % of the macro's {macro.area:.0f} um2, "
        f"and the rest holds the channel, the straps, the rails and the gaps between them. The wiring "
        f"figure of {MACRO} is all "
        f"of the extracted capacitance of the macro, the wiring inside the cells included."))
    lines += section("summing-nodes", summing_text(summing, extraction.relative_to(ROOT).as_posix()))
    lines += section("agreement", agreement_table(corners, values))
    lines += section("step-plot", image(step_plot, (
        f"Settling error of the step testbench at {', '.join(picked)}, {benches['step']}, {run_label}. "
        f"Each corner is shown at the source common mode where it settles slowest. "
        f"The dashed line is the 0.1% band.")))
    lines += section("loop-plot", image(loop_plot, (
        f"Differential loop gain T by Tian's method at {', '.join(picked)}, {benches['loop']}, {run_label}, "
        f"each at the source common mode with the least phase margin.")))
    lines += section("noise-plot", image(noise_plot, (
        f"Input-referred noise at {', '.join(picked)}, each at its own temperature, with the resistors "
        f"and the 50 Ohm source, {benches['model']}, from the model bench folders of this run. The grey band is the ADC band "
        f"of the error budget.")))

    lines += section("power-down", power_down_text(leakages, typical, config, conditions, benches["pd"]))
    lines += section("wake-up", wake_text(wakes, held, names, config, conditions, benches["wake"]))
    lines += section("wakeup-plot", image(wake_plot, (
        f"Differential output and output common mode after {duration_text(held['wakeup'])} of "
        f"power-down at {' and '.join(shown)}, each at the source common mode where it wakes "
        f"slowest, {benches['wake']}, {run_label}. Time runs from the falling edge of pd, and the dashed "
        f"lines mark each wake-up time.")))

    TABLES.write_text("\n".join(lines).rstrip() + "\n", encoding="utf-8")
    print(f"datasheet: wrote {TABLES.relative_to(ROOT)}, {step_plot.name}, {loop_plot.name}, "
          f"{noise_plot.name} and {wake_plot.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
