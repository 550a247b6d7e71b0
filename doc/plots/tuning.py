#!/usr/bin/env python3
"""Tuning curves of the recorded tuning runs, and the recording of them from a signoff build."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CORNERS = ["tt", "ss_hot", "ff_cold"]
BUILD = ROOT / "build" / "signoff" / "ring_multiplier" / "spec" / "tuning"
EVERY = 8


def recorded(corner):
    return HERE / f"tuning_{corner}.csv"


def record(sources):
    """Keep every eighth code of a run's curve, with the largest step of its eight codes."""
    for corner, source in sources.items():
        if not source.is_file():
            sys.exit(f"no tuning run at {corner}: {source} is missing")
        with open(source) as handle:
            rows = list(csv.DictReader(handle))
        with open(recorded(corner), "w") as handle:
            handle.write("code,frequency_mhz,step_pct\n")
            for start in range(0, len(rows), EVERY):
                group = [float(row["step_pct"]) for row in rows[start:start + EVERY] if row["step_pct"]]
                step = f"{max(group):.5f}" if group else ""
                handle.write(f"{rows[start]['code']},{rows[start]['frequency_mhz']},{step}\n")


def read(corner):
    with open(recorded(corner)) as handle:
        rows = list(csv.DictReader(handle))
    code = np.array([int(row["code"]) for row in rows])
    frequency = np.array([float(row["frequency_mhz"]) for row in rows])
    step = np.array([float(row["step_pct"]) if row["step_pct"] else np.nan for row in rows])
    return code, frequency, step


def plot(output):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = [corner for corner in CORNERS if recorded(corner).is_file()]
    if not corners:
        sys.exit("no tuning run is recorded in doc/plots")
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner in corners:
        code, frequency, step = read(corner)
        upper.plot(code, frequency, label=corner)
        band = (frequency >= 240) & (frequency <= 470)
        lower.semilogy(code[band], step[band], label=corner)
    for level in (240, 470):
        upper.axhline(level, color="grey", linewidth=0.8, linestyle="--")
    lower.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("free-running frequency (MHz)")
    lower.set_ylabel("one-code step bound (%)")
    lower.set_xlabel("DAC code")
    upper.legend()
    upper.set_title("bench tuning, schematic, corners " + ", ".join(corners), fontsize=10)
    lower.set_title("steps between 240 and 470 MHz, largest of every 8 codes", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="store_true", help="copy the curves of the last sign-off run from build/signoff")
    parser.add_argument("--curve", action="append", default=[], metavar="CORNER=CSV",
                        help="record one corner from another run's tuning_curve.csv")
    parser.add_argument("--output", default=str(ROOT / "doc" / "tuning.png"))
    arguments = parser.parse_args()
    sources = {corner: BUILD / corner / "tuning_curve.csv" for corner in CORNERS} if arguments.record else {}
    for given in arguments.curve:
        corner, _, path = given.partition("=")
        if corner not in CORNERS or not path:
            sys.exit(f"--curve takes one of {', '.join(CORNERS)} and a file, not {given}")
        sources[corner] = Path(path)
    record(sources)
    plot(arguments.output)


if __name__ == "__main__":
    main()
