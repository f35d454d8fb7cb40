"""TIA op-amp loop gain and phase over frequency at several VCTRL: tia_loop.py PNG TIA_LOOP_*.DAT"""

import numpy as np
from matplotlib.ticker import EngFormatter

import plotting
from meas import MeasureError, Parser, margin, runs, wave


def sweep(path, name):
    frequency, columns = wave.read(path, [name])
    gain = margin.complex_column(columns, name)
    try:
        pm, crossover = margin.phase_margin(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return margin.operating_point(path), frequency, gain, pm, crossover


def chosen(sweeps, most):
    """Both ends of the control range, evenly spaced sweeps between and the worst margin, in VCTRL order."""
    worst = min(range(len(sweeps)), key=lambda index: sweeps[index][3])
    spaced = np.round(np.linspace(0, len(sweeps) - 1, min(most - 1, len(sweeps)))).astype(int)
    return [sweeps[index] for index in sorted({*spaced, worst})]


def draw(argv):
    parser = Parser(prog="tia_loop.py", description="TIA op-amp loop gain against frequency.")
    parser.add_argument("target")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--vector", default="tloop")
    parser.add_argument("--most", type=int, default=4, help="sweeps drawn, the worst margin among them")
    args = parser.parse_args(argv)
    if args.most < 3:
        raise MeasureError("--most must be at least 3, both ends and the worst margin")

    sweeps = sorted((sweep(path, args.vector) for path in args.files), key=lambda row: row[0])
    points = [row[0] for row in sweeps]
    if len(set(points)) != len(points):
        raise MeasureError("two files hold the same VCTRL")

    sweeps = chosen(sweeps, args.most)

    fig, (top, bottom) = plotting.figure(2, sharex=True)
    colours = plotting.plt.cm.viridis(np.linspace(0, 0.9, len(sweeps)))
    for colour, (point, frequency, gain, pm, crossover) in zip(colours, sweeps):
        label = f"VCTRL {point:.2f} V, PM {pm:.1f} deg at {crossover / 1e6:.2f} MHz"
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        bottom.semilogx(frequency, margin.phase_degrees(gain), color=colour)
        bottom.plot(crossover, pm - 180, "o", color=colour, markersize=3)

    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    top.legend(loc="lower left")
    bottom.axhline(-180, color="black", linewidth=0.6)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.xaxis.set_major_formatter(EngFormatter(places=0, sep=""))
    bottom.set_xlim(sweeps[0][1][0], sweeps[0][1][-1])
    plotting.title(fig, "TIA op-amp loop gain T, loop opened between OUT and FB", [runs.describe(path) for path in args.files])
    plotting.save(fig, args.target)


def main(argv=None):
    return plotting.main("tia_loop.py", draw, argv)


if __name__ == "__main__":
    raise SystemExit(main())
