"""Settling and amplitude error of both loops over the resonator's C0, from signoff sim's printout."""

import sys
import tomllib
from pathlib import Path

from meas import MeasureError, Parser, run_lines
from meas.printout import figure, read_runs

COLUMNS = (("settle_us", "Settling (us)", "{:.0f}"), ("amp_err_pct", "Error (%)", "{:.2f}"),
           ("overshoot_pct", "Overshoot (%)", "{:.0f}"))
RANGES = {"loop150": "150 mV", "loop500": "500 mV"}


def parse_list(text, option):
    items = [item.strip() for item in text.split(",") if item.strip()]
    if not items:
        raise MeasureError(f"{option} is empty")
    return items


def read_limits(path, benches):
    """Tightest min and max of the specification's rows on each bench's settle_us and amp_err_pct."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as TOML ({type(error).__name__})") from None
    limits = {}
    for bench in benches:
        for figure in ("settle_us", "amp_err_pct"):
            bounds = [row for row in rows if row.get("figure") == f"{bench}.{figure}"]
            if not bounds:
                raise MeasureError(f"{path}: no row on {bench}.{figure}")
            low = max((row["min"] for row in bounds if "min" in row), default=None)
            high = min((row["max"] for row in bounds if "max" in row), default=None)
            limits[bench, figure] = (low, high)
    return limits


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def case_label(case):
    """'slow ramp=5e-05' reads 'slow, 50 us ramp'."""
    corner, *qualifiers = case.split()
    words = [corner]
    for qualifier in qualifiers:
        name, _, value = qualifier.partition("=")
        if name != "ramp":
            raise MeasureError(f"case {case!r}: only a ramp may qualify a corner")
        words.append(f"{float(value) * 1e6:g} us ramp")
    return ", ".join(words)


def ramp_us(case):
    for qualifier in case.split()[1:]:
        return 1e6 * float(qualifier.partition("=")[2])
    return 0.0


def tables(runs, limits, benches, cases, values, run_us):
    lines, misses = [], []
    for bench in benches:
        loop = RANGES.get(bench, bench)
        header = ["Case", "C0 (pF)"] + [label for _, label, _ in COLUMNS] + ["Result"]
        lines += [f"{loop} range ({bench}):", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for case in cases:
            for c0 in values:
                key = (bench, case, c0)
                cells = [case_label(case), f"{c0 * 1e12:g}"]
                cells += [form.format(figure(runs, key, name, "c0")) for name, _, form in COLUMNS]
                settle, error = figure(runs, key, "settle_us", "c0"), figure(runs, key, "amp_err_pct", "c0")

                # An unsettled run reads its end, counted from the end of the ramp
                faults = []
                if settle >= run_us - ramp_us(case) - 2:
                    faults.append(f"not settled by {run_us:g} us")
                elif outside(settle, limits[bench, "settle_us"]):
                    faults.append(f"settles in {settle:.0f} us")
                if outside(error, limits[bench, "amp_err_pct"]):
                    faults.append(f"ends {error:.1f}% from the setpoint")
                cells.append(", ".join(faults) or "met")
                lines.append("| " + " | ".join(cells) + " |")
                if faults:
                    misses.append(f"{loop} range at {case_label(case)} with C0 = {c0 * 1e12:g} pF")
        lines.append("")
    return lines, misses


def measure(argv):
    parser = Parser(prog="meas.c0_range", description="Tables of the loop benches over C0.")
    parser.add_argument("printout", nargs="+", help="signoff sim output")
    parser.add_argument("--c0", required=True, help="C0 values in F, as V1,V2,...")
    parser.add_argument("--cases", required=True, help="corners, each perhaps with a ramp, as tt,slow,slow ramp=5e-05")
    parser.add_argument("--benches", default="loop150,loop500")
    parser.add_argument("--limits", required=True, help="the specification's limits file")
    parser.add_argument("--run-us", type=float, required=True, help="transient length of the loop benches")
    args = parser.parse_args(argv)
    try:
        values = [float(item) for item in parse_list(args.c0, "--c0")]
    except ValueError:
        raise MeasureError(f"--c0 {args.c0!r} is not a comma-separated list of numbers") from None
    benches = parse_list(args.benches, "--benches")
    cases = parse_list(args.cases, "--cases")

    runs = {}
    for path in args.printout:
        runs.update(read_runs(path, "c0"))
    limits = read_limits(args.limits, benches)
    lines, misses = tables(runs, limits, benches, cases, values, args.run_us)

    settle_max = min(limits[bench, "settle_us"][1] for bench in benches)
    low, high = limits[benches[0], "amp_err_pct"]
    window = f"{low:g} to {high:g}% of the setpoint"
    if misses:
        lines += [f"These {len(misses)} cases miss {settle_max:g} us or end outside {window}:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append(f"Every case settles within {settle_max:g} us and ends within {window}.")
    return lines


def main(argv=None):
    return run_lines("meas.c0_range", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
