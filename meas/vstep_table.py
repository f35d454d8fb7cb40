"""Table of the supply-step runs for the record, from signoff sim's printout."""

import sys

from meas import MeasureError, Parser, run_lines
from meas.printout import figure, read_runs


def measure(argv):
    parser = Parser(prog="meas.vstep_table", description="Markdown table of the vstep runs.")
    parser.add_argument("printout")
    parser.add_argument("--steps", required=True, help="step sizes in V, as the runs' dv values")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply, the middle of each step")
    parser.add_argument("--bench", default="vstep")
    args = parser.parse_args(argv)
    try:
        steps = [float(item) for item in args.steps.split(",")]
    except ValueError:
        raise MeasureError(f"--steps {args.steps!r} is not a comma-separated list of numbers") from None

    runs = read_runs(args.printout, "dv")
    lines = ["| Step | VDD (V) | Amplitude change (%) | Back within 3% (us) | DRIVE DC change (mV) |",
             "|---|---|---|---|---|"]
    for step in steps:
        low, high = args.vdd - step / 2, args.vdd + step / 2
        for index, (name, start, stop) in enumerate((("up", low, high), ("down", high, low)), 1):
            key = (args.bench, args.corner, step)
            cells = [f"{step:g} V {name}", f"{start:.2f} to {stop:.2f}"]
            cells += [form.format(figure(runs, key, f"{prefix}{index}_{unit}", "dv"))
                      for prefix, unit, form in (("dev", "pct", "{:.2f}"), ("resettle", "us", "{:.1f}"),
                                                 ("dc", "mv", "{:.0f}"))]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    return run_lines("meas.vstep_table", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
