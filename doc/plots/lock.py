#!/usr/bin/env python3
"""Lock transient of a recorded loop run at tt, and the recording of it from a loop bench log."""

import argparse
import csv
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RECORD = HERE / "lock_tt.csv"
LINE = re.compile(r"(transistor|settling) cycle\s+(\d+): ring cycles (\d+), phase error\s+(-?[\d.]+) ps, "
                  r"code (\d+), early (\d), crossing (\d)")


def record(log, source):
    rows = [match.groups() for match in map(LINE.search, Path(log).read_text().splitlines()) if match]
    if not rows:
        sys.exit(f"no cycle lines in {log}")
    with open(RECORD, "w") as handle:
        handle.write(f"# {source}\n")
        handle.write("run,cycle,ring_cycles,phase_error_ps,code,early,crossing\n")
        for row in rows:
            handle.write(",".join(row) + "\n")


def plot(target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(RECORD) as handle:
        first = handle.readline()
        if not first.startswith("# "):
            sys.exit(f"{RECORD} does not name its run in its first line")
        source = first[2:].strip()
        rows = list(csv.DictReader(handle))
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for run, style in (("settling", {"color": "tab:blue"}), ("transistor", {"color": "tab:red"})):
        chosen = [row for row in rows if row["run"] == run]
        if not chosen:
            continue
        cycle = [int(row["cycle"]) for row in chosen]
        label = "settling run (behavioural ring)" if run == "settling" else "transistor run"
        axes[0].step(cycle, [int(row["code"]) for row in chosen], where="post", label=label, **style)
        axes[1].plot(cycle, [float(row["phase_error_ps"]) for row in chosen], "o-", markersize=3, **style)
        axes[2].step(cycle, [int(row["early"]) for row in chosen], where="post", **style)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("phase error (ps)")
    axes[2].set_ylabel("early")
    axes[2].set_xlabel("reference cycle from the first injecting edge")
    axes[0].set_title(f"loop at tt, {source}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", metavar="LOG", help="loop bench log to record first")
    parser.add_argument("--source", default="loop bench, tt, schematic", help="run named on the plot, with --record")
    arguments = parser.parse_args()
    if arguments.record:
        record(arguments.record, arguments.source)
    plot(ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    main()
