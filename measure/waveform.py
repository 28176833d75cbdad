"""Reading ngspice wrdata files and the few operations that every bench figure is built from."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, name, path=""):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}, only {', '.join(data)}")
    return data[name]


def crossing(time, value, level, after=None, rising=True):
    """First time after `after` at which value passes level in the given direction, by linear interpolation."""
    start = 0 if after is None else np.searchsorted(time, after)
    above = value[start:] >= level if rising else value[start:] <= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if above.size and above[0]:
        return time[start]
    if hits.size == 0:
        edge = "rise above" if rising else "fall below"
        raise MeasureError(f"the signal does not {edge} {level:g} after {after if after is not None else time[0]:g}")
    index = start + hits[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing_window(time, value, low, high, after):
    """Times at which a rising signal first passes low after `after`, then high after that."""
    start = crossing(time, value, low, after=after)
    return start, crossing(time, value, high, after=start)


def falling_edges(time, pin):
    """Every time at which a logic pin falls through half of its high level, in order."""
    level = 0.5 * np.max(pin)
    above = pin > level
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    return [time[i] + (level - pin[i]) / (pin[i + 1] - pin[i]) * (time[i + 1] - time[i]) for i in indices]


def falling_edge(time, pin, after=None):
    """First falling edge of a logic pin, at or after `after`."""
    for edge in falling_edges(time, pin):
        if after is None or edge >= after:
            return edge
    raise MeasureError(f"the pin does not fall after {after if after is not None else time[0]:g}")


def slope(x, y, start, stop, least=5):
    """Least-squares slope of y against x over start <= x <= stop, with the ends interpolated in."""
    if stop <= start:
        raise MeasureError(f"empty fit window {start:g} to {stop:g}")
    inside = (x > start) & (x < stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"fewer than {least} points between {start:g} and {stop:g}")
    xs = np.concatenate(([start], x[inside], [stop]))
    ys = np.interp(xs, x, y)
    # trapezoidal weights keep unevenly spaced time steps from biasing the fit
    weights = np.gradient(xs)
    mean_x = np.average(xs, weights=weights)
    mean_y = np.average(ys, weights=weights)
    return np.sum(weights * (xs - mean_x) * (ys - mean_y)) / np.sum(weights * (xs - mean_x) ** 2)


def cumulative(x, y):
    """Running trapezoidal integral of y over x, starting at zero."""
    return np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(x))))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a bench's measurement on the run folder, print its figures, and exit non-zero on any failure."""
    try:
        figures = measure(run_folder(), sys.argv[1:])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
