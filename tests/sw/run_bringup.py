#!/usr/bin/env python3
"""Runs the bring-up code against the logic and the model, one run of build/sw/sw_tb a scenario.

Each run must print a pass line for every case that it holds. A missing line,
an unexpected one, a model assertion or a run that exits non-zero fails its
cases, and the script then exits non-zero.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BUILD = ROOT / "build" / "sw"
PARAMS = ROOT / "tests" / "logic" / "params"
WORKERS = 2
# a hang guard only; every wait in the code and the testbench is bounded by a count
RUN_LIMIT_S = 300

# run, parameter file, cases that it reports
RUNS = [
    ("registers", None, ["registers"]),
    ("lock_n5", None, ["lock_n5"]),
    ("lock_n8", None, ["lock_n8"]),
    ("lock_n9", None, ["lock_n9"]),
    ("ratio_refused", None, ["ratio_4", "ratio_10"]),
    ("ratio_refused_at_start", None, ["ratio_refused_at_start"]),
    ("dead_ring", "dead_ring.txt", ["dead_ring"]),
    ("lost_reference", None, ["lost_reference"]),
    ("bias_timeout", "bias_timeout.txt", ["bias_timeout"]),
]

CASE_LINE = re.compile(r"^case (\S+): (pass|fail)\b.*$", re.M)
VALUE_LINE = re.compile(r"^\w+ = \S+$", re.M)
MODEL_FAIL = re.compile(r"^result = fail (.*)$", re.M)
# a failed assertion of the logic or the model, whatever else the run printed
STOPPED = re.compile(r"^(?:\[\d+\] )?%(?:Error|Fatal)[^:]*: (.*)$", re.M)


def run(entry):
    name, params, expected = entry
    command = [str(BUILD / "sw_tb"), f"+case={name}", "+verilator+seed+1"]
    if params:
        command.append(f"+params={PARAMS / params}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_LIMIT_S, cwd=BUILD)
    except subprocess.TimeoutExpired:
        return [], {case: f"case {case}: fail (run {name} did not end within {RUN_LIMIT_S} s)" for case in expected}
    output = done.stdout + done.stderr
    values = [f"{name}: {line}" for line in VALUE_LINE.findall(done.stdout)]
    results = {match.group(1): match.group(0) for match in CASE_LINE.finditer(done.stdout)}
    model = MODEL_FAIL.search(output)
    stopped = STOPPED.search(output)
    tail = " | ".join(output.strip().splitlines()[-3:])

    lines = {}
    for case in expected:
        line = results.pop(case, None)
        if model:
            line = f"case {case}: fail (model assertion: {model.group(1)})"
        elif stopped:
            line = f"case {case}: fail (run {name} stopped: {stopped.group(1)})"
        elif done.returncode != 0:
            line = f"case {case}: fail (run {name} exited {done.returncode}: {tail})"
        elif line is None:
            line = f"case {case}: fail (no result from run {name}: {tail})"
        lines[case] = line
    for case, line in results.items():
        lines[case] = f"case {case}: fail (not expected from run {name}: {line})"
    return values, lines


def main():
    if not (BUILD / "sw_tb").exists():
        print(f"missing {BUILD / 'sw_tb'}; run make -C sw first")
        print("0 passed, 1 failed")
        return 1

    passed = 0
    failed = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for values, lines in pool.map(run, RUNS):
            for value in values:
                print(value)
            for line in lines.values():
                print(line, flush=True)
                if CASE_LINE.match(line).group(2) == "pass":
                    passed += 1
                else:
                    failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
