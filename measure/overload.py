"""Clamp excursion under overload, and the recovery slope against a reference cycle at equal times after release."""

import argparse

import numpy as np

from .waveform import MeasureError, column, falling_edges, main, read, slope


def windowed_slopes(time, col, release, delay, width, top):
    """Slopes over consecutive windows from release + delay, for as long as the column stays below top."""
    slopes, start = [], release + delay
    while start + width <= time[-1] and np.interp(start + width, time, col) <= top:
        slopes.append(slope(time, col, start, start + width))
        start += width
    return slopes


def recovery_error_pct(reference, recovered):
    count = min(len(reference), len(recovered))
    if count == 0:
        raise MeasureError("no window fits between 1 us after release and the top of the swing")
    return max(abs(recovered[index] / reference[index] - 1) for index in range(count)) * 100


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--delay", type=float, default=1.0e-6)
    parser.add_argument("--width", type=float, default=0.2e-6)
    parser.add_argument("--top", type=float, default=2.30)
    parser.add_argument("--settle", type=float, default=0.5e-6)
    args = parser.parse_args(argv)

    path = folder / "overload.dat"
    data = read(path)
    time, col, vin = column(data, "time", path), column(data, "v(col)", path), column(data, "v(in)", path)
    edges = falling_edges(time, column(data, "v(rst)", path))
    if len(edges) != 2:
        raise MeasureError(f"{path}: expected two reset releases, found {len(edges)}")
    reference = windowed_slopes(time, col, edges[0], args.delay, args.width, args.top)
    recovered = windowed_slopes(time, col, edges[1], args.delay, args.width, args.top)
    print(f"{min(len(reference), len(recovered))} windows of {args.width * 1e6:g} us compared")

    late = time >= args.settle
    excursion = np.abs(vin[late] - column(data, "v(vref)", path)[late])
    gate = column(data, "v(vdd)", path)[late] - vin[late]
    return {"node_excursion_v": excursion.max(),
            "recovery_error_pct": recovery_error_pct(reference, recovered),
            "switch_vgs_max_v": gate.max()}


if __name__ == "__main__":
    main(measure)
