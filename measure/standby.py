"""Slope of the first frame after EN rises against the frame that follows it."""

import argparse

from .linearity import window_slopes
from .waveform import MeasureError, column, crossing, falling_edges, main, read

WINDOW = ((0.95, 2.15),)


def wake_slope_error_pct(first, later):
    return abs(first / later - 1) * 100


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="standby.dat")
    args = parser.parse_args(argv)

    path = folder / args.record
    data = read(path)
    time = column(data, "time", path)
    enable = column(data, "v(en)", path)
    if enable[0] > 0.5 * enable.max():
        raise MeasureError(f"{path}: EN is high from the start")
    wake = crossing(time, enable, 0.5 * enable.max())
    releases = [edge for edge in falling_edges(time, column(data, "v(rst)", path)) if edge > wake]
    if len(releases) != 2:
        raise MeasureError(f"{path}: expected two reset releases after EN rises, found {len(releases)}")
    col = column(data, "v(col)", path)
    first, later = (window_slopes(time, col, release, windows=WINDOW)[0] for release in releases)
    print(f"first frame {first:.6g} V/s, second frame {later:.6g} V/s, EN rose {(releases[0] - wake) * 1e6:.3g} us "
          "before the first release")
    return {"wake_slope_error_pct": wake_slope_error_pct(first, later)}


if __name__ == "__main__":
    main(measure)
