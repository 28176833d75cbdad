"""Compile and run the sequencer benches in Icarus and print their failure and unknown-output counts."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = "rtl/crail_sequencer.sv"
MODEL = "model/crail_channel_model.sv"

# a figure printed by both benches is their sum
BENCHES = (
    ("sequencer_tb", ["benches/logic/crail_sequencer_tb.sv", SEQUENCER, MODEL], ("failures",)),
    ("reset_tb", ["benches/logic/crail_sequencer_reset_tb.sv", SEQUENCER], ("failures", "unknown_outputs")),
)


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one count printed as 'name = N' in a simulation log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"no '{name} = N' line in the simulation output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} = N' lines in the simulation output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"unreadable count in '{name} = {values[0]}'")
    return int(values[0])


def run(command, log):
    """Run one tool, keep its output in log, and return its standard output."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, name, sources, plusargs):
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), *sources], work / f"{name}.compile.log")
    return run(["vvp", "-n", str(binary), *plusargs], work / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--params", type=Path, help="channel model parameter file")
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+crail_params={args.params.resolve()}"] if args.params else []

    # the benches' own lines stay in the logs, so that signoff reads only the two counts
    figures = {}
    try:
        for name, sources, names in BENCHES:
            output = simulate(work, name, sources, plusargs)
            for line in output.splitlines():
                if line.startswith("FAIL") or line.startswith("unknown output"):
                    print(line, file=sys.stderr)
            for figure in names:
                figures[figure] = figures.get(figure, 0) + parse_count(output, figure)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
