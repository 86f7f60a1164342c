#!/usr/bin/env python3
"""Model against the transistors over load capacitance, source resistance and step size."""

import datetime
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
import numpy as np

from eupnea import model
from eupnea.wrdata import DataError, read_wrdata, spice_number
from pages import ROOT, list_table, paragraph

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/eupnea.toml"
SWEEP = ROOT / "build" / "model-sweeps"
RECORD = ROOT / "doc" / "model_sweeps.rst"
LOAD_PLOT = ROOT / "doc" / "plots" / "model_load.png"
STEP_PLOT = ROOT / "doc" / "plots" / "model_step_size.png"
COMMAND = "make model-sweeps"
BENCH = "model"
PARALLEL = 2

LOADS = ("1p", "1.5p", "2p", "3p", "4p")
LOAD_CORNERS = ("tt", "slow")
SOURCES = ("50", "200", "500", "1000")
SOURCE_CORNER = "tt"
STEPS = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6)
STEP_LOAD = "2p"
ERR_LIMIT = 15
SLEW_SHARE = 5

FIGURES = ("model_settle_ns", "transistor_settle_ns", "err_pct", "model_pm_deg", "transistor_gain")

# step.sp holds the source before each edge, at 100 ns and 400 ns
BEFORE_RISE = 95e-9
BEFORE_FALL = 395e-9


@dataclass
class Point:
    corner: str
    name: str
    value: str
    figures: dict = field(default_factory=dict)
    folder: Path = None
    failure: str = ""
    log: Path = None

    @property
    def label(self):
        return f"{self.corner} {self.name}={self.value}"

    @property
    def over(self):
        return not self.failure and self.figures["err_pct"] > ERR_LIMIT


# signoff output

def same_value(first, second):
    try:
        return math.isclose(spice_number(first), spice_number(second), rel_tol=1e-9)
    except ValueError:
        return False


def parse_output(text, corner, name, values):
    """Figures printed for each value of NAME at CORNER, or a reason why there are none."""
    found = {value: "signoff printed no figures" for value in values}
    for line in text.splitlines():
        head, separator, tail = line.partition(": ")
        words = head.split()
        if not separator or words[:2] != [BENCH, corner] or len(words) != 3 or "=" not in words[2]:
            continue
        key, _, printed = words[2].partition("=")
        value = next((value for value in values if key == name and same_value(printed, value)), None)
        if value is None:
            continue
        if "=" not in tail:
            found[value] = tail.strip()[:200] or "signoff printed an empty message"
            continue

        figures = {}
        for item in tail.split(", "):
            label, equals, number = item.partition("=")
            try:
                figures[label.strip()] = float(number) if equals else math.nan
            except ValueError:
                figures[label.strip()] = math.nan
        missing = [label for label in FIGURES if not math.isfinite(figures.get(label, math.nan))]
        found[value] = f"no {missing[0]} in the figures" if missing else figures
    return found


def run_folders(out, corner, name, values):
    """Run folder of each value, from the first line of its header.spice (e.g. '* tt cload=4p')."""
    folders = {}
    for header in sorted(Path(out).glob(f"spec/{BENCH}/*/header.spice")):
        lines = header.read_text(encoding="ascii", errors="replace").splitlines()
        words = lines[0].lstrip("* ").split() if lines else []
        if len(words) != 2 or words[0] != corner or "=" not in words[1]:
            continue
        key, _, printed = words[1].partition("=")
        for value in values:
            if key == name and same_value(printed, value):
                folders[value] = header.parent
    return folders


def output_step(path):
    """Size of the transistors' differential output step, from the step bench's step.txt."""
    table = read_wrdata(path, 2)
    if table.scale[0] > BEFORE_RISE or table.scale[-1] < BEFORE_FALL:
        raise DataError(f"{path}: the run does not cover {BEFORE_RISE * 1e9:g} ns to {BEFORE_FALL * 1e9:g} ns")
    before, after = np.interp([BEFORE_RISE, BEFORE_FALL], table.scale, table.vectors[0])
    return float(abs(after - before))


# simulations

def signoff_command(corner, name, values, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"{name}={','.join(values)}",
            "-j", str(PARALLEL), "--out", str(out)]


