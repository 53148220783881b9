"""Cindel control logic through the stock flow"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
REPORT_SCRIPT = os.path.join(ROOT, "flow", "report.tcl")
SDC = os.path.join(ROOT, "flow", "constraint.sdc")
PLATFORM = "sky130hd"
DESIGN = "cindel_control"
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# Slack beyond this means that no path was timed
UNTIMED_NS = 1e6

SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def folder(kind):
    return os.path.join(WORK, kind, PLATFORM, DESIGN, "base")


# Parsing

def parse_slack(text):
    """Worst slack in ns over every corner and check of report.tcl's lines."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ValueError(f"unknown corner or check in {line!r}")
        if (corner, check) in found:
            raise ValueError(f"{check} slack at {corner} given twice")
        slack = float(value)
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise ValueError(f"no {check} path timed at {corner}: {value}")
        found[(corner, check)] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise ValueError(f"slack report lacks {', '.join(missing)}")
    return found


def parse_violations(text):
    """Violations left after the last pass of the detailed router's log."""
    counts = VIOLATION_COUNT.findall(text)
    if not counts:
        raise ValueError("detailed routing log gives no count of violations")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ValueError("detailed routing log does not reach its end")
    return int(counts[-1])


# Steps

def run_flow():
    """Run the stock flow from synthesis to the final report in a fresh folder."""
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(WORK, kind), ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise RuntimeError("FLOW_HOME does not name the stock flow")

    # Keep Yosys's temporary files short of the path length that hangs abc
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", "finish"]
    log_path = os.path.join(WORK, "flow.log")
    progress(f"running the stock flow, log in {os.path.relpath(log_path, ROOT)}")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or line.startswith("Elapsed time"):
                progress(line.strip())
        status = process.wait()
    if status != 0:
        raise RuntimeError(f"stock flow exited with {status}, see {log_path}")


def run_report():
    """Time the routed design with its extracted parasitics at each corner."""
    results = folder("results")
    odb = os.path.join(results, "6_final.odb")
    spef = os.path.join(results, "6_final.spef")
    for path in (odb, spef):
        if not os.path.isfile(path):
            raise RuntimeError(f"stock flow left no {path}")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    environment = dict(os.environ, CINDEL_ODB=odb, CINDEL_SPEF=spef, CINDEL_SDC=SDC,
                       CINDEL_SLOW_LIB=os.path.join(library, LIBERTY["slow"]),
                       CINDEL_FAST_LIB=os.path.join(library, LIBERTY["fast"]))
    log_path = os.path.join(WORK, "slack.log")
    progress(f"timing the routed design at {' and '.join(CORNERS)}, log in "
             f"{os.path.relpath(log_path, ROOT)}")
    with open(log_path, "w") as log:
        status = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit", REPORT_SCRIPT],
                                 stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, env=environment)
    if status != 0:
        raise RuntimeError(f"timing report exited with {status}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def main():
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the flow and time the result. The timing comes from a session of its
    # own on the final database and the flow's extraction, one corner at a
    # time, because the flow's final report gives one slack over both corners.
    run_flow()
    slack = parse_slack(run_report())
    for (corner, check), value in sorted(slack.items()):
        progress(f"{check} slack at {corner}: {value:.3f} ns")

    # Count what the router left
    route_log = os.path.join(folder("logs"), "5_2_route.log")
    if not os.path.isfile(route_log):
        raise RuntimeError(f"stock flow left no {route_log}")
    with open(route_log) as log:
        violations = parse_violations(log.read())
    progress(f"violations after detailed routing: {violations}")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    progress(f"took {time.monotonic() - start:.0f} s of wall time and {cpu:.0f} CPU-s")
    print(f"worst_slack_ns = {min(slack.values()):.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
