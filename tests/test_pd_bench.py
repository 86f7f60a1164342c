"""The power-down bench reads the current that the system's bias mirror pushes into the ibias pin."""

import tomllib

import pytest

from conftest import ROOT, run_bench_on_stand_in

# stand-ins for the amplifier, built from ideal elements for this test only
OFF = """.subckt eupnea_drive vdd vddo vss inp inm outp outm vocm ibias pd lp
rl vdd vss 100meg
rlo vddo vss 100meg
rp ibias vss 1g
rop outp inp 20k
rom outm inm 20k
.ends
"""
PIN_TO_GROUND = OFF.replace("rp ibias vss 1g", "rp ibias vss 1")


def limit(row):
    config = tomllib.loads((ROOT / "signoff" / "eupnea.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def test_switched_off_stand_in_draws_its_leakage(tmp_path):
    log, figures = run_bench_on_stand_in(tmp_path, "pd", OFF)
    assert figures["vdd_pd_ua"] == pytest.approx(0.018, rel=0.01), log
    assert figures["vddo_pd_ua"] == pytest.approx(0.018, rel=0.01), log
    assert figures["ibias_pd_ua"] == pytest.approx(0.0018, rel=0.01), log
    assert figures["pd_ua"] == pytest.approx(0.0378, rel=0.01), log


def test_pin_tied_to_ground_fails_both_rows(tmp_path):
    log, figures = run_bench_on_stand_in(tmp_path, "pd", PIN_TO_GROUND)
    assert figures["ibias_pd_ua"] == pytest.approx(20, rel=0.05), log
    assert figures["ibias_pd_ua"] > limit("ibias_pd")
    assert figures["pd_ua"] > limit("pd_current")
    assert figures["vdd_pd_ua"] == pytest.approx(0.018, rel=0.01), log
