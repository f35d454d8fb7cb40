"""Time of each bench's runs in a signoff run folder, from the times its run files were written."""

import sys
from pathlib import Path

from meas import MeasureError, Parser, run_lines


def run_seconds(folder):
    """Seconds from a run's command file to the last write of its log (a deck's run, or a command bench's)."""
    kind = "command" if (folder / "command.log.cmd").is_file() else "run"
    start, end = folder / f"{kind}.log.cmd", folder / f"{kind}.log"
    for path in (start, end):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file, so the run's time is unknown")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise MeasureError(f"{folder}: the log is older than the command")
    return seconds


def bench_times(root):
    """Runs, total seconds and the longest run of each bench under root/spec, longest total first."""
    spec = Path(root) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise MeasureError(f"{spec}: no bench folders")
    rows = []
    for bench in benches:
        times = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not times:
            raise MeasureError(f"{bench}: no runs")
        rows.append((bench.name, len(times), sum(times), max(times)))
    return sorted(rows, key=lambda row: -row[2])


def measure(argv):
    parser = Parser(prog="meas.bench_times", description="Each bench's run time in a signoff run folder.")
    parser.add_argument("root", help="a signoff run folder, such as build/signoff/crovane")
    args = parser.parse_args(argv)
    rows = bench_times(args.root)
    lines = ["| Bench | Runs | Run time, all runs (s) | Longest run (s) |", "|---|---|---|---|"]
    lines += [f"| {name} | {count} | {total:,.0f} | {longest:,.0f} |" for name, count, total, longest in rows]
    total = sum(row[2] for row in rows)
    lines.append(f"| all | {sum(row[1] for row in rows)} | {total:,.0f} | {max(row[3] for row in rows):,.0f} |")
    return lines


def main(argv=None):
    return run_lines("meas.bench_times", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
