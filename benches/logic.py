#!/usr/bin/env python3
"""The logic bench: the Icarus reset test and the Verilator testbench around the model.

Each case is one run of build/rtl/logic_tb, with the model's parameter file
that its scenario needs. Runs go three at a time. A run that prints neither a
case result nor a model assertion counts as a failure and makes the script
exit non-zero, as does a reset test without its count.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
PARAMS = ROOT / "tests" / "logic" / "params"
WORKERS = 3
# a hang guard only; every wait inside the testbench is bounded by cycles
RUN_LIMIT_S = 1800

# the C4 sweep: the bench's own delay on div, with 0.3 ns of jitter on every
# edge, at N = 8 and at N = 5, where the divider's latency is longest
SWEEP = [(8, delay) for delay in (0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)] + [(5, delay) for delay in (0.0, 2.0, 4.0)]
JITTER_NS = 0.3

CASES = [
    ("registers", None, []),
    ("lock_n5", None, []),
    ("lock_n8", None, []),
    ("lock_n9", None, []),
    ("ratio_refused", None, []),
    ("ratio_change", None, []),
    ("off_frequency", None, []),
    ("dead_ring", "dead_ring.txt", []),
    ("slow_ring", "slow_ring.txt", []),
    ("stopped_reference", None, []),
    ("stuck_gain0", None, []),
    ("stuck_gain7", None, []),
    ("code_rail", "rail.txt", []),
    ("ready_pulse", None, []),
    ("bias_timeout", "bias_timeout.txt", []),
    ("manual_code", None, []),
    ("freeze", None, []),
    ("lost_lock_sticky", None, []),
    ("other_crossing", None, []),
] + [
    (f"div_delay_n{n}_{delay * 1000:.0f}ps", None, [f"+delay_ns={delay}", f"+jitter_ns={JITTER_NS}", f"+ratio={n}"])
    for n, delay in SWEEP
]

CASE_LINE = re.compile(r"^case (\S+): (pass|fail)\b.*$", re.M)
MODEL_FAIL = re.compile(r"^result = fail (.*)$", re.M)
# a failed assertion of the logic or the model, whatever else the run printed
STOPPED = re.compile(r"^(?:\[\d+\] )?%(?:Error|Fatal)[^:]*: (.*)$", re.M)
COUNT_LINE = re.compile(r"^failures = (\d+)$", re.M)
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)$", re.M)


def run_case(case):
    name, params, extra = case
    command = [str(BUILD / "logic_tb"), f"+case={name}"] + extra
    if params:
        command.append(f"+params={PARAMS / params}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S, cwd=BUILD)
        output = done.stdout + done.stderr
    except subprocess.TimeoutExpired:
        return name, [f"case {name}: fail (run did not end within {RUN_LIMIT_S} s)"], 1, False
    lines = [match.group(0) for match in CASE_LINE.finditer(output)]
    counts = COUNT_LINE.findall(output)
    model = MODEL_FAIL.search(output)
    if model:
        return name, lines + [f"case {name}: fail (model assertion: {model.group(1)})"], 1, True
    stopped = STOPPED.search(output)
    if stopped:
        return name, lines + [f"case {name}: fail (stopped: {stopped.group(1)})"], 1, True
    if not lines or not counts:
        tail = " | ".join(output.strip().splitlines()[-3:])
        return name, [f"case {name}: fail (no result, exit {done.returncode}: {tail})"], 1, False
    return name, lines, sum(int(count) for count in counts), True


def main():
    broken = False
    for needed in ("logic_tb", "logic_reset.vvp"):
        if not (BUILD / needed).exists():
            print(f"missing {BUILD / needed}; run make first")
            return 1

    reset = subprocess.run(["vvp", "-n", str(BUILD / "logic_reset.vvp")], capture_output=True, text=True,
                           cwd=BUILD)
    print(reset.stdout.strip())
    unknown = UNKNOWN_LINE.search(reset.stdout)
    if reset.returncode != 0 or not unknown:
        print("reset test gave no count")
        broken = True

    failures = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, lines, count, ran in pool.map(run_case, CASES):
            for line in lines:
                print(line, flush=True)
            failures += count
            broken |= not ran

    print(f"failures = {failures}")
    if unknown:
        print(f"unknown_outputs = {unknown.group(1)}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
