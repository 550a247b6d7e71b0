#!/usr/bin/env python3
"""The flow bench: the logic through the stock OpenROAD flow by flow/run.sh.

Every run starts the flow afresh in build/flow. A missing report, a missing
figure in one or a failed flow makes the script exit non-zero.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "ring_multiplier_logic" / "base"
CORNERS = ("slow", "fast")
# a hang guard only
RUN_LIMIT_S = 3600

NUMBER = r"(-?\d+(?:\.\d+)?)"
SETUP_LINE = re.compile(rf"^worst slack max {NUMBER}$", re.M)
HOLD_LINE = re.compile(rf"^worst slack min {NUMBER}$", re.M)
CELLS_LINE = re.compile(r"^cells (\d+)$", re.M)
AREA_LINE = re.compile(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$", re.M)
ELECTRICAL_LINE = re.compile(r"^max_(?:slew|capacitance|fanout)_violations (\d+)$", re.M)
ROUTE_LINE = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
MINUTES_LINE = re.compile(rf"^run_minutes {NUMBER}$", re.M)


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error.strerror}") from None


def one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def corner_timing(text, corner):
    first = text.splitlines()[0] if text.strip() else ""
    if not first.startswith(f"corner {corner} "):
        raise ReportError(f"timing report of the {corner} corner starts with '{first}'")
    setup = float(one(SETUP_LINE, text, f"setup slack at {corner}"))
    hold = float(one(HOLD_LINE, text, f"hold slack at {corner}"))
    electrical = ELECTRICAL_LINE.findall(text)
    if len(electrical) != 3:
        raise ReportError(f"electrical checks at {corner}: expected three counts, found {len(electrical)}")
    return {"setup": setup, "hold": hold, "electrical": sum(int(count) for count in electrical)}


def worst(timings, check):
    return min(timing[check] for timing in timings.values())


def route_violations(log, report):
    # the last count is the router's final iteration, after any antenna repair
    counts = ROUTE_LINE.findall(log)
    if not counts:
        raise ReportError("route log holds no violation count")
    entries = len(DRC_ENTRY.findall(report))
    if entries != int(counts[-1]):
        raise ReportError(f"route log counts {counts[-1]} violations, its DRC report {entries}")
    return entries


def antenna_violations(log):
    # the last check is the one after detailed routing
    counts = ANTENNA_LINE.findall(log)
    if not counts:
        raise ReportError("route log holds no antenna check")
    return int(counts[-1])


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    timings = {corner: corner_timing(read(work / f"timing_{corner}.rpt"), corner) for corner in CORNERS}
    route_log = read(logs / "5_2_route.log")
    route = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    read(reports / "drt_antennas.log")
    antenna = antenna_violations(route_log)
    slow = read(work / "timing_slow.rpt")
    area, utilisation = one(AREA_LINE, slow, "design area")

    values = {
        "setup_slack_ns": worst(timings, "setup"),
        "hold_slack_ns": worst(timings, "hold"),
        "violations": route + antenna,
    }
    for corner, timing in timings.items():
        values[f"setup_slack_{corner}_ns"] = timing["setup"]
        values[f"hold_slack_{corner}_ns"] = timing["hold"]
    values["route_violations"] = route
    values["antenna_violations"] = antenna
    values["electrical_violations"] = sum(timing["electrical"] for timing in timings.values())
    values["cells"] = int(one(CELLS_LINE, slow, "cell count"))
    values["area_um2"] = float(area)
    values["utilisation_pct"] = float(utilisation)
    values["run_minutes"] = float(one(MINUTES_LINE, read(work / "run_time.txt"), "run time"))
    return values


def report(work):
    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow reports unreadable: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main():
    try:
        done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, capture_output=True, text=True,
                              timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        print(f"flow did not end within {RUN_LIMIT_S} s")
        return 1
    print(done.stdout.strip())
    if done.returncode != 0:
        print(done.stderr.strip())
        print(f"flow failed with exit {done.returncode}")
        return 1
    return report(WORK)


if __name__ == "__main__":
    sys.exit(main())
