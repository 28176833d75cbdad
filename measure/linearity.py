"""Slope per unit current of the column ramps, one wrdata file for each current."""

import argparse

import numpy as np

from . import units
from .waveform import MeasureError, column, crossing, falling_edge, main, read, slope

# the whole 1.5 V swing is judged, its top tenth on its own
WINDOWS = ((0.95, 2.15), (2.15, 2.30))
INPUT_WINDOW = (0.95, 2.15)


def ramp(path, output="v(col)"):
    data = read(path)
    time = column(data, "time", path)
    release = falling_edge(time, column(data, "v(rst)", path))
    return time, column(data, output, path), column(data, "v(in)", path), release


def window_slopes(time, col, release, windows=WINDOWS):
    slopes = []
    for low, high in windows:
        start = crossing(time, col, low, after=release)
        stop = crossing(time, col, high, after=start)
        slopes.append(slope(time, col, start, stop))
    return slopes


def slope_error_pct(slopes, reference):
    """Worst distance of any window's slope per ampere from the reference current's whole-window value."""
    if reference not in slopes:
        raise MeasureError("the reference current was not run")
    base = slopes[reference][0] / reference
    return max(abs(each / current / base - 1) for current, windows in slopes.items() for each in windows) * 100


def input_change_mv(time, col, vin, release, window=INPUT_WINDOW):
    start = crossing(time, col, window[0], after=release)
    stop = crossing(time, col, window[1], after=start)
    inside = (time >= start) & (time <= stop)
    levels = np.concatenate((np.interp([start, stop], time, vin), vin[inside]))
    return (levels.max() - levels.min()) * 1e3


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--prefix", default="linearity")
    parser.add_argument("--reference", default="1u")
    parser.add_argument("currents", nargs="+")
    args = parser.parse_args(argv)

    slopes, changes = {}, []
    for label in args.currents:
        time, col, vin, release = ramp(folder / f"{args.prefix}_{label}.dat")
        windows = slopes[units.value(label)] = window_slopes(time, col, release)
        changes.append(input_change_mv(time, col, vin, release))
        print(f"at {label}A the slopes are " + ", ".join(f"{each:.6g}" for each in windows) + " V/s")
    return {"slope_error_pct": slope_error_pct(slopes, units.value(args.reference)),
            "input_change_mv": max(changes)}


if __name__ == "__main__":
    main(measure)
