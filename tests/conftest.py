import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# The machine is shared and the small solves here gain nothing from BLAS threads,
# so keep numpy (and the command lines started from the tests) to one thread.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "python"))


def subcircuit_ports(name):
    """The ports of .subckt NAME in spice/NAME.spice, in order."""
    for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    pytest.fail(f"spice/{name}.spice has no .subckt {name} line")


def kit_models(corner="tt"):
    """A .lib line for the PDK's models, for decks whose fixtures hold kit devices."""
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not library.is_file():
        pytest.fail(f"no combined sky130A model library under PDK_ROOT ({root})")
    return f".lib {library} {corner}\n"


def run_bench_on_stand_in(folder, bench, stand_in):
    """Run benches/BENCH.sp in FOLDER with STAND_IN as its cells; return the log and the printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(ROOT / "benches" / f"{bench}.sp", folder)
    for fixture in (ROOT / "benches").glob("*.spice"):
        shutil.copy(fixture, folder)
    (folder / "cells.spice").write_text(kit_models() + stand_in)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.e]+)\s*$", done.stdout)}
    return done.stdout + done.stderr, figures


def write_wrdata(path, time, *vectors):
    """A wrdata file of real VECTORS, each after its own copy of TIME."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def run_ngspice(deck, folder):
    """Run a deck from tests/cases with FOLDER as the working folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck in its own folder under tmp_path and return that folder."""

    def run(deck):
        folder = tmp_path / Path(deck).stem
        folder.mkdir()
        return run_ngspice(deck, folder)

    return run


@pytest.fixture
def cli():
    """Run an extractor's command line and return the completed process."""

    def run(module, *arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
        return subprocess.run([sys.executable, "-m", f"eupnea.{module}", *map(str, arguments)],
                              capture_output=True, text=True, env=environment, timeout=60)

    return run


FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def figures(stdout):
    """Parse NAME = VALUE lines, which must be all that was printed."""
    parsed = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def assert_clean_failure(result, *words):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    for word in words:
        assert word in lines[0], lines[0]


def rst_table_rows(text):
    """Body rows of the first list-table in TEXT, as lists of cell texts."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:])
    return rows[1:]
