import numpy as np
import pytest

from conftest import assert_clean_failure, figures, write_wrdata
from eupnea.settling import settling
from eupnea.wrdata import DataError

EDGES = (50e-9, 350e-9)
END = 650e-9
DELAY = 2e-9
GAIN = -4.0
LN1000 = np.log(1000)


def source(time, first=0.15, rise=1e-9):
    """Bench EMF from -first to +first at the first edge and back at the second, 1 ns ramps."""
    ramp = lambda start: np.clip((time - start) / rise, 0, 1)
    return -first + 2 * first * ramp(EDGES[0]) - 2 * first * ramp(EDGES[1])


def exponential(time, tau, start):
    lag = np.clip(time - start - DELAY, 0, None)
    return 1 - np.exp(-lag / tau)


def underdamped(time, start, zeta=0.4, natural=2 * np.pi * 50e6):
    lag = np.clip(time - start - DELAY, 0, None)
    damped = natural * np.sqrt(1 - zeta**2)
    envelope = np.exp(-zeta * natural * lag)
    return 1 - envelope * (np.cos(damped * lag) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * lag))


def response(time, first_tau, second_tau, first=0.15):
    """Output of an inverting amplifier of gain -4 with one time constant per edge."""
    step = 2 * first * GAIN
    output = -first * GAIN + step * exponential(time, first_tau, EDGES[0])
    return output - step * exponential(time, second_tau, EDGES[1])


def grid(step=0.1e-9):
    # a slightly uneven time step, as the simulator writes it
    uniform = np.arange(0, END + step / 2, step)
    return uniform + 0.3 * step * np.sin(uniform / step * 0.7) * (uniform > 0) * (uniform < END)


@pytest.mark.parametrize("first", [0.15, -0.15], ids=["rises_first", "falls_first"])
@pytest.mark.parametrize("first_tau, second_tau", [(5e-9, 8e-9), (8e-9, 5e-9)])
def test_exponential_edges(first, first_tau, second_tau):
    time = grid()
    result = settling(time, response(time, first_tau, second_tau, first), source(time, first), EDGES)

    first_settle = (DELAY + first_tau * LN1000) * 1e9
    second_settle = (DELAY + second_tau * LN1000) * 1e9
    if first > 0:
        rise, fall = first_settle, second_settle
    else:
        rise, fall = second_settle, first_settle

    assert result["settle_rise_ns"] == pytest.approx(rise, abs=0.01)
    assert result["settle_fall_ns"] == pytest.approx(fall, abs=0.01)
    assert result["settle_ns"] == pytest.approx(max(rise, fall), abs=0.01)
    assert result["gain"] == pytest.approx(GAIN, abs=1e-4)


def test_ringing_edge_counts_the_last_excursion():
    time = grid(0.05e-9)
    output = 0.6 - 1.2 * underdamped(time, EDGES[0]) + 1.2 * exponential(time, 5e-9, EDGES[1])
    result = settling(time, output, source(time), EDGES)

    # reference from a 1 ps grid
    fine = np.arange(EDGES[0], EDGES[1], 1e-12)
    outside = np.abs(underdamped(fine, EDGES[0]) - 1) > 1e-3
    expected = (fine[np.flatnonzero(outside)[-1]] - EDGES[0]) * 1e9

    assert result["settle_rise_ns"] == pytest.approx(expected, abs=0.02)
    assert result["settle_fall_ns"] == pytest.approx((DELAY + 5e-9 * LN1000) * 1e9, abs=0.01)
    assert result["gain"] == pytest.approx(GAIN, abs=1e-4)


def test_band_option_scales_the_time():
    time = grid()
    result = settling(time, response(time, 5e-9, 5e-9), source(time), EDGES, band=1e-2)
    assert result["settle_ns"] == pytest.approx((DELAY + 5e-9 * np.log(100)) * 1e9, abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    (dict(edges=EDGES, tau=100e-9), "does not enter the band"),
    (dict(edges=EDGES, final=400e-9), "does not fit"),
    (dict(edges=(350e-9, 50e-9)), "increasing order"),
    (dict(edges=(50e-9, 700e-9)), "inside the data"),
    (dict(edges=EDGES, band=0.0), "band"),
    (dict(edges=EDGES, flat=True), "input does not step"),
])
def test_undefined_answers_fail(arguments, message):
    time = grid()
    tau = arguments.pop("tau", 5e-9)
    edges = arguments.pop("edges")
    drive = np.zeros_like(time) if arguments.pop("flat", False) else source(time)
    with pytest.raises(DataError, match=message):
        settling(time, response(time, tau, tau), drive, edges, **arguments)


def test_one_edge_direction_is_not_enough():
    time = grid()
    keep = time < 300e-9
    with pytest.raises(DataError, match="no falling input edge"):
        settling(time[keep], response(time, 5e-9, 5e-9)[keep], source(time)[keep], EDGES[:1])


# command line

def test_command_line(tmp_path, cli):
    time = grid()
    path = write_wrdata(tmp_path / "step.txt", time, response(time, 8e-9, 5e-9), source(time))
    result = cli("settling", path, "--edges", "50n,350n", "--final", "20ns")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == ["settle_ns", "settle_rise_ns", "settle_fall_ns", "gain"]
    assert printed["settle_rise_ns"] == pytest.approx((DELAY + 8e-9 * LN1000) * 1e9, abs=0.01)
    assert printed["settle_fall_ns"] == pytest.approx((DELAY + 5e-9 * LN1000) * 1e9, abs=0.01)
    assert printed["gain"] == pytest.approx(GAIN, abs=1e-4)


def test_command_line_failures(tmp_path, cli):
    time = grid()
    good = write_wrdata(tmp_path / "good.txt", time, response(time, 5e-9, 5e-9), source(time))
    lines = good.read_text().splitlines()

    assert_clean_failure(cli("settling", tmp_path / "absent.txt", "--edges", "50n,350n"), "no such file")

    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert_clean_failure(cli("settling", empty, "--edges", "50n,350n"), "empty")

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + ["1.0e-08 0.5 1.0e-08 O.15"] + lines[101:]) + "\n")
    assert_clean_failure(cli("settling", garbled, "--edges", "50n,350n"), "line 101")

    nan = tmp_path / "nan.txt"
    nan.write_text("\n".join(lines[:10] + [lines[10].split()[0] + " nan " + " ".join(lines[10].split()[2:])]
                             + lines[11:]) + "\n")
    assert_clean_failure(cli("settling", nan, "--edges", "50n,350n"), "not finite")

    single = write_wrdata(tmp_path / "single.txt", time, source(time))
    assert_clean_failure(cli("settling", single, "--edges", "50n,350n"), "columns")

    assert_clean_failure(cli("settling", good, "--edges", "50n,35On"), "35On")
    assert_clean_failure(cli("settling", good), "--edges")
    assert_clean_failure(cli("settling", good, "--edges", "50n,350n", "--final", "400n"), "does not fit")
