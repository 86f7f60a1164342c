"""Plot of one track phase of the sampling testbench, for both reset cases of one corner."""

from pathlib import Path

import numpy as np

from eupnea.sampling import sampling, tracks
from eupnea.settling import window_mean
from eupnea.wrdata import CommandParser, DataError, fail, read_wrdata

PLOT_BYTES = 150_000
CASES = {0.0: "reset to vocm", 1.0: "reset to the opposite full scale"}


def runs(folder, corner):
    """The sample.txt of each reset case at CORNER under a signoff run's spec/sample folder."""
    found = {}
    for run in sorted(Path(folder).glob(f"{corner}_reset_*")):
        try:
            reset = float(run.name.rsplit("_", 1)[1])
        except ValueError:
            raise DataError(f"{run}: no reset value in the folder's name") from None
        if reset not in CASES:
            raise DataError(f"{run}: reset {reset:g} is neither case")
        found[reset] = run / "sample.txt"
    missing = [CASES[reset] for reset in CASES if reset not in found]
    if missing:
        raise DataError(f"{folder}: no run at {corner} with {missing[0]}")
    return found


def plot(folder, output, corner, label, track=-1, settled=20e-9):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    canvas = pyplot.figure(figsize=(6.4, 4.4), dpi=100)
    voltage = canvas.add_subplot(2, 1, 1)
    error = canvas.add_subplot(2, 1, 2, sharex=voltage)
    for reset, path in runs(folder, corner).items():
        table = read_wrdata(path, 3)
        time, driven, held, clock = table.scale, *table.vectors
        phases = tracks(time, clock)
        figures = sampling(time, driven, held, clock, settled=settled)
        reference = window_mean(time, driven, time[phases[0][0]] - settled, time[phases[0][0]])

        start, end = phases[track]
        shown = (time >= time[start] - 5e-9) & (time <= time[end] + 10e-9)
        lag = (time[shown] - time[start]) * 1e9
        text = f"{CASES[reset]}, {figures['err_mv']:.3g} mV"
        line, = voltage.plot(lag, driven[shown], linewidth=1, label=f"output, {CASES[reset]}")
        voltage.plot(lag, held[shown], linewidth=1, linestyle="--", color=line.get_color(),
                     label=f"sampled, {CASES[reset]}")
        tracking = shown & (time <= time[end])
        deviation = np.abs(held[tracking] - reference) * 1e3
        error.semilogy((time[tracking] - time[start]) * 1e9, np.maximum(deviation, 1e-5),
                       linewidth=1, color=line.get_color(), label=text)

    voltage.set_ylabel("differential (V)")
    voltage.legend(fontsize=7)
    error.axhline(0.15, color="gray", linestyle="--", linewidth=0.8)
    error.set_ylim(1e-5, 2e3)
    error.set_ylabel("|sampled - settled| (mV)")
    error.set_xlabel("time from the start of the track (ns)")
    error.legend(fontsize=7)
    for axis in (voltage, error):
        axis.tick_params(labelsize=8)
        axis.grid(True, which="major", linewidth=0.3)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.tight_layout()
    canvas.savefig(output, metadata={"Software": "python/eupnea/sampling_plot.py",
                                     "Description": f"One track phase of the sampling testbench, {label}"})
    pyplot.close(canvas)
    if output.stat().st_size > PLOT_BYTES:
        raise DataError(f"{output}: {output.stat().st_size // 1000} kB, too large for the datasheet")


def main(argv=None):
    parser = CommandParser(prog="eupnea.sampling_plot", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="spec/sample folder of a signoff run with reset=0,1")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--corner", required=True, help="corner whose runs are plotted")
    parser.add_argument("--label", required=True, help="the run, for the PNG's description")
    parser.add_argument("--track", type=int, default=-1, help="track phase to show, from 0 (default the last)")
    args = parser.parse_args(argv)

    try:
        plot(args.folder, args.output, args.corner, args.label, args.track)
    except (DataError, IndexError) as error:
        fail(parser.prog, str(error))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
