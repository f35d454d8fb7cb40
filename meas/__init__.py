"""Waveform measurements for the Crovane testbenches."""

import argparse
import math
import sys
from pathlib import Path


class MeasureError(Exception):
    """A measurement that cannot be made from the data given."""


class Parser(argparse.ArgumentParser):
    # A usage error fails like any other bad input, with one line and no figure.
    def error(self, message):
        raise MeasureError(message)


def read_text(path):
    """A text file's contents, or a MeasureError naming why it can't be read."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read as text ({type(error).__name__})") from None


def note(message):
    print(f"note: {message}", file=sys.stderr)


def run(prog, measure, argv=None):
    """Print the figures that measure(argv) returns as name = value, or fail."""
    try:
        figures = measure(sys.argv[1:] if argv is None else argv)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}, not a number")
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {float(value):.6g}")
    return 0


def run_lines(prog, measure, argv=None):
    """Print the lines that measure(argv) returns, or fail."""
    try:
        lines = measure(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
