"""ngspice wrdata tables and the signal helpers the measurements share."""

from pathlib import Path

import numpy as np

from meas import MeasureError, read_text

SAMPLES_PER_CYCLE = 256
HYSTERESIS = 0.01


def _is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def read(path, names):
    """Scale and named columns of a wrdata table; a doubled name is complex."""
    path = Path(path)
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0][1]
    if _is_number(header[0]):
        raise MeasureError(f"{path}: first line is not a header of vector names (set wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header only, no data")

    for number, cells in rows:
        if len(cells) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(cells)} cells, the header names {len(header)}")
    try:
        table = np.array([cells for _, cells in rows], dtype=float)
    except ValueError:
        number, cell = next(((number, cell) for number, cells in rows for cell in cells if not _is_number(cell)),
                            (rows[0][0], "?"))
        raise MeasureError(f"{path}, line {number}: {cell!r} is not a number") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise MeasureError(f"{path}, line {rows[np.argmin(finite)][0]}: value is not finite")

    scale = table[:, 0]
    steps = np.diff(scale)
    if (steps <= 0).any():
        row = np.argmax(steps <= 0) + 1
        raise MeasureError(f"{path}, line {rows[row][0]}: {header[0]} does not increase")

    keys = [name.lower() for name in header]
    columns = {}
    for name in names:
        where = [index for index in range(1, len(keys)) if keys[index] == name.lower()]
        if not where:
            raise MeasureError(f"{path}: no column {name!r} (columns: {' '.join(dict.fromkeys(header[1:]))})")
        if len(where) == 1:
            columns[name] = table[:, where[0]]
        elif len(where) == 2 and where[1] == where[0] + 1:
            columns[name] = table[:, where[0]] + 1j * table[:, where[1]]
        else:
            raise MeasureError(f"{path}: column {name!r} appears {len(where)} times")
    return scale, columns


def read_real(path, names):
    scale, columns = read(path, names)
    for name, column in columns.items():
        if np.iscomplexobj(column):
            raise MeasureError(f"{path}: column {name!r} is complex, a real column is needed")
    return scale, columns


def integral(t, y):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))


def mean_between(t, y, start, stop):
    """Time average of the piecewise-linear y from start to stop (scalars or arrays)."""
    area = integral(t, y)

    def area_to(x):
        index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        return area[index] + (x - t[index]) * (y[index] + np.interp(x, t, y)) / 2

    start, stop = np.asarray(start, dtype=float), np.asarray(stop, dtype=float)
    return (area_to(stop) - area_to(start)) / (stop - start)


def running_mean(t, y, period):
    """Mean of y over one period centred on each point, the window held inside the data."""
    if t[-1] - t[0] < period:
        raise MeasureError(f"data spans {t[-1] - t[0]:.4g} s, less than one period of {period:.4g} s")
    start = np.clip(t - period / 2, t[0], t[-1] - period)
    return mean_between(t, y, start, start + period)


def uniform(t, y, start, stop, count):
    """count samples of y from start up to, not including, stop; one row per start for arrays."""
    start = np.asarray(start, dtype=float)[..., None]
    stop = np.asarray(stop, dtype=float)[..., None]
    return np.interp(start + (stop - start) * np.arange(count) / count, t, y)


def fourier(t, y, start, stop, cycles=1, orders=3):
    """Mean, then peak amplitudes of harmonics 1 to orders, over a whole number of cycles."""
    count = cycles * SAMPLES_PER_CYCLE
    spectrum = np.fft.rfft(uniform(t, y, start, stop, count), axis=-1) / count
    levels = 2 * np.abs(spectrum[..., : (orders + 1) * cycles : cycles])
    levels[..., 0] = spectrum[..., 0].real
    return levels


def rising_crossings(t, y, hysteresis=0.0):
    """Times where y rises through zero, each after y has been below -hysteresis."""
    state = np.where(y >= 0, 1, np.where(y < -hysteresis, -1, 0))
    held = np.maximum.accumulate(np.where(state != 0, np.arange(len(y)), 0))
    state = state[held]
    after = np.nonzero((state[1:] == 1) & (state[:-1] == -1))[0] + 1
    before = after - 1
    return t[before] - y[before] * (t[after] - t[before]) / (y[after] - y[before])


def cycle_edges(t, y, period):
    """Rising crossings of y about its own running mean."""
    offset = y - running_mean(t, y, period)

    # Hysteresis scaled by the later half, so start-up transients do not set it. The floor keeps
    # rounding noise on a flat trace from counting as cycles.
    late = np.abs(offset[t >= (t[0] + t[-1]) / 2])
    hysteresis = max(HYSTERESIS * late.max(), 1e-6 * np.abs(y).max())
    return rising_crossings(t, offset, hysteresis)
