#!/usr/bin/env python3
"""Tuning range and DAC step on the whole netlist, run by signoff as the bench `tuning`,
and with --crossed as `tuning_crossed`, on the kit's passives of the opposite extreme."""

import copy
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tempco  # noqa: E402
import toplevel  # noqa: E402

CODES = 4096
RANGE_LOW = 240e6
RANGE_HIGH = 470e6
BOTTOM = 0.85
FLOOR = 0.5
CEILING = 1.05
GAP = 2.0
AIM_ATTEMPTS = 3
MIN_EXPONENT = 0.5
FIRST_HOLD = 0.5
CEILING_HOLD = FIRST_HOLD
HOLDS = 3
DIODE_POINTS = 2000
TAIL = 15e-9
# passives against transistors: fast transistors with the kit's worst-case resistor, capacitor
# and bipolar sections and slow ones with the best case, each with the wire scale that the
# specification's corners pair with those passives
CROSSED = {"ff": ("wcs", 1.1), "ss": ("bcs", 0.9)}
# at ff, 125 C and wcs passives the rail dips 27 mV as the ring starts at code 4095 and comes
# back within 0.2 mV of its running level only about 26 ns later, so the window starts later
CROSSED_SETTLE = 40e-9
# the temperatures of the specification's ss and ff corners, where the start point is found
WALK_ORIGIN = {"ss": 125, "ff": -40}


def crossed(corner):
    """The corner with its passive sections and wire scale swapped for the opposite extreme's."""
    process = toplevel.environment("SIGNOFF_PROCESS")
    if process not in CROSSED:
        raise toplevel.BenchError(f"process {process} has no crossing of passives against transistors")
    section, scale = CROSSED[process]
    text = corner.header.read_text()
    text, sections = re.subn(r"\b(res|cap|hbt)_(typ|bcs|wcs)", rf"\1_{section}", text)
    text, scales = re.subn(r"^\.param wire_scale=\S+", f".param wire_scale={scale}", text, flags=re.M)
    if sections != 3 or scales != 1:
        raise toplevel.BenchError(f"the header holds {sections} passive sections and {scales} wire scales, not 3 and 1")
    variant = copy.copy(corner)
    variant.header = corner.folder / "crossed_header.spice"
    variant.header.write_text(text)
    variant.name = f"{corner.name} with {section} passives"
    variant.settle = CROSSED_SETTLE
    variant.crossing = section
    return variant


def at_temperature(corner, temp):
    condition = copy.copy(corner)
    condition.suffix = f"crossed_{tempco.tag(round(temp))}c"
    condition.header = corner.folder / f"{condition.suffix}_header.spice"
    condition.header.write_text(tempco.replace_line(corner.header.read_text(), r"\.temp\s+\S+", f".temp {temp:g}"))
    condition.name = f"{corner.name} at {temp:g} C"
    return condition


def start(corner):
    """Nodesets of the start point at the tt code, for every free run.

    At ss, bcs passives and -40 or 27 C gmin and source stepping found no
    operating point of the whole deck, so a crossed corner that fails is
    reached from its process corner's own temperature in the temperature
    steps of the tempco bench.
    """
    try:
        return toplevel.start_point(corner, toplevel.FIRST_CODE)
    except toplevel.BenchError as error:
        if corner.crossing is None:
            raise
        origin = WALK_ORIGIN[toplevel.environment("SIGNOFF_PROCESS")]
        print(f"{error}; reached from {origin} C in steps instead")
    toplevel.start_point(at_temperature(corner, origin), toplevel.FIRST_CODE)
    point = copy.copy(corner)
    point.guess = corner.folder / "start.nodeset"
    own = float(toplevel.environment("SIGNOFF_TEMP"))
    steps = max(1, int(np.ceil(abs(own - origin) / tempco.TEMP_STEP - 1e-9)))
    for step in range(1, steps + 1):
        point = tempco.settle(at_temperature(corner, origin + step * (own - origin) / steps), toplevel.FIRST_CODE, point)
    return toplevel.ITERATIONS + f".include {point.guess}\n"


def code_lines():
    """One swept source carries the code, and behavioural sources split it into
    the 69 active-low lines, so that each point starts from the last one's solution."""
    lines = []
    for index, name in enumerate(toplevel.line_names()):
        if name.startswith("therm"):
            level = f"u(floor((v(code) + 0.5)/64) - {index} - 0.5)"
        else:
            bit = int(name[len("bin_n"):])
            level = f"(floor((v(code) + 0.5)/{2 ** bit}) - 2*floor((v(code) + 0.5)/{2 ** (bit + 1)}))"
        lines.append(f"b{name} {name}_in 0 v = {{vdd}}*(1 - {level})\n"
                     f"r{name} {name}_in {name} 1k\n")
    return "".join(lines)


