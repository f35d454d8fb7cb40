"""Tables of the loops over the resonator's Rm and C0 and through supply and RANGE events, from signoff sim's printout."""

import sys
import tomllib
from pathlib import Path

from meas import MeasureError, Parser, run_lines
from meas.printout import read_cases

RANGES = {"loop150": "150 mV", "loop500": "500 mV"}
OVERSHOOT_AIM = 25.0

# Event cases: the parameter that marks the run, its label, the figure and the aim in us
EVENTS = (
    ("tup", "RANGE raised while running", "range_up", 150.0),
    ("tup", "RANGE lowered while running", "range_down", 300.0),
    ("refearly", "REF up 50 us before VDD", "start", 500.0),
    ("tloss", "VDD lost for 20 us and back", "vdd_back", 500.0),
)


def numbers(text, option):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise MeasureError(f"{option} {text!r} is not a comma-separated list of numbers") from None
    if not values:
        raise MeasureError(f"{option} is empty")
    return values


def read_limits(path, benches):
    """Tightest min and max of the specification's rows on each bench's settle_us and amp_err_pct."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as TOML ({type(error).__name__})") from None
    limits = {}
    for bench in benches:
        for name in ("settle_us", "amp_err_pct"):
            bounds = [row for row in rows if row.get("figure") == f"{bench}.{name}"]
            if not bounds:
                raise MeasureError(f"{path}: no row on {bench}.{name}")
            low = max((row["min"] for row in bounds if "min" in row), default=None)
            high = min((row["max"] for row in bounds if "max" in row), default=None)
            limits[bench, name] = (low, high)
    return limits


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def find(runs, bench, corner, **wanted):
    """The one run of bench at corner whose parameters include every wanted value."""
    found = [figures for (name, where, settings), figures in runs.items()
             if name == bench and where == corner
             and all(dict(settings).get(key) == value for key, value in wanted.items())]
    described = ", ".join(f"{key}={value:g}" for key, value in wanted.items())
    if not found:
        raise MeasureError(f"no run of {bench} at {corner} with {described}")
    if len(found) > 1:
        raise MeasureError(f"{len(found)} runs of {bench} at {corner} with {described}")
    return found[0]


def value(figures, name, where):
    if name not in figures:
        raise MeasureError(f"{where} printed no {name}")
    return figures[name]


def loop_tables(runs, limits, corners, rms, c0s, nominal, c0_rm_max, amplitude_rm, run_us):
    lines, misses, aims = [], [], []
    header = ["Corner", "Rm (kOhm)", "C0 (pF)", "Settling (us)", "Overshoot (%)", "Error (%)", "Result"]
    for bench, label in RANGES.items():
        lines += [f"{label} range ({bench}):", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for corner in corners:
            for rm in rms:
                for c0 in c0s:
                    if c0 != nominal and rm > c0_rm_max:
                        continue
                    figures = find(runs, bench, corner, rm=rm, c0=c0)
                    where = f"{bench} at {corner}, Rm {rm / 1e3:g} kOhm, C0 {c0 * 1e12:g} pF"
                    settle = value(figures, "settle_us", where)
                    error = value(figures, "amp_err_pct", where)
                    peak = value(figures, "overshoot_pct", where)

                    # At the top of the range only the amplitude is judged, since growth is slow there
                    faults = []
                    if rm < amplitude_rm:
                        if settle >= run_us - 2:
                            faults.append(f"not settled by {run_us:g} us")
                        elif outside(settle, limits[bench, "settle_us"]):
                            faults.append(f"settles in {settle:.0f} us")
                    if outside(error, limits[bench, "amp_err_pct"]):
                        faults.append(f"ends {error:.1f}% from the setpoint")
                    if peak > OVERSHOOT_AIM:
                        aims.append(f"{label} range at {corner}, Rm {rm / 1e3:g} kOhm, C0 {c0 * 1e12:g} pF: "
                                    f"{peak:.0f}% overshoot")
                    if faults:
                        misses.append(f"{label} range at {corner}, Rm {rm / 1e3:g} kOhm, C0 {c0 * 1e12:g} pF: "
                                      + ", ".join(faults))
                    settled = "-" if rm >= amplitude_rm and settle >= run_us - 2 else f"{settle:.0f}"
                    cells = [corner, f"{rm / 1e3:g}", f"{c0 * 1e12:g}", settled, f"{peak:.0f}", f"{error:.2f}",
                             "; ".join(faults) or "met"]
                    lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return lines, misses, aims


def event_table(runs, corner):
    lines = ["| Case | Back within 10% (us) | Overshoot (%) | Aim (us) | Result |", "|---|---|---|---|---|"]
    misses = []
    for marker, label, name, aim in EVENTS:
        found = [figures for (bench, where, settings), figures in runs.items()
                 if bench == "events" and where == corner and marker in dict(settings)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} runs of events at {corner} with {marker} set, one needed")
        taken = value(found[0], f"{name}_us", f"events at {corner} with {marker} set")
        peak = found[0].get(f"{name}_overshoot_pct")
        result = "met" if taken <= aim else f"misses by {taken - aim:.0f} us"
        if taken > aim:
            misses.append(f"{label}: {taken:.0f} us against {aim:g} us")
        peak_text = "-" if peak is None else f"{peak:.0f}"
        lines.append(f"| {label} | {taken:.0f} | {peak_text} | {aim:g} | {result} |")
    return lines, misses


def measure(argv):
    parser = Parser(prog="meas.resonator_range", description="Tables of the loop over Rm, C0 and events.")
    parser.add_argument("printout", nargs="+", help="signoff sim output")
    parser.add_argument("--corners", required=True, help="corners of the Rm and C0 runs, as tt,slow")
    parser.add_argument("--rm", required=True, help="Rm values in Ohm")
    parser.add_argument("--c0", required=True, help="C0 values in F")
    parser.add_argument("--c0-nominal", type=float, default=1e-12)
    parser.add_argument("--c0-rm-max", type=float, required=True, help="largest Rm run with an off-nominal C0")
    parser.add_argument("--amplitude-rm", type=float, required=True, help="Rm from which only the amplitude is judged")
    parser.add_argument("--event-corner", default="tt")
    parser.add_argument("--limits", required=True, help="the specification's limits file")
    parser.add_argument("--run-us", type=float, required=True, help="transient length of the loop runs")
    args = parser.parse_args(argv)
    corners = [item.strip() for item in args.corners.split(",") if item.strip()]
    if not corners:
        raise MeasureError("--corners is empty")
    rms, c0s = numbers(args.rm, "--rm"), numbers(args.c0, "--c0")
    if args.c0_nominal not in c0s:
        raise MeasureError(f"--c0 does not hold the nominal {args.c0_nominal:g}")

    runs = {}
    for path in args.printout:
        runs.update(read_cases(path))
    limits = read_limits(args.limits, list(RANGES))
    lines, misses, aims = loop_tables(runs, limits, corners, rms, c0s, args.c0_nominal, args.c0_rm_max,
                                      args.amplitude_rm, args.run_us)
    events, late = event_table(runs, args.event_corner)
    lines += [f"150 mV loop through supply and RANGE events at {args.event_corner}:", ""] + events + [""]

    if misses:
        lines += [f"These {len(misses)} cases miss a limit of the specification:", ""]
        lines += [f"- {miss}" for miss in misses] + [""]
    else:
        lines += ["Every case settles and ends within the specification's limits.", ""]
    if aims:
        lines += [f"These {len(aims)} cases overshoot past the aim of {OVERSHOOT_AIM:g}%:", ""]
        lines += [f"- {aim}" for aim in aims] + [""]
    if late:
        lines += [f"These {len(late)} events recover later than their aims:", ""] + [f"- {item}" for item in late]
    return lines


def main(argv=None):
    return run_lines("meas.resonator_range", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
