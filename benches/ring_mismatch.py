#!/usr/bin/env python3
"""Phase spacing of the ring core at tt with the kit's mismatch on one device group at a time."""

import argparse
import os
import re
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import toplevel  # noqa: E402
from toplevel import ROOT  # noqa: E402

# fixed operating point, no search for 400 MHz
RAIL = ring.FIXED_RAIL["tt"]
CURRENT = 334.6e-6
VDD = 1.2
TEMPERATURE = 27
WIRE_SCALE = 1.0

SEEDS = list(range(1, 13))
GROUPS = ["ring", "outbuf", "sampler", "switch", "dummy"]
TOGETHER = "all"
NOMINAL = "none"
WORKERS = 2
LIMIT = 15e-12
CELLS = ["ring", "injpulse", "sampler", "divider", "outbuf", "ring_multiplier"]
FOLDER = ROOT / "build" / "ring_mismatch"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
KIT_DEVICE = re.compile(r"^sg13_lv_[np]mos$", re.I)


class MismatchError(Exception):
    pass


def group_of(cell, instance):
    """Device group of a kit device, or None for devices that stay nominal in every run."""
    instance = instance.lower()
    if cell == "ring":
        return "switch" if re.fullmatch(r"x(switch|dummy)\d+", instance) else "ring"
    if cell in ("outbuf", "sampler"):
        return cell
    if cell == "ring_core" and re.fullmatch(r"xclock[pn]_\d+", instance):
        return "dummy"
    if cell == "divider" and instance in ("xclock_p", "xclock_n"):
        return "dummy"
    return None


def mark_devices(text, counts):
    """The netlist with mm_ok on every kit MOS line: a group's parameter, or 0 outside the groups.

    The kit's mismatch sections scale every draw of a device by mm_ok, so a group is switched on
    by its own parameter while the mismatch sections stay loaded for the whole deck.
    """
    cell = None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        code, mark, comment = line.partition("$")
        words = code.split()
        found = SUBCKT.match(code)
        if found:
            cell = found.group(1).lower()
        elif ENDS.match(code):
            cell = None
        elif words and any(KIT_DEVICE.match(word) for word in words):
            if words[0].startswith("+"):
                raise MismatchError(f"line {number}: a kit device named on a continuation line")
            if not words[0].lower().startswith("x") or cell is None:
                raise MismatchError(f"line {number}: a kit device outside a subcircuit instance line")
            if re.search(r"\bmm_ok\s*=", code, re.I):
                raise MismatchError(f"line {number}: {words[0]} sets mm_ok already")
            group = group_of(cell, words[0])
            counts[group] = counts.get(group, 0) + 1
            value = f"{{mm_{group}}}" if group else "0"
            line = f"{code.rstrip()} mm_ok={value}" + (f" {mark}{comment}" if mark else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist(folder, cells=CELLS):
    """Copies of the shipped netlists with each kit device tied to its group; the counts by group."""
    counts = {}
    text = "".join(mark_devices((ROOT / "analog" / f"{cell}.spice").read_text(), counts) for cell in cells)
    empty = [group for group in GROUPS if not counts.get(group)]
    if empty:
        raise MismatchError(f"no device found for the group {', '.join(empty)}")
    path = folder / "ring_core.spice"
    path.write_text(text)
    return path, counts


def header(folder, seed, groups):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    switches = "".join(f".param mm_{group}={int(group in groups)}\n" for group in GROUPS)
    path = folder / "header.spice"
    path.write_text(f""".lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option seed={seed}
.temp {TEMPERATURE}
.param vdd={VDD}
.param wire_scale={WIRE_SCALE}
{switches}""")
    return path


def spiceinit(folder):
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in models))


def run(folder, marked, group, seed):
    """Edge deviations of one sample on the ring bench's deck, with the marked ring_core."""
    started = clock.time()
    place = folder / group / f"seed{seed:02d}"
    place.mkdir(parents=True)
    spiceinit(place)
    groups = {TOGETHER: GROUPS, NOMINAL: []}.get(group, [group])
    corner = SimpleNamespace(name="tt", vdd=VDD, folder=place, netlist=marked, header=header(place, seed, groups))

    shipped = f".include {ROOT}/analog/ring_multiplier.spice\n"
    text = ring.deck(corner, RAIL, CURRENT, ring.CYCLES, ring.MAX_STEP)
    if text.count(shipped) != 1:
        raise MismatchError("the ring bench's deck no longer includes ring_multiplier.spice once")
    toplevel.run_ngspice(corner, "ring", text.replace(shipped, ""))

    data = measure.read_wrdata(place / "ring.txt")
    time = data["time"]
    edges = [measure.crossings(time, data[f"v(clk_out{index})"], VDD / 2, 1) for index in range(8)]
    edges = [found[found > ring.SETTLE] for found in edges]
    if len(edges[0]) < 3:
        raise MismatchError(f"clk_out0 made {len(edges[0])} rising edges after the settling time")
    period = (edges[0][-1] - edges[0][0]) / (len(edges[0]) - 1)
    return {"deviations": ring.spacing(edges, period), "frequency": 1 / period, "seconds": clock.time() - started}