def bias(corner, title):
    return f"""* {title} at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option reltol=1e-4

* supply and straps
vsup vdd 0 {{vdd}}
ren en vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* bias and rail
xbandgap vdd 0 en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bg_ready bandgap
xregulator vdd 0 en ibias_reg intat vreg reg_ready regulator
"""


# codes whose whole DC solution is compared with the sum of their two segments:
# every 65th, which steps both segments at once and ends at 4095
CHECK_STEP = 65
# the sum may differ from the whole solution by a smooth gain error, 0.14 of a
# code at code 4095 at tt, but its steps must agree; at reltol 1e-5 they did
# within 0.044 of a code, at 1e-4 the solver's own scatter gave 0.37
SUPERPOSITION_STEP_LIMIT = 0.1  # of one code's current, over each 65 codes
TRANSFER_RELTOL = 1e-7  # 1e-5 left up to 0.8 of a code of scatter in the 65-code steps at tt; 193 points a sweep
SUPERPOSITION_LIMIT = 1.0  # of one code's current, at any checked code
RAIL_SPREAD = 1e-3  # vreg over every held sweep; the bias's other solution sat 6.3 mV higher


def transfer_deck(corner, name, hold):
    """One DC sweep of the idac, biased by the bandgap, with its output held at
    hold, through the 64 binary codes with no thermometer cell on, the 64
    thermometer levels with no binary cell on, and every CHECK_STEP-th code whole.

    The swept source counts the points and a behavioural source turns each into
    its code, so that every point starts from the previous one's solution. The
    first point repeats code 0 and is dropped: the operating point that starts a
    sweep is solved afresh and has landed on another solution of the bias
    (0.47 uA at code 0 where the next point gave 3.6 nA), and three separate
    sweeps in one run moved the bias from one solution to another between them
    (vreg 0.8029 V in one, 0.8093 V in the next, with 5% more DAC current).
    """
    return bias(corner, "idac transfer") + f""".option reltol={TRANSFER_RELTOL:g}

* code lines
vstep step 0 0
bcode code 0 v = (v(step) < 63.5) ? max(v(step), 0) : ((v(step) < 127.5) ? 64*(v(step) - 64) : {CHECK_STEP}*(v(step) - 128))
{code_lines()}
* dac
xidac vdd 0 ibias_dac
+ {' '.join(toplevel.line_names())}
+ iosc_dac idac
vsense iosc_dac iosc 0
vhold iosc 0 {hold:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep -1 191 1
wrdata {name}.txt v(code) i(vsense) v(vreg) v(bg_ready) v(reg_ready)
.endc
.end
"""


def diode_deck(corner, name, top):
    """The ring's tail diode alone, fed a swept current, with the ring held by its rail on vss."""
    return bias(corner, "ring diode") + f"""
* ring held
iiosc 0 iosc 0
xring 0 0 iosc 0 p0 p1 p2 p3 n0 n1 n2 n3 ring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc iiosc 0 {top:.6e} {top / DIODE_POINTS:.6e}
wrdata {name}.txt v(iosc)
.endc
.end
"""


def sweep(corner, name, text, columns):
    toplevel.run_ngspice(corner, name, text)
    data = measure.read_sweep(corner.folder / f"{name}.txt")
    scale = data[next(iter(data))]
    missing = [column for column in columns if column not in data]
    if missing:
        raise toplevel.BenchError(f"{name}: no {', '.join(missing)} in the sweep")
    return scale, data


