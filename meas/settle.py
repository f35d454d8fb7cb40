"""Time for a column to come within tolerance of its target and stay there; the latest of several."""

import re
import sys

import numpy as np

from meas import MeasureError, Parser, run, wave

FINAL_SHARE = 0.01


def final_value(t, y):
    """Mean over the last 1% of the time, or the last point if that holds only one."""
    start = t[-1] - FINAL_SHARE * (t[-1] - t[0])
    if np.count_nonzero(t >= start) < 2:
        return y[-1]
    return wave.mean_between(t, y, start, t[-1])


def settle_time(t, y, target, tolerance, after=None):
    """First time from which |y - target| stays within tolerance to the end of the data."""
    distance = np.abs(y - target)
    excess = distance - tolerance
    if excess[-1] > 0:
        raise MeasureError(f"the data ends outside the band, {distance[-1]:.4g} from the target "
                           f"against a tolerance of {distance[-1] - excess[-1]:.4g}")
    start = t[0] if after is None else max(after, t[0])
    outside = np.nonzero((excess > 0) & (t >= start))[0]
    if not outside.size:
        return start

    last = outside[-1]
    entry = t[last] + excess[last] * (t[last + 1] - t[last]) / (excess[last] - excess[last + 1])
    return max(entry, start)


def measure(argv):
    parser = Parser(prog="meas.settle", description="Settling time of one column, or the latest of several.")
    parser.add_argument("data")
    parser.add_argument("--column", required=True, action="append", help="repeat to take the latest of several")
    parser.add_argument("--name", required=True, help="figure name to print")
    parser.add_argument("--after", type=float, help="ignore the data before this time in s")
    tolerance = parser.add_mutually_exclusive_group(required=True)
    tolerance.add_argument("--rel-tol", type=float, help="tolerance as a share of the target")
    tolerance.add_argument("--abs-tol", type=float, help="tolerance in the column's unit")
    parser.add_argument("--target-column", help="column to follow instead of the final value")
    parser.add_argument("--mean-over", type=float, metavar="PERIOD", help="take the running mean over PERIOD s first")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
        raise MeasureError(f"--name {args.name!r} is not a figure name")
    if args.abs_tol is not None and not args.target_column:
        raise MeasureError("--abs-tol needs --target-column")
    if (args.rel_tol if args.abs_tol is None else args.abs_tol) <= 0:
        raise MeasureError("the tolerance must be positive")
    if args.mean_over is not None and args.mean_over <= 0:
        raise MeasureError("--mean-over must be positive")

    names = args.column + ([args.target_column] if args.target_column else [])
    t, columns = wave.read_real(args.data, names)
    times = [settle_column(t, columns[name], columns.get(args.target_column), args) for name in args.column]
    return [(args.name, 1e6 * max(times))]


def settle_column(t, y, follow, args):
    if args.mean_over:
        y = wave.running_mean(t, y, args.mean_over)
    target = follow if follow is not None else final_value(t, y)
    if args.abs_tol is not None:
        tolerance = args.abs_tol
    else:
        if np.all(target == 0):
            raise MeasureError("the target is zero, so a relative tolerance means nothing")
        tolerance = args.rel_tol * np.abs(target)
    return settle_time(t, y, target, tolerance, args.after)


def main(argv=None):
    return run("meas.settle", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
