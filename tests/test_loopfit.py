import numpy as np
import pytest

from eupnea.loopfit import PoleResidue, fit
from eupnea.wrdata import DataError

TAU = 2 * np.pi
FREQUENCY = np.logspace(2, 10, 161)
BETWEEN = np.sqrt(FREQUENCY[1:] * FREQUENCY[:-1])

# two real poles and one pair, in the shape of a loop gain of 60 dB
POLES = TAU * np.array([-1e4, -3e7, complex(-6e7, 2e8), complex(-6e7, -2e8)])
RESIDUES = TAU * np.array([1e7, -1.5e7, complex(1e7, 4e7), complex(1e7, -4e7)])
KNOWN = PoleResidue(POLES, RESIDUES)


def response(frequency=FREQUENCY):
    return KNOWN(TAU * 1j * frequency)


def test_known_rational_function():
    fitted = fit(FREQUENCY, response(), order=4)
    rank = np.argsort(fitted.poles.imag + 1e-3 * fitted.poles.real)
    known_rank = np.argsort(POLES.imag + 1e-3 * POLES.real)
    assert np.allclose(fitted.poles[rank], POLES[known_rank], rtol=1e-6)
    assert np.allclose(fitted.residues[rank], RESIDUES[known_rank], rtol=1e-6)


@pytest.mark.parametrize("order", [6, 8])
def test_spare_poles_still_fit(order):
    fitted = fit(FREQUENCY, response(), order=order)
    assert np.all(fitted.poles.real < 0)
    error = np.abs(fitted(TAU * 1j * BETWEEN) / response(BETWEEN) - 1)
    assert error.max() < 0.01


def test_poles_come_in_conjugate_pairs():
    # T(-jw) = conj(T(jw)) holds only when every complex pole and residue has its conjugate
    fitted = fit(FREQUENCY, response(), order=6)
    s = TAU * 1j * BETWEEN
    assert np.allclose(fitted(-s), np.conj(fitted(s)), rtol=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda f, t: (f[:7], t[:7]), "7 frequency points are too few for 4 poles"),
    (lambda f, t: (f[::-1], t[::-1]), "positive and increasing"),
    (lambda f, t: (np.concatenate(([-1.0], f[1:])), t), "positive and increasing"),
    (lambda f, t: (f, np.where(np.arange(len(t)) == 40, 0, t)), "zero or undefined"),
    (lambda f, t: (f, np.where(np.arange(len(t)) == 40, np.nan, t)), "zero or undefined"),
    (lambda f, t: (f, np.where(np.arange(len(t)) == 40, np.inf, t)), "zero or undefined"),
])
def test_bad_samples_fail(change, message):
    frequency, samples = change(FREQUENCY, response())
    with pytest.raises(DataError, match=message):
        fit(frequency, samples, order=4)


def test_unstable_pole_is_not_fitted():
    # poles are kept in the left half-plane, so a right-half-plane pole at 30 MHz cannot be matched
    unstable = PoleResidue(POLES * np.array([1, -1, 1, 1]), RESIDUES)
    with pytest.raises(DataError, match="rational fit is off by"):
        fit(FREQUENCY, unstable(TAU * 1j * FREQUENCY), order=4)


def test_unfittable_response_fails():
    # 2 ns of pure delay turns the phase through many cycles, which four poles cannot follow
    s = TAU * 1j * FREQUENCY
    delayed = response() * np.exp(-2e-9 * s)
    with pytest.raises(DataError, match=r"rational fit is off by .*% at .* Hz with 4 poles"):
        fit(FREQUENCY, delayed, order=4)


def test_tolerance_is_the_worst_relative_error():
    # a 2% ripple on the samples passes a 5% tolerance and fails the default 1%
    ripple = response() * (1 + 0.02 * np.cos(np.arange(len(FREQUENCY))))
    fitted = fit(FREQUENCY, ripple, order=6, tolerance=0.05)
    assert np.abs(fitted(TAU * 1j * FREQUENCY) / ripple - 1).max() <= 0.05
    with pytest.raises(DataError, match="rational fit is off by"):
        fit(FREQUENCY, ripple, order=6)
