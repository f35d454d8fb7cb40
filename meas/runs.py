"""What a signoff run folder holds: which bench, corner and netlists made a file, and each sample's figures."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import MeasureError, read_text

CORE = ("tia", "servo", "detector", "integrator")
SAMPLE = re.compile(r"(\w+)_sample_(\d+)")


@dataclass
class Run:
    root: Path
    bench: str
    where: str
    netlist: str

    def words(self):
        """Bench, corner and netlists, as a figure's title names them."""
        return ", ".join(part for part in (self.bench, self.where, self.netlist) if part)


def netlist_words(root):
    """'schematic', 'extracted core' or the extracted blocks, from the netlists a run was given."""
    folder = Path(root) / "netlists"
    names = sorted(path.name for path in folder.glob("*.spice"))
    if not names:
        raise MeasureError(f"{folder}: no netlists, so the run cannot say what it simulated")
    blocks = {name.removesuffix(".spice").removesuffix(".schematic").removeprefix("crovane_"): name for name in names}
    extracted = [block for block, name in blocks.items() if not name.endswith(".schematic.spice")]
    if not extracted:
        return "schematic"

    # A bench's folder holds only the blocks it places, so the core is the drawn blocks among them.
    if sorted(extracted) == sorted(block for block in blocks if block in CORE):
        return "extracted core"
    return "extracted " + ", ".join(extracted)


def describe(path):
    """The run behind a file or folder under RUN/spec/BENCH[/WHERE]."""
    path = Path(path)
    parts = path.parts
    if "spec" not in parts:
        raise MeasureError(f"{path}: not inside a signoff run's spec folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    if index + 1 >= len(parts):
        raise MeasureError(f"{path}: no bench folder under spec")
    root = Path(*parts[:index]) if index else Path(".")
    bench = parts[index + 1]
    where = parts[index + 2] if index + 2 < len(parts) else ""
    return Run(root, bench, where, netlist_words(root))


def figure_in(path, name):
    """One 'name = value' line of a bench's log."""
    path = Path(path)
    text = read_text(path)
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{path}: {name} is printed {len(values)} times, once is needed")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {values[0]!r} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path}: {name} = {values[0]} is not finite")
    return value


def sample_figures(bench_folder, name, log="post.log"):
    """One figure from every sample folder of a bench, in sample order; a gap in the numbering fails."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder")
    samples = sorted((int(match[2]), path) for path in folder.iterdir()
                     if path.is_dir() and (match := SAMPLE.fullmatch(path.name)))
    if not samples:
        raise MeasureError(f"{folder}: no sample folders (NAME_sample_N)")
    numbers = [number for number, _ in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise MeasureError(f"{folder}: samples {missing} are missing")
    return np.array([figure_in(path / log, name) for _, path in samples])
