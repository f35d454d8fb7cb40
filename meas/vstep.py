"""Drive amplitude deviation and resettling after supply steps of the closed loop."""

import sys

import numpy as np

from meas import MeasureError, Parser, loop, run, wave

REFERENCE_CYCLES = 20


def parse_steps(text):
    try:
        steps = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"--steps {text!r} is not a comma-separated list of times") from None
    if any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise MeasureError(f"--steps {text!r} must increase")
    return steps


def stepped_cycles(path, column, steps, fs):
    """Cycle ends and amplitudes of the drive, and the (step, next step or end) windows."""
    t, columns = wave.read_real(path, [column])
    drive = columns[column]
    if not (t[0] < steps[0] and steps[-1] < t[-1]):
        raise MeasureError(f"steps outside the data, {t[0]:.4g} to {t[-1]:.4g} s")
    edges = wave.cycle_edges(t, drive, 1 / fs)
    if len(edges) < 2:
        raise MeasureError("no whole cycle of the drive")
    amplitudes = loop.cycle_amplitudes(t, drive, edges)
    return edges, amplitudes, list(zip(steps, steps[1:] + [t[-1]]))


def step_response(edges, amplitudes, step_at, until, band):
    """Signed largest deviation in % of the amplitude before the step, and the resettling time."""
    ends = edges[1:]
    before = np.nonzero(ends <= step_at)[0]
    if len(before) < REFERENCE_CYCLES:
        raise MeasureError(f"{len(before)} whole cycles before the step at {step_at:.4g} s, "
                           f"{REFERENCE_CYCLES} needed")
    reference = amplitudes[before[-REFERENCE_CYCLES:]].mean()

    after = np.nonzero((ends > step_at) & (ends <= until))[0]
    if not after.size:
        raise MeasureError(f"no whole cycle ends after the step at {step_at:.4g} s")
    deviation = 100 * (amplitudes[after] - reference) / reference
    worst = deviation[np.argmax(np.abs(deviation))]

    outside = after[np.abs(deviation) > 100 * band]
    if not outside.size:
        return worst, 0.0
    if outside[-1] == after[-1]:
        raise MeasureError(f"the amplitude does not come back within {band:.3g} of its value before the step "
                           f"at {step_at:.4g} s")
    return worst, ends[outside[-1]] - step_at


def measure(argv):
    parser = Parser(prog="meas.vstep", description="Amplitude deviation and resettling after supply steps.")
    parser.add_argument("data")
    parser.add_argument("--steps", required=True, help="step times in s, as T1,T2")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--band", type=float, default=0.01, help="resettling band as a share of the amplitude")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    args = parser.parse_args(argv)
    steps = parse_steps(args.steps)
    if args.band <= 0 or args.fs <= 0:
        raise MeasureError("--band and --fs must be positive")

    edges, amplitudes, windows = stepped_cycles(args.data, args.drive, steps, args.fs)

    deviations, resettles = [], []
    for index, (step_at, until) in enumerate(windows):
        deviation, resettle = step_response(edges, amplitudes, step_at, until, args.band)
        deviations.append((f"dev{index + 1}_pct", deviation))
        resettles.append((f"resettle{index + 1}_us", 1e6 * resettle))
    return deviations + resettles


def main(argv=None):
    return run("meas.vstep", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
