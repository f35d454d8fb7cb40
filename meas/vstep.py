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


def read_stepped(path, column, steps, fs):
    """Time, the drive and its cycle edges, with every step inside the data."""
    t, columns = wave.read_real(path, [column])
    drive = columns[column]
    if not (t[0] < steps[0] and steps[-1] < t[-1]):
        raise MeasureError(f"steps outside the data, {t[0]:.4g} to {t[-1]:.4g} s")
    edges = wave.cycle_edges(t, drive, 1 / fs)
    if len(edges) < 2:
        raise MeasureError("no whole cycle of the drive")
    return t, drive, edges


def windows(steps, stop):
    return list(zip(steps, steps[1:] + [stop]))


def stepped_cycles(path, column, steps, fs):
    """Cycle ends and amplitudes of the drive, and the (step, next step or end) windows."""
    t, drive, edges = read_stepped(path, column, steps, fs)
    return edges, loop.cycle_amplitudes(t, drive, edges), windows(steps, t[-1])


def detrended_cycles(t, y, edges):
    """Fundamental and mean of each cycle, fitted together with a straight line across the cycle."""
    # A plain one-cycle fundamental reads a DC ramp of D across the cycle as an amplitude of
    # D / pi, hence the line. Each fit spans the median period from its rising edge, because a
    # DC step moves the edges found about the running mean by up to 2% of a cycle, and a window
    # that far off one period reads the amplitude about 3% off.
    count = wave.SAMPLES_PER_CYCLE
    x = np.arange(count) / count
    basis = np.column_stack((np.ones(count), x - 0.5, np.cos(2 * np.pi * x), np.sin(2 * np.pi * x)))
    starts = edges[:-1]
    fit = wave.uniform(t, y, starts, starts + np.median(np.diff(edges)), count) @ np.linalg.pinv(basis).T
    return np.hypot(fit[:, 2], fit[:, 3]), fit[:, 0]


def step_response(edges, amplitudes, step_at, until, band, edge=0.0):
    """Signed largest deviation in % of the amplitude before the step, and the resettling time.

    Cycles that hold any part of the supply edge, from step_at to step_at + edge, are left out.
    """
    starts, ends = edges[:-1], edges[1:]
    before = np.nonzero(ends <= step_at)[0]
    if len(before) < REFERENCE_CYCLES:
        raise MeasureError(f"{len(before)} whole cycles before the step at {step_at:.4g} s, "
                           f"{REFERENCE_CYCLES} needed")
    reference = amplitudes[before[-REFERENCE_CYCLES:]].mean()

    after = np.nonzero((starts >= step_at + edge) & (ends <= until))[0]
    if not after.size:
        raise MeasureError(f"no whole cycle after the edge of the step at {step_at:.4g} s")
    deviation = 100 * (amplitudes[after] - reference) / reference
    worst = deviation[np.argmax(np.abs(deviation))]

    outside = after[np.abs(deviation) > 100 * band]
    if not outside.size:
        return worst, 0.0
    if outside[-1] == after[-1]:
        raise MeasureError(f"the amplitude does not come back within {band:.3g} of its value before the step "
                           f"at {step_at:.4g} s")
    return worst, ends[outside[-1]] - step_at


def dc_shift(edges, means, step_at, until):
    """Signed largest change of the cycle mean after the step, against the cycles before it."""
    ends = edges[1:]
    before = np.nonzero(ends <= step_at)[0][-REFERENCE_CYCLES:]
    after = np.nonzero((ends > step_at) & (ends <= until))[0]
    change = means[after] - means[before].mean()
    return change[np.argmax(np.abs(change))]


def measure(argv):
    parser = Parser(prog="meas.vstep", description="Amplitude deviation and resettling after supply steps.")
    parser.add_argument("data")
    parser.add_argument("--steps", required=True, help="step times in s, as T1,T2")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--band", type=float, default=0.01, help="resettling band as a share of the amplitude")
    parser.add_argument("--edge", type=float, default=0.0, help="supply edge in s; cycles that hold it are left out")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    args = parser.parse_args(argv)
    steps = parse_steps(args.steps)
    if args.band <= 0 or args.fs <= 0:
        raise MeasureError("--band and --fs must be positive")
    if args.edge < 0:
        raise MeasureError("--edge must not be negative")

    t, drive, edges = read_stepped(args.data, args.drive, steps, args.fs)
    amplitudes, means = detrended_cycles(t, drive, edges)

    deviations, resettles, shifts = [], [], []
    for index, (step_at, until) in enumerate(windows(steps, t[-1])):
        deviation, resettle = step_response(edges, amplitudes, step_at, until, args.band, args.edge)
        deviations.append((f"dev{index + 1}_pct", deviation))
        resettles.append((f"resettle{index + 1}_us", 1e6 * resettle))
        shifts.append((f"dc{index + 1}_mv", 1e3 * dc_shift(edges, means, step_at, until)))
    return deviations + resettles + shifts


def main(argv=None):
    return run("meas.vstep", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
