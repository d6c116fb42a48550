#!/usr/bin/env python3
# Calibration logic through the stock flow

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
BUILD = ROOT / "build" / "flow"
WORK = BUILD / "orfs"
RESULTS = WORK / "results" / "ihp-sg13g2" / "cal_fsm" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "cal_fsm" / "base"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "cal_fsm.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
STA_FIGURES = ["period_ns", "derate_pct", "setup_slack_ns", "hold_slack_ns"]
STAGE_LIMIT_S = 1800
STA_LIMIT_S = 300


class FlowError(Exception):
    pass


def read_figures(text, names):
    """The 'name = number' lines for each of names, exactly once each."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {value}") from error
        if abs(number) > 1e6 or number != number:
            raise FlowError(f"{name} = {value} means no constrained path")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    return values


def count_markers(text):
    """Violations in the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def last_violation_count(text):
    """The detailed router's own count after its last iteration."""
    found = re.findall(r"Number of violations = (\d+)", text)
    if not found:
        raise FlowError("the routing log gives no violation count")
    return int(found[-1])


def make(*arguments, log):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"PROJECT_ROOT={ROOT}", *arguments]
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True,
                                    timeout=STAGE_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"make {' '.join(arguments)} did not finish: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} failed, see {log}")
    return Path(log).read_text()


def library(variable):
    """A Liberty list as the flow itself resolves it."""
    text = make(f"print-{variable}", log=BUILD / f"print_{variable}.log")
    match = re.search(rf"^{variable}: (.+)$", text, re.MULTILINE)
    if not match:
        raise FlowError(f"the flow does not print {variable}")
    files = match.group(1).split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{variable} is not one Liberty file: {match.group(1)}")
    return files[0]


def timing(corner, liberty):
    env = dict(os.environ, TIMING_LIB=liberty, TIMING_NETLIST=str(RESULTS / "6_final.v"),
               TIMING_SPEF=str(RESULTS / "6_final.spef"), TIMING_SDC=str(SDC))
    log = BUILD / f"sta_{corner}.log"
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                                cwd=ROOT, env=env, capture_output=True, text=True,
                                timeout=STA_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"OpenSTA at {corner} did not run: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} failed, see {log}")
    return read_figures(result.stdout, STA_FIGURES)


def main():
    if not shutil.which("make") or not (FLOW_HOME / "Makefile").is_file():
        print(f"error: no stock flow under {FLOW_HOME}", file=sys.stderr)
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    BUILD.mkdir(parents=True, exist_ok=True)

    try:
        # Run each stage of the flow
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            make(stage, log=BUILD / f"{stage}.log")

        # Count what detailed routing left
        report = REPORTS / "5_route_drc.rpt"
        if not report.is_file():
            raise FlowError(f"missing {report}")
        markers = count_markers(report.read_text())
        routed = last_violation_count((WORK / "logs" / "ihp-sg13g2" / "cal_fsm" / "base" /
                                       "5_2_route.log").read_text())
        if markers != routed:
            raise FlowError(f"{markers} markers in the report, {routed} in the routing log")

        # Time the routed design at each corner
        figures = {}
        for corner, variable in CORNERS.items():
            print(f"timing: {corner}", flush=True)
            figures[corner] = timing(corner, library(variable))
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in ("period_ns", "derate_pct"):
        if figures["slow"][name] != figures["fast"][name]:
            print(f"error: {name} differs between the corners", file=sys.stderr)
            return 1
    print(f"period_ns = {figures['slow']['period_ns']:g}")
    print(f"derate_pct = {figures['slow']['derate_pct']:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ns']:.3f}")
    print(f"violations = {markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
