"""0.1% settling time and closed-loop gain from a step-up, step-down transient.

The wrdata file holds two real vectors in this order: the differential
output v(outp,outm), then the open-circuit EMF of the differential bench
source. Each input edge starts at a time given with --edges. The settled
values are the time averages over the last --final seconds of each interval,
so the bench must hold the input steady for at least that long before each
edge and before the end of the run.
"""

import numpy as np

from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata, report, spice_list, spice_option


def window_mean(time, values, start, end):
    if start < time[0] or end > time[-1]:
        raise DataError(f"window {start * 1e9:g} ns to {end * 1e9:g} ns lies outside the data")
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise DataError(f"window {start * 1e9:g} ns to {end * 1e9:g} ns holds no samples")

    # trapezoid over the samples plus interpolated end points, because the time step is not uniform
    points = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    samples = np.interp(points, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return area / (end - start)


def level_crossing(time, signal, index, level):
    """Time where SIGNAL crosses LEVEL between samples INDEX and INDEX + 1, interpolated."""
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def band_entry(time, signal, index, target, tolerance):
    """Time where SIGNAL, outside TARGET +- TOLERANCE at INDEX and inside at INDEX + 1, crosses the band edge."""
    return level_crossing(time, signal, index, target + np.sign(signal[index] - target) * tolerance)


def edge_settling(time, output, start, window_start, end, final_value, tolerance):
    """Time from START until the output last leaves final_value +- tolerance before END."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, end, side="right"))
    outside = np.abs(output[first:last] - final_value) > tolerance
    if not outside.any():
        raise DataError(f"output never leaves the band after the edge at {start * 1e9:g} ns")

    index = first + int(np.flatnonzero(outside)[-1])
    unsettled = DataError(f"output does not enter the band before the final window "
                          f"after the edge at {start * 1e9:g} ns")
    if index + 1 >= last:
        raise unsettled

    crossing = band_entry(time, output, index, final_value, tolerance)
    if crossing >= window_start:
        raise unsettled
    return max(crossing, start) - start


def settling(time, output, source, edges, band=1e-3, final=20e-9):
    """Return settle_ns, settle_rise_ns, settle_fall_ns and gain as a dict."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    source = np.asarray(source, dtype=float)
    edges = [float(edge) for edge in edges]

    if len(time) < 2:
        raise DataError("fewer than two time points")
    if not 0 < band < 0.5:
        raise DataError(f"band {band:g} must lie between 0 and 0.5")
    if final <= 0:
        raise DataError(f"final window {final:g} must be positive")
    if not edges:
        raise DataError("no edges given")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise DataError("edges must be in increasing order")
    if edges[0] <= time[0] or edges[-1] >= time[-1]:
        raise DataError(f"edges must lie inside the data ({time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns)")

    boundaries = [time[0]] + edges + [time[-1]]
    rise, fall, output_steps, input_steps = [], [], [], []
    for index, start in enumerate(edges):
        previous, end = boundaries[index], boundaries[index + 2]
        if start - final < previous or end - final <= start:
            raise DataError(f"final window of {final * 1e9:g} ns does not fit the interval "
                            f"around the edge at {start * 1e9:g} ns")

        before = window_mean(time, output, start - final, start)
        after = window_mean(time, output, end - final, end)
        input_step = window_mean(time, source, end - final, end) - window_mean(time, source, start - final, start)
        output_step = after - before
        if input_step == 0:
            raise DataError(f"input does not step at the edge at {start * 1e9:g} ns")
        if output_step == 0:
            raise DataError(f"output does not step at the edge at {start * 1e9:g} ns")

        duration = edge_settling(time, output, start, end - final, end, after, band * abs(output_step))
        (rise if input_step > 0 else fall).append(duration)
        output_steps.append(output_step)
        input_steps.append(input_step)

    if not rise:
        raise DataError("no rising input edge among the edges")
    if not fall:
        raise DataError("no falling input edge among the edges")

    # least-squares gain over all edges
    output_steps = np.array(output_steps)
    input_steps = np.array(input_steps)
    gain = float(np.dot(output_steps, input_steps) / np.dot(input_steps, input_steps))

    return {
        "settle_ns": max(rise + fall) * 1e9,
        "settle_rise_ns": max(rise) * 1e9,
        "settle_fall_ns": max(fall) * 1e9,
        "gain": gain,
    }


def main(argv=None):
    parser = CommandParser(prog="eupnea.settling", description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file: v(outp,outm), then the source EMF")
    parser.add_argument("--edges", type=spice_list, required=True,
                        help="start times of the input edges, comma separated (e.g. 50n,350n)")
    parser.add_argument("--band", type=spice_option, default=1e-3,
                        help="settling band as a fraction of the output step (default 1e-3)")
    parser.add_argument("--final", type=spice_option, default=20e-9,
                        help="averaging window at the end of each interval (default 20n)")
    args = parser.parse_args(argv)

    try:
        table = read_wrdata(args.file, 2)
        figures = settling(table.scale, table.vectors[0], table.vectors[1], args.edges, args.band, args.final)
    except DataError as error:
        fail(parser.prog, str(error))
    report(parser.prog, figures)


if __name__ == "__main__":
    main()
