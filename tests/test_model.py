import functools
import json
import math

import numpy as np
import pytest

from conftest import assert_clean_failure, figures
from eupnea import model
from eupnea.model import Parameters
from eupnea.wrdata import DataError

SWEEP = np.logspace(0, 11, 221)
NOISE_SWEEP = np.logspace(3, 9, 121)
LN1000 = math.log(1000)
STEP = 1.2
EDGE = 1e-12
LINEAR = 1e15

# The integrators leak at 1e-7 of their crossover (140 dB at DC). A larger leak
# visibly slows a long slew up and speeds it down, because the output drains
# towards zero while it slews.
LEAK = 1e-7

# 1.2 V in 100 ns through a 1 GHz loop, whose tanh limit of 1.9 mV leaves almost nothing but slewing
SLEW = 1.2e7
FAST_LOOP = 1e9


def parameters(loop, slew_rise=LINEAR, slew_fall=LINEAR, **values):
    """Parameters of a loop gain given as a function of s, with flat 10 nV/rtHz noise."""
    fields = dict(corner="tt", frequency=SWEEP, loop=loop(2j * np.pi * SWEEP), a0_db=80.0,
                  rin=4000.0, rf=16000.0, rs=50.0, slew_rise=slew_rise, slew_fall=slew_fall,
                  noise_frequency=NOISE_SWEEP, noise_density=np.full(len(NOISE_SWEEP), 10e-9))
    fields.update(values)
    return Parameters(**fields)


def integrator(crossover):
    omega = 2 * np.pi * crossover
    return lambda s: omega / (s + LEAK * omega)


def two_pole(bandwidth, phase_margin):
    """T(s) = w0 / (s (1 + s/p2)) with w0 = 2 pi BANDWIDTH and p2 placed for PHASE_MARGIN."""
    omega = 2 * np.pi * bandwidth
    ratio = 1 / math.tan(math.radians(phase_margin))
    pole = omega / (ratio * math.sqrt(1 + ratio**2))
    return (lambda s: omega / ((s + LEAK * omega) * (1 + s / pole))), pole


@functools.lru_cache(maxsize=None)
def settle(crossover, slew_rise=LINEAR, slew_fall=LINEAR):
    return model.settling_time(parameters(integrator(crossover), slew_rise, slew_fall), edge=EDGE)


def slew_settling(step, slew, omega, band=1e-3):
    """0.1% settling of e' = -slew tanh(e / limit) with limit = slew / omega.

    sinh(e / limit) decays exactly as exp(-omega t), so the time is
    ln(sinh(step / limit) / sinh(band step / limit)) / omega. That is
    (1 - band) step / slew plus a term of about 1 / omega, which the tanh law
    spends where the error is near the limit.
    """
    limit = slew / omega
    start, end = step / limit, band * step / limit
    return (start - end + math.log1p(-math.exp(-2 * start)) - math.log1p(-math.exp(-2 * end))) / omega


def second_order_settling(bandwidth, pole, band=1e-3):
    """Last exit from the band of the closed-form step response of w0 p2 / (s^2 + p2 s + w0 p2)."""
    omega = 2 * np.pi * bandwidth
    natural = math.sqrt(omega * pole)
    zeta = pole / (2 * natural)
    damped = natural * math.sqrt(1 - zeta**2)
    time = np.arange(0, 200e-9, 1e-12)
    response = 1 - np.exp(-zeta * natural * time) * (np.cos(damped * time)
                                                     + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * time))
    return time[np.flatnonzero(np.abs(response - 1) > band)[-1]]


# settling

@pytest.mark.parametrize("crossover", [20e6, 40e6])
def test_single_pole_loop(crossover):
    expected = LN1000 / (2 * np.pi * crossover)
    result = settle(crossover)
    assert result["settle_rise"] == pytest.approx(expected, rel=0.01)
    assert result["settle_fall"] == pytest.approx(expected, rel=0.01)
    assert result["settle"] == pytest.approx(expected, rel=0.01)


def test_slew_only_step():
    omega = 2 * np.pi * FAST_LOOP
    expected = slew_settling(STEP, SLEW, omega)
    assert expected == pytest.approx((1 - 1e-3) * STEP / SLEW, rel=0.01)

    result = settle(FAST_LOOP, SLEW, SLEW)
    assert result["settle_rise"] == pytest.approx(expected, rel=0.01)
    assert result["settle_fall"] == pytest.approx(expected, rel=0.01)


