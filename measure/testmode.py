"""Capacitance ratios to the 2.4 pF range, from the test-charge steps and from integration of a known current."""

import argparse

import numpy as np

from . import units
from .waveform import MeasureError, column, cumulative, falling_edge, main, read, slope, swing_window

RANGES = (0, 1, 2, 3)
FIT = (0.95, 2.15)


def step_height(path, settle=0.8e-6, span=0.15e-6, output="v(col)"):
    """Column step when VTEST falls, from the mean levels before the edge and after it has settled."""
    data = read(path)
    time, col = column(data, "time", path), column(data, output, path)
    edge = falling_edge(time, column(data, "v(vtest)", path), after=falling_edge(time, column(data, "v(rst)", path)))
    before = (time > edge - span - 0.05e-6) & (time < edge - 0.05e-6)
    after = (time > edge + settle) & (time < edge + settle + span)
    if not before.any() or not after.any() or time[-1] < edge + settle + span:
        raise MeasureError(f"{path}: the record does not cover the step and its settling")
    return col[after].mean() - col[before].mean()


def integrated_capacitance(path, ohms, source, output="v(col)", node="v(apd)"):
    """Feedback capacitance as charge over column voltage, with the charge integrated from the measured source current."""
    data = read(path)
    time, col = column(data, "time", path), column(data, output, path)
    release = falling_edge(time, column(data, "v(rst)", path))
    current = (column(data, node, path) - source) / ohms
    charge = cumulative(time, current)
    start, stop = swing_window(time, col, *FIT, release)
    volts_per_coulomb = slope(charge, col, np.interp(start, time, charge), np.interp(stop, time, charge))
    if volts_per_coulomb <= 0:
        raise MeasureError(f"{path}: the column does not rise with the integrated charge")
    return 1 / volts_per_coulomb


def ratio_error_pct(steps, capacitances, reference=3):
    """Worst distance between the step ratio and the integration ratio to the reference range."""
    errors = []
    for index in steps:
        if index == reference:
            continue
        by_step = steps[reference] / steps[index]
        by_integration = capacitances[index] / capacitances[reference]
        errors.append(abs(by_step / by_integration - 1) * 100)
    if not errors:
        raise MeasureError("no range to compare")
    return max(errors)


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--ohms", required=True)
    parser.add_argument("--source", required=True, type=float)
    parser.add_argument("--column", default="v(col)")
    parser.add_argument("--apd", default="v(apd)", help="the node that the source resistor feeds")
    args = parser.parse_args(argv)
    steps = {index: step_height(folder / f"testmode_step_b{index}.dat", output=args.column) for index in RANGES}
    capacitances = {index: integrated_capacitance(folder / f"testmode_ramp_b{index}.dat", units.value(args.ohms), args.source,
                                                  args.column, args.apd)
                    for index in RANGES}
    for index in RANGES:
        if steps[index] <= 0:
            raise MeasureError(f"range {index}: the test step moves the column down")
        print(f"range {index}: step {steps[index]:.6g} V, integrated capacitance {capacitances[index]:.6g} F")
    return {"ratio_error_pct": ratio_error_pct(steps, capacitances)}


if __name__ == "__main__":
    main(measure)
