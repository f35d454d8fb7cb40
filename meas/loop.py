"""Amplitude, frequency, settling and supply current of the closed oscillator loop."""

import sys

import numpy as np

from meas import MeasureError, Parser, note, run, wave

MIN_CYCLES = 25
LAST_CYCLES = 20
BAND = 0.10
MEDIAN_CYCLES = 5


def find_cycles(t, drive, fs):
    """Cycle edges of the drive, failing below MIN_CYCLES whole cycles."""
    edges = wave.cycle_edges(t, drive, 1 / fs)
    cycles = max(len(edges) - 1, 0)
    if cycles < MIN_CYCLES:
        raise MeasureError(f"{cycles} whole cycles of the drive, at least {MIN_CYCLES} needed")
    return edges


def cycle_amplitudes(t, y, edges):
    """Peak amplitude of the fundamental in each cycle between consecutive edges."""
    return wave.fourier(t, y, edges[:-1], edges[1:], orders=1)[:, 1]


def last_cycles(t, y, edges, orders=3):
    """Mean and harmonic amplitudes of y over the last LAST_CYCLES cycles."""
    return wave.fourier(t, y, edges[-LAST_CYCLES - 1], edges[-1], LAST_CYCLES, orders)


def fundamental(t, drive, fs):
    """Settled drive amplitude, the fundamental over the last cycles."""
    return last_cycles(t, drive, find_cycles(t, drive, fs), orders=1)[1]


def settle_time(edges, amplitudes, setpoint, hold=0.0):
    """End of the last cycle outside the band, and whether the band then holds for hold seconds."""
    outside = np.nonzero(np.abs(amplitudes - setpoint) > BAND * setpoint)[0]
    settle = edges[outside[-1] + 1] if outside.size else edges[0]
    held = edges[-1] - settle
    return settle, held > 0 and held >= hold


def overshoot(amplitudes, setpoint):
    """Largest envelope over the setpoint in %, from the envelope's first rise through it."""
    # The envelope is the running median of MEDIAN_CYCLES cycle amplitudes, because the supply
    # ramp and the power-up of the servo leave single cycles that read far above the setpoint.
    if len(amplitudes) < MEDIAN_CYCLES + 1:
        raise MeasureError(f"{len(amplitudes)} cycle amplitudes, at least {MEDIAN_CYCLES + 1} needed for the overshoot")
    windows = np.lib.stride_tricks.sliding_window_view(amplitudes, MEDIAN_CYCLES)
    envelope = np.median(windows, axis=1)
    # A run that never rises through the setpoint counts from its first fall below it, so the
    # power-up excursion of DRIVE does not stand for an overshoot.
    rises = np.nonzero((envelope[:-1] < setpoint) & (envelope[1:] >= setpoint))[0]
    falls = np.nonzero((envelope[:-1] >= setpoint) & (envelope[1:] < setpoint))[0]
    first = rises[0] + 1 if rises.size else falls[0] + 1 if falls.size else 0
    return 100 * (envelope[first:].max() - setpoint) / setpoint


def measure(argv):
    parser = Parser(prog="meas.loop", description="Closed-loop oscillator figures from a transient table.")
    parser.add_argument("data")
    parser.add_argument("--setpoint", type=float, required=True, help="amplitude setpoint in V peak")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--tia", default="v(tiaout)")
    parser.add_argument("--supply", default="i(vsup)")
    parser.add_argument("--ramp", type=float, default=0.0, help="end of the supply ramp in s; settle_us counts from it")
    parser.add_argument("--hold", type=float, default=0.0,
                        help="band held in s after settling, short of which the run counts as not settled")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--harmonics", action="store_true", help="add TIA output HD2 and HD3")
    mode.add_argument("--short", action="store_true", help="err_pct and fund_mv only, for a run started near balance")
    args = parser.parse_args(argv)
    if args.setpoint <= 0 or args.fs <= 0:
        raise MeasureError("--setpoint and --fs must be positive")
    if args.ramp < 0 or args.hold < 0:
        raise MeasureError("--ramp and --hold must not be negative")

    names = [args.drive]
    if not args.short:
        names.append(args.supply)
    if args.harmonics:
        names.append(args.tia)
    t, columns = wave.read_real(args.data, names)
    drive = columns[args.drive]

    edges = find_cycles(t, drive, args.fs)
    levels = last_cycles(t, drive, edges)
    amplitude = levels[1]
    error = 100 * (amplitude - args.setpoint) / args.setpoint
    if args.short:
        return [("err_pct", error), ("fund_mv", 1e3 * amplitude)]
    figures = [("amp_err_pct", error), ("fund_mv", 1e3 * amplitude)]

    start, stop = edges[-LAST_CYCLES - 1], edges[-1]
    inside = (t > start) & (t < stop)
    recent = np.concatenate((np.interp([start, stop], t, drive), drive[inside]))
    frequency = LAST_CYCLES / (stop - start)

    amplitudes = cycle_amplitudes(t, drive, edges)
    settle, settled = settle_time(edges, amplitudes, args.setpoint, args.hold)
    if not settled:
        settle = t[-1]
        note(f"the drive amplitude had not held within {BAND:.0%} of the setpoint for {1e6 * args.hold:g} us "
             "by the end of the data, so settle_us is the end time and only a lower bound")

    figures += [
        ("pos_exc_mv", 1e3 * (recent.max() - levels[0])),
        ("half_pp_mv", 1e3 * (recent.max() - recent.min()) / 2),
        ("drive_hd2_pct", 100 * levels[2] / levels[1]),
        ("osc_freq_hz", frequency),
        ("freq_err_pct", 100 * (frequency - args.fs) / args.fs),
        ("settle_us", 1e6 * (max(settle, args.ramp) - args.ramp)),
        ("overshoot_pct", overshoot(amplitudes, args.setpoint)),
        ("idd_ua", -1e6 * wave.mean_between(t, columns[args.supply], start, stop)),
    ]

    if args.harmonics:
        tia = last_cycles(t, columns[args.tia], edges)
        with np.errstate(divide="ignore"):
            figures += [
                ("hd2_dbc", 20 * np.log10(tia[2] / tia[1])),
                ("hd3_dbc", 20 * np.log10(tia[3] / tia[1])),
            ]
    return figures


def main(argv=None):
    return run("meas.loop", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
