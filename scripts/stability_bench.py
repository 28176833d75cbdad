#!/usr/bin/env python3
"""Stability bench: CTIA loop in four configurations, column buffer loop at seven levels, buffer slew.

Each operating point runs in its own ngspice process. In one control script, where each point
followed the last after alterparam and reset, two or three of the ten mismatch samples at tt lost
an operating point on the extracted core; run one to a process, none did. In ss_cold mismatch
samples a few points still stop on "timestep too small" in the 3 ms transient that gives the
operating point, and converge with another step to the same level and margin
(doc/notes/crail_core-extracted-operating-point.md). Such a point is run again with the next step
of STEPS, and each lost attempt is printed and counted. Any other failure, a point lost at every
step, or a level away from where its configuration puts it fails the bench.

In a mismatch sample (SIGNOFF_SEED set) the CTIA loop and the slew deck are not run, because only
the buffer's margin has a row with samples, and the buffer loop runs at the lowest, middle and
highest of its seven levels. The margin falls steadily with the level at every corner, so the
highest level is the worst one and the other two bound the spread. A row that asked for the CTIA
margin under mismatch would then find no figure and fail.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.model_bench import deck  # noqa: E402

STEPS = ("0.5u", "0.4u", "0.7u")
MODES = (0, 1, 2, 3)
HOLDS = tuple(0.2e-9 * level - 0.05e-9 for level in range(1, 8))
SAMPLED_LEVELS = (1, 4, 7)
HOLD_OHMS = 1e9
REFERENCE = 0.8
CTIA_SWING = (0.95, 2.15)
LEVEL_TOLERANCE = 0.15
POINT = ("level_v", "pm_deg", "ugf_mhz")
SLEW = ("buffer_lag_mv", "buffer_lag_change_mv", "buffer_slew_v_per_us")
STOPPED = re.compile(r"timestep too small", re.I)
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error", re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (\S*)\s*$", re.M)


class BenchError(Exception):
    pass


def figures(text, names):
    """The named 'name = number' lines of a run; a missing or unreadable one fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            try:
                number = float(value)
            except ValueError:
                raise BenchError(f"unreadable {name}: {value!r}") from None
            if number != number:
                raise BenchError(f"{name} is nan")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return found


def check_ctia(mode, level):
    """An integrating configuration must leave the OTA inside its swing, or the gain is read saturated."""
    if mode > 0 and not CTIA_SWING[0] <= level <= CTIA_SWING[1]:
        raise BenchError(f"mode {mode} output at {level:.4g} V, outside {CTIA_SWING[0]} to {CTIA_SWING[1]} V")


def check_buffer(hold, level):
    """The column must settle where the hold puts it, 0.8 V plus hold times 1 Gohm."""
    target = REFERENCE + hold * HOLD_OHMS
    if abs(level - target) > LEVEL_TOLERANCE:
        raise BenchError(f"column at {level:.4g} V where the hold puts it at {target:.4g} V")


def worst(margins):
    """The smallest margin and its key."""
    if not margins:
        raise BenchError("no margins")
    key = min(margins, key=margins.get)
    return key, margins[key]


def failure(text):
    """'stopped' for a transient stopped on timestep too small, else the first error line, or None."""
    if STOPPED.search(text):
        return "stopped"
    match = FAILED.search(text)
    return match.group(0).strip() if match else None


def ngspice(path, folder, log, defines=()):
    command = ["ngspice", "-b"] + [f"-D{name}={value}" for name, value in defines] + [path.name]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    return result.returncode, text


def run(path, folder, tag, defines, names, lost, steps=STEPS):
    """The named figures of one ngspice run, trying each of steps while the transient stops.

    With steps=(None,) the deck runs once as it stands, and a stop fails like any other error.
    """
    for step in steps:
        log = f"{tag}_{step}.log" if step else f"{tag}.log"
        code, text = ngspice(path, folder, log, list(defines) + ([("step", step)] if step else []))
        why = failure(text)
        if why == "stopped" and step:
            lost.append(f"{tag} stopped on timestep too small with {step}s steps, see {log}")
            continue
        if why or code != 0:
            raise BenchError(f"{tag}: {why or f'ngspice exited {code}'}, see {folder / log}")
        return figures(text, names)
    raise BenchError(f"{tag}: stopped on timestep too small with every step of {', '.join(steps)}")


def sweep(path, folder, lost, loop, level_name, points, check):
    """One run for each (suffix, defines, setting) of points, each level checked against its setting."""
    margins = {}
    for suffix, defines, setting in points:
        found = run(path, folder, f"{loop}_{suffix}", defines, POINT, lost)
        check(setting, found["level_v"])
        margins[suffix] = found["pm_deg"]
        print(f"{loop}_{level_name}_{suffix} = {found['level_v']:.6g}")
        print(f"{loop}_pm_deg_{suffix} = {found['pm_deg']:.6g}")
        print(f"{loop}_ugf_mhz_{suffix} = {found['ugf_mhz']:.6g}")
    print(f"{loop}_pm_deg = {worst(margins)[1]:.6g}")


def sampled():
    """True in a mismatch sample, where signoff gives the sample's seed."""
    return bool(os.environ.get("SIGNOFF_SEED"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (os.environ.get("SIGNOFF_DIR") and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    lost = []

    if sampled():
        print("the CTIA loop is not run in a mismatch sample")
    else:
        ota = deck("benches/stability_ota.sp", folder, header, netlist)
        sweep(ota, folder, lost, "ota", "out_dc_v", [(f"mode{mode}", [("mode", mode)], mode) for mode in MODES],
              check_ctia)
    buffer = deck("benches/stability_buffer.sp", folder, header, netlist)
    levels = [(level, hold) for level, hold in enumerate(HOLDS, start=1) if not sampled() or level in SAMPLED_LEVELS]
    sweep(buffer, folder, lost, "buffer", "in_dc_v",
          [(f"level{level}", [("hold", f"{hold:.4g}")], hold) for level, hold in levels], check_buffer)

    if sampled():
        print("the slew deck is not run in a mismatch sample")
    else:
        slew = deck("benches/stability_slew.sp", folder, header, netlist)
        for name, value in run(slew, folder, "slew", [], SLEW, lost, steps=(None,)).items():
            print(f"{name} = {value:.6g}")

    for line in lost:
        print(f"lost attempt: {line}")
    print(f"stability_attempts_lost = {len(lost)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)