def sweep(corner, name, values):
    out = SWEEP / f"{name}-{corner}"
    log = SWEEP / f"{name}-{corner}.log"
    points = [Point(corner, name, value, log=log) for value in values]
    started = time.monotonic()
    try:
        result = subprocess.run(signoff_command(corner, name, values, out.relative_to(ROOT)),
                                cwd=ROOT, capture_output=True, text=True)
    except (OSError, subprocess.SubprocessError) as error:
        for point in points:
            point.failure = f"could not run signoff: {error}"
        return points, time.monotonic() - started
    output = result.stdout + result.stderr
    log.write_text(output)

    printed = parse_output(output, corner, name, values)
    folders = run_folders(out, corner, name, values)
    missed = "row model_settling, missed" in output
    for point in points:
        found = printed[point.value]
        point.folder = folders.get(point.value)
        if isinstance(found, str):
            point.failure = found
        else:
            point.figures = found
        if not point.failure and result.returncode != 0 and not missed:
            point.failure = f"signoff exited {result.returncode} without a missed row"
    return points, time.monotonic() - started


def model_at_output_step(folder):
    """Output step of the transistors and the model's settling in ns for that step."""
    if folder is None:
        raise DataError("the point has no run folder")
    step = output_step(Path(folder) / "step.txt")
    params = model.Parameters.load(Path(folder) / "model.json")
    return step, model.settling_time(params, step=step)["settle"] * 1e9


def step_sweep(folder, steps=STEPS):
    """Model settling in ns at each step size, from one model.json."""
    if folder is None:
        raise DataError("the load point has no run folder")
    params = model.Parameters.load(Path(folder) / "model.json")
    loop = model.fitted_loop(params)
    return {step: model.settling_time(params, step=step, loop=loop)["settle"] * 1e9 for step in steps}


# page

def number(value, digits=1):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def status(point):
    if point.failure:
        return f"**FAILED** ({point.failure})"
    return f"**over {ERR_LIMIT}%**" if point.over else "within"


def figure(point, key, digits=1):
    return "" if point.failure else number(point.figures[key], digits)


def load_rows(points):
    return [[point.corner, f"{spice_number(point.value) * 1e12:g}", figure(point, "model_settle_ns"),
             figure(point, "transistor_settle_ns"), figure(point, "err_pct"), figure(point, "model_pm_deg"),
             status(point)] for point in points]


def source_rows(points, at_step):
    rows = []
    for point in points:
        found = at_step.get(point.value)
        step = settle = error = ""
        if isinstance(found, tuple):
            measured = point.figures["transistor_settle_ns"]
            step, settle = number(found[0], 3), number(found[1])
            error = number(100 * abs(found[1] - measured) / measured)
        elif isinstance(found, str):
            settle = "**FAILED**"
        rows.append([point.value, figure(point, "model_settle_ns"), figure(point, "transistor_settle_ns"),
                     figure(point, "err_pct"), step, settle, error, figure(point, "model_pm_deg"),
                     status(point)])
    return rows


def slewing_onset(settle, share=SLEW_SHARE):
    """Least step whose settling exceeds the smallest step's by more than SHARE percent."""
    steps = sorted(settle)
    base = settle[steps[0]]
    return next((step for step in steps if settle[step] > base * (1 + share / 100)), None)


def step_rows(steps, results):
    rows = []
    for step in steps:
        row = [f"{step:g}"]
        for corner in LOAD_CORNERS:
            settle = results.get(corner)
            if isinstance(settle, dict):
                row += [number(settle[step]), number(100 * (settle[step] / settle[steps[0]] - 1))]
            else:
                row += ["**FAILED**", ""]
        rows.append(row)
    return rows


def problems(loads, sources, at_step, steps):
    """Every failed point and every point over the bound, as (line, failed)."""
    found = []
    for point in loads + sources:
        log = os.path.relpath(point.log, ROOT) if point.log else "no log"
        if point.failure:
            found.append((f"{point.label}: failed, {point.failure} ({log})", True))
        elif point.over:
            found.append((f"{point.label}: err_pct {point.figures['err_pct']:.1f}, over {ERR_LIMIT}% ({log})",
                          False))
    for value, result in at_step.items():
        if isinstance(result, str):
            found.append((f"{SOURCE_CORNER} rsource={value}: the model at the transistors' step failed, {result}",
                          True))
    for corner in LOAD_CORNERS:
        if not isinstance(steps.get(corner), dict):
            found.append((f"step size at {corner}: failed, {steps.get(corner, 'not run')}", True))
    return found


