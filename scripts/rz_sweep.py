#!/usr/bin/env python3
"""Loop, step and model benches with the nulling resistors Rz1 and Rz2 at 80%, 100% and 120%."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from pages import ROOT, commit_label, list_table, load, paragraph

SWEEP = ROOT / "build" / "rz-sweep"
RECORD = ROOT / "doc" / "rz_sweep.rst"
CONFIG = "signoff/eupnea.toml"
SCHEMATIC = "xschem/ed_stage2.sch"
NETLIST = "build/netlist/ed_stage2.spice"
RESISTORS = ("Rz1", "Rz2")
SCALES = (80, 100, 120)
SOURCE_CM = ("0.85", "0.95")
FIGURES = {"loop": ("pm_deg", "ugf_mhz"), "step": ("settle_ns",),
           "model": ("model_settle_ns", "transistor_settle_ns", "err_pct")}
WORST = {"pm_deg": min, "ugf_mhz": min, "settle_ns": max}
# the model bench's row names no source common mode, so it runs at the deck's 0.9 V alone
SOURCE_POINTS = {"loop": SOURCE_CM, "step": SOURCE_CM, "model": (None,)}
ERR_LIMIT = 15
PARALLEL = 2
COMMAND = "make rz-sweep"


@dataclass
class Run:
    scale: int
    corner: str
    bench: str
    values: dict = field(default_factory=dict)
    missed: list = field(default_factory=list)
    failure: str = ""
    log: Path = None


# configuration and schematic

def corners(config):
    found = load(config).get("corner", [])
    if not found:
        raise SystemExit(f"rz_sweep: no corners in {config}")
    return found


def resistor_lines(text):
    """Line index and (W, L) of each Rz instance in the schematic."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        for name in RESISTORS:
            if re.search(rf"\{{name={name}\s", line):
                width = re.search(r"\sW=([0-9.]+)", line)
                length = re.search(r"\sL=([0-9.]+)", line)
                if not (width and length):
                    raise SystemExit(f"rz_sweep: {name} in {SCHEMATIC} has no plain W and L")
                found[name] = (index, float(width.group(1)), float(length.group(1)))
    missing = [name for name in RESISTORS if name not in found]
    if missing:
        raise SystemExit(f"rz_sweep: {', '.join(missing)} not found in {SCHEMATIC}")
    sizes = {(width, length) for _, width, length in found.values()}
    if len(sizes) != 1:
        raise SystemExit(f"rz_sweep: {' and '.join(RESISTORS)} are drawn at different sizes")
    return found, sizes.pop()


def with_length(text, found, length):
    lines = text.splitlines(keepends=True)
    for index, _, _ in found.values():
        lines[index] = re.sub(r"(\sL=)[0-9.]+", rf"\g<1>{length:g}", lines[index], count=1)
    return "".join(lines)


# resistance against length

