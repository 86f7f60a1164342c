"""Model against transistors at one corner: block decks, parameter file, model and step.

Run by signoff as a command bench. It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR, runs each deck of benches/ through ngspice with the cells
include replaced by the corner's models and netlists, writes model.json, and
prints the model's and the transistors' 0.1% settling times and err_pct.
"""

import json
import os
import re
import subprocess
from pathlib import Path

from eupnea import model
from eupnea.aol import open_loop_gain
from eupnea.settling import settling
from eupnea.tian import loop_gain
from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata, report, spice_number

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
PARENT = ROOT / "spice" / "eupnea_drive.spice"
NGSPICE_MINUTES = 20

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted", re.IGNORECASE)


class Corner:
    """The corner's header and netlist, and the folder that its runs write to."""

    def __init__(self, header, netlist, folder, params=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.params = dict(params or {})
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DataError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise DataError(f"{missing[0]} is not set; run this through signoff")
        return cls(*(os.environ[name] for name in names))

    def deck(self, name):
        """BENCHES/NAME.sp with the corner's models and cells, written to the run folder."""
        lines = bench_lines(name)
        header = self.header.read_text(encoding="ascii").splitlines()
        written = []
        for line in lines:
            match = _INCLUDE.match(line)
            if line.strip().lower() == ".end":
                continue
            if match and match.group(1) == "cells.spice":
                written += [f".include {self.header}", f".include {self.netlist}", f".include {PARENT}"]
            elif match:
                written.append(f".include {(BENCHES / match.group(1)).resolve()}")
            else:
                written.append(line)

        # the deck's own defaults must not outlive the corner's values
        written += [line for line in header if line.lower().startswith(".param")]
        written += [f".param {key}={value}" for key, value in self.params.items()]
        written.append(".end")

        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(written) + "\n", encoding="ascii")
        return path

    def value(self, name, default):
        """A .param of the run: its own, else the header's last, else DEFAULT."""
        text = self.params.get(name)
        if text is None:
            text = default
            for line in self.header.read_text(encoding="ascii").splitlines():
                match = _PARAM.match(line)
                if match and match.group(1).lower() == name.lower():
                    text = match.group(2)
        try:
            return spice_number(str(text))
        except ValueError as error:
            raise DataError(f"{self.header}: .param {name}: {error}") from None

    def run(self, name):
        """Run one deck; return what it printed as NAME = VALUE pairs."""
        deck = self.deck(name)
        log = self.folder / f"{name}.log"
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=60 * NGSPICE_MINUTES)
        except FileNotFoundError:
            raise DataError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DataError(f"{name}: ngspice ran over {NGSPICE_MINUTES} minutes") from None
        log.write_text(result.stdout + result.stderr, encoding="utf-8")
        if result.returncode != 0:
            raise DataError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in (result.stdout + result.stderr).splitlines():
            if _TROUBLE.search(line):
                raise DataError(f"{name}: ngspice reported '{line.strip()}', see {log}")

        printed = {}
        for line in result.stdout.splitlines():
            match = _PRINTED.match(line)
            if match:
                printed[match.group(1).lower()] = float(match.group(2))
        return printed

    def printed(self, name, *wanted):
        values = self.run(name)
        missing = [key for key in wanted if key not in values]
        if missing:
            raise DataError(f"{name}: the deck printed no {missing[0]}")
        return [values[key] for key in wanted]

    def table(self, name, count, complex_values=False):
        return read_wrdata(self.folder / name, count, complex_values)


def bench_lines(name):
    source = BENCHES / f"{name}.sp"
    try:
        return source.read_text(encoding="ascii").splitlines()
    except OSError as error:
        raise DataError(f"{source}: {error.strerror}") from None


def deck_default(name, param):
    """The value that BENCHES/NAME.sp gives PARAM in its own .param line."""
    for line in bench_lines(name):
        match = _PARAM.match(line)
        if match and match.group(1).lower() == param.lower():
            try:
                return spice_number(match.group(2))
            except ValueError as error:
                raise DataError(f"{BENCHES / name}.sp: .param {param}: {error}") from None
    raise DataError(f"{BENCHES / name}.sp: no .param {param}")


def parameters(corner, label):
    """Run the block decks at CORNER and return the model's parameters."""
    corner.run("loop")
    sweep = corner.table("loop.txt", 4, complex_values=True)
    loop = loop_gain(*sweep.vectors)

    corner.run("aol")
    table = corner.table("aol.txt", 2, complex_values=True)
    a0_db = open_loop_gain(table.scale, *table.vectors)["gain_db"]

    rin, rf = corner.printed("rnet", "rin", "rf")
    slew_rise, slew_fall = corner.printed("slew", "slew_rise", "slew_fall")

    corner.run("noise_spectrum")
    noise = corner.table("noise_spectrum.txt", 2)

    # signoff's --at rsource=... reaches the decks through the header, so the model must read it there too
    rs = corner.value("rsource", 50)
    return model.Parameters(label, sweep.scale, loop, a0_db, rin, rf, rs, slew_rise * 1e6, slew_fall * 1e6,
                            noise.scale, noise.vectors[0], noise_output=noise.vectors[1])


def transistor_settling(corner):
    corner.run("step")
    table = corner.table("step.txt", 2)
    return settling(table.scale, table.vectors[0], table.vectors[1], [100e-9, 400e-9], final=20e-9)


def compare(corner, label):
    """Model and transistor figures at one corner; writes model.json beside the runs."""
    params = parameters(corner, label)
    (corner.folder / "model.json").write_text(
        json.dumps(params.to_dict(), indent=1) + "\n", encoding="utf-8")
    # the model takes the output step that its own gain makes of the bench's input step
    input_step = corner.value("vstep", deck_default("step", "vstep"))
    output_step = abs(model.closed_loop_gain(params)) * input_step
    predicted = model.figures(params, step=output_step)
    measured = transistor_settling(corner)

    figures = {f"model_{key}": value for key, value in predicted.items()}
    figures["model_step_v"] = output_step
    figures["transistor_settle_ns"] = measured["settle_ns"]
    figures["transistor_settle_out_rise_ns"] = measured["settle_fall_ns"]
    figures["transistor_settle_out_fall_ns"] = measured["settle_rise_ns"]
    figures["transistor_gain"] = measured["gain"]
    figures["err_pct"] = 100 * abs(predicted["settle_ns"] - measured["settle_ns"]) / measured["settle_ns"]
    return figures


def main(argv=None):
    parser = CommandParser(prog="eupnea.model_bench", description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        figures = compare(corner, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    except DataError as error:
        fail(parser.prog, str(error))
    report(parser.prog, figures)


if __name__ == "__main__":
    main()
