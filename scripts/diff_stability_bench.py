#!/usr/bin/env python3
"""Stability bench of the differential channel: both CTIA loops in four configurations, both column buffer loops.

Each configuration and each buffer level runs in its own ngspice process, as in scripts/stability_bench.py,
and the differential and common-mode loops of one configuration share its operating point.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.model_bench import deck  # noqa: E402
from scripts.stability_bench import BenchError, figures, worst  # noqa: E402

MODES = (0, 1, 2, 3)
MODE_NAMES = {0: "reset", 1: "0.3 pF", 2: "2.4 pF", 3: "all four"}
CROSSING_TARGETS = {1: 15.0, 2: 20.0}
CTIA_SWING = (0.95, 2.15)
BUFFERS = {"outs": "1.9u", "outr": "0.6u"}
BUFFER_LEVELS = (0.8, 1.2, 1.55, 1.9, 2.3)
LEVEL_TOLERANCE = 0.05
CTIA_POINT = ("level_s_v", "level_r_v", "diff_pm_deg", "diff_ugf_mhz", "common_pm_deg", "common_ugf_mhz")
BUFFER_POINT = ("level_v", "pm_deg", "ugf_mhz")
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error",
                    re.I | re.M)


def check_ctia(mode, levels):
    """An integrating configuration must leave both outputs inside the swing, or the gain is read saturated."""
    if mode == 0:
        return
    for side, level in levels.items():
        if not CTIA_SWING[0] <= level <= CTIA_SWING[1]:
            raise BenchError(f"mode {mode} {side} at {level:.4g} V, outside {CTIA_SWING[0]} to {CTIA_SWING[1]} V")


def check_buffer(target, level):
    """The column must follow its input."""
    if abs(level - target) > LEVEL_TOLERANCE:
        raise BenchError(f"column at {level:.4g} V with its input at {target:.4g} V")


def crossing_misses(crossings):
    """Configurations whose differential crossing lies under its target, as (mode, MHz, target)."""
    return [(mode, crossings[mode], target) for mode, target in CROSSING_TARGETS.items()
            if mode in crossings and crossings[mode] < target]


def ngspice(path, folder, tag, defines, names):
    command = ["ngspice", "-b"] + [f"-D{name}={value}" for name, value in defines] + [path.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log = folder / f"{tag}.log"
    log.write_text(text)
    failure = FAILED.search(text)
    if failure or result.returncode != 0:
        why = failure.group(0).strip() if failure else f"ngspice exited {result.returncode}"
        raise BenchError(f"{tag}: {why}, see {log}")
    return figures(text, names)


def ctia(folder, header, netlist):
    path = deck("benches/diff/stability_ota.sp", folder, header, netlist)
    loops = {"ota": {}, "cm": {}}
    crossings = {"ota": {}, "cm": {}}
    for mode in MODES:
        found = ngspice(path, folder, f"ctia_mode{mode}", [("mode", mode)], CTIA_POINT)
        check_ctia(mode, {"outs": found["level_s_v"], "outr": found["level_r_v"]})
        loops["ota"][mode], crossings["ota"][mode] = found["diff_pm_deg"], found["diff_ugf_mhz"]
        loops["cm"][mode], crossings["cm"][mode] = found["common_pm_deg"], found["common_ugf_mhz"]
        print(f"outs_dc_v_mode{mode} = {found['level_s_v']:.6g}")
        print(f"outr_dc_v_mode{mode} = {found['level_r_v']:.6g}")
        for loop in loops:
            print(f"{loop}_pm_deg_mode{mode} = {loops[loop][mode]:.6g}")
            print(f"{loop}_ugf_mhz_mode{mode} = {crossings[loop][mode]:.6g}")
    for loop in loops:
        print(f"{loop}_pm_deg = {worst(loops[loop])[1]:.6g}")

    ratio = max(crossings["cm"][mode] / crossings["ota"][mode] for mode in MODES)
    print(f"cm_to_ota_crossing_ratio = {ratio:.4g}")
    if ratio >= 1:
        print("the common-mode loop crosses above the differential loop")
    for mode, mhz, target in crossing_misses(crossings["ota"]):
        print(f"crossing target missed: {mhz:.3g} MHz on {MODE_NAMES[mode]}, {target:g} MHz wanted")


def buffers(folder, header, netlist):
    path = deck("benches/diff/stability_buffer.sp", folder, header, netlist)
    margins = {}
    for side, reference in BUFFERS.items():
        for index, level in enumerate(BUFFER_LEVELS, start=1):
            tag = f"buffer_{side}_level{index}"
            found = ngspice(path, folder, tag, [("level", level), ("reference", reference)], BUFFER_POINT)
            check_buffer(level, found["level_v"])
            margins[(side, index)] = found["pm_deg"]
            print(f"{tag}_col_v = {found['level_v']:.6g}")
            print(f"{tag}_pm_deg = {found['pm_deg']:.6g}")
            print(f"{tag}_ugf_mhz = {found['ugf_mhz']:.6g}")
    print(f"buffer_pm_deg = {worst(margins)[1]:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (os.environ.get("SIGNOFF_DIR") and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    ctia(folder, header, netlist)
    buffers(folder, header, netlist)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
