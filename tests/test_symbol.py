"""The xschem symbol netlists to the eupnea_drive subcircuit with its ports in order."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, ROOT, subcircuit_ports


def netlist(schematic, folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"no sky130A xschemrc under PDK_ROOT ({os.environ.get('PDK_ROOT')})")

    # xschem can exit 1 at random when ~/.xschem is missing, as it is in CI
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    settings = f"set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", settings, "--rcfile", str(rcfile),
                           "-o", str(folder), str(schematic)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    output = folder / f"{schematic.stem}.spice"
    assert output.is_file(), f"xschem wrote no {output.name}\n{done.stdout}{done.stderr}"
    return output.read_text()


def test_instance_line_follows_the_subcircuit(tmp_path):
    ports = subcircuit_ports("eupnea_drive")
    text = netlist(CASES / "eupnea_drive_placed.sch", tmp_path)

    # the IP's own netlist defines eupnea_drive, so the symbol must not write an empty one
    assert not any(line.split()[:2] == [".subckt", "eupnea_drive"] for line in text.splitlines()), text
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    assert len(lines) == 1, f"expected one x1 instance line in\n{text}"
    words = lines[0]
    assert words[-1] == "eupnea_drive"
    assert words[1:-1] == ports
