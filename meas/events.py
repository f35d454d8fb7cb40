"""Recovery of the 150 mV loop after supply and RANGE events, from one transient table."""

import sys

import numpy as np

from meas import MeasureError, Parser, note, run, wave
from meas.loop import BAND, cycle_amplitudes, overshoot

SETPOINTS = {False: 0.150, True: 0.500}
SUPPLY_UP = 0.9
RANGE_HIGH = 0.5


def crossings(t, y, level):
    """Times where y rises through level and where it falls through it."""
    above = y >= level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    times = t[turns] + (level - y[turns]) * (t[turns + 1] - t[turns]) / (y[turns + 1] - y[turns])
    return times[above[turns + 1]], times[~above[turns + 1]]


def events(t, vdd, range_pin):
    """(time, name, setpoint) of each event, and the times where a segment ends without one."""
    full = vdd.max()
    if full <= 0:
        raise MeasureError("VDD never rises")
    ups, downs = crossings(t, vdd, SUPPLY_UP * full)
    if not ups.size:
        raise MeasureError(f"VDD never reaches {SUPPLY_UP:.0%} of its peak")
    raises, lowers = crossings(t, range_pin, RANGE_HIGH * full)

    found = [(ups[0], "start")] + [(time, "vdd_back") for time in ups[1:]]
    found += [(time, "range_up") for time in raises] + [(time, "range_down") for time in lowers]
    found.sort()
    marks = []
    for time, name in found:
        high = np.interp(time + 1e-6, t, range_pin) >= RANGE_HIGH * full
        marks.append((time, name, SETPOINTS[bool(high)]))
    return marks, list(downs)


def recovery(t, drive, edges, amplitudes, start, stop, setpoint):
    """Time from start to the end of the last cycle outside the band before stop, and whether it settled."""
    inside = np.nonzero((edges[:-1] >= start) & (edges[1:] <= stop))[0]
    if inside.size < 2:
        raise MeasureError(f"fewer than two whole cycles of the drive between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    levels = amplitudes[inside]
    outside = np.nonzero(np.abs(levels - setpoint) > BAND * setpoint)[0]
    if not outside.size:
        return edges[inside[0]] - start, True, levels
    last = inside[outside[-1]]
    return edges[last + 1] - start, outside[-1] < inside.size - 1, levels


def measure(argv):
    parser = Parser(prog="meas.events", description="Recovery times of the loop after supply and RANGE events.")
    parser.add_argument("data")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--vdd", default="v(vdd)")
    parser.add_argument("--range", dest="range_pin", default="v(range)")
    args = parser.parse_args(argv)
    if args.fs <= 0:
        raise MeasureError("--fs must be positive")
    t, columns = wave.read_real(args.data, [args.drive, args.vdd, args.range_pin])
    drive = columns[args.drive]

    marks, losses = events(t, columns[args.vdd], columns[args.range_pin])
    edges = wave.cycle_edges(t, drive, 1 / args.fs)
    if len(edges) < 3:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole cycles of the drive")
    amplitudes = cycle_amplitudes(t, drive, edges)

    # Each event's segment runs to the next event, or to a loss of VDD
    bounds = sorted([time for time, _, _ in marks] + losses + [t[-1]])
    figures = []
    for time, name, setpoint in marks:
        stop = next(bound for bound in bounds if bound > time)
        taken, settled, levels = recovery(t, drive, edges, amplitudes, time, stop, setpoint)
        if not settled:
            note(f"{name} at {time * 1e6:.1f} us had not settled within {BAND:.0%} of {setpoint * 1e3:g} mV "
                 f"by {stop * 1e6:.1f} us, so {name}_us is only a lower bound")
        figures.append((f"{name}_us", 1e6 * taken))
        if name != "range_down":
            figures.append((f"{name}_overshoot_pct", overshoot(levels, setpoint)))
    names = [name for name, _ in figures]
    if len(set(names)) != len(names):
        raise MeasureError("an event happens twice in one run, so its figures would clash")
    return figures


def main(argv=None):
    return run("meas.events", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
