"""Setpoint mismatch by device group: cell copies with the other devices' mismatch off, and the table."""

import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, Parser

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}

# Every kit device belongs to exactly one group, so the group variances should add up
# to that of the all-device run. A cell named with None takes its devices that no other
# group names.
GROUPS = {
    "detector_followers": ("Detector follower pair", {"crovane_detector": ["xmf", "xmr"]}),
    "detector_sinks": ("Detector sinks, K units, bleed, clamp, hold", {"crovane_detector": None}),
    "integrator_pair": ("Integrator input pair and degeneration",
                        {"crovane_integrator": ["xm1", "xm2", "xrd1", "xrd2", "xms1", "xms2"]}),
    "integrator_mirror": ("Integrator mirror", {"crovane_integrator": ["xm3", "xm4"]}),
    "integrator_rest": ("Integrator bias, tail, Rz, Cint, edge", {"crovane_integrator": None}),
    "servo_pair": ("Servo OTA pair", {"crovane_servo": ["xm1", "xm2"]}),
    "servo_mirror": ("Servo OTA mirror", {"crovane_servo": ["xm3", "xm4"]}),
    "servo_rest": ("Servo preset, replica, bias, low-pass, buffer", {"crovane_servo": None}),
    "tia": ("TIA", {"crovane_tia": None}),
    "driver": ("Driver", {"crovane_driver": None}),
    "ladder": ("Ladder and setpoint mux", {"crovane_ladder": None}),
    "bias": ("Bias", {"crovane_bias": None}),
}

ERROR = re.compile(r"err_pct = (\S+)")


def claimed(cell):
    """Instances of a cell that some group names explicitly."""
    return {name for _, members in GROUPS.values() for name in (members.get(cell) or [])}


def in_group(group, cell, instance):
    if group == "all":
        return True
    if group == "none":
        return False
    members = GROUPS[group][1]
    if cell not in members:
        return False
    if members[cell] is None:
        return instance not in claimed(cell)
    return instance in members[cell]


def write_cells(group, source, target):
    """Copy every cell, with mm_ok=0 on each kit device outside the group."""
    if group not in GROUPS and group not in ("all", "none"):
        raise MeasureError(f"unknown group {group}; known: all, none, {', '.join(GROUPS)}")
    target.mkdir(parents=True, exist_ok=True)
    kept = 0
    for path in sorted(source.glob("*.spice")):
        cell = path.stem
        lines = []
        for line in path.read_text().splitlines():
            code, mark, comment = line.partition("$")
            words = code.split()
            if words and words[0][0].lower() == "x" and KIT_DEVICES & set(words[1:]):
                if in_group(group, cell, words[0].lower()):
                    kept += 1
                else:
                    line = code.rstrip() + " mm_ok=0" + (" " + mark + comment if mark else "")
            lines.append(line)
        (target / path.name).write_text("\n".join(lines) + "\n")
    return kept


def sample_errors(folder):
    """err_pct of each mismatch sample of a signoff sim run, by sample number."""
    errors = {}
    for log in Path(folder).glob("spec/setpoint/tt_sample_*/post.log"):
        match = ERROR.search(log.read_text())
        if match:
            errors[int(log.parent.name.rsplit("_", 1)[1])] = float(match[1])
    if not errors:
        raise MeasureError(f"no sample of bench setpoint under {folder}")
    return errors


def table(build, groups):
    """Sigma of each group, and its share of the summed group variances.

    The kit draws its Gaussians in turn for the devices whose mismatch is on, so a group
    run does not repeat that group's draws of the all-device run. The groups are
    independent samples, and their variances are compared with their own sum.
    """
    reference = sample_errors(build / "mm_all")
    rows = [(GROUPS[group][0], sample_errors(build / f"mm_{group}")) for group in groups]
    for label, errors in rows:
        if errors.keys() != reference.keys():
            raise MeasureError(f"{label}: samples {sorted(errors)} differ from the all-device run's {sorted(reference)}")

    def stats(errors):
        values = np.array(list(errors.values()))
        return len(values), values.mean(), np.std(values, ddof=1)

    variances = [stats(errors)[2] ** 2 for _, errors in rows]
    total = sum(variances)
    print("| Group | Samples | Mean (%) | Sigma (%) | Share of variance |")
    print("|---|---|---|---|---|")
    for (label, errors), variance in sorted(zip(rows, variances), key=lambda row: -row[1]):
        count, mean, sigma = stats(errors)
        print(f"| {label} | {count} | {mean:.2f} | {sigma:.2f} | {100 * variance / total:.0f}% |")
    print(f"| Root sum of squares of the groups | | | {np.sqrt(total):.2f} | 100% |")
    count, mean, sigma = stats(reference)
    print(f"| All devices together | {count} | {mean:.2f} | {sigma:.2f} | |")


def main(argv=None):
    parser = Parser(prog="meas.mismatch", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="write a copy of cells/ for one group")
    cells.add_argument("group")
    cells.add_argument("target", type=Path)
    cells.add_argument("--source", type=Path, default=Path("cells"))
    summary = commands.add_parser("table", help="sigma and variance share of each group")
    summary.add_argument("--build", type=Path, default=Path("build"))
    summary.add_argument("groups", nargs="*", default=list(GROUPS))
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
        if args.command == "cells":
            kept = write_cells(args.group, args.source, args.target)
            print(f"{args.target}: mismatch on {kept} devices")
        else:
            table(args.build, args.groups)
    except MeasureError as error:
        print(f"meas.mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
