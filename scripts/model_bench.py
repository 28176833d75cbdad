#!/usr/bin/env python3
"""Model bench: block runs for the parameters, the model in Icarus, the transistors, and the comparison."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
AMPS_SLOW = 1.0003e-6
AMPS_FAST = 10e-6
APD_FARADS = 1e-12
WIRE_IN = 33e-15
WIRE_OUT = 7e-15
RATE = 10e-6 / 2.4e-12
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error", re.I | re.M)


class BenchError(Exception):
    pass


def environment(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set; run this through signoff")
    return os.environ[name]


def deck(source, folder, header, netlist):
    """The deck with the corner's header and cells after its title line."""
    lines = (ROOT / source).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [line.replace(".include benches/", f".include {ROOT}/benches/").replace(".include cells/", f".include {ROOT}/cells/")
             for line in lines[1:]]
    target = folder / Path(source).name
    target.write_text("\n".join(body) + "\n")
    return target


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {result.returncode}, see {folder / log}")
    return text


def ngspice(path, folder):
    text = run(["ngspice", "-b", path.name], folder, path.with_suffix(".log").name)
    failure = FAILED.search(text)
    if failure:
        raise BenchError(f"{path.name}: {failure.group(0).strip()}")
    return text


def icarus(folder, params, amps, range_bit, stop_ns, record):
    binary = folder / "model.vvp"
    if not binary.exists():
        run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "benches/model/crail_channel_model_tb.sv"),
             str(ROOT / "model/crail_channel_model.sv")], folder, "iverilog.log")
    run(["vvp", "-n", str(binary), f"+crail_params={params}", f"+amps={amps:.9g}", f"+range={range_bit}",
         f"+stop_ns={stop_ns}", f"+record={record}"], folder, f"{Path(record).stem}.log")
    return folder / record


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")

    blocks = ngspice(deck("benches/model/blocks.sp", folder, header, netlist), folder)
    values, table = model.parameters(folder, blocks, RATE, APD_FARADS, WIRE_IN, WIRE_OUT)
    params = folder / "model_params.txt"
    model.write_parameters(params, values, table)
    for name, value in values.items():
        print(f"parameter {name} {value:.6g}")

    ngspice(deck("benches/model/channel.sp", folder, header, netlist), folder)
    slow = icarus(folder, params, AMPS_SLOW, 1, 2600, "model_slow.dat")
    fast = icarus(folder, params, AMPS_FAST, 3, 1620, "model_fast.dat")

    figures = model.compare(folder / "model_channel_slow.dat", slow, folder / "model_channel_fast.dat", fast,
                            AMPS_SLOW, 0.6e-12)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
