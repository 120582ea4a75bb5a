#!/usr/bin/env python3
"""Torrix logic through the stock OpenROAD flow, routed, at its slow and fast corners."""
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "torrix_logic"
CORNERS = ("slow", "fast")
CORES = 2
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def route_violations(log_text, drc_text):
    """Routing DRC count: the detailed router's last count, or the report's entries if more."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("the route log holds no violation count")
    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    return max(int(counts[-1]), listed)


def flow_checks(text):
    """Slack by corner, antenna nets and unrouted nets from the final report of the flow."""
    slack = {}
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.fullmatch(r"corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)", line)
        if match:
            corner = match.group(1)
            if corner in slack:
                raise FlowError(f"corner {corner} reported twice")
            try:
                slack[corner] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise FlowError(f"unparsed slack line: {line}") from None
            continue
        match = re.fullmatch(r"(antenna_nets|signal_nets|unrouted_nets) (\d+)", line)
        if match and match.group(1) not in counts:
            counts[match.group(1)] = int(match.group(2))
            continue
        raise FlowError(f"unparsed line: {line}")
    for corner in CORNERS:
        if corner not in slack:
            raise FlowError(f"no slack for the {corner} corner")
    for name in ("antenna_nets", "signal_nets", "unrouted_nets"):
        if name not in counts:
            raise FlowError(f"no {name} line")
    if counts["signal_nets"] == 0:
        raise FlowError("the final layout holds no signal net")
    return slack, counts


def check_parasitics(log_text):
    """Every net and pin of the final STA must find its extracted parasitics."""
    if not re.search(r"RCX-0045\] Extract \d+ nets", log_text):
        raise FlowError("the final report extracted no parasitics")
    missing = re.findall(r"\[WARNING STA-\d+\] \S+\.spef line \d+, (.*) not found", log_text)
    if missing:
        raise FlowError(f"{len(missing)} SPEF names not found in the final STA, first {missing[0]}")


def check_derates(sdc_text):
    for line in DERATES:
        if line not in sdc_text:
            raise FlowError(f"the final SDC lacks '{line}'")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no OpenROAD flow at FLOW_HOME='{flow_home}'")
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"TORRIX_ROOT={ROOT}", f"NUM_CORES={CORES}", "finish"]
    print("running the flow:", " ".join(command), flush=True)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(work, "make.log"), "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {work}/make.log")
    print(f"flow done in {wall:.0f} s, {cpu:.0f} processor-seconds", flush=True)
    return wall, cpu


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")), "orfs")
    try:
        wall, cpu = run_flow(work)
        tail = os.path.join(PLATFORM, DESIGN, "base")
        reports = os.path.join(work, "reports", tail)
        logs = os.path.join(work, "logs", tail)
        results = os.path.join(work, "results", tail)

        # Read the flow's reports
        check_derates(read(os.path.join(results, "6_final.sdc")))
        check_parasitics(read(os.path.join(logs, "6_report.log")))
        drc = route_violations(read(os.path.join(logs, "5_2_route.log")),
                               read(os.path.join(reports, "5_route_drc.rpt")))
        slack, counts = flow_checks(read(os.path.join(reports, "6_flow_checks.rpt")))
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print(f"routing DRC {drc}, antenna nets {counts['antenna_nets']}, "
          f"unrouted nets {counts['unrouted_nets']} of {counts['signal_nets']}")
    print(f"violations = {drc + counts['antenna_nets'] + counts['unrouted_nets']}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"corner {corner}, derate 0.95 early and 1.05 late")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    # Run below the whole-circuit benches, whose longest run sets the sign-off's time; this one
    # then fills the cores that they leave idle.
    os.nice(10)
    sys.exit(main())
