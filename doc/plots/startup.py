"""DRIVE envelope and VCTRL from the supply ramp: startup.py PNG --run LOOP.DAT SETPOINT [--run ...]"""

import numpy as np

import plotting
from meas import MeasureError, Parser, loop, runs, wave


def cycles(path, setpoint, fs, drive, vctrl):
    t, columns = wave.read_real(path, [drive, vctrl])
    edges = loop.find_cycles(t, columns[drive], fs)
    middle = (edges[:-1] + edges[1:]) / 2
    amplitude = loop.cycle_amplitudes(t, columns[drive], edges)
    control = wave.mean_between(t, columns[vctrl], edges[:-1], edges[1:])
    return middle, amplitude, control


def draw(argv):
    parser = Parser(prog="startup.py", description="Start-up plot of the closed loops.")
    parser.add_argument("target")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("DATA", "SETPOINT"))
    parser.add_argument("--fs", type=float, default=1.00116e6, help="oscillation frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--vctrl", default="v(xdut.vctrl)")
    args = parser.parse_args(argv)

    loops = []
    for path, setpoint in args.run:
        try:
            setpoint = float(setpoint)
        except ValueError:
            raise MeasureError(f"setpoint {setpoint!r} is not a number") from None
        loops.append((runs.describe(path), setpoint, *cycles(path, setpoint, args.fs, args.drive, args.vctrl)))

    fig, (top, bottom) = plotting.figure(2, sharex=True)
    for index, (run, setpoint, middle, amplitude, control) in enumerate(loops):
        colour = f"C{index}"
        label = f"{1e3 * setpoint:.0f} mV range ({run.bench})"
        top.plot(1e6 * middle, 1e3 * amplitude, color=colour, label=label)
        top.axhline(1e3 * setpoint, color=colour, linestyle="--", linewidth=0.7)
        bottom.plot(1e6 * middle, control, color=colour, label=label)

    top.set_ylabel("DRIVE (mV peak)")
    top.set_ylim(bottom=0)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    bottom.set_xlim(left=0)
    bottom.legend(loc="upper right", title="setpoints dashed above", title_fontsize=7)
    plotting.title(fig, "Start-up, DRIVE fundamental per cycle and VCTRL", [run for run, *_ in loops])
    plotting.save(fig, args.target)


def main(argv=None):
    return plotting.main("startup.py", draw, argv)


if __name__ == "__main__":
    raise SystemExit(main())
