#!/usr/bin/env python3
"""Phase noise by source of a recorded jitter run at tt, and the recording of it from the bench's inputs."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RECORD = HERE / "phase_noise_tt.json"
sys.path.insert(0, str(ROOT / "model"))
import jitter_budget  # noqa: E402

LABELS = {"ring_thermal": "ring thermal", "ring_flicker": "ring flicker", "dac": "DAC and mirror",
          "regulator": "regulator rail"}


def record(path, source):
    inputs = json.loads(Path(path).read_text())
    inputs["source"] = source
    RECORD.write_text(json.dumps(inputs, indent=1) + "\n")


def plot(target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inputs = json.loads(RECORD.read_text())
    if "source" not in inputs:
        sys.exit(f"{RECORD} does not name its run")
    frequency = np.logspace(np.log10(jitter_budget.BAND[0]), np.log10(jitter_budget.BAND[1]), 400)
    try:
        free, locked, densities, _, _ = jitter_budget.phase_noise(inputs, frequency)
        result = jitter_budget.budget(inputs)
    except jitter_budget.BudgetError as error:
        sys.exit(f"{RECORD}: {error}")
    scale = (2 * np.pi * inputs["ratio"] * inputs["reference_hz"]) ** 2 / 2
    total = 10 * np.log10(scale * sum(densities.values()))

    figure, axes = plt.subplots(figsize=(6, 4))
    for index, (name, label) in enumerate(LABELS.items()):
        color = f"C{index}"
        axes.semilogx(frequency, free[name], "--", color=color, linewidth=0.8)
        axes.semilogx(frequency, locked[name], color=color,
                      label=f"{label}, {result['parts_ps'][name]:.2f} ps")
    axes.semilogx(frequency, total, color="black", linewidth=1.5,
                  label=f"locked total, {result['rj_ps']:.2f} ps rms (peak {result['peak_ps']:.2f} ps)")
    axes.set_xlabel("offset from 400 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"model estimate from {inputs['source']}\n"
                   f"dashed free-running, solid locked (beta {inputs['beta']:.3f}), reference ideal", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", metavar="INPUTS", help="jitter_inputs.json of a jitter bench run to record first")
    parser.add_argument("--source", default="jitter bench, tt, schematic", help="run named on the plot, with --record")
    arguments = parser.parse_args()
    if arguments.record:
        record(arguments.record, arguments.source)
    plot(ROOT / "doc" / "phase_noise.png")


if __name__ == "__main__":
    main()