def test_doubled_crossover_halves_the_linear_settling():
    assert settle(40e6)["settle"] / settle(20e6)["settle"] == pytest.approx(0.5, rel=0.01)


def test_doubled_slew_rate_halves_the_slewing():
    omega = 2 * np.pi * FAST_LOOP
    base = settle(FAST_LOOP, SLEW, SLEW)
    doubled = settle(FAST_LOOP, 2 * SLEW, SLEW)
    expected = slew_settling(STEP, 2 * SLEW, omega) / slew_settling(STEP, SLEW, omega)
    assert doubled["settle_rise"] / base["settle_rise"] == pytest.approx(expected, rel=0.01)
    assert doubled["settle_fall"] == pytest.approx(base["settle_fall"], rel=0.001)


# The model's output follows its target without the amplifier's inversion, so
# its first edge is the differential output rising, the direction of slew_rise.
@pytest.mark.parametrize("slew_rise, slew_fall", [(2 * SLEW, SLEW), (SLEW, 2 * SLEW)],
                         ids=["rise_faster", "fall_faster"])
def test_each_edge_slews_at_its_own_rate(slew_rise, slew_fall):
    omega = 2 * np.pi * FAST_LOOP
    result = settle(FAST_LOOP, slew_rise, slew_fall)
    assert result["settle_rise"] == pytest.approx(slew_settling(STEP, slew_rise, omega), rel=0.01)
    assert result["settle_fall"] == pytest.approx(slew_settling(STEP, slew_fall, omega), rel=0.01)
    assert result["settle"] == pytest.approx(slew_settling(STEP, SLEW, omega), rel=0.01)


def test_both_sides_of_a_ring_crossing():
    # the first undershoot of the second-order step is exp(-2 pi zeta / sqrt(1 - zeta^2)),
    # which is 0.1% at zeta 0.7398, p2 = 4 zeta^2 w0, a phase margin of 67.17 degrees
    zeta = LN1000 / math.sqrt(4 * math.pi**2 + LN1000**2)
    ratio = math.sqrt((math.sqrt(1 + 4 / (4 * zeta**2) ** 2) - 1) / 2)
    crossing = math.degrees(math.atan(1 / ratio))
    assert crossing == pytest.approx(67.17, abs=0.01)

    bandwidth = 20e6
    times = {}
    for side, margin in (("below", crossing - 0.5), ("above", crossing + 0.5)):
        loop, pole = two_pole(bandwidth, margin)
        p = parameters(loop)
        assert model.loop_margins(p)["pm_deg"] == pytest.approx(margin, abs=0.05)

        expected = second_order_settling(bandwidth, pole)
        result = model.settling_time(p, edge=EDGE)
        assert result["settle_rise"] == pytest.approx(expected, rel=0.01), side
        assert result["settle_fall"] == pytest.approx(expected, rel=0.01), side
        times[side] = (result["settle"], expected)

    # below the crossing the undershoot leaves the band, about 27% later
    model_jump = times["below"][0] / times["above"][0]
    reference_jump = times["below"][1] / times["above"][1]
    assert reference_jump > 1.2
    assert model_jump == pytest.approx(reference_jump, rel=0.02)


# gain

def test_gain_with_a_huge_open_loop_gain_is_the_resistor_ratio():
    p = parameters(integrator(20e6), a0_db=300.0)
    assert model.closed_loop_gain(p) == pytest.approx(-16000 / 4050, rel=1e-12)


def test_gain_with_a_finite_open_loop_gain():
    # A = 100: G = -A Rf / (Rin + Rs + Rf + A (Rin + Rs)) = -3.764, against -3.951 ideal
    p = parameters(integrator(20e6), a0_db=40.0)
    expected = -100 * 16000 / (4050 + 16000 + 100 * 4050)
    assert model.closed_loop_gain(p) == pytest.approx(expected, rel=1e-9)
    assert model.closed_loop_gain(p) == pytest.approx(-3.764, abs=1e-3)


