#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "crail_sequencer"
PLATFORM = "ihp-sg13g2"
RUN = Path("build/flow")
CONFIG = Path("flow/config.mk")
SDC = Path("flow/constraint.sdc")
TIMING_TCL = Path("flow/timing.tcl")
CORES = 3

# each corner reads the final SPEF with its capacitance scaled by the spread
# that signoff gives IHP's extraction rules, up for slow and down for fast
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.12),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.88),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def route_violations(path):
    metrics = read_metrics(path)
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path} has no count under {key} (found {value!r})")
    return value


def worst_slack(text, side, source):
    """The one 'worst slack max|min N' line of an OpenROAD log, in ns."""
    lines = [line for line in text.splitlines() if line.startswith(f"worst slack {side}")]
    if len(lines) != 1:
        raise FlowError(f"{source} has {len(lines)} 'worst slack {side}' lines, expected one")
    match = re.fullmatch(rf"worst slack {side} ({NUMBER})", lines[0].strip())
    if not match:
        raise FlowError(f"{source}: cannot read '{lines[0].strip()}'")
    value = float(match[1])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{source}: worst slack {side} of {value} means nothing was timed")
    return value


def worst_corner(slacks):
    """The corner with the least slack, from {corner: slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks.items(), key=lambda item: item[1])


def cell_summary(path):
    metrics = read_metrics(path)
    try:
        count = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"{path} has no standard cell count and area") from error
    return count, area


def run(command, log, cwd=".", env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error.strerror}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def required(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow left no {path}")
    return path


def main():
    os.chdir(Path(__file__).resolve().parents[1])
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    env = dict(os.environ)
    # abc in Yosys hangs when TERM is unset or dumb and TMPDIR is a long path
    env["TMPDIR"] = "/tmp"
    if env.get("TERM", "dumb") == "dumb":
        env["TERM"] = "xterm"

    # stock flow
    started = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG.resolve()}",
         f"WORK_HOME={RUN.resolve()}", f"NUM_CORES={CORES}"],
        RUN / "flow.log", cwd=RUN, env=env)
    flow_seconds = time.monotonic() - started

    results = RUN / "results" / PLATFORM / DESIGN / "base"
    logs = RUN / "logs" / PLATFORM / DESIGN / "base"
    odb = required(results / "6_final.odb")
    spef = required(results / "6_final.spef")
    violations = route_violations(required(logs / "5_2_route.json"))
    count, area = cell_summary(required(logs / "6_report.json"))

    # sign-off timing, one corner in each openroad run
    timing = RUN / "timing"
    timing.mkdir()
    setup, hold = {}, {}
    for corner, (liberty, scale) in CORNERS.items():
        text, replaced = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {scale} PF", read_text(spef), count=1, flags=re.M)
        if not replaced:
            raise FlowError(f"{spef} has no '*C_UNIT 1 PF' line")
        (timing / f"{corner}.spef").write_text(text)
        corner_env = env | {
            "CRAIL_LIBERTY": str(required(flow_home / "platforms" / PLATFORM / "lib" / liberty)),
            "CRAIL_ODB": str(odb.resolve()),
            "CRAIL_SPEF": str((timing / f"{corner}.spef").resolve()),
            "CRAIL_SDC": str(SDC.resolve()),
            "CRAIL_REPORT": str((timing / f"{corner}.rpt").resolve()),
        }
        log = timing / f"{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(TIMING_TCL.resolve())],
            log, env=corner_env)
        text = read_text(log)
        setup[corner] = worst_slack(text, "max", log)
        hold[corner] = worst_slack(text, "min", log)

    setup_corner, setup_slack = worst_corner(setup)
    hold_corner, hold_slack = worst_corner(hold)
    print(f"flow: {flow_seconds:.0f} s on {CORES} cores, {count} standard cells, {area:.0f} um2")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
