#!/usr/bin/env python3
"""Frequency at the 27 C code over temperature, run by signoff as the bench `tempco`."""

import math
import re
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import toplevel  # noqa: E402
from toplevel import RAIL_SETTLE, REFERENCE, REFERENCE_START, TARGET_HZ  # noqa: E402

FIRST_CODE = 1500
SEARCH_TEMP = 27
TEMPS = (-40, 125)
CODE_TOLERANCE = 0.005
SECANT_STEPS = 2
RING_NODES = {f"xdut.xcore.{side}{stage}" for stage in range(4) for side in "pn"}
HELD_NODE = re.compile(r"(therm_n\d+|bin_n\d|xdut\.xidac\..*)$")

# operating point limits
# The optran line sets the step to 0, which turns off the transient operating
# point that ngspice 45 falls back to after failed stepping. It has no
# iteration bound and ran for over 10 minutes on the whole deck at 1.14 V.
ITERATIONS = ".option itl1=200 itl2=100\n"
STEPPING = "optran 1 1 1 0 1n 0"


class Condition(toplevel.Corner):
    """The corner with its temperature or supply moved, through an own copy of the header.

    guess is the .nodeset file of a converged point, set by settle().
    """

    def __init__(self, temp=None, vdd=None):
        super().__init__()
        self.guess = None
        text = self.header.read_text()
        label = []
        if temp is not None:
            text = replace_line(text, r"\.temp\s+\S+", f".temp {temp}")
            label.append(f"{temp} C")
        if vdd is not None:
            text = replace_line(text, r"\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}")
            self.vdd = vdd
            label.append(f"{vdd:.2f} V")
        self.suffix = "_".join(tag(value) for value in (temp, vdd) if value is not None) or "corner"
        self.header = self.folder / f"header_{self.suffix}.spice"
        self.header.write_text(text)
        self.name = " ".join([self.name] + label)


def replace_line(text, pattern, line):
    updated, count = re.subn(rf"^{pattern}\s*$", line, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise toplevel.BenchError(f"the corner header holds {count} lines matching '{pattern}', expected one")
    return updated


def rail_measure():
    """vreg averaged over the frequency window of a free run."""
    start = RAIL_SETTLE + REFERENCE_START
    return f".meas tran vreg_mean avg v(xdut.vreg) from={start:.4g} to={start + 1 / REFERENCE:.4g}\n"


def rail(corner, name):
    found = re.search(r"^\s*vreg_mean\s*=\s*(\S+)", (corner.folder / f"{name}.log").read_text(errors="replace"),
                      re.MULTILINE)
    if not found:
        raise toplevel.BenchError(f"{name}: no vreg_mean in the log at {corner.name}")
    return float(found.group(1))


def settle(corner, code, start=None):
    """Operating point of the whole deck at this condition, from the nodes of another.

    The ring nodes and latches are preset by .ic and the DAC lines and cells
    follow the code, so those are left out of the guess.
    """
    name = f"op_{corner.suffix}"
    section = ITERATIONS + (f".include {start.guess}\n" if start else "") + toplevel.static_code(code)
    control = f""".control
set num_threads=1
set xtrtol=7
{STEPPING}
set filetype=ascii
tran 1p 2p
write {name}.raw
echo "time points: 1"
.endc
.end
"""
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, toplevel.NEVER, section) + control)
    voltages = measure.read_operating_point(corner.folder / f"{name}.raw")
    if not all(map(math.isfinite, voltages.values())):
        raise toplevel.BenchError(f"{name}: node voltages that are not finite at {corner.name}")
    lines = [f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()
             if node not in RING_NODES and node not in toplevel.LATCHES and not HELD_NODE.match(node)]
    corner.guess = corner.folder / f"{name}.nodeset"
    corner.guess.write_text("".join(lines))
    corner.ready = {node: voltages.get(node, math.nan) for node in ("bg_ready", "reg_ready")}
    return corner


def options(corner):
    guess = f".include {corner.guess}\n" if corner.guess else ""
    return {"extra": rail_measure() + ITERATIONS + guess, "ladder": STEPPING}


def point(corner, name, code):
    run = toplevel.free_running(corner, name, code, **options(corner))
    run["code"] = code
    run["vreg"] = rail(corner, name)
    return run


def search(corner, first_code=FIRST_CODE):
    """Integer code nearest 400 MHz at this condition, with its own free run.

    The power-law secant of toplevel gives the estimate, and up to SECANT_STEPS
    more runs refine it while the rounded code misses the target by more than
    CODE_TOLERANCE.
    """
    estimate, exponent, first, second = toplevel.target_code(corner, first_code, **options(corner))
    runs = {}
    for run, name in ((first, "free_first"), (second, "free_second")):
        run["vreg"] = rail(corner, name)
        runs[run["code"]] = run
    for step in range(SECANT_STEPS + 1):
        code = int(round(min(max(estimate, 64), 4031)))
        if code not in runs:
            runs[code] = point(corner, f"search_{code}", code)
        run = runs[code]
        if abs(run["frequency"] / TARGET_HZ - 1) <= CODE_TOLERANCE:
            break
        estimate = code * (TARGET_HZ / run["frequency"]) ** (1 / exponent)
    else:
        raise toplevel.BenchError(f"code {code} runs at {run['frequency'] / 1e6:.3f} MHz after "
                                  f"{SECANT_STEPS} secant steps at {corner.name}")
    return code, run, sorted(runs.values(), key=lambda item: item["code"])


def tag(value):
    """A temperature or supply as it can stand in a figure's name (m40, 1p14)."""
    text = f"{value:.2f}" if isinstance(value, float) else f"{value}"
    return text.replace("-", "m").replace(".", "p")


def report(label, run):
    print(f"{label}: code {run['code']}, {run['frequency'] / 1e6:.3f} MHz, vreg {run['vreg']:.4f} V")


def report_ready(label, corner):
    levels = ", ".join(f"{node} {value:.3f} V" for node, value in corner.ready.items())
    print(f"{label} operating point: {levels}")


def main():
    started = clock.time()
    try:
        own = settle(Condition(), FIRST_CODE)
        nominal = settle(Condition(temp=SEARCH_TEMP), FIRST_CODE, own)
        code, reference, trials = search(nominal)
        points = {SEARCH_TEMP: reference}
        conditions = {SEARCH_TEMP: nominal}
        for temp in TEMPS:
            conditions[temp] = settle(Condition(temp=temp), code, nominal)
            points[temp] = point(conditions[temp], f"temp_{tag(temp)}", code)
        drift = measure.largest_deviation_pct(reference["frequency"],
                                              [points[temp]["frequency"] for temp in TEMPS])
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("tempco", error)

    for run in trials:
        report(f"search at {SEARCH_TEMP} C", run)
    for temp in sorted(points):
        report(f"{temp} C at {nominal.vdd:.2f} V", points[temp])
        report_ready(f"{temp} C at {nominal.vdd:.2f} V", conditions[temp])
    print(f"whole bench {clock.time() - started:.0f} s")
    print(f"code = {code}")
    for temp in sorted(points):
        print(f"frequency_{tag(temp)}c_mhz = {points[temp]['frequency'] / 1e6:.3f}")
        print(f"vreg_{tag(temp)}c_v = {points[temp]['vreg']:.4f}")
    print(f"drift_pct = {drift:.3f}")


if __name__ == "__main__":
    main()