def checked(deviations):
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[1] != 8:
        raise MismatchError(f"expected eight edge deviations a sample, got an array of shape {deviations.shape}")
    if deviations.shape[0] < 2:
        raise MismatchError(f"{deviations.shape[0]} sample gives no spread")
    if not np.all(np.isfinite(deviations)):
        raise MismatchError("an edge deviation is not a number")
    return deviations


def edge_sigma(deviations):
    """Standard deviation of one output's edge over the samples, pooled over the eight outputs."""
    deviations = checked(deviations)
    return float(np.sqrt(np.mean(np.var(deviations, axis=0, ddof=1))))


def worst(deviations):
    """Largest edge deviation of each sample, the figure of the row phase_spacing."""
    return np.max(np.abs(checked(deviations)), axis=1)


def three_sigma(values):
    """Mean plus three sample standard deviations, as the specification's 3sigma statistic."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise MismatchError("three sigma needs two or more finite values")
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def summary(deviations):
    """Figures of one group from its samples' deviations, in seconds."""
    largest = worst(deviations)
    if np.ptp(largest) == 0:
        raise MismatchError("every sample gave the same spacing, so mismatch did not act")
    return {"samples": len(largest), "edge_sigma": edge_sigma(deviations), "worst_mean": float(np.mean(largest)),
            "worst_sigma": float(np.std(largest, ddof=1)), "worst_3sigma": three_sigma(largest)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    options = parser.parse_args()
    seeds = SEEDS[:options.seeds]
    folder = options.folder.resolve()
    started = clock.time()

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        marked, counts = netlist(folder)
    except (MismatchError, OSError) as error:
        toplevel.fail("ring_mismatch", error)
    print("devices by group: " + ", ".join(f"{group} {counts[group]}" for group in GROUPS)
          + f", nominal in every run {counts.get(None, 0)}")
    print(f"tt, vreg {RAIL:.4f} V, iosc {CURRENT * 1e6:.1f} uA, 50 fF on each clk_out, seeds {seeds[0]} to {seeds[-1]}")

    jobs = [(NOMINAL, 1)] + [(group, seed) for group in GROUPS + [TOGETHER] for seed in seeds]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(run, folder, marked, *job) for job in jobs}
        for (group, seed), future in futures.items():
            try:
                found = future.result()
            except (MismatchError, toplevel.BenchError, measure.MeasureError, OSError) as error:
                failures.append(f"{group} seed {seed}: {error}")
                print(f"{group} seed {seed}: failed, {error}")
                continue
            results.setdefault(group, []).append(found)
            print(f"{group} seed {seed}: {found['frequency'] / 1e6:.2f} MHz, worst "
                  f"{np.max(np.abs(found['deviations'])) * 1e12:.2f} ps, edges "
                  + " ".join(f"{value * 1e12:.2f}" for value in found["deviations"])
                  + f" ps, {found['seconds']:.0f} s", flush=True)

    print()
    print(f"{'group':<8} {'samples':>7} {'edge_sigma_ps':>13} {'worst_mean_ps':>13} {'worst_sigma_ps':>14} "
          f"{'worst_3sigma_ps':>15} {'freq_mhz':>15}")
    for group in GROUPS + [TOGETHER]:
        found = results.get(group, [])
        try:
            figures = summary([item["deviations"] for item in found])
        except MismatchError as error:
            failures.append(f"{group}: {error}")
            print(f"{group:<8} {len(found):>7} no figure, {error}")
            continue
        frequencies = [item["frequency"] / 1e6 for item in found]
        print(f"{group:<8} {figures['samples']:>7} {figures['edge_sigma'] * 1e12:>13.2f} "
              f"{figures['worst_mean'] * 1e12:>13.2f} {figures['worst_sigma'] * 1e12:>14.2f} "
              f"{figures['worst_3sigma'] * 1e12:>15.2f} {min(frequencies):>7.2f}-{max(frequencies):<7.2f}")
        if group == TOGETHER:
            ratio = figures["worst_3sigma"] / figures["edge_sigma"]
            print(f"{LIMIT * 1e12:.0f} ps at mean plus 3 sigma of the worst phase needs "
                  f"{LIMIT / ratio * 1e12:.2f} ps of edge sigma at this run's ratio of {ratio:.2f}")
    if NOMINAL in results:
        print(f"no mismatch: worst {np.max(np.abs(results[NOMINAL][0]['deviations'])) * 1e12:.2f} ps at "
              f"{results[NOMINAL][0]['frequency'] / 1e6:.2f} MHz")
    print(f"{len(jobs)} runs on {WORKERS} processes, {(clock.time() - started) / 60:.1f} minutes")

    if failures:
        print("\n".join(["failed:"] + failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