def test_gain_error_parts_add_up():
    p = parameters(integrator(20e6), a0_db=60.0, rf=16160.0)
    beta = 4050 / (4050 + 16160)
    parts = model.gain_error(p)
    assert parts["ratio"] == pytest.approx(0.01, rel=1e-9)
    assert parts["source"] == pytest.approx(-50 / 4050, rel=1e-9)
    assert parts["loop_gain"] == pytest.approx(-1 / (1 + 1000 * beta), rel=1e-9)

    gain = -1000 * 16160 / (4050 + 16160 + 1000 * 4050)
    assert parts["total"] == pytest.approx(gain / -4 - 1, rel=1e-9)

    # the parts multiply exactly and add up to second order
    product = (1 + parts["ratio"]) * (1 + parts["source"]) * (1 + parts["loop_gain"]) - 1
    assert parts["total"] == pytest.approx(product, rel=1e-9)
    assert parts["ratio"] + parts["source"] + parts["loop_gain"] == pytest.approx(parts["total"], abs=5e-4)


# noise

def test_flat_noise():
    p = parameters(integrator(20e6))
    low, high = model.ADC_BAND
    assert model.integrated_noise(p) == pytest.approx(10e-9 * math.sqrt(high - low), rel=1e-9)
    assert model.noise_density(p, 1e6) == pytest.approx(10e-9, rel=1e-9)


def test_flicker_noise():
    # vn^2 = K / f integrates to K ln(high / low)
    constant = 1e-12
    p = parameters(integrator(20e6), noise_density=np.sqrt(constant / NOISE_SWEEP))
    low, high = model.ADC_BAND
    assert model.integrated_noise(p) == pytest.approx(math.sqrt(constant * math.log(high / low)), rel=0.01)
    assert model.noise_density(p, 1e6) == pytest.approx(1e-9, rel=1e-6)


def test_noise_outside_the_sweep_fails():
    p = parameters(integrator(20e6))
    with pytest.raises(DataError, match="do not cover 100 Hz"):
        model.integrated_noise(p, band=(100.0, 1e6))
    with pytest.raises(DataError, match="do not reach 1e\\+10 Hz"):
        model.noise_density(p, 1e10)


def test_noise_sweep_out_of_order_fails():
    data = parameters(integrator(20e6)).to_dict()
    data["noise_frequency"] = [1e3, 1e7, 1e6, 1e9]
    data["noise_density"] = [1e-8, 1e-8, 1e-9, 1e-8]
    with pytest.raises(DataError, match="noise_frequency is not positive and increasing"):
        model.integrated_noise(Parameters.from_dict(data))


# offset

def test_offset_from_samples():
    p = parameters(integrator(20e6), offset_mv=[1.0, -1.0, 2.0, -2.0])
    sigma = math.sqrt(10 / 3) * 1e-3
    beta = 4050 / 20050
    result = model.offset(p)
    assert result["sigma_in"] == pytest.approx(sigma, rel=1e-9)
    assert result["three_sigma_out"] == pytest.approx(3 * sigma / beta, rel=1e-9)


@pytest.mark.parametrize("samples", [[], [1.5]])
def test_offset_needs_two_samples(samples):
    with pytest.raises(DataError, match="at least two"):
        model.offset(parameters(integrator(20e6), offset_mv=samples))


# parameter files

MISSING = object()


def good_data():
    return parameters(integrator(20e6), offset_mv=[1.0, -1.0, 2.0, -2.0]).to_dict()


def write(path, data):
    path.write_text(json.dumps(data), encoding="utf-8")
    return path


def test_round_trip(tmp_path):
    data = good_data()
    loaded = Parameters.load(write(tmp_path / "model.json", data))
    assert loaded.to_dict() == data
    assert Parameters.from_dict(loaded.to_dict()).to_dict() == data
    assert np.array_equal(loaded.loop, integrator(20e6)(2j * np.pi * SWEEP))


def edited(name, value):
    data = good_data()
    if value is MISSING:
        del data[name]
    elif callable(value):
        data[name] = value(data[name])
    else:
        data[name] = value
    return data


