"""Phase margin, peak gain and phase from AC sweeps taken at several operating points."""

import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, Parser, run, wave


def operating_point(path):
    """Operating point in V from the millivolt digits in the file name."""
    digits = re.findall(r"\d+", Path(path).stem)
    if not digits:
        raise MeasureError(f"{path}: no operating point in the name (expected digits in mV, as in tia_loop_0150.dat)")
    return int(digits[-1]) / 1000


def complex_column(columns, name):
    column = columns[name]
    if not np.iscomplexobj(column):
        raise MeasureError(f"{name!r} is a single column, a complex vector (two columns) is needed")
    return column


def phase_degrees(gain):
    return np.degrees(np.unwrap(np.angle(gain)))


def phase_margin(frequency, gain):
    """Phase margin and crossover of a loop gain T with closed loop T/(1+T)."""
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, below 1")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError(f"|T| does not fall through 1 up to {frequency[-1]:.4g} Hz")

    # Straight lines in log|T| and phase against log f between the two points around the crossing
    low = below[0] - 1
    x = np.log(frequency[low:low + 2])
    level = np.log(magnitude[low:low + 2])
    phase = phase_degrees(gain)[low:low + 2]
    fraction = level[0] / (level[0] - level[1])
    crossover = np.exp(x[0] + fraction * (x[1] - x[0]))
    return 180 + phase[0] + fraction * (phase[1] - phase[0]), crossover


def value_at(frequency, vector, at):
    """Magnitude and phase in degrees (wrapped to (-180, 180]) at one frequency, interpolated in log f."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz is outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    x = np.log(frequency)
    with np.errstate(divide="ignore"):
        magnitude = np.exp(np.interp(np.log(at), x, np.log(np.abs(vector))))
    phase = np.interp(np.log(at), x, phase_degrees(vector))
    return magnitude, phase - 360 * np.ceil((phase - 180) / 360)


def balance(rows):
    """Operating point where the magnitude first crosses 1, and the phase there, from (magnitude, phase, point) rows."""
    rows = sorted(rows, key=lambda row: row[2])
    for (m0, p0, v0), (m1, p1, v1) in zip(rows, rows[1:]):
        if (m0 - 1) * (m1 - 1) <= 0 and m0 != m1:
            fraction = np.log(m0) / (np.log(m0) - np.log(m1))
            return v0 + fraction * (v1 - v0), p0 + fraction * (p1 - p0)
    raise MeasureError("the magnitude never crosses 1 between the operating points")


def measure(argv):
    parser = Parser(prog="meas.margin", description="Worst-case loop figures over AC sweeps.")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--pm", metavar="VEC", help="loop gain T, closed loop T/(1+T)")
    parser.add_argument("--peak", metavar="VEC", help="vector whose largest magnitude is wanted")
    parser.add_argument("--phase-at", nargs=2, metavar=("VEC", "FREQ"), help="phase of VEC at FREQ in Hz")
    parser.add_argument("--balance-at", nargs=2, metavar=("VEC", "FREQ"),
                        help="phase of VEC at FREQ where its magnitude there crosses 1")
    args = parser.parse_args(argv)
    if not (args.pm or args.peak or args.phase_at or args.balance_at):
        raise MeasureError("nothing to measure, give --pm, --peak, --phase-at or --balance-at")
    phase_at = frequency_option("--phase-at", args.phase_at)
    balance_at = frequency_option("--balance-at", args.balance_at)

    requested = (args.pm, args.peak, args.phase_at and args.phase_at[0], args.balance_at and args.balance_at[0])
    names = list(dict.fromkeys(name for name in requested if name))
    margins, peaks, phases, gains = [], [], [], []
    for path in args.files:
        point = operating_point(path)
        frequency, columns = wave.read(path, names)
        if frequency[0] <= 0:
            raise MeasureError(f"{path}: the sweep starts at {frequency[0]:.4g} Hz, a log sweep is needed")
        try:
            if args.pm:
                margins.append((*phase_margin(frequency, complex_column(columns, args.pm)), point))
            if args.peak:
                peaks.append((np.abs(columns[args.peak]).max(), point))
            if phase_at is not None:
                vector = complex_column(columns, args.phase_at[0])
                phases.append((*value_at(frequency, vector, phase_at), point))
            if balance_at is not None:
                vector = complex_column(columns, args.balance_at[0])
                gains.append((*value_at(frequency, vector, balance_at), point))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    figures = []
    if margins:
        margin, crossover, point = min(margins, key=lambda row: row[0])
        figures += [("pm_deg", margin), ("pm_point_v", point), ("pm_crossover_hz", crossover)]
    if peaks:
        gain, point = max(peaks, key=lambda row: row[0])
        figures += [("ft_gain", gain), ("ft_point_v", point)]
    if phases:
        _, phase, point = max(phases, key=lambda row: row[0])
        figures += [("phase_fs_deg", phase), ("phase_point_v", point)]
    if gains:
        point, phase = balance(gains)
        figures += [("phase_bal_deg", phase), ("balance_v", point)]
    return figures


def frequency_option(flag, value):
    if not value:
        return None
    try:
        return float(value[1])
    except ValueError:
        raise MeasureError(f"{flag} frequency {value[1]!r} is not a number") from None


def main(argv=None):
    return run("meas.margin", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