def record(path, commit, day, loads, sources, at_step, steps, minutes):
    """Write the page and return its list of misses and failures."""
    listed = problems(loads, sources, at_step, steps)
    lines = [f".. Generated by scripts/model_sweeps.py ({COMMAND}) at commit {commit} on {day}. "
             "Run it again rather than editing this file.", "",
             "Model against the transistors", "=============================", ""]
    lines += paragraph(f"""
        The Python model takes its parameters from block decks at one corner (the loop gain T(jw)
        from the loop bench's probe, the loaded open-loop gain, Rin and Rf, the slew rates of the
        open-loop core and the noise spectrum) and predicts the 0.1% settling time of the step
        bench. Its sign-off row holds it within {ERR_LIMIT}% of the transistors with the bench's
        own 2 pF and 50 Ohm per side. Here we move the load and the source resistance away from
        those values and run the model bench at each point, so the parameters are extracted again
        and the transistor step runs beside them. The transistors are the extracted core with the
        schematic bias and resistor network. Each sweep is one run of""")
    lines += [".. code-block:: sh", "",
              "   " + " ".join(signoff_command("CORNER", "NAME", ["VALUE", "..."], "OUT")), ""]
    lines += paragraph(f"""
        so two points run at once, each as a series of single-threaded ngspice runs. err_pct is
        the gap between the two settling times as a share of the transistors' time, and the
        phase margin is that of the loop deck at the same point. A point over {ERR_LIMIT}% or a run that
        failed stays in its table and is listed under Misses and failures. The three sweeps took
        {minutes:.0f} minutes in all.""")
    ran = [point for point in loads + sources if not point.failure]
    if ran:
        worst = max(ran, key=lambda point: point.figures["err_pct"])
        lines += paragraph(f"The worst err_pct is {worst.figures['err_pct']:.1f}% at {worst.label}.")

    lines += ["Load capacitance", "----------------", ""]
    lines += paragraph(f"""
        The load (cload) stands for the ADC's sampling capacitor on each side and is swept at
        {' and '.join(LOAD_CORNERS)} with 50 Ohm sources. It sets the output pole of the Miller
        amplifier, so the phase margin falls as the load grows.""")
    lines += list_table(["Corner", "cload (pF)", "Model (ns)", "Transistors (ns)", "err_pct",
                         "Phase margin (deg)", "Status"], load_rows(loads))
    lines += [f".. image:: plots/{LOAD_PLOT.name}", "   :alt: settling time against load, model and transistors",
              ""]

    lines += ["Source resistance", "-----------------", ""]
    lines += paragraph(f"""
        The source resistance per side (rsource) is swept at {SOURCE_CORNER} with 2 pF loads. It
        adds to Rin, so it raises the feedback factor and lowers the closed-loop gain to
        -Rf/(Rin + rsource). Note that the step bench keeps its 0.305 V source step, so the
        transistors' output step shrinks with the gain. The model bench runs the model at the
        output step that the model's own gain makes of that source step, and err_pct is the
        bench's own. The next three figures of each row check that choice against the output
        step that the transistors made (read from their step.txt), with the model run at that
        step and its error against the transistors.""")
    lines += list_table(["rsource (Ohm)", "Model (ns)", "Transistors (ns)", "err_pct",
                         "Output step (Vppd)", "Model at that step (ns)", "Error at that step (%)",
                         "Phase margin (deg)", "Status"], source_rows(sources, at_step))

    lines += ["Step size", "---------", ""]
    lines += paragraph(f"""
        The model alone is run over output steps from {STEPS[0]:g} to {STEPS[-1]:g} Vppd with the
        parameter files of the {STEP_LOAD[:-1]} pF points at {' and '.join(LOAD_CORNERS)}
        (model.settling_time with step set). A small step settles as the linear loop does. Once
        the pair's error reaches its large-signal limit, the output slews at the rate that the slew
        deck measured and the settling time grows. The excess is the settling time against that
        of the {STEPS[0]:g} Vppd step.""")
    onsets = []
    for corner in LOAD_CORNERS:
        settle = steps.get(corner)
        if isinstance(settle, dict):
            onset = slewing_onset(settle)
            onsets.append(f"{onset:g} Vppd at {corner}" if onset else f"beyond {STEPS[-1]:g} Vppd at {corner}")
    if onsets:
        lines += paragraph(f"""
            The first step that settles more than {SLEW_SHARE}% slower than the smallest one is
            {' and '.join(onsets)}.""")
    header = ["Step (Vppd)"]
    for corner in LOAD_CORNERS:
        header += [f"{corner} (ns)", f"{corner} excess (%)"]
    sizes = sorted({step for settle in steps.values() if isinstance(settle, dict) for step in settle})
    lines += list_table(header, step_rows(sizes or list(STEPS), steps))
    lines += [f".. image:: plots/{STEP_PLOT.name}", "   :alt: model settling time against step size", ""]

    lines += ["Misses and failures", "-------------------", ""]
    if listed:
        lines += [f"- {line}." for line, _ in listed]
    else:
        lines.append(f"Every point ran, and every one was within {ERR_LIMIT}%.")
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return listed


