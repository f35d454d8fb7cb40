"""Settled drive amplitude against supply voltage, both setpoint ranges."""

import sys
from pathlib import Path

from meas import MeasureError, Parser, loop, run, wave

RANGES = ("150", "500")
SUPPLIES = ("lo", "hi")


def measure(argv):
    parser = Parser(prog="meas.supply", description="Amplitude change from 3.0 to 3.6 V.")
    parser.add_argument("folder", help="folder holding loop150_lo.dat to loop500_hi.dat")
    parser.add_argument("--fs", type=float, default=1e6, help="nominal oscillation frequency in Hz")
    parser.add_argument("--drive", default="v(drive)")
    args = parser.parse_args(argv)
    if args.fs <= 0:
        raise MeasureError("--fs must be positive")

    amplitudes = {}
    for setpoint in RANGES:
        for supply in SUPPLIES:
            path = Path(args.folder) / f"loop{setpoint}_{supply}.dat"
            t, columns = wave.read_real(path, [args.drive])
            try:
                amplitudes[setpoint, supply] = loop.fundamental(t, columns[args.drive], args.fs)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None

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