def resistance_fit(width, length):
    """Ohm at the drawn length and per um of length, from the kit's res_high_po model at tt, 27 C.

    The head resistance does not scale with length, so the lengths for 80% and 120% are
    solved from this straight line rather than scaled directly.
    """
    folder = SWEEP / "resistance"
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = folder / "rz.sp"
    deck.write_text(f"""* Rz resistance at its drawn length and 1 um longer
.lib {library} tt
.temp 27
vdrawn drawn 0 1
xdrawn drawn 0 0 sky130_fd_pr__res_high_po w={width:g} l={length:g}
vlonger longer 0 1
xlonger longer 0 0 sky130_fd_pr__res_high_po w={width:g} l={length + 1:g}
.control
set num_threads=1
op
let drawn_ohm = -1/i(vdrawn)
let longer_ohm = -1/i(vlonger)
print drawn_ohm longer_ohm
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "rz.log").write_text(result.stdout + result.stderr)
    printed = dict(re.findall(r"^(\w+_ohm) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or set(printed) != {"drawn_ohm", "longer_ohm"}:
        raise SystemExit(f"rz_sweep: the resistance run failed, see {folder / 'rz.log'}")
    drawn = float(printed["drawn_ohm"])
    return drawn, float(printed["longer_ohm"]) - drawn


def lengths(width, length):
    drawn, slope = resistance_fit(width, length)
    sized = {}
    for scale in SCALES:
        target = length if scale == 100 else round(length + (scale / 100 - 1) * drawn / slope, 2)
        sized[scale] = (target, drawn + slope * (target - length))
    return drawn, sized


# copies of the project

def prepare(scale, found, target):
    copy = SWEEP / str(scale)
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))

    schematic = copy / SCHEMATIC
    text = schematic.read_text()
    schematic.write_text(with_length(text, found, target))

    # the core as its leaves with their wire-load estimates, in place of the netlists that LVS reads
    config = copy / CONFIG
    config.write_text(config.read_text().replace("build/lvs/", "build/netlist/"))

    result = subprocess.run(["make", "netlist"], cwd=copy, capture_output=True, text=True)
    (copy / "build").mkdir(exist_ok=True)
    (copy / "build" / "netlist.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return f"make netlist failed in {copy.relative_to(ROOT)}"
    netlist = (copy / NETLIST).read_text()
    for name in RESISTORS:
        if not re.search(rf"^X{name} .* L={target:g} ", netlist, re.MULTILINE | re.IGNORECASE):
            return f"the netlist of {copy.relative_to(ROOT)} does not carry {name} at L {target:g}"
    return ""


def signoff_command(run):
    return ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "--schematic",
            "-j", "1", "--out", f"build/signoff/rz-{run.bench}-{run.corner}"]


def attempt(run):
    try:
        return simulate(run)
    except (OSError, subprocess.SubprocessError) as error:
        run.failure = f"could not run signoff: {error}"
        return run


def simulate(run):
    copy = SWEEP / str(run.scale)
    result = subprocess.run(signoff_command(run), cwd=copy, capture_output=True, text=True)
    output = result.stdout + result.stderr
    run.log = SWEEP / "logs" / f"{run.scale}-{run.bench}-{run.corner}.log"
    run.log.write_text(output)
    return read_output(run, output, result.returncode)


def read_output(run, output, returncode):
    """Fill RUN from what signoff printed for it."""
    # figure lines read "BENCH CORNER vicm=0.85: name=value, ...", errors "BENCH CORNER: message"
    printed, complaints = {}, []
    for line in output.splitlines():
        head, separator, tail = line.partition(": ")
        words = head.split()
        if not separator or words[:2] != [run.bench, run.corner]:
            continue
        if "=" not in tail:
            complaints.append(tail)
            continue
        where = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        values = {}
        for item in tail.split(", "):
            name, equals, value = item.partition("=")
            try:
                values[name] = float(value) if equals else None
            except ValueError:
                values[name] = None
            if values[name] is not None and not math.isfinite(values[name]):
                values[name] = None
        printed[where.get("vicm")] = values

    points = SOURCE_POINTS[run.bench]
    for vicm in points:
        for name in FIGURES[run.bench]:
            value = printed.get(vicm, {}).get(name)
            if value is None:
                run.failure = f"no {name}" + (f" at source common mode {vicm} V" if vicm else "")
                if complaints:
                    run.failure += f" ({complaints[0][:160]})"
                return run
    for name in FIGURES[run.bench]:
        run.values[name] = WORST.get(name, max)(printed[vicm][name] for vicm in points)

    run.missed = re.findall(r"^row (\w+), missed", output, re.MULTILINE)
    if returncode != 0 and not run.missed:
        run.failure = f"signoff exited {returncode} without a missed row"
    return run


# record

def cell(run, name):
    return "**FAILED**" if run.failure else f"{run.values[name]:.1f}"


def record(path, corner_table, width, drawn, sized, results):
    corner_names = [corner["name"] for corner in corner_table]
    levels = dict.fromkeys(corner["res"] for corner in corner_table if "res" in corner)
    spread = ", ".join(
        f"res {level} at {' and '.join(c['name'] for c in corner_table if c.get('res') == level)}"
        for level in levels)

    lines = [f".. Generated by scripts/rz_sweep.py ({COMMAND}). Run it again rather than editing this file.",
             "", "Nulling resistor sweep", "======================", ""]
    lines += paragraph(width=88, words="""
        Rz1 and Rz2 in ed_stage2 set the zero of the Miller compensation, so the phase margin
        and the settling time move with their spread. We run the loop and step testbenches with
        both resistors at 80% and 120% of their drawn value, and at the drawn value, at every
        corner of the sign-off configuration and at source common modes of 0.85 V and 0.95 V.
        Each figure is the worst of the two source common modes: the least phase margin, the
        lowest unity-gain frequency and the longest settling time.""")
    lines += paragraph(width=88, words=f"""
        The model bench runs in the same copy at each corner. It makes the model's parameters
        from the block decks (loop gain, loaded gain, Rin and Rf, slew rates and noise) with
        the changed Rz, predicts the 0.1% settling time, and runs the transistor step beside it
        at the deck's source common mode of 0.9 V. Its transistor figure can therefore differ
        from the step column, which is the worst of 0.85 V and 0.95 V. err_pct is the model
        against its own transistor run, and the sign-off row holds it to {ERR_LIMIT}%.""")
    lines += paragraph(width=88, words=f"""
        The figures come from the schematic: the netlists that LVS reads, which are the xschem
        netlists with the kit's junction areas but without their wire-load estimates, since every
        cell of the configuration is drawn. Each value has its own copy of the project under build/rz-sweep/,
        in which only the length of Rz1 and Rz2 is changed and the netlists are built again.
        This page was written by ``{COMMAND}`` at commit {commit_label()}, which runs scripts/rz_sweep.py
        outside CI.
        It ran each testbench at each corner in each copy with""")
    lines += [".. code-block:: sh", "", "   " + " ".join(signoff_command(Run(0, "CORNER", "BENCH"))), ""]

    lines += ["Resistor values", "---------------", ""]
    lines += paragraph(width=88, words=f"""
        The res_high_po head resistance does not scale with length, so the lengths are solved
        for the resistance in the kit's model at tt and 27 C (width {width:g} um). The resistor
        corners ({spread}) move Rz on top of these values, together with every other
        resistor.""")
    lines += list_table(["Rz", "L (um)", "Resistance at tt (Ohm)"],
                        [[f"{scale}%", f"{sized[scale][0]:g}",
                          f"{sized[scale][1]:.0f} ({100 * sized[scale][1] / drawn:.1f}%)"] for scale in SCALES])

    lines += ["Results", "-------", ""]
    lines += paragraph(width=88, words="""
        The last column names the sign-off rows of the three benches that signoff reports as
        missed in that run (model_settling for an err_pct over the bound). A run that printed
        no figure shows as FAILED and is listed below.""")
    modelled = [results[scale, corner, "model"] for corner in corner_names for scale in SCALES]
    modelled = [run for run in modelled if not run.failure]
    if modelled:
        worst = max(modelled, key=lambda run: run.values["err_pct"])
        lines += paragraph(width=88, words=f"""
            The worst err_pct is {worst.values['err_pct']:.1f}% at {worst.corner} with Rz at
            {worst.scale}%.""")
    rows, failures = [], []
    for corner in corner_names:
        for scale in SCALES:
            runs = [results[scale, corner, bench] for bench in FIGURES]
            loop, step, model = runs
            notes = sorted(set(loop.missed + step.missed + model.missed))
            notes += [f"{run.bench} FAILED" for run in runs if run.failure]
            rows.append([corner, f"{scale}%", cell(loop, "pm_deg"), cell(loop, "ugf_mhz"),
                         cell(step, "settle_ns"), cell(model, "model_settle_ns"),
                         cell(model, "transistor_settle_ns"), cell(model, "err_pct"),
                         ", ".join(notes) if notes else "none"])
            failures += [run for run in runs if run.failure]
    lines += list_table(["Corner", "Rz", "pm_deg", "ugf_mhz", "settle_ns", "Model (ns)",
                         "Transistors at 0.9 V (ns)", "err_pct", "Rows missed"], rows)

    lines += ["Failed runs", "-----------", ""]
    if failures:
        for run in failures:
            log = run.log.relative_to(ROOT) if run.log else "no log"
            lines.append(f"- {run.bench} at {run.corner} with Rz at {run.scale}%: {run.failure} ({log}).")
    else:
        lines.append("Every run printed its figures.")
    path.write_text("\n".join(lines).rstrip("\n") + "\n")
    return failures


def main():
    corner_table = corners(CONFIG)
    corner_names = [corner["name"] for corner in corner_table]
    text = (ROOT / SCHEMATIC).read_text()
    found, (width, length) = resistor_lines(text)
    drawn, sized = lengths(width, length)
    for scale in SCALES:
        target, ohms = sized[scale]
        print(f"Rz at {scale}%: L {target:g} um, {ohms:.0f} Ohm at tt", flush=True)

    (SWEEP / "logs").mkdir(parents=True, exist_ok=True)
    runs = []
    for scale in SCALES:
        try:
            failure = prepare(scale, found, sized[scale][0])
        except (OSError, subprocess.SubprocessError) as error:
            failure = f"could not prepare the copy: {error}"
        if failure:
            print(f"Rz {scale}%: FAILED, {failure}", flush=True)
        for corner in corner_names:
            for bench in FIGURES:
                runs.append(Run(scale, corner, bench, failure=failure,
                                log=SWEEP / str(scale) / "build" / "netlist.log" if failure else None))

    # at most two signoff runs at once, each on one core
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        pending = [run for run in runs if not run.failure]
        for run in pool.map(attempt, pending):
            state = f"FAILED, {run.failure}" if run.failure else ", ".join(
                f"{name} {value:.4g}" for name, value in run.values.items())
            print(f"{run.bench} {run.corner} Rz {run.scale}%: {state}", flush=True)

    results = {(run.scale, run.corner, run.bench): run for run in runs}
    failures = record(RECORD, corner_table, width, drawn, sized, results)
    print(f"wrote {os.path.relpath(RECORD, ROOT)}")
    if failures:
        print(f"rz_sweep: {len(failures)} of {len(runs)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
