"""Amplitude loop response to setpoint steps of the settled loop."""

import sys

import numpy as np

from meas import MeasureError, Parser, run
from meas.vstep import parse_steps, stepped_cycles

REFERENCE_CYCLES = 20
SMOOTH_CYCLES = 5
# The final level's two halves may differ by at most this share of the step; a response still
# moving more than that when the window ends has not shown its overshoot.
SETTLED_SHARE = 0.10


def smoothed(amplitudes):
    """Running mean over SMOOTH_CYCLES cycles, so hold ripple does not read as overshoot."""
    if len(amplitudes) < SMOOTH_CYCLES:
        raise MeasureError(f"{len(amplitudes)} cycles, fewer than the {SMOOTH_CYCLES} that one mean takes")
    return np.convolve(amplitudes, np.ones(SMOOTH_CYCLES) / SMOOTH_CYCLES, mode="valid")


def step_response(ends, amplitudes, step_at, until):
    """Step size in % of the level before, and overshoot in % of the step, between step_at and until."""
    before = np.nonzero(ends <= step_at)[0]
    after = np.nonzero((ends > step_at) & (ends <= until))[0]
    for count, where in ((len(before), "before"), (len(after), "after")):
        if count < REFERENCE_CYCLES:
            raise MeasureError(f"{count} whole cycles {where} the step at {step_at:.4g} s, "
                               f"{REFERENCE_CYCLES} needed")
    start = amplitudes[before[-REFERENCE_CYCLES:]].mean()
    final = amplitudes[after[-REFERENCE_CYCLES:]].mean()
    step = final - start
    if step == 0:
        raise MeasureError(f"the amplitude did not move at the step at {step_at:.4g} s")
    half = REFERENCE_CYCLES // 2
    last = after[-REFERENCE_CYCLES:]
    drift = amplitudes[last[half:]].mean() - amplitudes[last[:half]].mean()
    if abs(drift) > SETTLED_SHARE * abs(step):
        raise MeasureError(f"the amplitude was still moving by {100 * abs(drift / step):.3g}% of the step at "
                           f"{step_at:.4g} s over the last {REFERENCE_CYCLES} cycles of its window, so it had not settled")

    # Excursion past the final level, in the step's own direction
    beyond = np.sign(step) * (smoothed(amplitudes[after]) - final)
    return 100 * step / start, 100 * max(beyond.max(), 0.0) / abs(step)


def measure(argv):
    parser = Parser(prog="meas.step", description="Overshoot of the amplitude after setpoint steps.")
    parser.add_argument("data")
    parser.add_argument("--steps", required=True, help="step times in s, as T1,T2")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    parser.add_argument("--prefix", default="", help="put before every figure name")
    args = parser.parse_args(argv)
    steps = parse_steps(args.steps)
    if args.fs <= 0:
        raise MeasureError("--fs must be positive")

    edges, amplitudes, windows = stepped_cycles(args.data, args.drive, steps, args.fs)

    figures = []
    for index, (step_at, until) in enumerate(windows):
        size, overshoot = step_response(edges[1:], amplitudes, step_at, until)
        figures += [(f"{args.prefix}step{index + 1}_pct", size), (f"{args.prefix}overshoot{index + 1}_pct", overshoot)]
    worst = max(value for name, value in figures if "overshoot" in name)
    return figures + [(f"{args.prefix}step_overshoot_pct", worst)]


def main(argv=None):
    return run("meas.step", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
