"""Column steps of a test-mode sequence, from the two SAMPLE strobes of each frame."""

import argparse

import numpy as np

from .waveform import MeasureError, column, falling_edges, main, read

FRAMES = 4


def column_steps(time, col, sample):
    """Column level at the end of the second strobe of each frame less that at the end of the first."""
    edges = falling_edges(time, sample)
    if len(edges) != 2 * FRAMES:
        raise MeasureError(f"{len(edges)} sample strobes, {2 * FRAMES} expected")
    levels = np.interp(edges, time, col)
    return [levels[2 * frame + 1] - levels[2 * frame] for frame in range(FRAMES)]


def unit_ratio_error_pct(steps):
    """Worst distance of the step ratios to the 2.4 pF range from the unit counts 2, 4, 8 and 16."""
    return max(abs(steps[3] / step / (2 ** frame / 8) - 1) for frame, step in enumerate(steps[:3])) * 100


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", default="sequence.dat")
    parser.add_argument("--column", default="v(col)")
    args = parser.parse_args(argv)
    path = folder / args.record
    data = read(path)
    steps = column_steps(column(data, "time", path), column(data, args.column, path), column(data, "v(sample)", path))
    figures = {f"step_c{frame}_mv": step * 1e3 for frame, step in enumerate(steps)}
    figures.update({f"ratio_c{frame}_pct": steps[3] / step * 100 for frame, step in enumerate(steps)})
    figures["ratio_error_pct"] = unit_ratio_error_pct(steps)
    return figures


if __name__ == "__main__":
    main(measure)