# plots

def plot_load(path, loads):
    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in zip(LOAD_CORNERS, ("tab:blue", "tab:red")):
        points = [point for point in loads if point.corner == corner and not point.failure]
        load = [spice_number(point.value) * 1e12 for point in points]
        axes.plot(load, [point.figures["model_settle_ns"] for point in points], "-", color=colour,
                  label=f"{corner}, model")
        axes.plot(load, [point.figures["transistor_settle_ns"] for point in points], "o--", color=colour,
                  label=f"{corner}, transistors")
    finish(path, figure_, axes, "Load per side (pF)")


def plot_steps(path, steps):
    figure_, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, colour in zip(LOAD_CORNERS, ("tab:blue", "tab:red")):
        settle = steps.get(corner)
        if isinstance(settle, dict):
            axes.plot(list(settle), list(settle.values()), "o-", color=colour, label=f"{corner}, model")
    finish(path, figure_, axes, "Output step (Vppd)")


def finish(path, figure_, axes, label):
    axes.set_xlabel(label)
    axes.set_ylabel("0.1% settling (ns)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure_.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(path, metadata={"Software": None})
    plt.close(figure_)


def main():
    SWEEP.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    started = time.monotonic()

    loads = []
    for corner in LOAD_CORNERS:
        points, seconds = sweep(corner, "cload", LOADS)
        loads += points
        print(f"cload at {corner}: {seconds / 60:.1f} min", flush=True)
    sources, seconds = sweep(SOURCE_CORNER, "rsource", SOURCES)
    print(f"rsource at {SOURCE_CORNER}: {seconds / 60:.1f} min", flush=True)
    for point in loads + sources:
        state = f"FAILED, {point.failure}" if point.failure else ", ".join(
            f"{key} {point.figures[key]:.4g}" for key in FIGURES)
        print(f"{point.label}: {state}", flush=True)

    at_step = {}
    for point in sources:
        if not point.failure:
            try:
                at_step[point.value] = model_at_output_step(point.folder)
            except DataError as error:
                at_step[point.value] = str(error)

    # model only, on the parameter files of the bench's own load
    steps = {}
    for corner in LOAD_CORNERS:
        point = next(point for point in loads if point.corner == corner and point.value == STEP_LOAD)
        try:
            if point.failure:
                raise DataError(f"the {point.label} point failed")
            steps[corner] = step_sweep(point.folder)
        except DataError as error:
            steps[corner] = str(error)
        print(f"step size at {corner}: {steps[corner]}", flush=True)

    minutes = (time.monotonic() - started) / 60
    listed = record(RECORD, commit, datetime.date.today(), loads, sources, at_step, steps, minutes)
    plot_load(LOAD_PLOT, loads)
    plot_steps(STEP_PLOT, steps)
    print(f"wrote {os.path.relpath(RECORD, ROOT)}, {os.path.relpath(LOAD_PLOT, ROOT)} and "
          f"{os.path.relpath(STEP_PLOT, ROOT)} after {minutes:.1f} min")
    for line, _ in listed:
        print(f"  {line}")
    return 1 if any(failed for _, failed in listed) else 0


if __name__ == "__main__":
    sys.exit(main())
