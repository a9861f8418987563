#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_flow.py  stock OpenROAD flow of the channel logic
# ------------------------------------------------------------------------------
"""Run the stock OpenROAD flow on yb_logic and print its slack and route figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
DESIGN = "sky130hd/yb_logic/base"


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

SLACK_LINE = re.compile(r"^slack (\w+) (max|min) (\S+)\s*$", re.MULTILINE)
ISSUE_LINE = re.compile(r"^constraint_issues (\S+)\s*$", re.MULTILINE)

# OpenSTA gives 1e30 for a corner where no path is timed
UNTIMED_NS = 1e6


def parse_slacks(text):
    """{(corner, 'max' or 'min'): slack in ns} from the lines that report.tcl prints."""
    issues = ISSUE_LINE.findall(text)
    if len(issues) != 1:
        raise FlowError("the timing report does not give its constraint check exactly once")
    if issues[0] != "0":
        raise FlowError(f"check_setup found {issues[0]} constraint issues")
    slacks = {}
    for corner, side, value in SLACK_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack of {corner} {side} is not a number: {value}") from None
        if not math.isfinite(number) or abs(number) >= UNTIMED_NS:
            raise FlowError(f"slack of {corner} {side} is {value}: no path was timed")
        if (corner, side) in slacks:
            raise FlowError(f"slack of {corner} {side} is reported twice")
        slacks[corner, side] = number
    missing = [f"{corner} {side}" for corner in CORNERS for side in ("max", "min")
               if (corner, side) not in slacks]
    if missing:
        raise FlowError("no slack reported for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, side):
    return min(slacks[corner, side] for corner in CORNERS)


DRC_HEADER = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = |comment:)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def count_route_violations(report_text, log_text):
    """Violations left by detailed routing, from its DRC report, checked against its log."""
    count = 0
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_HEADER.match(line):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise FlowError(f"routing DRC report line {number} is not understood: {line.strip()[:60]}")
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed routing log gives no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the routing DRC report lists {count} violations and its log {counts[-1]}")
    return count


DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+(.*)$", re.MULTILINE)


def derate_percent(sdc_text):
    """The smaller of the early and late derates that apply to every cell and net, in %."""
    early = late = None
    for options in DERATE_LINE.findall(sdc_text):
        words = options.split()
        if any(word.startswith(("-cell", "-net", "-clock", "-data", "-rise", "-fall")) for word in words):
            continue
        if len(words) != 2 or words[0] not in ("-early", "-late"):
            continue
        try:
            factor = float(words[1])
        except ValueError:
            raise FlowError(f"derate is not a number: {options.strip()}") from None
        if words[0] == "-early":
            early = factor
        else:
            late = factor
    if early is None or late is None:
        raise FlowError("the constraints carry no early and late derate for every cell and net")
    return round(min(1.0 - early, late - 1.0) * 100.0, 3)


def abc_period(text):
    """The clock period that the flow took from the constraints for ABC."""
    word = text.strip()
    try:
        period = float(word)
    except ValueError:
        raise FlowError(f"the flow took '{word[:40]}' from the constraints as its clock period") from None
    if not period > 0:
        raise FlowError(f"the flow took {word} as its clock period")
    return period


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, log_path, environment=None, cwd=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} (log {log_path})")


def make_variables(make, names):
    command = make + [f"print-{name}" for name in names]
    output = subprocess.run(command, capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"the flow's settings could not be read: {output.stderr.strip()[:200]}")
    values = dict(re.findall(r"^(\w+): (.*)$", output.stdout, re.MULTILINE))
    for name in names:
        if not values.get(name, "").strip():
            raise FlowError(f"the flow gives no {name}")
    return values


def read_file(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def work_folder(argument):
    if argument:
        folder = Path(argument)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "flow" / "run"
    folder = folder.resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder} lies in the source tree: give a folder under build/ or outside")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="folder for every flow output (default $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    arguments = parser.parse_args(argv)

    try:
        work = work_folder(arguments.work)
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no stock flow under {flow_home}")
        if not Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A").is_dir():
            raise FlowError("no sky130A kit under PDK_ROOT")

        # Fresh flow area, so no stale stage is taken as done
        orfs_home = work / "orfs"
        if orfs_home.exists():
            shutil.rmtree(orfs_home)
        orfs_home.mkdir(parents=True)
        make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
                f"WORK_HOME={orfs_home}", f"NUM_CORES={arguments.cores}"]

        # Stock flow
        wall_start, cpu_start = time.monotonic(), children_cpu_seconds()
        run_logged(make, work / "flow.log", cwd=orfs_home)
        wall = time.monotonic() - wall_start
        cpu = children_cpu_seconds() - cpu_start
        print(f"flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU on {arguments.cores} cores")

        results = orfs_home / "results" / DESIGN
        reports = orfs_home / "reports" / DESIGN
        logs = orfs_home / "logs" / DESIGN

        # The flow scrapes the period for ABC from the constraints' text
        abc_period(read_file(results / "clock_period.txt"))

        # Final timing at both corners with the derate
        libraries = make_variables(make, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
        for name in ("6_final.odb", "6_final.spef"):
            read_file(results / name)
        environment = dict(os.environ, **libraries,
                           LOGIC_FINAL_ODB=str(results / "6_final.odb"),
                           LOGIC_FINAL_SPEF=str(results / "6_final.spef"),
                           LOGIC_SDC_FILE=str(SDC))
        sta_log = work / "final_sta.log"
        run_logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(arguments.cores),
                    str(REPORT_TCL)], sta_log, environment=environment, cwd=orfs_home)
        slacks = parse_slacks(read_file(sta_log))
        for (corner, side), slack in sorted(slacks.items()):
            print(f"{corner} corner, {'setup' if side == 'max' else 'hold'} slack {slack:.4f} ns")

        derate = derate_percent(read_file(results / "6_final.sdc"))
        violations = count_route_violations(read_file(reports / "5_route_drc.rpt"),
                                            read_file(logs / "5_2_route.log"))
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst_slack(slacks, 'max'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'min'):.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
