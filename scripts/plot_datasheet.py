#!/usr/bin/env python3
"""Datasheet curves from the tt runs of a sign-off run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, column, read  # noqa: E402

RANGES = ("0.3 pF", "0.6 pF", "1.2 pF", "2.4 pF")
ELECTRON = 1.602176634e-19


def record(spec, bench, name):
    path = spec / bench / "tt" / name
    data = read(path)
    return data, path


def ramps(spec, picture):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    for index, label in enumerate(RANGES):
        data, path = record(spec, "testmode", f"testmode_ramp_b{index}.dat")
        time, col = column(data, "time", path), column(data, "v(col)", path)
        axes.plot(time * 1e6, col, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("COL (V)")
    axes.set_title("about 1 uA through 10 Mohm on each range, tt, blocks extracted", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


def noise(spec, picture):
    data, path = record(spec, "noise", "noise_spectrum.dat")
    log = (spec / "noise" / "tt" / "run.log").read_text()
    feedback = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("feedback_pf =")]
    if len(feedback) != 1:
        raise MeasureError(f"{path.parent}/run.log does not give the feedback capacitance once")
    frequency, density = column(data, "frequency", path), column(data, "onoise_spectrum", path)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=90)
    axes.loglog(frequency, density * feedback[0] * 1e-12 / ELECTRON)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (e- / sqrt(Hz))")
    axes.set_title(f"0.3 pF range, tt, blocks extracted, .noise estimate (Cf {feedback[0]:.3f} pF)", fontsize=9)
    axes.grid(which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def overload(spec, picture):
    data, path = record(spec, "overload", "overload.dat")
    time = column(data, "time", path)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(time * 1e6, column(data, "v(col)", path), label="COL")
    top.plot(time * 1e6, column(data, "v(rst)", path) / 3.3, label="RST / 3.3", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    top.set_title("1 uA, 20 uA for 5 us, reset, 1 uA again, 2.4 pF, tt, blocks extracted", fontsize=9)
    bottom.plot(time * 1e6, column(data, "v(in)", path), color="tab:red")
    bottom.set_ylabel("IN (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


def sequence(spec, picture):
    data, path = record(spec, "sequence", "sequence.dat")
    time = column(data, "time", path) * 1e6
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(6, 4.8), dpi=90,
                                gridspec_kw={"height_ratios": [1, 1, 1, 3]})
    for axis, name, label in zip(axes, ("v(rst)", "v(testen)", "v(sample)"), ("RST", "TESTEN", "SAMPLE")):
        axis.plot(time, column(data, name, path), linewidth=0.9)
        axis.set_ylabel(label, fontsize=8)
        axis.set_yticks([])
    axes[3].plot(time, column(data, "v(col)", path))
    axes[3].set_ylabel("COL (V)")
    axes[3].set_xlabel("time (us)")
    axes[3].grid(alpha=0.3)
    axes[0].set_title("test mode on C0 to C3 with crail_sequencer acting, VTEST 2.0 V, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="spec folder of a sign-off run, such as build/signoff/crail/spec")
    parser.add_argument("doc", type=Path)
    args = parser.parse_args()
    try:
        ramps(args.spec, args.doc / "datasheet_ramps.png")
        noise(args.spec, args.doc / "datasheet_noise.png")
        overload(args.spec, args.doc / "datasheet_overload.png")
        sequence(args.spec, args.doc / "datasheet_sequence.png")
    except (MeasureError, OSError) as error:
        sys.exit(f"plot failed: {error}")


if __name__ == "__main__":
    main()
