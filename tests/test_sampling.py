import numpy as np
import pytest

from conftest import assert_clean_failure, figures, write_wrdata
from eupnea.sampling import sampling, tracks
from eupnea.wrdata import DataError

VDD = 1.8
LEVEL = 0.6
PERIOD = 200e-9
TRACK = 100e-9
FIRST = 300e-9
EDGE = 0.5e-9
TAU = 8e-9
RESIDUE = np.exp(-(TRACK - EDGE / 2) / TAU)


def grid(count=6, step=0.1e-9):
    """Time points on the clock's corners, as the simulator places its breakpoints."""
    end = FIRST + count * PERIOD
    corners = [FIRST + index * PERIOD + offset for index in range(count)
               for offset in (0, EDGE / 2, EDGE, TRACK, TRACK + EDGE)]
    uniform = np.arange(0, end + step / 2, step)
    apart = np.min(np.abs(uniform[:, None] - np.array(corners)[None, :]), axis=1) > step / 10
    return np.sort(np.concatenate((uniform[apart], corners)))


def clock(time, count=6):
    level = np.zeros_like(time)
    for index in range(count):
        start = FIRST + index * PERIOD
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - start - TRACK) / EDGE, 0, 1)
        level = np.maximum(level, VDD * (rise - fall))
    return level


def network(time, kicks, count=6, pedestal=0.0):
    """Output and sampled value that jump KICK away from LEVEL as the switch closes and decay with TAU."""
    output = np.full_like(time, LEVEL)
    sampled = np.zeros_like(time)
    for index, kick in enumerate(kicks[:count]):
        start = FIRST + index * PERIOD
        tracking = (time >= start + EDGE / 2) & (time <= start + TRACK)
        decay = LEVEL + kick * np.exp(-(time[tracking] - start - EDGE / 2) / TAU)
        output[tracking] = decay
        sampled[tracking] = decay
        held = (time > start + TRACK) & (time < start + PERIOD)
        sampled[held] = LEVEL + kick * RESIDUE + pedestal
    return output, sampled


def test_error_at_the_end_of_each_track():
    time = grid()
    kicks = [-0.8, -0.8, -0.9, -0.8, -0.8, -0.8]
    output, sampled = network(time, kicks)
    result = sampling(time, output, sampled, clock(time))
    assert result["err_mv"] == pytest.approx(0.9 * RESIDUE * 1e3, rel=1e-6)
    assert result["kick_v"] == pytest.approx(-0.9, rel=1e-6)


def test_pedestal_after_the_switch_opens_is_left_out():
    time = grid()
    output, sampled = network(time, [-0.8] * 6, pedestal=5e-3)
    result = sampling(time, output, sampled, clock(time))
    assert result["err_mv"] == pytest.approx(0.8 * RESIDUE * 1e3, rel=1e-6)


def test_worst_error_of_either_sign():
    time = grid()
    output, sampled = network(time, [-0.8] * 6)
    readout = np.argmin(np.abs(time - (FIRST + 3 * PERIOD + TRACK)))
    sampled[readout] = LEVEL + 0.4e-3
    result = sampling(time, output, sampled, clock(time))
    assert result["err_mv"] == pytest.approx(0.4, rel=1e-6)


def test_reference_is_the_output_before_the_first_track():
    time = grid()
    output, sampled = network(time, [-0.8] * 6)
    output[time < FIRST - 20e-9] += 0.1
    result = sampling(time, output, sampled, clock(time))
    assert result["err_mv"] == pytest.approx(0.8 * RESIDUE * 1e3, rel=1e-6)


def test_tracks_end_where_the_clock_leaves_its_rail():
    time = grid()
    phases = tracks(time, clock(time))
    assert len(phases) == 6
    for index, (start, end) in enumerate(phases):
        assert time[start] == pytest.approx(FIRST + index * PERIOD, abs=1e-15)
        assert time[end] == pytest.approx(FIRST + index * PERIOD + TRACK, abs=1e-15)


@pytest.mark.parametrize("change, message", [
    ("few", "expected at least 5"),
    ("flat", "never moves"),
    ("inside", "begins inside a track"),
    ("unfinished", "does not end"),
    ("early", "does not fit"),
])
def test_undefined_answers_fail(change, message):
    time = grid()
    output, sampled = network(time, [-0.8] * 6)
    drive = clock(time)
    settled = 20e-9
    if change == "few":
        drive = clock(time, count=4)
    elif change == "flat":
        drive = np.zeros_like(time)
    elif change == "inside":
        keep = time > FIRST + 50e-9
        time, output, sampled, drive = time[keep], output[keep], sampled[keep], drive[keep]
    elif change == "unfinished":
        keep = time < FIRST + 5 * PERIOD + 50e-9
        time, output, sampled, drive = time[keep], output[keep], sampled[keep], drive[keep]
    elif change == "early":
        settled = 400e-9
    with pytest.raises(DataError, match=message):
        sampling(time, output, sampled, drive, settled=settled)


# a simulated case and the command line

def test_deck_with_ideal_switches(ngspice, cli):
    folder = ngspice("sampling_rc.cir")
    result = cli("sampling", folder / "sample.txt")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["err_mv", "kick_v"]

    # charge sharing, then one time constant from the switch's closing at mid-edge
    output, sample, level = 0.1e-12, 2e-12, 0.6
    kick = -2 * level * sample / (output + sample)
    tau = 2e3 * (output + sample)
    assert printed["kick_v"] == pytest.approx(kick, rel=0.01)
    assert printed["err_mv"] == pytest.approx(abs(kick) * np.exp(-(20e-9 - 0.25e-9) / tau) * 1e3, rel=0.01)


def test_command_line_failures(tmp_path, cli):
    time = grid()
    output, sampled = network(time, [-0.8] * 6)
    assert_clean_failure(cli("sampling", tmp_path / "absent.txt"), "no such file")

    two = write_wrdata(tmp_path / "two.txt", time, output, sampled)
    assert_clean_failure(cli("sampling", two), "columns")

    good = write_wrdata(tmp_path / "good.txt", time, output, sampled, clock(time))
    assert_clean_failure(cli("sampling", good, "--samples", "7"), "expected at least 7")
    assert_clean_failure(cli("sampling", good, "--settled", "2O0n"), "2O0n")


# the track-phase plot

def test_plot_of_both_reset_cases(tmp_path):
    from eupnea.sampling_plot import plot

    time = grid()
    for reset, kick in (("0", -0.4), ("1", -0.8)):
        folder = tmp_path / f"slow_reset_{reset}"
        folder.mkdir()
        write_wrdata(folder / "sample.txt", time, *network(time, [kick] * 6), clock(time))
    output = tmp_path / "plots" / "track.png"
    plot(tmp_path, output, "slow", "a named run")
    assert output.read_bytes().startswith(b"\x89PNG")
    assert b"a named run" in output.read_bytes()


def test_plot_needs_both_reset_cases(tmp_path, cli):
    time = grid()
    folder = tmp_path / "slow_reset_0.0"
    folder.mkdir()
    write_wrdata(folder / "sample.txt", time, *network(time, [-0.4] * 6), clock(time))
    result = cli("sampling_plot", tmp_path, tmp_path / "track.png", "--corner", "slow", "--label", "run")
    assert_clean_failure(result, "opposite full scale")
