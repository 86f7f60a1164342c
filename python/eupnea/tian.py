"""Loop gain and stability margins by Tian's method."""

import numpy as np

from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata, report


def loop_gain(a, b, c, d):
    w = 2 * (b * c - a * d) + a + d
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = w / (1 - w)
    if not np.all(np.isfinite(loop)):
        raise DataError("loop gain is undefined (W = 1) at some frequency")
    return loop


def _crossings(log_frequency, level):
    """Interpolated positions where LEVEL changes sign, as (index, fraction) pairs."""
    above = level >= 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = level[index] / (level[index] - level[index + 1])
        found.append((index, fraction))
    return found


def margins(frequency, loop):
    """Return pm_deg, ugf_mhz, dc_gain_db and, when defined, gm_db as a dict."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2:
        raise DataError("fewer than two frequency points")
    if frequency[0] <= 0:
        raise DataError("frequencies must be positive")
    if np.any(loop == 0):
        raise DataError("loop gain is zero at some frequency")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    jump = np.max(np.abs(np.diff(phase)))
    if jump > 90:
        raise DataError(f"phase moves {jump:.0f} degrees between adjacent points, sweep is too coarse")
    log_frequency = np.log10(frequency)

    def at(values, index, fraction):
        return values[index] + fraction * (values[index + 1] - values[index])

    unity = _crossings(log_frequency, magnitude_db)
    if not unity:
        raise DataError("|T| does not cross 1 in the sweep")
    candidates = [(180 + at(phase, index, fraction), 10 ** at(log_frequency, index, fraction))
                  for index, fraction in unity]
    phase_margin, crossover = min(candidates)

    figures = {
        "pm_deg": phase_margin,
        "ugf_mhz": crossover / 1e6,
        "dc_gain_db": magnitude_db[0],
    }
    flip = _crossings(log_frequency, phase + 180)
    if flip:
        figures["gm_db"] = min(-at(magnitude_db, index, fraction) for index, fraction in flip)
    return figures


def tian(frequency, a, b, c, d):
    return margins(frequency, loop_gain(a, b, c, d))


def main(argv=None):
    parser = CommandParser(prog="eupnea.tian", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file: tian_a tian_b tian_c tian_d (complex)")
    args = parser.parse_args(argv)

    try:
        table = read_wrdata(args.file, 4, complex_values=True)
        figures = tian(table.scale, *table.vectors)
    except DataError as error:
        fail(parser.prog, str(error))
    report(parser.prog, figures)


if __name__ == "__main__":
    main()
