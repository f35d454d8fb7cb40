"""Histogram of the setpoint error over a run's mismatch samples: setpoint_mismatch.py RUN PNG"""

from pathlib import Path

import numpy as np

import plotting
from meas import MeasureError, Parser, runs


def draw(argv):
    parser = Parser(prog="setpoint_mismatch.py", description="Setpoint error histogram of the mismatch samples.")
    parser.add_argument("run", help="a signoff run folder, holding spec/BENCH/tt_sample_N")
    parser.add_argument("target")
    parser.add_argument("--bench", default="setpoint")
    parser.add_argument("--figure", default="err_pct")
    parser.add_argument("--title", default="Setpoint error with mismatch, 150 mV range")
    args = parser.parse_args(argv)

    folder = Path(args.run) / "spec" / args.bench
    errors = runs.sample_figures(folder, args.figure)
    if len(errors) < 2:
        raise MeasureError(f"{folder}: {len(errors)} sample, a sigma needs two")
    mean, sigma = errors.mean(), errors.std(ddof=1)
    corners = {path.name.split("_sample_")[0] for path in folder.glob("*_sample_*")}
    run = runs.describe(folder)
    run.where = ", ".join(sorted(corners)) + f", {len(errors)} samples"

    fig, axes = plotting.figure()
    edges = np.arange(np.round(errors.min()) - 0.5, np.round(errors.max()) + 1)
    axes.hist(errors, bins=edges, color="C0", edgecolor="white", label=f"{len(errors)} samples, sigma {sigma:.2f} %")
    axes.axvline(mean, color="black", linewidth=0.8, label=f"mean {mean:.2f} %")
    axes.set_xlabel("amplitude error from the setpoint (%)")
    axes.set_ylabel("samples")
    axes.legend(loc="upper right")
    plotting.title(fig, args.title, [run])
    plotting.save(fig, args.target)


def main(argv=None):
    return plotting.main("setpoint_mismatch.py", draw, argv)


if __name__ == "__main__":
    raise SystemExit(main())
