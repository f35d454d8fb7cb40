"""Figures of parameter sweeps as signoff sim prints them, one run a line."""

import re
from pathlib import Path

from meas import MeasureError, read_text

FIGURE = re.compile(r"(\w+)=([^,\s]+)")


def read_runs(path, parameter):
    """Figures of each (bench, case, parameter value) in lines 'BENCH CORNER PARAMETER=VALUE: name=value, ...'.

    A run that a row's own settings qualify (BENCH CORNER PARAMETER=VALUE ramp=5e-05: ...) has
    the case 'CORNER ramp=5e-05'; otherwise the case is the corner.
    """
    line_form = re.compile(rf"(\w+) (\w+) {re.escape(parameter)}=(\S+)((?: \w+=\S+)*): (.*)")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({type(error).__name__})") from None
    runs = {}
    for line in text.splitlines():
        match = line_form.fullmatch(line.strip())
        if not match:
            continue
        bench, corner, value, qualifiers, body = match.groups()
        try:
            runs[bench, corner + qualifiers, float(value)] = {name: float(number) for name, number in FIGURE.findall(body)}
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
    if not runs:
        raise MeasureError(f"{path}: no line of the form 'BENCH CORNER {parameter}=VALUE: name=value, ...'")
    return runs


def figure(runs, key, name, parameter):
    bench, corner, value = key
    if key not in runs:
        raise MeasureError(f"no run of {bench} at {corner} with {parameter}={value:g}")
    if name not in runs[key]:
        raise MeasureError(f"{bench} at {corner} with {parameter}={value:g} printed no {name}")
    return runs[key][name]


CASE = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*): (.*)")


def read_cases(path):
    """Figures of each run in lines 'BENCH CORNER NAME=VALUE ...: name=value, ...', keyed by
    (bench, corner, {NAME: VALUE}); lines of any other form are not runs."""
    text = read_text(path)
    runs = {}
    for line in text.splitlines():
        match = CASE.fullmatch(line.strip())
        if not match:
            continue
        bench, corner, settings, body = match.groups()
        try:
            parameters = tuple(sorted((name, float(value)) for name, value in
                                      (item.split("=", 1) for item in settings.split())))
            runs[bench, corner, parameters] = {name: float(number) for name, number in FIGURE.findall(body)}
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}") from None
    if not runs:
        raise MeasureError(f"{path}: no line of the form 'BENCH CORNER NAME=VALUE ...: name=value, ...'")
    return runs