def held_sweep(corner, hold):
    """Output current of every code at a held output voltage, as the sum of its
    thermometer and binary segments.

    The cells share only their gate lines, which carry no DC current, and the
    held output, so at DC each cell's current does not depend on the others.
    The sum is checked against the whole solution at every CHECK_STEP-th code,
    and the bench fails if they differ by more than SUPERPOSITION_LIMIT of a
    code's current, or their steps between checked codes by more than
    SUPERPOSITION_STEP_LIMIT. Returns the currents, the rail over the sweeps and
    both largest differences.
    """
    columns = ["v(code)", "i(vsense)", "v(vreg)", "v(bg_ready)", "v(reg_ready)"]
    name = f"transfer_{hold * 1e3:.0f}mv"
    toplevel.run_ngspice(corner, name, transfer_deck(corner, name, hold))
    data = measure.read_sweep(corner.folder / f"{name}.txt")
    missing = [column for column in columns if column not in data]
    if missing:
        raise toplevel.BenchError(f"{name}: no {', '.join(missing)} in the sweep")
    if len(data["v(code)"]) != 193:
        raise toplevel.BenchError(f"{name}: {len(data['v(code)'])} of 193 sweep points")
    for column in ("v(bg_ready)", "v(reg_ready)"):
        if data[column][1:].min() < corner.vdd / 2:
            raise toplevel.BenchError(f"{name}: {column} is low in the sweep")
    segments = {}
    for index, (part, step) in enumerate((("binary", 1), ("thermometer", 64), ("check", CHECK_STEP))):
        rows = slice(1 + 64 * index, 65 + 64 * index)
        codes = np.rint(data["v(code)"][rows]).astype(int)
        if np.any(codes != step * np.arange(64)):  # 63 * 65 = 4095
            raise toplevel.BenchError(f"{name}: the {part} part of the sweep does not hold its 64 codes")
        segments[part] = {column: data[column][rows] for column in columns}
    # ngspice gives the branch current flowing into the positive node, here out of the DAC
    binary = segments["binary"]["i(vsense)"]
    thermometer = segments["thermometer"]["i(vsense)"]
    code = np.arange(CODES)
    currents = thermometer[code >> 6] + binary[code & 63] - binary[0]
    unit = (currents[-1] - currents[0]) / (CODES - 1)
    checked = np.rint(segments["check"]["v(code)"]).astype(int)
    difference = (segments["check"]["i(vsense)"] - currents[checked]) / unit
    worst = float(np.max(np.abs(difference)))
    worst_step = float(np.max(np.abs(np.diff(difference))))
    if worst > SUPERPOSITION_LIMIT or worst_step > SUPERPOSITION_STEP_LIMIT:
        raise toplevel.BenchError(f"{name}: the segment sum differs from the whole solution by up to {worst:.4f} "
                                  f"of a code, and its step over {CHECK_STEP} codes by up to {worst_step:.4f}")
    rail = data["v(vreg)"][1:]
    return currents, rail, (worst, worst_step)


def transfer(corner):
    """DC output current of every code into the ring's tail diode.

    A sweep of the idac into the diode stalls Newton at most codes above about
    2860 (gmin stepping at every point, over 15 minutes at tt). A sweep into a
    fixed voltage converges at once up to about 0.5 V, and so does the diode on
    a swept current, but above 0.5 V the held sweep stalls as well. So the idac
    is swept at HOLDS fixed voltages from the diode's voltage at a sixteenth of
    full scale up to at most CEILING_HOLD, and each code's current is the point where
    its output curve, interpolated and extrapolated linearly, meets the diode's.
    """
    guess, rail, worst = held_sweep(corner, FIRST_HOLD)
    if guess[-1] <= 0:
        raise toplevel.BenchError(f"the idac gives {guess[-1] * 1e6:.2f} uA at code {CODES - 1}")
    level, diode = sweep(corner, "diode", diode_deck(corner, "diode", 1.3 * guess[-1]), ["v(iosc)"])
    voltage = diode["v(iosc)"]

    span = np.interp([guess[-1] / 16, guess[-1]], level, voltage)
    holds = np.linspace(span[0], min(span[1] + 0.01, CEILING_HOLD), HOLDS)
    curves = []
    rails = [rail]
    for hold in holds:
        if abs(hold - FIRST_HOLD) < 1e-6:
            curves.append(guess)
        else:
            currents, other, difference = held_sweep(corner, hold)
            curves.append(currents)
            rails.append(other)
            worst = tuple(max(pair) for pair in zip(worst, difference))
    curves = np.array(curves)
    # every sweep must hold the bias on one solution, or their curves would not meet
    spread = max(values.max() for values in rails) - min(values.min() for values in rails)
    if spread > RAIL_SPREAD:
        raise toplevel.BenchError(f"vreg moves by {spread * 1e3:.2f} mV over the held sweeps, "
                                  "so the bias is not on one solution in all of them")

    currents = guess.copy()
    for iteration in range(20):
        at = np.interp(currents, level, voltage)
        upper = np.clip(np.searchsorted(holds, at), 1, HOLDS - 1)
        weight = (at - holds[upper - 1]) / (holds[upper] - holds[upper - 1])
        columns = np.arange(CODES)
        update = curves[upper - 1, columns] + weight * (curves[upper, columns] - curves[upper - 1, columns])
        change = np.max(np.abs(update - currents))
        currents = update
        if change < 1e-12:
            break
    else:
        raise toplevel.BenchError(f"the idac and diode curves do not meet ({change * 1e9:.3f} nA apart)")
    above = np.interp(currents, level, voltage) - holds[-1]
    return currents, rail, holds, int(np.sum(above > 0)), float(max(above.max(), 0.0)), worst


