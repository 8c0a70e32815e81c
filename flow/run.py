#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "palpump_backend"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The flow runs last in the sign-off queue, beside the longest converter run, so it takes every core.
# Eight threads and two give the same routed design and slacks.
THREADS = 8


class FlowError(Exception):
    pass


# REPORT PARSERS

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def count_route_drc(text):
    """Entries of the detailed router's DRC report, which is empty for a clean route."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError("the routing DRC report has text but no violation in it")
    return count


def count_antenna(text):
    """Nets in the last antenna check of the routing log."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


def count_unrouted(text):
    found = re.findall(r"^unrouted (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no count of unrouted nets in the final check")
    return int(found[0])


def parse_slacks(text):
    """{(check, corner): ns} from the lines 'slack CHECK CORNER VALUE'."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("setup", "hold") or fields[2] not in CORNERS:
            raise FlowError(f"garbled slack line {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise FlowError(f"garbled slack line {line!r}") from None
        # OpenSTA gives an infinite slack where no path is constrained.
        if not abs(value) < 1e6:
            raise FlowError(f"no constrained path behind {line!r}")
        slacks[(fields[1], fields[2])] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(check, corner)] for corner in CORNERS)


def parse_metrics(text):
    """Standard-cell count and area (um2) from the flow's final metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"garbled metrics: {error}") from None
    values = []
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"no {key} in the final metrics")
        values.append(value)
    return int(values[0]), float(values[1])


# FLOW

def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base) / "orfs" if base else ROOT / "build" / "flow"


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def build(work, flow_home):
    # Make runs from the work folder, because some steps write into the current folder and
    # FLOW_HOME must stay untouched.
    run(["make", "-f", f"{flow_home}/Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}",
         "finish"],
        work / "make.log", work)


def measure(work, flow_home):
    """Violations, slacks, cell count and area of a finished build."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Sign-off timing on the routed design
    env = dict(os.environ,
               CORNERS=" ".join(CORNERS),
               RESULTS_DIR=str(results),
               REPORT_DIR=str(reports),
               SDC_FILE=str(FLOW / "constraint.sdc"))
    for corner in CORNERS:
        env[f"{corner.upper()}_LIB"] = f"{flow_home}/platforms/{PLATFORM}/lib/{LIBERTY[corner]}"
    final_log = logs / "final.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "final.tcl")],
        final_log, work, env)
    final = read_report(final_log)

    violations = (count_route_drc(read_report(reports / "5_route_drc.rpt"))
                  + count_antenna(read_report(logs / "5_2_route.log"))
                  + count_unrouted(final))
    slacks = parse_slacks(final)
    cells, area = parse_metrics(read_report(logs / "6_report.json"))
    return violations, slacks, cells, area


def main():
    start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if not sorted((ROOT / "rtl").glob("*.sv")):
        raise FlowError("no RTL in rtl/")

    # A stale build would be reused by make, so every run starts empty.
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    build(work, flow_home)
    violations, slacks, cells, area = measure(work, flow_home)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[('setup', corner)]:.3f} ns, "
              f"hold slack {slacks[('hold', corner)]:.3f} ns")
    print(f"wall time {(time.monotonic() - start) / 60:.1f} min in {work}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_slack(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst_slack(slacks, 'hold'):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
