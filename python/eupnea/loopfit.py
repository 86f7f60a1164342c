"""Rational fit of a measured loop gain by vector fitting.

The fit is T(s) = sum_k r_k / (s - p_k), strictly proper, with complex poles in
conjugate pairs (B. Gustavsen and A. Semlyen, "Rational approximation of
frequency domain responses by vector fitting", IEEE Trans. Power Delivery,
1999). The poles are relocated by the zeros of the weighting function on each
pass, and unstable ones are mirrored into the left half-plane.
"""

from dataclasses import dataclass

import numpy as np

from eupnea.wrdata import DataError


@dataclass
class PoleResidue:
    poles: np.ndarray
    residues: np.ndarray

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return np.sum(self.residues / (s[..., None] - self.poles), axis=-1)


def _starting_poles(omega, order):
    # lightly damped pairs spread evenly in log frequency over the band
    spread = np.logspace(np.log10(omega[0]), np.log10(omega[-1]), order // 2)
    poles = [complex(-beta / 100, beta) for beta in spread]
    if order % 2:
        poles.append(complex(-np.sqrt(omega[0] * omega[-1]), 0))
    return poles


def _basis(s, poles):
    # real-valued unknowns: a real pole takes one column, a pair takes two
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _solve(matrix, rhs):
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
    return solution / scale


def _relocate(poles, sigma):
    size = len(sigma)
    state = np.zeros((size, size))
    drive = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            drive[index] = 1
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[index] = 2
            index += 2
    zeros = np.linalg.eigvals(state - np.outer(drive, sigma))

    # mirror unstable zeros, keep one pole of each pair
    zeros = np.where(zeros.real > 0, -zeros.conjugate(), zeros)
    relocated = []
    for zero in zeros:
        if abs(zero.imag) <= 1e-9 * abs(zero):
            relocated.append(complex(zero.real, 0))
        elif zero.imag > 0:
            relocated.append(complex(zero))
    return sorted(relocated, key=abs)


def fit(frequency, response, order=8, passes=20, tolerance=0.01):
    """Fit RESPONSE at FREQUENCY (Hz) with ORDER poles, weighted by 1/|response|.

    Fails when the worst relative error over the band exceeds TOLERANCE.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 2 * order:
        raise DataError(f"{len(frequency)} frequency points are too few for {order} poles")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must be positive and increasing")
    if np.any(response == 0) or not np.all(np.isfinite(response)):
        raise DataError("response is zero or undefined at some frequency")

    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    poles = _starting_poles(2 * np.pi * frequency, order)

    for _ in range(passes):
        basis = _basis(s, poles)
        matrix = np.hstack([basis, -response[:, None] * basis]) * weight[:, None]
        solution = _solve(matrix, response * weight)
        poles = _relocate(poles, solution[basis.shape[1]:])

    basis = _basis(s, poles)
    coefficients = _solve(basis * weight[:, None], response * weight)

    # back to complex poles and residues, pairs written out in full
    full_poles, full_residues = [], []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            full_poles.append(pole.real)
            full_residues.append(coefficients[index])
            index += 1
        else:
            residue = complex(coefficients[index], coefficients[index + 1])
            full_poles += [pole, pole.conjugate()]
            full_residues += [residue, residue.conjugate()]
            index += 2
    model = PoleResidue(np.array(full_poles, dtype=complex), np.array(full_residues, dtype=complex))

    error = np.abs(model(s) / response - 1)
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise DataError(f"rational fit is off by {100 * error[worst]:.2g}% at {frequency[worst]:.4g} Hz "
                        f"with {order} poles")
    return model
