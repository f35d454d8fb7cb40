"""Static transfer of the peak detector: HOLD against REPL over the last whole cycles."""

import sys

import numpy as np

from meas import MeasureError, Parser, run, wave


def measure(argv):
    parser = Parser(prog="meas.detector", description="Mean of HOLD less REPL over the last cycles of a run.")
    parser.add_argument("data")
    parser.add_argument("--period", type=float, required=True, help="DRIVE's period in s")
    parser.add_argument("--cycles", type=int, default=10, help="cycles averaged at the end")
    parser.add_argument("--setpoint", type=float, help="setpoint in V, for the error in %%")
    parser.add_argument("--hold", default="v(hold)")
    parser.add_argument("--repl", default="v(repl)")
    args = parser.parse_args(argv)
    if args.period <= 0 or args.cycles < 1:
        raise MeasureError("--period must be positive and --cycles at least 1")
    if args.setpoint is not None and args.setpoint <= 0:
        raise MeasureError("--setpoint must be positive")

    t, columns = wave.read_real(args.data, [args.hold, args.repl])
    window = args.cycles * args.period
    if t[-1] - t[0] < 2 * window:
        raise MeasureError(f"data spans {t[-1] - t[0]:.4g} s, less than twice the {window:.4g} s averaged")
    hold, repl = columns[args.hold], columns[args.repl]

    # The window before the last one shows whether HOLD had settled
    stop = t[-1]
    error = wave.mean_between(t, hold - repl, stop - window, stop)
    earlier = wave.mean_between(t, hold - repl, stop - 2 * window, stop - window)
    last = t >= stop - args.period
    figures = [("hold_repl_mv", 1e3 * error),
               ("drift_mv", 1e3 * (error - earlier)),
               ("ripple_mv", 1e3 * np.ptp(hold[last]))]
    if args.setpoint is not None:
        figures.append(("error_pct", 100 * error / args.setpoint))
    return figures


def main(argv=None):
    return run("meas.detector", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
