"""Datasheet results table from the values.csv of named runs: results_table.py LABEL=RUN [LABEL=RUN ...]"""

import argparse
import csv
import math
import shlex
import sys
import tomllib
from pathlib import Path

# project root, for meas
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasureError, read_text, runs  # noqa: E402

COLUMNS = ("row", "where", "value", "unit")

# Labels in the wording of the Results section. Rows that share a label make one line.
ROWS = [
    ("Amplitude error, 150 mV loop at typical", ["loop_typical"]),
    ("Amplitude error, 150 mV range", ["amplitude_150"]),
    ("Amplitude error, 500 mV range", ["amplitude_500"]),
    ("Settling from the supply ramp, 150 mV", ["settling_150"]),
    ("Settling from the supply ramp, 500 mV", ["settling_500"]),
    ("Settling after a 50 us ramp, 150 mV (own row)", ["slow_ramp_150"]),
    ("Settling after a 50 us ramp, 500 mV (own row)", ["slow_ramp_500"]),
    ("Overshoot of a 4% setpoint step, 150 mV (own row)",
     ["setpoint_step_150_tt", "setpoint_step_150_slow", "setpoint_step_150_fast"]),
    ("Overshoot of a 4% setpoint step, 500 mV (own row)",
     ["setpoint_step_500_tt", "setpoint_step_500_slow", "setpoint_step_500_fast"]),
    ("Amplitude change, 3.0 to 3.6 V", ["supply_change"]),
    ("VCTRL move in 100 us, 20% step up", ["step_response_up"]),
    ("VCTRL move in 100 us, 20% step down", ["step_response_down"]),
    ("TIA phase margin, worst over VCTRL", ["tia_phase_margin"]),
    ("Servo phase margin", ["servo_phase_margin"]),
    ("Bias start-up", ["bias_startup"]),
    ("Transimpedance tuning at 1 MHz", ["tuning_range"]),
    ("VDD current, 500 mV range", ["supply_current"]),
    ("Setpoint error sigma, 150 mV, 30 samples", ["setpoint_mismatch"]),
    ("Model against transistors", ["model_agreement"]),
    ("TIA HD2, 500 mV range (stretch)", ["tia_hd2_500"]),
    ("TIA HD3, 500 mV range (stretch)", ["tia_hd3_500"]),
    ("Frequency pull at Q of 2,000, model (stretch)", ["pull_q2000"]),
]


def values_file(path):
    path = Path(path)
    return path / "spec" / "values.csv" if path.is_dir() else path


def read_values(path):
    """{(row, corner): (value, unit, where)} from a signoff values.csv."""
    path = values_file(path)
    text = read_text(path)

    lines = list(csv.reader(text.splitlines()))
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0]
    if tuple(header[:len(COLUMNS)]) != COLUMNS:
        raise MeasureError(f"{path}: header {','.join(header)!r} does not begin {','.join(COLUMNS)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header only, no values")

    values = {}
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(cells)} cells, the header names {len(header)}")
        row, where, text_value, unit = cells[:len(COLUMNS)]
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: value {text_value} is not finite")
        if not row or not where:
            raise MeasureError(f"{path}, line {number}: no row or no corner")
        corner = where.replace(",", " ").split()[0]
        if (row, corner) in values:
            raise MeasureError(f"{path}, line {number}: row {row} has a second value at {corner} "
                               f"({values[row, corner][2]!r} and {where!r})")
        values[row, corner] = (value, unit, where)
    return values


def read_config(path, seen=()):
    """Corners and [[spec]] rows of a signoff configuration and the files it includes."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: not TOML ({error})") from None
    corners, specs = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        if include in seen:
            raise MeasureError(f"{path}: {include} is included twice")
        more_corners, more_specs = read_config(ROOT / include, (*seen, include))
        corners += more_corners
        specs += more_specs
    corners += [corner["name"] for corner in config.get("corner", [])]
    specs += config.get("spec", [])
    return corners, specs


def limit_words(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return ""


def number_words(value, specs=()):
    """Three significant figures, or more where rounding would move the value across a bound."""
    bounds = [bound for spec in specs for bound in (spec.get("min"), spec.get("max")) if bound is not None]
    for digits in range(3, 8):
        shown = float(f"{value:.{digits}g}")
        if all((shown < bound) == (value < bound) and (shown > bound) == (value > bound) for bound in bounds):
            break
    return f"{shown:g}" if abs(shown) < 1e6 else f"{value:.{digits}g}"


def parse_runs(pairs):
    named = []
    for pair in pairs:
        label, equals, path = pair.partition("=")
        if not equals or not label.strip() or not path:
            raise MeasureError(f"{pair!r} is not LABEL=RUN")
        if label in (name for name, _, _ in named):
            raise MeasureError(f"label {label!r} is given twice")
        named.append((label.strip(), path, read_values(path)))
    return named


def run_netlist(path):
    path = Path(path)
    root = path if path.is_dir() else path.parent.parent
    try:
        return runs.netlist_words(root)
    except MeasureError:
        return "not recorded in the run"


def table(named, corners, specs, command):
    by_name = {spec["name"]: spec for spec in specs}
    rows = [(label, names) for label, names in ROWS if any(name in by_name for name in names)]
    listed = {name for _, names in ROWS for name in names}
    rows += [(by_name[name].get("about", name), [name]) for name in by_name if name not in listed]
    unknown = sorted({row for _, _, values in named for row, _ in values} - set(by_name))
    if unknown:
        raise MeasureError(f"rows {', '.join(unknown)} are not in the configuration")

    seen_corners = [corner for _, _, values in named for _, corner in values]
    corners = list(dict.fromkeys([*corners, *seen_corners]))
    columns = [(corner, label, values) for corner in corners for label, _, values in named
               if any(key[1] == corner for key in values)]

    lines = [
        f"This file is generated by `{command}` and is not edited by hand.",
        "",
        "| Run | Values | Netlists |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | `{values_file(path)}` | {run_netlist(path)} |" for label, path, _ in named]
    lines += [
        "",
        "| Row | Limit | " + " | ".join(f"{corner} {label}" for corner, label, _ in columns) + " |",
        "|---|---|" + "---|" * len(columns),
    ]
    for label, names in rows:
        row_specs = [by_name[name] for name in names if name in by_name]
        limit = "; ".join(dict.fromkeys(limit_words(spec) for spec in row_specs))
        cells = []
        for corner, _, values in columns:
            found = [values[name, corner][0] for name in names if (name, corner) in values]
            if len(found) > 1:
                raise MeasureError(f"row {label!r} has {len(found)} values at {corner} in one run")
            cells.append(number_words(found[0], row_specs) if found else "")
        if not any(cells) and cells:
            cells[0] = "not measured"
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="results_table.py", description="Results table from named runs.")
    parser.add_argument("runs", nargs="+", metavar="LABEL=RUN", help="a run folder or its spec/values.csv")
    parser.add_argument("--config", default="signoff/crovane.toml")
    parser.add_argument("--out", default="doc/results_table.md")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "doc/results_table.py", *argv])
    try:
        named = parse_runs(args.runs)
        corners, specs = read_config(args.config)
        text = table(named, corners, specs, command)
    except MeasureError as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