def code_for(currents, current):
    """Lowest code whose DC output reaches current."""
    above = np.nonzero(currents >= current)[0]
    return int(above[0]) if len(above) else CODES - 1


def free_running(corner, name, code, guess):
    """Ring frequency over one reference cycle with injection off, as toplevel.free_running.

    The run goes on for TAIL after the window, where the shared deck stops 3 ns
    after it and so fails on a ring slower than about 330 MHz. It starts from
    the start point's nodesets with Newton alone, because ngspice's own
    fallback, the transient operating point, has no bound and ran for half an
    hour at code 1651 at tt.
    """
    settle = corner.settle
    stop = settle + toplevel.REFERENCE_START + 1 / toplevel.REFERENCE + TAIL
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.vreg)", *toplevel.STROBES]
    points = toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, toplevel.NEVER,
                                                             guess + toplevel.static_code(code))
                                  + toplevel.transient(stop, vectors, name, toplevel.NEWTON_ONLY))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = toplevel.edges(corner, data)
    start = found["reference"][found["reference"] > settle][0]
    stop = start + 1 / toplevel.REFERENCE
    frequency = measure.mean_frequency(found["rising"], start, stop)
    try:
        toplevel.settled(corner, name, data, start, stop)
    except toplevel.BenchError as error:
        raise toplevel.BenchError(f"{error}, where the ring ran at {frequency / 1e6:.3f} MHz") from error
    return frequency, points


class Runs:
    def __init__(self, corner, guess):
        self.corner = corner
        self.guess = guess
        self.frequency = {}

    def __call__(self, code):
        if code not in self.frequency:
            started = clock.time()
            frequency, points = free_running(self.corner, f"free_{code}", code, self.guess)
            self.frequency[code] = frequency
            print(f"free run at code {code}: {frequency / 1e6:.3f} MHz, {points} points, {clock.time() - started:.0f} s")
        return self.frequency[code]


def aim(currents, runs, low_code, high_code, frequency):
    """Code expected to run at frequency, from the power law between two runs.

    The exponent is held to at least MIN_EXPONENT, because the ring follows its
    current more closely below its rail-limited knee than between the top code
    and the middle, and the raw exponent there aims at a ring too slow to measure.
    """
    exponent = (np.log(runs(high_code) / runs(low_code))
                / np.log(currents[high_code] / currents[low_code]))
    exponent = max(exponent, MIN_EXPONENT)
    current = currents[high_code] * (frequency / runs(high_code)) ** (1 / exponent)
    return min(max(code_for(currents, current), 1), CODES - 2)


def nearest(currents, runs, code):
    """The run other than code that lies nearest to it in current."""
    others = [other for other in runs.frequency if other != code]
    return min(others, key=lambda other: abs(np.log(currents[other] / currents[code])))


def choose(currents, runs):
    """Run codes that bracket the band and cover it in steps of at most GAP in current.

    The first guess for the bottom assumes a frequency proportional to current,
    and each miss is corrected with the exponent between it and the nearest run.
    A bottom far below the band is refused too, because the run would be too
    slow to measure and the curve steepens there.
    """
    top = CODES - 1
    runs(top)
    bottom = code_for(currents, currents[top] * BOTTOM * RANGE_LOW / runs(top))
    for attempt in range(AIM_ATTEMPTS):
        if FLOOR * RANGE_LOW <= runs(bottom) < RANGE_LOW:
            break
        other = nearest(currents, runs, bottom)
        bottom = aim(currents, runs, min(bottom, other), max(bottom, other), BOTTOM * RANGE_LOW)
    else:
        if runs(bottom) >= RANGE_LOW:
            raise toplevel.BenchError(f"no code below {RANGE_LOW / 1e6:.0f} MHz found, "
                                      f"code {bottom} runs at {runs(bottom) / 1e6:.1f} MHz")
    if runs(top) <= RANGE_HIGH:
        return [bottom, top]

    below = max(code for code, frequency in runs.frequency.items() if frequency < RANGE_HIGH)
    ceiling = aim(currents, runs, below, top, CEILING * RANGE_HIGH)
    for attempt in range(AIM_ATTEMPTS):
        # an aim past the next code to the top takes the top, which has run already
        if ceiling >= CODES - 2:
            ceiling = top
        if runs(ceiling) > RANGE_HIGH or ceiling == top:
            break
        ceiling = aim(currents, runs, ceiling, top, CEILING * RANGE_HIGH)
    else:
        raise toplevel.BenchError(f"no code above {RANGE_HIGH / 1e6:.0f} MHz found below code {top}")

    count = int(np.ceil(np.log(currents[ceiling] / currents[bottom]) / np.log(GAP)))
    for current in np.geomspace(currents[bottom], currents[ceiling], count + 1)[1:-1]:
        runs(code_for(currents, current))
    return sorted(runs.frequency)


