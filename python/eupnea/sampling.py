"""Error of the ADC's sampled value at the end of each track phase.

The wrdata file holds three real vectors in this order: the driver's
differential output, the differential voltage on the sampling capacitors and
the track clock. A track runs from the start of a rising clock edge to the
start of the next falling one. The sampled value is read at that last point,
before the switch opens, so its pedestal is not counted. The reference is the
driver's output averaged over --settled seconds before the first track.
"""

import numpy as np

from eupnea.settling import window_mean
from eupnea.wake import crossings
from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata, report, spice_option


def tracks(time, clock):
    """(start, end) index pairs of every track phase, each at the first or last point at the clock's rail."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    low, high = clock.min(), clock.max()
    if high == low:
        raise DataError("the track clock never moves")
    tolerance = 1e-6 * (high - low)
    at_low = np.abs(clock - low) <= tolerance
    at_high = np.abs(clock - high) <= tolerance

    falling, rising = crossings(time, clock, (low + high) / 2)
    if not rising:
        raise DataError("the track clock never rises")
    if falling and falling[0] < rising[0]:
        raise DataError("the data begins inside a track phase")
    if len(falling) < len(rising):
        raise DataError(f"the track from {rising[-1] * 1e9:g} ns does not end before the data does")

    pairs = []
    for rise, fall in zip(rising, falling):
        before = np.flatnonzero(at_low & (time < rise))
        held = np.flatnonzero(at_high & (time > rise) & (time < fall))
        if not len(before) or not len(held):
            raise DataError(f"the clock does not rest at its rails around the track at {rise * 1e9:g} ns")
        pairs.append((int(before[-1]), int(held[-1])))
    return pairs


def sampling(time, output, sampled, clock, samples=5, settled=20e-9):
    """Return err_mv, the worst sampled error, and kick_v, the output's largest excursion in a track."""
    time, output, sampled = (np.asarray(vector, dtype=float) for vector in (time, output, sampled))
    if len(time) < 2:
        raise DataError("fewer than two time points")
    if settled <= 0:
        raise DataError(f"settled window {settled:g} must be positive")

    phases = tracks(time, clock)
    if len(phases) < samples:
        raise DataError(f"{len(phases)} track phases, expected at least {samples}")

    first = time[phases[0][0]]
    if first - settled < time[0]:
        raise DataError(f"settled window of {settled * 1e9:g} ns does not fit before the first track "
                        f"at {first * 1e9:g} ns")
    reference = window_mean(time, output, first - settled, first)

    errors, kicks = [], []
    for start, end in phases:
        errors.append(sampled[end] - reference)
        excursion = output[start:end + 1] - reference
        kicks.append(excursion[np.argmax(np.abs(excursion))])

    return {
        "err_mv": max(abs(error) for error in errors) * 1e3,
        "kick_v": max(kicks, key=abs),
    }


def main(argv=None):
    parser = CommandParser(prog="eupnea.sampling", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file: v(outp,outm), v(topp,topm), track clock")
    parser.add_argument("--samples", type=int, default=5,
                        help="least number of track phases (default 5)")
    parser.add_argument("--settled", type=spice_option, default=20e-9,
                        help="window before the first track for the driver's settled output (default 20n)")
    args = parser.parse_args(argv)

    try:
        table = read_wrdata(args.file, 3)
        figures = sampling(table.scale, *table.vectors, samples=args.samples, settled=args.settled)
    except DataError as error:
        fail(parser.prog, str(error))
    report(parser.prog, figures)


if __name__ == "__main__":
    main()
