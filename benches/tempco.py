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

FIRST_CODE = toplevel.FIRST_CODE
SEARCH_TEMP = 27
TEMPS = (-40, 125)
CODE_TOLERANCE = 0.005
GUESS_EXPONENT = 0.7
SEARCH_RUNS = 5
TAIL = 10e-9
TEMP_STEP = 25
SPLITS = 2  # halvings of a walk step whose operating point is not found
VDD_STEP = 0.03
RING_NODES = {f"xdut.xcore.{side}{stage}" for stage in range(4) for side in "pn"}
HELD_NODE = re.compile(r"(therm_n\d+|bin_n\d|xdut\.xidac\.[tb](src|cas)\d+)$")

# operating point limits
# The optran line sets the step to 0, which turns off the transient operating
# point that ngspice 45 falls back to after failed stepping. It has no
# iteration bound and was still running after 3 minutes on the whole deck at
# 1.14 V.
ITERATIONS = ".option itl1=200 itl2=100\n"
STEPPING = "optran 1 1 1 0 1n 0"


class Condition(toplevel.Corner):
    """The corner at another temperature or supply, through an own copy of its header.

    guess is the .nodeset file of the converged point, set by settle().
    """

    def __init__(self, temp=None, vdd=None):
        super().__init__()
        self.guess = None
        self.ready = {}
        self.temp = int(round(float(toplevel.environment("SIGNOFF_TEMP")) if temp is None else temp))
        self.vdd = round(self.vdd if vdd is None else vdd, 3)
        text = replace_line(self.header.read_text(), r"\.temp\s+\S+", f".temp {self.temp}")
        text = replace_line(text, r"\.param\s+vdd\s*=\s*\S+", f".param vdd={self.vdd}")
        self.suffix = f"{tag(self.temp)}c_{tag(self.vdd)}v"
        self.header = self.folder / f"header_{self.suffix}.spice"
        self.header.write_text(text)
        self.name = f"{self.name} {self.temp} C {self.vdd:.2f} V"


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
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    found = re.search(r"^\s*vreg_mean\s*=\s*([-+0-9.eE]+)\s", log, re.MULTILINE)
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
    control = toplevel.operating_point(name, STEPPING)
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, toplevel.NEVER, section) + control)
    voltages = measure.read_operating_point(corner.folder / f"{name}.raw")
    if not all(map(math.isfinite, voltages.values())):
        raise toplevel.BenchError(f"{name}: node voltages that are not finite at {corner.name}")
    lines = [f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()
             if node not in RING_NODES and node not in toplevel.LATCHES and node not in toplevel.HELD
             and not HELD_NODE.match(node)]
    corner.guess = corner.folder / f"{name}.nodeset"
    corner.guess.write_text("".join(lines))
    corner.ready = {node: voltages.get(node, math.nan) for node in ("bg_ready", "reg_ready")}
    return corner


def walk(start, code, temp=None, vdd=None):
    """Converged point at temp and vdd, reached from start in steps of at most
    TEMP_STEP and VDD_STEP.

    A single step from 125 C to 27 C at ss and 1.14 V failed Newton, gmin and
    source stepping alike, while steps of 25 K converge in a few seconds each.
    """
    temp = start.temp if temp is None else temp
    vdd = start.vdd if vdd is None else vdd
    steps = max(1, math.ceil(abs(temp - start.temp) / TEMP_STEP - 1e-9),
                math.ceil(abs(vdd - start.vdd) / VDD_STEP - 1e-9))
    corner = start
    for step in range(1, steps + 1):
        fraction = step / steps
        corner = reach(corner, code, start.temp + fraction * (temp - start.temp),
                       start.vdd + fraction * (vdd - start.vdd), SPLITS)
    return corner


def reach(corner, code, temp, vdd, splits):
    """One step of the walk, split in halves when its operating point is not found.

    At ss and 1.14 V the step from 52 to 76 C at code 1823 failed Newton, gmin
    and source stepping alike, with the last iterates agreeing to six digits,
    where the same step at code 1825 had converged.
    """
    try:
        return settle(Condition(temp, vdd), code, corner)
    except toplevel.BenchError:
        if splits == 0:
            raise
    print(f"no operating point at {temp:.0f} C and {vdd:.2f} V from {corner.temp} C and {corner.vdd:.2f} V, "
          "stepping in halves")
    middle = reach(corner, code, (corner.temp + temp) / 2, (corner.vdd + vdd) / 2, splits - 1)
    return reach(middle, code, temp, vdd, splits - 1)


def point(corner, name, code):
    """Free-running frequency and mean vreg at a code, as in toplevel.free_running.

    The run goes on for TAIL after the reference cycle that is measured, so a
    ring down to 100 MHz still has an edge after the window.
    """
    guess = f".include {corner.guess}\n" if corner.guess else ""
    section = rail_measure() + ITERATIONS + guess + toplevel.static_code(code)
    stop = RAIL_SETTLE + REFERENCE_START + 1 / REFERENCE + TAIL
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.vreg)", *toplevel.STROBES]
    points = toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, toplevel.NEVER, section)
                                  + toplevel.transient(stop, vectors, name, STEPPING))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = toplevel.edges(corner, data)
    start = found["reference"][found["reference"] > RAIL_SETTLE][0]
    toplevel.settled(corner, name, data, start, start + 1 / REFERENCE)
    return {"code": code, "frequency": measure.mean_frequency(found["rising"], start, start + 1 / REFERENCE),
            "vreg": rail(corner, name), "points": points}


def search(corner):
    """Integer code nearest 400 MHz at this condition, with its own free run.

    Frequency follows a power law of the code closely, so each step is a secant
    in log-log coordinates through the last two runs.
    """
    runs = {}
    code, exponent, previous = FIRST_CODE, GUESS_EXPONENT, None
    for attempt in range(SEARCH_RUNS):
        run = runs[code] = point(corner, f"search_{code}", code)
        if abs(run["frequency"] / TARGET_HZ - 1) <= CODE_TOLERANCE:
            return code, run, [runs[key] for key in sorted(runs)]
        if previous:
            exponent = math.log(run["frequency"] / previous["frequency"]) / math.log(code / previous["code"])
            if not 0.1 < exponent < 3:
                raise toplevel.BenchError(f"frequency against code has an exponent of {exponent:.2f} "
                                          f"at {corner.name}")
        estimate = code * (TARGET_HZ / run["frequency"]) ** (1 / exponent)
        previous, code = run, int(round(min(max(estimate, 64), 4095)))
        if code in runs:
            break
    raise toplevel.BenchError(f"no code within {CODE_TOLERANCE * 100:.1f}% of 400 MHz after {len(runs)} runs "
                              f"at {corner.name}, last code {previous['code']} at {previous['frequency'] / 1e6:.3f} MHz")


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
        nominal = walk(own, FIRST_CODE, temp=SEARCH_TEMP)
        code, reference, trials = search(nominal)
        points = {SEARCH_TEMP: reference}
        conditions = {SEARCH_TEMP: nominal}
        for temp in TEMPS:
            conditions[temp] = walk(nominal, code, temp=temp)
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