def record(path, currents, frequency, steps):
    with open(path, "w") as handle:
        handle.write("code,current_ua,frequency_mhz,step_pct\n")
        for code in range(CODES):
            step = f"{steps[code]:.5f}" if code < CODES - 1 and np.isfinite(steps[code]) else ""
            handle.write(f"{code},{currents[code] * 1e6:.5f},{frequency[code] / 1e6:.4f},{step}\n")


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        corner.settle = toplevel.RAIL_SETTLE
        corner.crossing = None
        if sys.argv[1:] == ["--crossed"]:
            corner = crossed(corner)
        elif sys.argv[1:]:
            raise toplevel.BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
        currents, rail, holds, extrapolated, beyond, superposition = transfer(corner)
        print(f"DC transfer of {CODES} codes: {currents[0] * 1e9:.2f} nA at code 0, "
              f"{currents[-1] * 1e6:.2f} uA at code {CODES - 1}, vreg {rail.min():.4f} to {rail.max():.4f} V, "
              f"output held at {', '.join(f'{hold:.3f}' for hold in holds)} V, {extrapolated} codes extrapolated "
              f"by up to {beyond * 1e3:.0f} mV, segment sums within {superposition[0]:.4f} of a code of the "
              f"whole solution at every {CHECK_STEP}th code and their {CHECK_STEP}-code steps within "
              f"{superposition[1]:.4f}, {clock.time() - started:.0f} s")
        backwards = np.nonzero(np.diff(currents) <= 0)[0]
        if len(backwards):
            print(f"the DAC current falls at {len(backwards)} codes, first from {backwards[0]} to {backwards[0] + 1}")

        runs = Runs(corner, start(corner))
        codes = np.array(choose(currents, runs))
        frequencies = np.array([runs.frequency[code] for code in codes])
        frequency, steps = measure.tuning_steps(currents, codes, frequencies)
        worst, worst_code = measure.worst_step(frequency, steps, RANGE_LOW, RANGE_HIGH)
        # no code reaches 400 MHz where the top code runs slower, and the range rows still take their figures
        target = measure.code_at(frequency, toplevel.TARGET_HZ) if frequency[-1] >= toplevel.TARGET_HZ else None

        # a drawn ring against the schematic ring with its wire estimates, at the run nearest the loop's current
        ratio = None
        if toplevel.ring_is_drawn():
            near = min(runs.frequency, key=lambda code: abs(runs.frequency[code] - toplevel.TARGET_HZ))
            started_schematic = clock.time()
            schematic, points = free_running(toplevel.schematic_ring(corner), f"schematic_{near}", near, runs.guess)
            ratio = runs.frequency[near] / schematic
            print(f"schematic ring at code {near}: {schematic / 1e6:.3f} MHz against {runs.frequency[near] / 1e6:.3f} MHz, "
                  f"{points} points, {clock.time() - started_schematic:.0f} s")
        record(corner.folder / "tuning_curve.csv", currents, frequency, steps)
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("tuning", error)

    top = runs.frequency[CODES - 1]
    print(f"runs at codes {codes.tolist()}; worst step from code {worst_code}; whole bench {clock.time() - started:.0f} s")
    print(f"fmin_mhz = {frequencies[0] / 1e6:.3f}")
    print(f"fmin_code = {codes[0]}")
    print(f"fmax_mhz = {frequencies.max() / 1e6:.3f}")
    print(f"f4095_mhz = {top / 1e6:.3f}")
    print(f"step_pct = {worst:.4f}")
    if target is None:
        print(f"no code reaches {toplevel.TARGET_HZ / 1e6:.0f} MHz")
    else:
        print(f"code_400mhz = {target:.1f}")
    print(f"iosc4095_ua = {currents[-1] * 1e6:.2f}")
    if ratio is not None:
        print(f"extracted_ratio = {ratio:.4f}")


if __name__ == "__main__":
    main()
