"""The start-up bench gives a time only when the outputs come up to the amplifier's state."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import kit_models

ROOT = Path(__file__).resolve().parent.parent

# stand-ins for the amplifier, built from ideal elements for this test only
HEALTHY = """.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd
bp outp vss v=v(vocm)*(1 - 0.2/0.9)
bm outm vss v=v(vocm)*(1 + 0.2/0.9)
.ends
"""
STUCK = """.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd
rp outp vdd 1k
rm outm vdd 1k
rpl outp vss 1meg
rml outm vss 1meg
.ends
"""


def run_startup(tmp_path, stand_in):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    for name in ("startup.sp", "dut.spice", "bias_source.spice"):
        shutil.copy(ROOT / "benches" / name, tmp_path)
    (tmp_path / "cells.spice").write_text(kit_models() + stand_in)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    return done.stdout, figures


def test_healthy_power_up_gives_the_ramp_time(tmp_path):
    log, figures = run_startup(tmp_path, HEALTHY)
    assert float(figures["state_err_mv"]) < 1
    assert float(figures["time_us"]) == pytest.approx(1.0, abs=0.02), log


def test_outputs_at_a_rail_give_no_time(tmp_path):
    log, figures = run_startup(tmp_path, STUCK)
    assert float(figures["state_err_mv"]) > 500
    assert "time_us" not in figures, log
    assert "no start-up time is given" in log
