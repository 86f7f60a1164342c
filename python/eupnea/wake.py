"""Wake-up time and final state after each release of the power-down pin.

The wrdata file holds three real vectors in this order: v(outp,outm), the
output common mode, and v(pd) at the pin. Each falling edge of pd (its
crossing of the mid level) starts an interval that ends at the next rising
edge or at the end of the data. With --edges both, every edge of the pin
starts an interval that ends at the next edge, as for a mode pin such as lp.
The settled output is the time average over the last --final seconds of the
interval. The wake-up time runs from the pd edge until the differential output
stays inside --band of that value and the common mode inside --cm-band of
--vocm. It is given only when the settled state lies within --state of the
amplifier's own (--target differential and --vocm common mode), since an
output stuck at a rail also stops moving.
"""

import sys

import numpy as np

from eupnea.settling import band_entry, level_crossing, window_mean
from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata, report, spice_option


def crossings(time, signal, level):
    """Times where SIGNAL crosses LEVEL going down and going up, interpolated."""
    above = signal > level
    falling, rising = [], []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        (falling if above[index] else rising).append(float(level_crossing(time, signal, index, level)))
    return falling, rising


def entry_time(time, signal, start, window_start, target, tolerance):
    """Time after START when SIGNAL last enters TARGET +- TOLERANCE; 0 if it never leaves it."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, window_start, side="right"))
    outside = np.abs(signal[first:last] - target) > tolerance
    if not outside.any():
        return 0.0
    index = first + int(np.flatnonzero(outside)[-1])
    if index + 1 >= len(time) or time[index + 1] > window_start:
        raise DataError(f"output is still outside the band when the final window begins, "
                        f"{(window_start - start) * 1e9:.0f} ns after the release at {start * 1e9:g} ns")
    return max(band_entry(time, signal, index, target, tolerance), start) - start


def wake(time, output, common, pin, names, target=-0.4, vocm=0.9, band=1.2e-3, cm_band=5e-3,
         state=20e-3, final=100e-9, edges="falling"):
    """Return NAME_err_mv for every release, and NAME_ns where the state is right."""
    time, output, common, pin = (np.asarray(vector, dtype=float) for vector in (time, output, common, pin))
    if len(time) < 2:
        raise DataError("fewer than two time points")
    if final <= 0 or band <= 0 or cm_band <= 0 or state <= 0:
        raise DataError("final window and bands must be positive")
    if np.ptp(pin) == 0:
        raise DataError("pd never moves")

    falling, rising = crossings(time, pin, (pin.max() + pin.min()) / 2)
    if edges == "both":
        falling = rising = sorted(falling + rising)
    if len(falling) != len(names):
        what = "edges of the pin" if edges == "both" else "releases of pd"
        raise DataError(f"{len(falling)} {what}, expected {len(names)} ({', '.join(names)})")

    figures = {}
    for name, release in zip(names, falling):
        end = min([edge for edge in rising if edge > release] + [time[-1]])
        window_start = end - final
        if window_start <= release:
            raise DataError(f"final window of {final * 1e9:g} ns does not fit after the release "
                            f"at {release * 1e9:g} ns")
        settled = window_mean(time, output, window_start, end)
        settled_common = window_mean(time, common, window_start, end)
        error = max(abs(settled - target), abs(settled_common - vocm))
        figures[f"{name}_err_mv"] = error * 1e3
        if error <= state:
            duration = max(entry_time(time, output, release, window_start, settled, band),
                           entry_time(time, common, release, window_start, vocm, cm_band))
            figures[f"{name}_ns"] = duration * 1e9
    return figures


def main(argv=None):
    parser = CommandParser(prog="eupnea.wake", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file: v(outp,outm), output common mode, v(pd)")
    parser.add_argument("--names", required=True,
                        help="one name for each release of pd, in order, comma separated")
    parser.add_argument("--target", type=spice_option, default=-0.4,
                        help="differential output of the amplifier's own state (default -0.4)")
    parser.add_argument("--vocm", type=spice_option, default=0.9, help="common-mode reference (default 0.9)")
    parser.add_argument("--band", type=spice_option, default=1.2e-3,
                        help="differential band around the settled output (default 1.2m)")
    parser.add_argument("--cm-band", type=spice_option, default=5e-3,
                        help="common-mode band around vocm (default 5m)")
    parser.add_argument("--state", type=spice_option, default=20e-3,
                        help="largest state error for which a time is given (default 20m)")
    parser.add_argument("--final", type=spice_option, default=100e-9,
                        help="averaging window at the end of each interval (default 100n)")
    parser.add_argument("--edges", choices=("falling", "both"), default="falling",
                        help="edges of the pin that start an interval (default falling)")
    parser.add_argument("--worst", help="also print NAME_ns and NAME_err_mv, the largest over all intervals")
    args = parser.parse_args(argv)

    names = [name.strip() for name in args.names.split(",")]
    if not all(name.isidentifier() for name in names) or len(set(names)) != len(names):
        parser.error(f"--names must be distinct plain names, not {args.names!r}")
    try:
        table = read_wrdata(args.file, 3)
        figures = wake(table.scale, *table.vectors, names, args.target, args.vocm, args.band, args.cm_band,
                       args.state, args.final, args.edges)
    except DataError as error:
        fail(parser.prog, str(error))
    # a release with the wrong final state prints its error and no time, so that its row fails
    for name in names:
        if f"{name}_ns" not in figures:
            sys.stderr.write(f"{parser.prog}: no wake-up time after the release {name}: the outputs "
                             f"did not come to the amplifier's state\n")
    if args.worst:
        figures[f"{args.worst}_err_mv"] = max(figures[f"{name}_err_mv"] for name in names)
        if all(f"{name}_ns" in figures for name in names):
            figures[f"{args.worst}_ns"] = max(figures[f"{name}_ns"] for name in names)
    report(parser.prog, figures)


if __name__ == "__main__":
    main()