BAD_VALUES = [
    ("a0_db", MISSING, "a0_db is missing"),
    ("noise_density", MISSING, "noise_density is missing"),
    ("gain_trim", 0.5, "unknown parameter gain_trim"),
    ("rf", "16k", "rf is not a finite number"),
    ("rs", float("nan"), "rs is not a finite number"),
    ("slew_fall", float("inf"), "slew_fall is not a finite number"),
    ("a0_db", True, "a0_db is not a finite number"),
    ("corner", 27, "corner is not text"),
    ("frequency", [], "frequency is not a list of numbers"),
    ("loop_real", lambda values: values[:1] + ["x"] + values[2:], "loop_real holds 'x', not a number"),
    ("loop_imag", lambda values: values[:-1] + [float("nan")], "loop_imag holds nan, not a finite number"),
    ("frequency", lambda values: values[:-1], "loop_real has 221 points for 220 in frequency"),
    pytest.param("loop_imag", lambda values: values[:-1], "loop_imag has 220 points for 221 in frequency",
                 id="uneven_loop"),
    ("noise_density", lambda values: values[1:], "noise_density has 120 points for 121 in noise_frequency"),
    ("rin", -4000.0, "rin must be positive"),
    ("rs", 0.0, "rs must be positive"),
    ("slew_rise", -1.2e7, "slew_rise must be positive"),
    ("noise_density", lambda values: [-value for value in values], "noise density is negative"),
    ("offset_mv", "1.5", "offset_mv is not a list of numbers"),
    pytest.param("offset_mv", ["1.5 mV", "2"], "offset_mv holds '1.5 mV', not a number", id="offset_text"),
    pytest.param("offset_mv", [1.0, None], "offset_mv holds None, not a number", id="offset_null"),
    pytest.param("offset_mv", [1.0, float("nan")], "offset_mv holds nan, not a finite number", id="offset_nan"),
    pytest.param("offset_mv", [1.5, True], "offset_mv holds True, not a number", id="offset_bool"),
]


@pytest.mark.parametrize("name, value, message", BAD_VALUES)
def test_bad_parameter_fails(tmp_path, name, value, message):
    path = write(tmp_path / "model.json", edited(name, value))
    with pytest.raises(DataError, match=f"model.json: parameter {message}|model.json: {message}"):
        Parameters.load(path)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(DataError, match="absent.json: no such parameter file"):
        Parameters.load(tmp_path / "absent.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt",\n "rin": 4000,,\n}', encoding="utf-8")
    with pytest.raises(DataError, match="garbled.json: not JSON: .* at line 2"):
        Parameters.load(garbled)

    listed = write(tmp_path / "listed.json", [1, 2])
    with pytest.raises(DataError, match="expected an object"):
        Parameters.load(listed)


# command line

def test_command_line(tmp_path, cli):
    result = cli("model", write(tmp_path / "model.json", good_data()))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    low, high = model.ADC_BAND
    assert printed["settle_ns"] == pytest.approx(LN1000 / (2 * np.pi * 20e6) * 1e9, rel=0.01)
    assert printed["gain"] == pytest.approx(-1e4 * 16000 / (4050 + 16000 + 1e4 * 4050), rel=1e-5)
    assert printed["pm_deg"] == pytest.approx(90, abs=0.1)
    assert printed["ugf_mhz"] == pytest.approx(20, rel=1e-3)
    assert printed["noise_1mhz_nv"] == pytest.approx(10, rel=1e-5)
    assert printed["noise_band_uv"] == pytest.approx(10e-3 * math.sqrt(high - low), rel=1e-5)
    assert printed["offset_3sigma_out_mv"] == pytest.approx(3 * math.sqrt(10 / 3) * 20050 / 4050, rel=1e-5)


@pytest.mark.parametrize("name, value, message", [
    ("a0_db", MISSING, "a0_db is missing"),
    ("gain_trim", 0.5, "unknown parameter gain_trim"),
    ("slew_rise", float("nan"), "slew_rise is not a finite number"),
    ("slew_fall", -1.2e7, "slew_fall must be positive"),
    ("frequency", lambda values: values[:-1], "220 in frequency"),
    pytest.param("loop_imag", lambda values: values[:-1], "loop_imag has 220 points", id="uneven_loop"),
])
def test_command_line_bad_parameters(tmp_path, cli, name, value, message):
    assert_clean_failure(cli("model", write(tmp_path / "model.json", edited(name, value))), message)


def test_command_line_unreadable_files(tmp_path, cli):
    assert_clean_failure(cli("model", tmp_path / "absent.json"), "no such parameter file")

    garbled = tmp_path / "garbled.json"
    garbled.write_text("corner = tt\n", encoding="utf-8")
    assert_clean_failure(cli("model", garbled), "not JSON")

    assert_clean_failure(cli("model"), "parameters")
