"""Open-loop control voltage response to a drive amplitude step."""

import sys

import numpy as np

from meas import MeasureError, Parser, run, wave

RAIL_MARGIN = 0.05


def drift_corrected_move(t, ctrl, step_at, window):
    """Move over the window after the step less the move over the window before, and V at the step."""
    before, at, after = np.interp([step_at - window, step_at, step_at + window], t, ctrl)
    return (after - at) - (at - before), at


def check_rails(t, ctrl, step_at, window, low, high):
    inside = (t > step_at - window) & (t < step_at)
    values = np.concatenate((np.interp([step_at - window, step_at], t, ctrl), ctrl[inside]))
    if values.min() <= low + RAIL_MARGIN or values.max() >= high - RAIL_MARGIN:
        raise MeasureError(f"VCTRL was railed before the step ({values.min():.4g} to {values.max():.4g} V, "
                           f"rails {low:g} and {high:g} V), so it cannot show the step response")


def step_run(path, name, step_at, window, low, high):
    t, columns = wave.read_real(path, [name])
    if step_at - window < t[0] or step_at + window > t[-1]:
        raise MeasureError(f"{path}: data from {t[0]:.4g} to {t[-1]:.4g} s does not cover "
                           f"{step_at:.4g} s +- {window:.4g} s")
    try:
        check_rails(t, columns[name], step_at, window, low, high)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return drift_corrected_move(t, columns[name], step_at, window)


def measure(argv):
    parser = Parser(prog="meas.olstep", description="Drift-corrected VCTRL move after an amplitude step.")
    parser.add_argument("up", help="run with a 20%% amplitude step up")
    parser.add_argument("down", help="run with a 20%% amplitude step down")
    parser.add_argument("--step-at", type=float, required=True, help="step time in s")
    parser.add_argument("--window", type=float, default=100e-6, help="window in s")
    parser.add_argument("--low", type=float, default=0.0, help="lower rail in V")
    parser.add_argument("--high", type=float, required=True, help="upper rail in V (VDD)")
    parser.add_argument("--ctrl", default="v(vctrl)")
    args = parser.parse_args(argv)
    if args.window <= 0 or args.high <= args.low:
        raise MeasureError("--window must be positive and --high above --low")

    up_move, up_start = step_run(args.up, args.ctrl, args.step_at, args.window, args.low, args.high)
    down_move, down_start = step_run(args.down, args.ctrl, args.step_at, args.window, args.low, args.high)
    return [
        ("ctrl_up_mv", -1e3 * up_move),
        ("ctrl_down_mv", 1e3 * down_move),
        ("ctrl_up_start_v", up_start),
        ("ctrl_down_start_v", down_start),
    ]


def main(argv=None):
    return run("meas.olstep", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
