"""The start-up bench gives a time only when the outputs come up to the amplifier's state."""

import pytest

from conftest import run_bench_on_stand_in

# stand-ins for the amplifier, built from ideal elements for this test only
HEALTHY = """.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd lp
bp outp vss v=v(vocm)*(1 - 0.2/0.9)
bm outm vss v=v(vocm)*(1 + 0.2/0.9)
.ends
"""
STUCK = """.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd lp
rp outp vdd 1k
rm outm vdd 1k
rpl outp vss 1meg
rml outm vss 1meg
.ends
"""


def test_healthy_power_up_gives_the_ramp_time(tmp_path):
    log, figures = run_bench_on_stand_in(tmp_path, "startup", HEALTHY)
    assert float(figures["state_err_mv"]) < 1
    assert float(figures["time_us"]) == pytest.approx(1.0, abs=0.02), log


def test_outputs_at_a_rail_give_no_time(tmp_path):
    log, figures = run_bench_on_stand_in(tmp_path, "startup", STUCK)
    assert float(figures["state_err_mv"]) > 500
    assert "time_us" not in figures, log
    assert "no start-up time is given" in log
