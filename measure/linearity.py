"""Slope per unit current of the column ramps, one wrdata file for each current."""

import argparse

import numpy as np

from . import units
from .waveform import MeasureError, column, falling_edge, main, read, slope, swing_window

# the whole 1.5 V swing is judged, its top tenth on its own
WINDOWS = ((0.95, 2.15), (2.15, 2.30))
INPUT_WINDOW = (0.95, 2.15)


def ramp(path, output="v(col)", node="v(in)"):
    time, col, inputs, release = ramps(path, output, [node])
    return time, col, inputs[0], release


def ramps(path, output, nodes):
    """A record's time, output, integrating nodes and reset release."""
    data = read(path)
    time = column(data, "time", path)
    release = falling_edge(time, column(data, "v(rst)", path))
    return time, column(data, output, path), [column(data, node, path) for node in nodes], release


def window_slopes(time, col, release, windows=WINDOWS):
    slopes = []
    for low, high in windows:
        start, stop = swing_window(time, col, low, high, release)
        slopes.append(slope(time, col, start, stop))
    return slopes


def slope_error_pct(slopes, reference):
    """Worst distance of any window's slope per ampere from the reference current's whole-window value."""
    if reference not in slopes:
        raise MeasureError("the reference current was not run")
    base = slopes[reference][0] / reference
    return max(abs(each / current / base - 1) for current, windows in slopes.items() for each in windows) * 100


def line_deviation_mv(time, col, release, window=(WINDOWS[0][0], WINDOWS[-1][1]), points=2000):
    """Largest distance of the ramp from its own straight-line fit over the whole swing."""
    start, stop = swing_window(time, col, *window, release)
    even = np.linspace(start, stop, points)
    levels = np.interp(even, time, col)
    line = np.polyval(np.polyfit(even, levels, 1), even)
    return np.abs(levels - line).max() * 1e3


def input_change_mv(time, col, vin, release, window=INPUT_WINDOW):
    start, stop = swing_window(time, col, *window, release)
    inside = (time >= start) & (time <= stop)
    levels = np.concatenate((np.interp([start, stop], time, vin), vin[inside]))
    return (levels.max() - levels.min()) * 1e3


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--prefix", default="linearity")
    parser.add_argument("--reference", default="1u")
    parser.add_argument("--deviation", nargs="*", default=[], help="currents whose straight-line deviation is printed")
    parser.add_argument("--release-step", nargs="*", default=[], help="currents also run from zero at release")
    parser.add_argument("--column", default="v(col)", help="the output that is judged")
    parser.add_argument("--inputs", nargs="+", default=["v(in)"], help="integrating nodes, the worst is printed")
    parser.add_argument("currents", nargs="+")
    args = parser.parse_args(argv)

    slopes, changes, figures = {}, [], {}
    for label in args.currents:
        time, col, nodes, release = ramps(folder / f"{args.prefix}_{label}.dat", args.column, args.inputs)
        windows = slopes[units.value(label)] = window_slopes(time, col, release)
        changes += [input_change_mv(time, col, vin, release) for vin in nodes]
        print(f"at {label}A the slopes are " + ", ".join(f"{each:.6g}" for each in windows) + " V/s")
        if label in args.deviation:
            figures[f"line_deviation_{label}_mv"] = line_deviation_mv(time, col, release)
    reference = units.value(args.reference)
    figures = {"slope_error_pct": slope_error_pct(slopes, reference), "input_change_mv": max(changes), **figures}

    # the photocurrent switched on at release, judged against the same reference slope
    for label in args.release_step:
        time, col, _, release = ramps(folder / f"{args.prefix}_release_{label}.dat", args.column, args.inputs)
        stepped = {reference: slopes[reference], units.value(label): window_slopes(time, col, release)}
        figures[f"release_step_{label}_slope_error_pct"] = slope_error_pct(stepped, reference)
    return figures


if __name__ == "__main__":
    main(measure)
