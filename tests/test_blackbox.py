"""The Verilog blackbox has the macro's ports in the order of its subcircuit."""

import json
import shutil
import subprocess

import pytest

from conftest import ROOT, subcircuit_ports

SUPPLIES = ["vdd", "vddo", "vss"]
DIRECTIONS = {"vdd": "inout", "vddo": "inout", "vss": "inout", "inp": "input", "inm": "input",
              "outp": "output", "outm": "output", "vocm": "input", "ibias": "input", "pd": "input",
              "lp": "input"}


def read_module(frontend, defines, folder):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    output = folder / "eupnea_drive.json"
    script = f"{frontend} {defines} {ROOT / 'verilog' / 'eupnea_drive.v'}; write_json {output}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    modules = json.loads(output.read_text())["modules"]
    assert list(modules) == ["eupnea_drive"], list(modules)
    return modules["eupnea_drive"]


@pytest.mark.parametrize("frontend", ["read_verilog", "read_slang"])
@pytest.mark.parametrize("power_pins", [True, False])
def test_ports_follow_the_subcircuit(tmp_path, frontend, power_pins):
    ports = subcircuit_ports("eupnea_drive")
    if not power_pins:
        ports = [port for port in ports if port not in SUPPLIES]
    module = read_module(frontend, "-DUSE_POWER_PINS" if power_pins else "", tmp_path)

    assert int(module["attributes"].get("blackbox", "0"), 2) == 1
    assert module["cells"] == {}
    assert list(module["ports"]) == ports
    for name, port in module["ports"].items():
        assert port["direction"] == DIRECTIONS[name], name
        assert len(port["bits"]) == 1, name
