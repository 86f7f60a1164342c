import numpy as np
import pytest

from conftest import assert_clean_failure, figures, write_wrdata
from eupnea.wake import wake
from eupnea.wrdata import DataError

VDD = 1.8
TARGET = -0.4
VOCM = 0.9
BAND = 1.2e-3
OFF_LEVEL = 0.08


def pin(time, pulses):
    """pd high over each (start, end) pulse, with 1 ns edges."""
    level = np.zeros_like(time)
    for start, end in pulses:
        level = np.maximum(level, VDD * np.clip((time - start) / 1e-9, 0, 1) * np.clip((end - time) / 1e-9, 0, 1))
    return level


def recovery(time, releases, taus, final=TARGET, off=OFF_LEVEL):
    """The output at OFF until each release, then an exponential towards FINAL with its own time constant."""
    output = np.full_like(time, off)
    for release, tau, end in zip(releases, taus, list(releases[1:]) + [np.inf]):
        after = (time >= release) & (time < end)
        output[after] = final + (off - final) * np.exp(-(time[after] - release) / tau)
    return output


def case(taus, common_tau=None, final=TARGET, step=1e-9):
    """Two pd pulses, released at 1 us and 3 us, each followed by 1.5 us of normal operation."""
    time = np.arange(0, 4.5e-6 + step / 2, step)
    pulses = [(0, 1e-6), (2.5e-6, 3e-6)]
    releases = [end + 0.5e-9 for _, end in pulses]
    output = recovery(time, releases, taus, final)
    if common_tau is None:
        common = np.full_like(time, VOCM)
    else:
        common = recovery(time, releases, [common_tau] * 2, VOCM, VOCM + 0.1)
    return time, output, common, pin(time, pulses), releases


def expected_ns(tau, off=OFF_LEVEL, band=BAND):
    return tau * np.log(abs(off - TARGET) / band) * 1e9


@pytest.mark.parametrize("taus", [(40e-9, 90e-9), (90e-9, 40e-9)], ids=["slower_second", "slower_first"])
def test_exponential_wake_ups(taus):
    time, output, common, pd, _ = case(taus)
    result = wake(time, output, common, pd, ["first", "second"])
    assert result["first_ns"] == pytest.approx(expected_ns(taus[0]), abs=1.5)
    assert result["second_ns"] == pytest.approx(expected_ns(taus[1]), abs=1.5)
    assert result["first_err_mv"] < 0.01
    assert result["second_err_mv"] < 0.01


def test_slow_common_mode_sets_the_time():
    time, output, common, pd, _ = case((40e-9, 40e-9), common_tau=100e-9)
    result = wake(time, output, common, pd, ["first", "second"])
    common_ns = 100e-9 * np.log(0.1 / 5e-3) * 1e9
    assert common_ns > expected_ns(40e-9)
    assert result["first_ns"] == pytest.approx(common_ns, abs=1.5)
    assert result["second_ns"] == pytest.approx(common_ns, abs=1.5)


def test_common_mode_inside_its_band_throughout():
    time, output, common, pd, _ = case((60e-9, 60e-9))
    result = wake(time, output, common + 3e-3, pd, ["first", "second"])
    assert result["first_ns"] == pytest.approx(expected_ns(60e-9), abs=1.5)


def test_wrong_final_state_gives_no_time():
    time, output, common, pd, _ = case((40e-9, 40e-9), final=0.3)
    result = wake(time, output, common, pd, ["first", "second"])
    assert result["first_err_mv"] == pytest.approx(700, abs=1)
    assert "first_ns" not in result and "second_ns" not in result


def test_state_error_counts_the_common_mode():
    time, output, common, pd, _ = case((40e-9, 40e-9))
    result = wake(time, output, common + 30e-3, pd, ["first", "second"])
    assert result["first_err_mv"] == pytest.approx(30, abs=0.1)
    assert "first_ns" not in result


def test_output_that_is_still_moving_fails():
    time, output, common, pd, releases = case((40e-9, 40e-9))

    # a drift of 40 mV/us after the second release: near the state, but never inside the band
    after = time >= releases[1]
    output[after] = TARGET + 0.06 * (time[-1] - time[after]) / (time[-1] - releases[1])
    with pytest.raises(DataError, match="still outside the band"):
        wake(time, output, common, pd, ["first", "second"])


