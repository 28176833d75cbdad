#!/usr/bin/env python3
"""Results table of a sign-off run, each row marked with what its figure was simulated on."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

SOURCES = {
    "model": "model against transistors, blocks extracted",
    "logic": "RTL in Icarus, model",
    "flow": "routed netlist, OpenSTA",
}
TRANSISTORS = "transistors, blocks extracted"
STATUS = {"pass": "met", "fail": "missed", "error": "not measured", "open": "not measured"}


def rows_of(config):
    """Rows of a configuration and its includes, in order, as name: (figure, bound, unit, about, stretch)."""
    data = tomllib.loads(config.read_text())
    rows = {}
    if "include" in data:
        rows.update(rows_of(config.parent.parent / data["include"]))
    for row in data.get("spec", []):
        if "max" in row and "min" in row:
            bound = f"{row['min']:g} to {row['max']:g}"
        else:
            bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        rows[row["name"]] = (row["figure"], bound, row.get("unit", ""), row.get("about", row["name"]),
                             row.get("stretch", False), row.get("samples"))
    return rows


def source(figure, name, transistors):
    bench = figure.split(".")[0]
    if name == "model_gain_typ":
        return "model alone, parameters from the extracted blocks"
    return SOURCES.get(bench, transistors)


def table(config, values, items, transistors=TRANSISTORS):
    by_row = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            by_row.setdefault(record["row"], []).append(record)
    lines = ["| row | limit | worst | unit | where | range | status | from |", "|---|---|---|---|---|---|---|---|"]
    for name, (figure, bound, unit, about, stretch, samples) in rows_of(config).items():
        item = items.get(name)
        if item is None:
            raise SystemExit(f"row {name} is not in the report")
        status = STATUS.get(item["status"], item["status"]) + (" (stretch)" if stretch else "")
        text = item.get("text", "")
        worst, where = "", ""
        if ") at " in text and item["status"] in ("pass", "fail"):
            worst = text.split(" ")[0]
            where = text.split(") at ", 1)[1].split(";")[0]
        found = [float(record["value"]) for record in by_row.get(name, [])]
        spread = f"{min(found):.5g} to {max(found):.5g}" if len(found) > 1 else ""
        label = about + (f", {samples} mismatch samples" if samples else "")
        lines.append(f"| {label} | {bound} | {worst} | {unit} | {where} | {spread} | {status} | {source(figure, name, transistors)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config", type=Path)
    parser.add_argument("run", type=Path, help="the run's folder, such as build/signoff/crail")
    parser.add_argument("--transistors", default=TRANSISTORS, help="what the transistor rows were simulated on")
    args = parser.parse_args()
    import json
    report = json.loads((args.run / "report.json").read_text())
    items = {}
    for check in report["checks"].values():
        for item in check.get("items", []):
            items.setdefault(item["name"], item)
        # stretch rows are reported as notes
        for note in check.get("notes", []):
            if note.startswith("stretch row ") and ": " in note:
                head, text = note.split(": ", 1)
                name = head.split(" ")[2].rstrip(",")
                items[name] = {"status": "fail" if " missed" in head else "pass", "text": text}
    try:
        print(table(args.config, args.run / "spec" / "values.csv", items, args.transistors), end="")
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"table failed: {error}")


if __name__ == "__main__":
    main()
