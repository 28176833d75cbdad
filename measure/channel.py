"""Output slope per unit current against the ideal 1/Cf."""

import argparse

from . import units
from .linearity import ramp, window_slopes
from .waveform import main


def gain_error_pct(measured_slope, amps, farads):
    return abs(measured_slope * farads / amps - 1) * 100


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--amps", required=True)
    parser.add_argument("--farads", required=True)
    parser.add_argument("--record", default="channel.dat")
    parser.add_argument("--column", default="v(col)")
    parser.add_argument("--input", default="v(in)")
    args = parser.parse_args(argv)
    time, col, _, release = ramp(folder / args.record, args.column, args.input)
    measured = window_slopes(time, col, release, windows=((0.95, 2.15),))[0]
    print(f"{args.column} slope {measured:.6g} V/s")
    return {"gain_error_pct": gain_error_pct(measured, units.value(args.amps), units.value(args.farads))}


if __name__ == "__main__":
    main(measure)
