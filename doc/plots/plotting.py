"""Figure size, styling and saving shared by the datasheet plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

# project root, for meas
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from meas import MeasureError  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
LARGEST_BYTES = 80_000


def figure(rows=1, size=SIZE, **options):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True,
                         "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt.subplots(rows, 1, figsize=size, dpi=DPI, **options)


def same(runs, field):
    values = {getattr(run, field) for run in runs}
    return values.pop() if len(values) == 1 else None


def run_words(runs):
    """'loop150 and loop500, tt, extracted core', or each run in full where they differ."""
    benches = " and ".join(dict.fromkeys(run.bench for run in runs))
    where, netlist = same(runs, "where"), same(runs, "netlist")
    if where is not None and netlist is not None:
        return ", ".join(part for part in (benches, where, netlist) if part)
    return "; ".join(run.words() for run in runs)


def title(fig, what, runs):
    fig.suptitle(f"{what}\n{run_words(runs)}", fontsize=9)


def save(fig, target, colours=None):
    """Write the PNG, reduced to a palette of colours if given, and report its size."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    if colours:
        with Image.open(target) as image:
            reduced = image.convert("RGB").quantize(colours)
        reduced.save(target, optimize=True)
    size = target.stat().st_size
    note = f" (over {LARGEST_BYTES // 1000} kB)" if size > LARGEST_BYTES else ""
    print(f"{target}: {size / 1000:.0f} kB{note}")


def main(prog, draw, argv=None):
    """Run draw(argv), failing with one line on a measurement error."""
    try:
        draw(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    return 0
