"""Setpoint as the drive amplitude at which the integrator's current is zero."""

import sys

import numpy as np

from meas import MeasureError, Parser, loop, run, wave

WINDOW_CYCLES = 20
HALF = WINDOW_CYCLES // 2
# A level whose two halves differ by more than this share of the change between the levels
# has not settled, and the interpolated setpoint would carry that drift.
DRIFT_SHARE = 0.05


def level(t, drive, current, edges):
    """Drive fundamental and mean integrator current over the last WINDOW_CYCLES cycles before edges end."""
    if len(edges) < WINDOW_CYCLES + 1:
        raise MeasureError(f"{len(edges) - 1} whole cycles in a level, at least {WINDOW_CYCLES} needed")
    start, middle, stop = edges[-WINDOW_CYCLES - 1], edges[-HALF - 1], edges[-1]
    amplitude = wave.fourier(t, drive, start, stop, WINDOW_CYCLES, 1)[1]
    return amplitude, wave.mean_between(t, current, start, stop), (
        wave.mean_between(t, current, middle, stop) - wave.mean_between(t, current, start, middle))


def balance(low, high):
    """Amplitude where the current crosses zero, from (amplitude, current) at two levels."""
    (a1, i1), (a2, i2) = low, high
    if a2 <= a1:
        raise MeasureError(f"the high level's drive ({1e3 * a2:.4g} mV) is not above the low level's "
                           f"({1e3 * a1:.4g} mV)")
    slope = (i2 - i1) / (a2 - a1)
    # More amplitude must pull VCTRL down, so the integrator gives less current to the holding sources.
    if slope >= 0:
        raise MeasureError(f"the integrator current does not fall with amplitude ({slope:.4g} A/V), "
                           "so the loop would not balance")
    return a1 - i1 / slope, slope


def settled_balance(path, switch, fs, drive_name="v(drive)", current_name="iint"):
    """Balance amplitude from a two-level run, with both levels and their currents."""
    t, columns = wave.read_real(path, [drive_name, current_name])
    if t[-1] <= switch:
        raise MeasureError(f"{path}: the data end at {t[-1]:.4g} s, before the switch at {switch:.4g} s")
    drive, current = columns[drive_name], columns[current_name]
    edges = loop.find_cycles(t, drive, fs)

    levels = []
    for label, selected in (("low", edges[edges <= switch]), ("high", edges[edges > switch])):
        try:
            levels.append(level(t, drive, current, selected))
        except MeasureError as error:
            raise MeasureError(f"{path}: {label} level: {error}") from None
    (a1, i1, d1), (a2, i2, d2) = levels
    try:
        amplitude, slope = balance((a1, i1), (a2, i2))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    for label, drift in (("low", d1), ("high", d2)):
        if abs(drift) > DRIFT_SHARE * abs(i2 - i1):
            raise MeasureError(f"{path}: the integrator current at the {label} level moved by {drift:.4g} A "
                               f"between the halves of its window, over {DRIFT_SHARE:.0%} of the change "
                               "between the levels")
    return {"amplitude": amplitude, "slope": slope, "low": a1, "high": a2, "low_current": i1, "high_current": i2}


def measure(argv):
    parser = Parser(prog="meas.balance", description="Setpoint from the integrator current at two drive levels.")
    parser.add_argument("data")
    parser.add_argument("--setpoint", type=float, required=True, help="amplitude setpoint in V peak")
    parser.add_argument("--switch", type=float, required=True, help="time in s at which the drive level steps up")
    parser.add_argument("--fs", type=float, default=1e6, help="drive frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--current", default="iint")
    args = parser.parse_args(argv)
    if args.setpoint <= 0 or args.fs <= 0 or args.switch <= 0:
        raise MeasureError("--setpoint, --fs and --switch must be positive")

    found = settled_balance(args.data, args.switch, args.fs, args.drive, args.current)
    return [
        ("err_pct", 100 * (found["amplitude"] - args.setpoint) / args.setpoint),
        ("fund_mv", 1e3 * found["amplitude"]),
        ("low_mv", 1e3 * found["low"]),
        ("high_mv", 1e3 * found["high"]),
        ("low_na", 1e9 * found["low_current"]),
        ("high_na", 1e9 * found["high_current"]),
        ("slope_na_per_pct", 1e9 * found["slope"] * args.setpoint / 100),
    ]


def main(argv=None):
    return run("meas.balance", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
