"""Settled drive amplitude against supply voltage, both setpoint ranges."""

import sys
from pathlib import Path

from meas import MeasureError, Parser, balance, run

RANGES = ("150", "500")
SUPPLIES = ("lo", "hi")


def measure(argv):
    parser = Parser(prog="meas.supply", description="Amplitude change from 3.0 to 3.6 V.")
    parser.add_argument("folder", help="folder holding balance150_lo.dat to balance500_hi.dat")
    parser.add_argument("--switch", type=float, required=True, help="time in s at which each run's drive level steps up")
    parser.add_argument("--fs", type=float, default=1e6, help="drive frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    parser.add_argument("--current", default="iint")
    args = parser.parse_args(argv)
    if args.fs <= 0 or args.switch <= 0:
        raise MeasureError("--fs and --switch must be positive")

    amplitudes = {}
    for setpoint in RANGES:
        for supply in SUPPLIES:
            path = Path(args.folder) / f"balance{setpoint}_{supply}.dat"
            found = balance.settled_balance(path, args.switch, args.fs, args.drive, args.current)
            amplitudes[setpoint, supply] = found["amplitude"]

    figures = [(f"amp{setpoint}_{supply}_mv", 1e3 * amplitudes[setpoint, supply])
               for setpoint in RANGES for supply in SUPPLIES]
    changes = [100 * abs(amplitudes[setpoint, "hi"] - amplitudes[setpoint, "lo"]) / amplitudes[setpoint, "lo"]
               for setpoint in RANGES]
    figures += [(f"change{setpoint}_pct", change) for setpoint, change in zip(RANGES, changes)]
    figures.append(("amp_change_pct", max(changes)))
    return figures


def main(argv=None):
    return run("meas.supply", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
