"""Behavioural model of Eupnea-drive: gain, offset, slewing, settling and noise.

The parameters come from block simulations at one corner and are kept in a
JSON file (see Parameters.load). The settling part drives the measured loop
gain T(jw), fitted as a sum of poles, through the input pair's large-signal
law, so slewing and the linear tail come out of one loop and the tail starts
from the state that slewing leaves behind.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from eupnea import loopfit
from eupnea.settling import settling
from eupnea.tian import margins
from eupnea.wrdata import CommandParser, DataError, fail, read_json, report

# 5 MS/s conversion: 100 ns track, 100 ns hold
ADC_BAND = (1e3, 2.5e6)

STEP = 1.2
EDGE = 1e-9
TOLERANCE = 1e-3


@dataclass
class Parameters:
    corner: str
    frequency: np.ndarray       # Hz, loop gain sweep
    loop: np.ndarray            # T(jw), complex
    a0_db: float                # loaded open-loop gain at 1 Hz
    rin: float                  # ohm, each side
    rf: float
    rs: float                   # source resistance, each side
    slew_rise: float            # V/s, differential output rising
    slew_fall: float            # V/s, differential output falling
    noise_frequency: np.ndarray
    noise_density: np.ndarray   # V/rtHz, referred to the source
    offset_mv: list = field(default_factory=list)
    noise_output: np.ndarray = None     # V/rtHz at outp - outm, same frequencies

    FIELDS = {"corner": str, "frequency": list, "loop_real": list, "loop_imag": list, "a0_db": float,
              "rin": float, "rf": float, "rs": float, "slew_rise": float, "slew_fall": float,
              "noise_frequency": list, "noise_density": list}

    @classmethod
    def load(cls, path):
        data = read_json(path, "parameter file")
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        unknown = sorted(set(data) - set(cls.FIELDS) - {"offset_mv", "noise_output"})
        if unknown:
            raise DataError(f"{source}: unknown parameter {unknown[0]}")
        for name, kind in cls.FIELDS.items():
            if name not in data:
                raise DataError(f"{source}: parameter {name} is missing")
            value = data[name]
            if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
                raise DataError(f"{source}: parameter {name} is not a finite number")
            if kind is list and (not isinstance(value, list) or not value):
                raise DataError(f"{source}: parameter {name} is not a list of numbers")
            if kind is str and not isinstance(value, str):
                raise DataError(f"{source}: parameter {name} is not text")

        def vector(name, empty=False):
            values = data[name]
            if not isinstance(values, list) or (not values and not empty):
                raise DataError(f"{source}: parameter {name} is not a list of numbers")
            for value in values:
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise DataError(f"{source}: parameter {name} holds {value!r}, not a number")
                if not math.isfinite(value):
                    raise DataError(f"{source}: parameter {name} holds {value}, not a finite number")
            return np.array(values, dtype=float)

        def same_length(name, reference):
            if len(data[name]) != len(data[reference]):
                raise DataError(f"{source}: {name} has {len(data[name])} points for "
                                f"{len(data[reference])} in {reference}")

        for name in ("loop_real", "loop_imag"):
            same_length(name, "frequency")
        same_length("noise_density", "noise_frequency")
        frequency = vector("frequency")
        loop = vector("loop_real") + 1j * vector("loop_imag")
        noise_frequency = vector("noise_frequency")
        noise_density = vector("noise_density")
        for name, values in (("frequency", frequency), ("noise_frequency", noise_frequency)):
            if values[0] <= 0 or np.any(np.diff(values) <= 0):
                raise DataError(f"{source}: {name} is not positive and increasing")
        for name in ("rin", "rf", "rs", "slew_rise", "slew_fall"):
            if data[name] <= 0:
                raise DataError(f"{source}: parameter {name} must be positive")
        if np.any(noise_density < 0):
            raise DataError(f"{source}: noise density is negative")

        offset = list(vector("offset_mv", empty=True)) if "offset_mv" in data else []

        noise_output = None
        if "noise_output" in data:
            same_length("noise_output", "noise_frequency")
            noise_output = vector("noise_output")
            if np.any(noise_output < 0):
                raise DataError(f"{source}: output noise density is negative")

        return cls(data["corner"], frequency, loop, float(data["a0_db"]), float(data["rin"]),
                   float(data["rf"]), float(data["rs"]), float(data["slew_rise"]), float(data["slew_fall"]),
                   noise_frequency, noise_density, [float(value) for value in offset], noise_output)

    def to_dict(self):
        return {"corner": self.corner, "frequency": self.frequency.tolist(),
                "loop_real": self.loop.real.tolist(), "loop_imag": self.loop.imag.tolist(),
                "a0_db": self.a0_db, "rin": self.rin, "rf": self.rf, "rs": self.rs,
                "slew_rise": self.slew_rise, "slew_fall": self.slew_fall,
                "noise_frequency": self.noise_frequency.tolist(),
                "noise_density": self.noise_density.tolist(), "offset_mv": self.offset_mv,
                **({} if self.noise_output is None else {"noise_output": self.noise_output.tolist()})}


# gain

def feedback_factor(p):
    return (p.rin + p.rs) / (p.rin + p.rs + p.rf)


def ideal_gain(p):
    return -p.rf / (p.rin + p.rs)


def closed_loop_gain(p):
    """G = -Rf / (Rin + Rs) * A0 beta / (1 + A0 beta)."""
    loop = 10 ** (p.a0_db / 20) * feedback_factor(p)
    return ideal_gain(p) * loop / (1 + loop)


def gain_error(p, nominal=-4.0):
    """Relative gain error against NOMINAL, split into its causes."""
    loop = 10 ** (p.a0_db / 20) * feedback_factor(p)
    return {
        "loop_gain": -1 / (1 + loop),
        "ratio": (-p.rf / p.rin) / nominal - 1,
        "source": -p.rs / (p.rin + p.rs),
        "total": closed_loop_gain(p) / nominal - 1,
    }


# offset

def offset(p):
    """Input offset sigma of the mismatch samples, and 3 sigma at the output."""
    if len(p.offset_mv) < 2:
        raise DataError("offset needs at least two mismatch samples")
    sigma = float(np.std(p.offset_mv, ddof=1)) * 1e-3
    return {"sigma_in": sigma, "three_sigma_out": 3 * sigma / feedback_factor(p)}


# noise

def noise_density(p, frequency=1e6):
    """Input-referred density at FREQUENCY, interpolated in log-log."""
    f = p.noise_frequency
    if not f[0] <= frequency <= f[-1]:
        raise DataError(f"noise data do not reach {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(p.noise_density))))


def integrated_noise(p, band=ADC_BAND):
    """RMS input-referred noise over BAND: sqrt of the integral of vn^2 df."""
    low, high = band
    f = p.noise_frequency
    if not f[0] <= low < high <= f[-1]:
        raise DataError(f"noise data do not cover {low:g} Hz to {high:g} Hz")
    inside = (f > low) & (f < high)
    points = np.concatenate(([low], f[inside], [high]))
    power = np.array([noise_density(p, point) ** 2 for point in points])
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(points))))


def sampled_noise(p):
    """RMS noise at the output over the whole sweep, which is what a sampling ADC folds into its band."""
    if p.noise_output is None:
        raise DataError("no output noise spectrum in the parameters")
    power = p.noise_output ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(p.noise_frequency))))


# loop

def fitted_loop(p, floor_db=-60):
    """Pole-residue fit of the measured T(jw) down to FLOOR_DB, with the fewest poles that fit to 1%."""
    magnitude_db = 20 * np.log10(np.abs(p.loop))
    below = np.flatnonzero(magnitude_db < floor_db)
    end = int(below[0]) if len(below) else len(p.frequency)
    last = None
    for order in (6, 8, 10, 12):
        try:
            return loopfit.fit(p.frequency[:end], p.loop[:end], order=order)
        except DataError as error:
            last = error
    raise last


def loop_margins(p):
    return margins(p.frequency, p.loop)


def gain_bandwidth(loop, crossover):
    """omega |T(j omega)| a decade below crossover, where T is an integrator."""
    omega = 2 * np.pi * crossover / 10
    return float(omega * abs(loop(1j * omega)))


# settling

def step_response(p, step=STEP, edge=EDGE, interval=300e-9, start=20e-9, dt=10e-12, loop=None):
    """Differential output for a step of STEP volts up at START and back down INTERVAL later.

    Each mode of T(s) = sum r_k / (s - p_k) is advanced exactly over dt for an
    input held through the step. The pair's law u = u_max tanh(e / u_max) holds
    the output slope near gbw u_max, which is set to the measured slew rate of
    each direction.
    """
    loop = loop or fitted_loop(p)
    crossover = loop_margins(p)["ugf_mhz"] * 1e6
    gbw = gain_bandwidth(loop, crossover)
    limit_rise = p.slew_rise / gbw
    limit_fall = p.slew_fall / gbw

    time = np.arange(0, start + 2 * interval, dt)
    ramp_up = np.clip((time - start) / edge, 0, 1)
    ramp_down = np.clip((time - start - interval) / edge, 0, 1)
    target = step * (ramp_up - ramp_down)

    decay = np.exp(loop.poles * dt)
    gain = (decay - 1) / loop.poles
    state = np.zeros(len(loop.poles), dtype=complex)
    output = np.zeros(len(time))
    value = 0.0
    for index, wanted in enumerate(target):
        error = wanted - value
        limit = limit_rise if error >= 0 else limit_fall
        drive = limit * math.tanh(error / limit)
        state = decay * state + gain * drive
        value = float(np.dot(loop.residues, state).real)
        output[index] = value
    return time, target, output


def settling_time(p, step=STEP, edge=EDGE, loop=None):
    """0.1% settling of both output edges, in seconds, by the extractor the transistors use.

    settle_rise is the differential output rising. Note that the step bench names
    its edges by the input, which the amplifier inverts.
    """
    start, interval = 20e-9, 300e-9
    time, target, output = step_response(p, step, edge, interval, start, loop=loop)
    figures = settling(time, output, target, [start, start + interval], band=TOLERANCE, final=20e-9)
    return {"settle": figures["settle_ns"] * 1e-9,
            "settle_rise": figures["settle_rise_ns"] * 1e-9,
            "settle_fall": figures["settle_fall_ns"] * 1e-9}


def figures(p, step=STEP):
    """The model's figures at its corner for an output step of STEP volts, in the units of the datasheet."""
    loop = fitted_loop(p)
    settle = settling_time(p, step=step, loop=loop)
    stability = loop_margins(p)
    result = {
        "settle_ns": settle["settle"] * 1e9,
        "settle_out_rise_ns": settle["settle_rise"] * 1e9,
        "settle_out_fall_ns": settle["settle_fall"] * 1e9,
        "gain": closed_loop_gain(p),
        "gain_error_pct": 100 * gain_error(p)["total"],
        "pm_deg": stability["pm_deg"],
        "ugf_mhz": stability["ugf_mhz"],
        "noise_1mhz_nv": noise_density(p) * 1e9,
        "noise_band_uv": integrated_noise(p) * 1e6,
    }
    if p.noise_output is not None:
        result["noise_sampled_out_uv"] = sampled_noise(p) * 1e6
    if len(p.offset_mv) >= 2:
        result["offset_3sigma_out_mv"] = offset(p)["three_sigma_out"] * 1e3
    return result


def main(argv=None):
    parser = CommandParser(prog="eupnea.model", description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="JSON parameter file written by eupnea.model_bench")
    args = parser.parse_args(argv)
    try:
        result = figures(Parameters.load(args.parameters))
    except DataError as error:
        fail(parser.prog, str(error))
    report(parser.prog, result)


if __name__ == "__main__":
    main()
