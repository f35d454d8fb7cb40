import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"(\w+) = (\S+)")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    return figures


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def time_grid():
    """Uneven time steps around a mean step, like a transient solver's, with a fixed seed."""
    def grid(stop, step, seed=1):
        rng = np.random.default_rng(seed)
        steps = step * rng.uniform(0.3, 1.7, int(stop / step) + 100)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        return np.append(t[t < stop - 0.1 * step], stop)
    return grid


@pytest.fixture
def write_table(tmp_path):
    """Write a wrdata-style table; a complex column goes out as real and imaginary under one name."""
    def write(name, scale_name, scale, columns):
        header, data = [scale_name], [scale]
        for column_name, values in columns.items():
            if np.iscomplexobj(values):
                header += [column_name, column_name]
                data += [values.real, values.imag]
            else:
                header.append(column_name)
                data.append(values)
        path = tmp_path / name
        with path.open("w") as handle:
            handle.write("".join(f" {item:<15}" for item in header) + "\n")
            np.savetxt(handle, np.column_stack(data), fmt="% .8e")
        return path
    return write


@pytest.fixture
def call(capsys):
    """Run a module's main in-process: exit code, figures and stderr."""
    def call(module, *args):
        code = module.main([str(arg) for arg in args])
        out, err = capsys.readouterr()
        return code, parse_figures(out), err
    return call


@pytest.fixture
def run_module():
    """Run python3 -m meas.NAME from the project root, as the signoff tool does."""
    def run(name, *args):
        result = subprocess.run([sys.executable, "-m", f"meas.{name}", *map(str, args)], cwd=ROOT,
                                capture_output=True, text=True, timeout=120)
        return result.returncode, parse_figures(result.stdout), result.stderr
    return run
