"""Clamp excursion under overload, and the recovery slope against a reference cycle at equal times after release."""

import argparse
import re
from pathlib import Path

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
    parser.add_argument("--records", nargs="*", default=["overload.dat"], help="records with a reference and a recovery cycle")
    parser.add_argument("--excursion-records", nargs="*", default=[], help="records whose excursion alone is judged")
    parser.add_argument("--column", default="v(col)", help="the output whose slopes are compared")
    parser.add_argument("--inputs", nargs="+", default=["v(in)"], help="integrating nodes, the worst is judged")
    parser.add_argument("--extremes", nargs="*", default=[], help="columns whose lowest and highest levels are printed")
    args = parser.parse_args(argv)

    excursions, recoveries, gates, figures = [], [], [], {}
    judged = [(record, True) for record in args.records] + [(record, False) for record in args.excursion_records]
    for record, recovery in judged:
        path = folder / record
        data = read(path)
        time = column(data, "time", path)
        if recovery:
            col = column(data, args.column, path)
            edges = falling_edges(time, column(data, "v(rst)", path))
            if len(edges) != 2:
                raise MeasureError(f"{path}: expected two reset releases, found {len(edges)}")
            reference = windowed_slopes(time, col, edges[0], args.delay, args.width, args.top)
            recovered = windowed_slopes(time, col, edges[1], args.delay, args.width, args.top)
            print(f"{record}: {min(len(reference), len(recovered))} windows of {args.width * 1e6:g} us compared")
            recoveries.append(recovery_error_pct(reference, recovered))

        late = time >= args.settle
        vref, vdd = column(data, "v(vref)", path)[late], column(data, "v(vdd)", path)[late]
        for node in args.inputs:
            vin = column(data, node, path)[late]
            excursions.append(np.abs(vin - vref).max())
            gates.append((vdd - vin).max())
        stem = Path(record).stem
        for name in args.extremes:
            level = column(data, name, path)[late]
            label = re.sub(r"\W+", "_", name).strip("_")
            figures[f"{stem}_{label}_min_v"] = level.min()
            figures[f"{stem}_{label}_max_v"] = level.max()
    if not recoveries:
        raise MeasureError("no record with a recovery cycle")
    return {"node_excursion_v": max(excursions), "recovery_error_pct": max(recoveries),
            "switch_vgs_max_v": max(gates), **figures}


if __name__ == "__main__":
    main(measure)
