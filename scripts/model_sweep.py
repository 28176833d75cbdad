#!/usr/bin/env python3
"""Slope error of the model from 20 nA to 20 uA on every range, against its own slope at 1 uA on that range."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.linearity import ramp, slope_error_pct, window_slopes  # noqa: E402

CURRENTS = np.geomspace(20e-9, 20e-6, 13)
RANGES = {0: 0.3e-12, 1: 0.6e-12, 2: 1.2e-12, 3: 2.4e-12}
REFERENCE = 1e-6


def run(binary, params, amps, range_bit, folder):
    farads = RANGES[range_bit]
    stop_ns = 1100 + 1.75 * farads / amps * 1e9 * 1.2
    record = folder / f"sweep_{range_bit}_{amps:.3g}.dat"
    subprocess.run(["vvp", "-n", str(binary), f"+crail_params={params}", f"+amps={amps:.9g}", f"+range={range_bit}",
                    f"+stop_ns={stop_ns:.0f}", f"+record={record}", f"+every_ns={max(1, int(stop_ns / 4000))}"],
                   check=True, capture_output=True)
    time, col, _, release = ramp(record)
    return window_slopes(time, col, release)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("params", help="model parameters written by the model bench")
    parser.add_argument("plot", help="PNG to write")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        binary = folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/model/crail_channel_model_tb.sv"),
                        str(ROOT / "model/crail_channel_model.sv")], check=True)
        figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
        print("range  " + "  ".join(f"{amps:8.3g}" for amps in CURRENTS))
        for range_bit, farads in RANGES.items():
            slopes = {amps: run(binary, args.params, amps, range_bit, folder) for amps in [REFERENCE, *CURRENTS]}
            errors = [slope_error_pct({REFERENCE: slopes[REFERENCE], amps: slopes[amps]}, REFERENCE)
                      for amps in CURRENTS]
            print(f"{farads * 1e12:.1f} pF " + "  ".join(f"{error:8.3g}" for error in errors))
            axes.loglog(CURRENTS, np.maximum(errors, 1e-3), marker="o", label=f"{farads * 1e12:.1f} pF")

    axes.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("slope error against 1 uA (%)")
    axes.set_title("model, tt parameters, both windows of the 1.5 V swing", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.plot)


if __name__ == "__main__":
    main()
