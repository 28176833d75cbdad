"""Extracted wiring capacitance of named nets, summed from the capacitors of one subcircuit."""

import argparse
import os
from pathlib import Path

from . import units
from .waveform import MeasureError, main


def subcircuit_lines(text, name):
    """The element lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise MeasureError(f"no complete subcircuit {name} in the netlist")


def capacitances(text, name):
    """Capacitance between each pair of nets, in farads, keyed by the sorted pair of lower-case names."""
    pairs = {}
    for line in subcircuit_lines(text, name):
        if line[0] not in "cC":
            continue
        words = line.split()
        if len(words) < 4:
            raise MeasureError(f"a capacitor without a value: {line!r}")
        first, second = words[1].lower(), words[2].lower()
        farads = units.value(words[3])
        if first != second:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise MeasureError(f"subcircuit {name} holds no capacitor")
    return pairs


def net_total(pairs, net):
    net = net.lower()
    touching = [farads for key, farads in pairs.items() if net in key]
    if not touching:
        raise MeasureError(f"no capacitor on net {net}")
    return sum(touching)


def between(pairs, first, second):
    # two nets that both carry capacitance but share none are uncoupled, a net with none is an error
    net_total(pairs, first)
    net_total(pairs, second)
    return pairs.get(tuple(sorted((first.lower(), second.lower()))), 0.0)


def measure(folder, argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", default=[])
    parser.add_argument("--pair", nargs=2, action="append", default=[])
    args = parser.parse_args(argv)
    if not args.netlist:
        raise MeasureError("no netlist given and SIGNOFF_NETLIST is not set")
    path = Path(args.netlist)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pairs = capacitances(path.read_text(), args.cell)
    figures = {f"{net.lower()}_ff": net_total(pairs, net) * 1e15 for net in args.net}
    for first, second in args.pair:
        figures[f"{first.lower()}_{second.lower()}_ff"] = between(pairs, first, second) * 1e15
    return figures


if __name__ == "__main__":
    main(measure)
