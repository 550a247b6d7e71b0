#!/usr/bin/env python3
"""Top of the ring's range on an ideal rail that holds 400 MHz at the design current."""

import argparse
import os
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ring  # noqa: E402
import ring_mismatch  # noqa: E402
import toplevel  # noqa: E402
from toplevel import ROOT, TARGET_HZ  # noqa: E402

# the 27 C tt code's current, as in the rail bench
DESIGN_CURRENT = 334.6e-6

# the DAC at code 4095 by resistor section, the lowest iosc4095_ua of the tuning and
# tuning_crossed benches with that section
TOP_CURRENT = {"typ": 853e-6, "wcs": 778e-6, "bcs": 943e-6}

# the pass device's reach at 1.14 V
CEILING = 1.06
FIRST_RAILS = {"tt": (0.78, 0.82), "ss": (0.90, 0.94), "ff": (0.64, 0.68)}
CYCLES = 6
TOLERANCE = 1e-3
SEARCH_RUNS = 8
WORKERS = 4

CELLS = ["ring", "injpulse", "sampler", "divider", "outbuf"]
FOLDER = ROOT / "build" / "ring_headroom"
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}

# process, passives, vdd, temperature, wire scale; the last four are the crossings
CONDITIONS = [
    ("tt", "typ", 1.20, -40, 1.0),
    ("tt", "typ", 1.20, 27, 1.0),
    ("tt", "typ", 1.20, 125, 1.0),
    ("ss", "wcs", 1.14, -40, 1.1),
    ("ss", "wcs", 1.14, 125, 1.1),
    ("ff", "bcs", 1.26, -40, 0.9),
    ("ff", "bcs", 1.26, 125, 0.9),
    ("ff", "wcs", 1.26, -40, 1.1),
    ("ff", "wcs", 1.26, 125, 1.1),
    ("ss", "bcs", 1.14, -40, 0.9),
    ("ss", "bcs", 1.14, 125, 0.9),
]


class HeadroomError(Exception):
    pass


def label(condition):
    process, passives, vdd, temp, _ = condition
    return f"{process}_{passives}_{vdd:.2f}v_{temp}c"


def next_rail(rails, frequencies):
    """Secant step towards TARGET_HZ from the last two runs, held within 0.05 V of the last rail."""
    if len(rails) != len(frequencies) or len(rails) < 2:
        raise HeadroomError("the secant needs two runs")
    slope = (frequencies[-1] - frequencies[-2]) / (rails[-1] - rails[-2])
    if not np.isfinite(slope) or slope <= 0:
        raise HeadroomError(f"the ring does not speed up with its rail between {rails[-2]:.4f} and {rails[-1]:.4f} V")
    step = (TARGET_HZ - frequencies[-1]) / slope
    return rails[-1] + float(np.clip(step, -0.05, 0.05))


def header(folder, condition):
    process, passives, vdd, temp, scale = condition
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f""".lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passives}
.lib {models}/cornerCAP.lib cap_{passives}
.lib {models}/cornerHBT.lib hbt_{passives}
.lib {models}/cornerDIO.lib {DIODES[process]}
.temp {temp}
.param vdd={vdd}
.param wire_scale={scale}
""")
    return path


def run(folder, condition):
    """Rail of 400 MHz at the design current, then the frequency at the DAC's top current on it."""
    place = folder / label(condition)
    place.mkdir(parents=True)
    ring_mismatch.spiceinit(place)
    corner = SimpleNamespace(name=label(condition), vdd=condition[2], folder=place,
                             netlist=folder / "cells.spice", header=header(place, condition))

    rails, frequencies = [], []
    found = None
    ceiling = False
    for attempt in range(SEARCH_RUNS):
        if attempt < 2:
            rail = FIRST_RAILS[condition[0]][attempt]
        else:
            # a ring that stops speeding up below 400 MHz has its ceiling there
            try:
                rail = min(next_rail(rails, frequencies), CEILING)
            except HeadroomError:
                if frequencies[-1] >= TARGET_HZ:
                    raise
                ceiling = True
                break
        rails.append(rail)
        frequencies.append(ring.oscillate(corner, rail, DESIGN_CURRENT, CYCLES)["frequency"])
        if abs(frequencies[-1] / TARGET_HZ - 1) < TOLERANCE:
            found = rail
            break
        if rail >= CEILING and frequencies[-1] < TARGET_HZ:
            ceiling = True
            break
    if found is None and not ceiling:
        raise HeadroomError(f"no rail within {TOLERANCE * 100:.1f}% of {TARGET_HZ / 1e6:.0f} MHz at {label(condition)} "
                            f"after {len(rails)} runs")
    top_current = TOP_CURRENT[condition[1]]
    rail = found if found is not None else rails[int(np.argmax(frequencies))]
    top = ring.oscillate(corner, rail, top_current, CYCLES)["frequency"]
    return {"condition": condition, "rail": found, "best_rail": rail, "best": max(frequencies),
            "top_current": top_current, "top": top, "runs": len(rails) + 1}


def row(result):
    process, passives, vdd, temp, _ = result["condition"]
    if result["rail"] is None:
        rail = f"none, {result['best'] / 1e6:.1f} MHz at most"
        top = f"{result['top'] / 1e6:.1f} MHz at {result['best_rail']:.2f} V"
    else:
        rail = f"{result['rail']:.4f} V"
        top = f"{result['top'] / 1e6:.1f} MHz"
    ratio = result["top"] / TARGET_HZ
    return (f"| {process} | {passives} | {vdd:.2f} | {temp} | {rail} | {result['top_current'] * 1e6:.0f} | {top} "
            f"| {ratio:.3f} | {result['runs']} |")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args()
    folder = options.folder.resolve()
    started = clock.time()

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("".join((ROOT / "analog" / f"{cell}.spice").read_text() for cell in CELLS))

    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda condition: run(folder, condition), CONDITIONS))
    except (toplevel.BenchError, HeadroomError) as error:
        print(f"ring_headroom: {error}", file=sys.stderr)
        sys.exit(1)

    lines = [f"| Process | Passives | vdd (V) | Temp (C) | Rail of 400 MHz at {DESIGN_CURRENT * 1e6:.1f} uA | Top current (uA) "
             "| Top frequency on that rail | Top over 400 MHz | Runs |",
             "|---|---|---|---|---|---|---|---|---|"]
    lines += [row(result) for result in results]
    table = "\n".join(lines) + "\n"
    (folder / "table.md").write_text(table)
    print(table, end="")
    print(f"ring_headroom: {len(results)} conditions in {clock.time() - started:.0f} s")


if __name__ == "__main__":
    main()
