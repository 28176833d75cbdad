"""Slope of each ramp of one range against the reference ramp, and the steepest ramp within 1 %."""

import argparse

from .linearity import ramp, slope_error_pct, window_slopes
from .waveform import MeasureError, main

LIMIT_PCT = 1.0


def linear_times(errors, limit=LIMIT_PCT):
    """The largest multiple of the reference current up to which every ramp holds its slope within limit."""
    reached = 0
    for times in sorted(errors):
        if errors[times] > limit:
            break
        reached = times
    if reached == 0:
        raise MeasureError("no ramp holds its slope, the reference included")
    return reached


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("times", nargs="+", type=int, help="multiples of the reference current, 1 among them")
    args = parser.parse_args(argv)
    if 1 not in args.times:
        raise MeasureError("the reference ramp (1) is not among the multiples")

    slopes = {}
    for times in args.times:
        time, col, _, release = ramp(folder / f"ranges_{times}.dat")
        slopes[times] = window_slopes(time, col, release)
    errors = {times: slope_error_pct({1: slopes[1], times: slopes[times]}, 1) for times in args.times}

    figures = {f"slope_error_pct_x{times}": errors[times] for times in sorted(errors)}
    figures["linear_times"] = linear_times(errors)
    return figures


if __name__ == "__main__":
    main(measure)