def test_release_count_must_match_the_names():
    time, output, common, pd, _ = case((40e-9, 40e-9))
    with pytest.raises(DataError, match="2 releases of pd, expected 3"):
        wake(time, output, common, pd, ["ramp", "long", "short"])


def test_pin_that_never_moves_fails():
    time, output, common, _, _ = case((40e-9, 40e-9))
    with pytest.raises(DataError, match="never moves"):
        wake(time, output, common, np.zeros_like(time), ["first"])


def test_command_line(tmp_path, cli):
    time, output, common, pd, _ = case((40e-9, 90e-9))
    path = write_wrdata(tmp_path / "wake.txt", time, output, common, pd)
    result = cli("wake", path, "--names", "long,short")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"long_ns", "long_err_mv", "short_ns", "short_err_mv"}
    assert printed["short_ns"] == pytest.approx(expected_ns(90e-9), abs=1.5)


def test_command_line_without_a_time_says_why(tmp_path, cli):
    time, output, common, pd, _ = case((40e-9, 40e-9), final=0.3)
    path = write_wrdata(tmp_path / "wake.txt", time, output, common, pd)
    result = cli("wake", path, "--names", "long,short")
    assert result.returncode == 0
    assert set(figures(result.stdout)) == {"long_err_mv", "short_err_mv"}
    assert "no wake-up time after the release long" in result.stderr


def test_missing_file_fails(tmp_path, cli):
    assert_clean_failure(cli("wake", tmp_path / "none.txt", "--names", "long"), "no such file")


def test_two_vectors_fail(tmp_path, cli):
    time, output, common, _, _ = case((40e-9, 40e-9))
    path = write_wrdata(tmp_path / "wake.txt", time, output, common)
    assert_clean_failure(cli("wake", path, "--names", "long,short"), "columns")


def test_garbled_file_fails(tmp_path, cli):
    path = tmp_path / "wake.txt"
    path.write_text("0 0.1 0 0.9 0 1.8\n1e-9 x 1e-9 0.9 1e-9 1.8\n")
    assert_clean_failure(cli("wake", path, "--names", "long"), "line 2")


def test_repeated_names_are_refused(tmp_path, cli):
    time, output, common, pd, _ = case((40e-9, 40e-9))
    path = write_wrdata(tmp_path / "wake.txt", time, output, common, pd)
    result = cli("wake", path, "--names", "long,long")
    assert result.returncode == 2
    assert "distinct" in result.stderr


def test_both_edges_of_a_mode_pin():
    # lp high from 1 us to 3 us: each edge starts an interval that ends at the next one
    step = 1e-9
    time = np.arange(0, 5e-6 + step / 2, step)
    lp = pin(time, [(1e-6, 3e-6)])
    edges = [1e-6 + 0.5e-9, 3e-6 - 0.5e-9]
    output = np.full_like(time, TARGET)
    for edge, tau in zip(edges, (40e-9, 60e-9)):
        after = time >= edge
        output[after] = TARGET + 2e-3 * np.exp(-(time[after] - edge) / tau)
    result = wake(time, output, np.full_like(time, VOCM), lp, ["enter", "leave"], edges="both")
    assert result["enter_ns"] == pytest.approx(40 * np.log(2e-3 / BAND), rel=0.02)
    assert result["leave_ns"] == pytest.approx(60 * np.log(2e-3 / BAND), rel=0.02)


def test_worst_over_both_edges(tmp_path, cli):
    step = 1e-9
    time = np.arange(0, 5e-6 + step / 2, step)
    lp = pin(time, [(1e-6, 3e-6)])
    output = np.full_like(time, TARGET)
    after = time >= 3e-6
    output[after] = TARGET + 2e-3 * np.exp(-(time[after] - 3e-6) / 50e-9)
    path = write_wrdata(tmp_path / "mode.txt", time, output, np.full_like(time, VOCM), lp)
    result = figures(cli("wake", path, "--names", "enter,leave", "--edges", "both", "--worst", "change").stdout)
    assert result["change_ns"] == pytest.approx(result["leave_ns"])
    assert result["change_ns"] > result["enter_ns"]
