#!/usr/bin/env python3
"""Closed loop on transistors at one corner, run by signoff as the bench `loop`."""

import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

from toplevel import (HELD, LATCHES, MAX_STEP, NEVER, RATIO, REFERENCE, REFERENCE_START, STROBES,  # noqa: E402
                      ROOT, TARGET_HZ, BenchError)
import toplevel  # noqa: E402

PRESET_OFFSET = 2
PHASE_ERROR = 200e-12
RUN = 0.7e-6
FIRST_CODE = toplevel.FIRST_CODE
INJECTION_EDGE = 2
GUESS_EXPONENT = 0.7
APERTURE_STEPS = 5
APERTURE_RANGE = (-20e-12, 236e-12)
RING_NODES = [f"xdut.xcore.{side}{stage}" for stage in range(4) for side in "pn"]
VREG_RANGE = (0.62, 1.06)
LOGIC_NODE = re.compile(r"(logic_\w+|code\d+|load_code\d+|gain\d)$")
DRIVEN_NODE = re.compile(r"(therm_n\d+|bin_n\d|load_code\d+)$")
CODE_NODE = re.compile(r"xdut\.xidac\.")

# operating point limits
# The optran lines set the step to 0, which turns off the transient operating
# point that ngspice 45 otherwise runs after failed stepping. It simulates the
# whole deck for 10 us and has no iteration bound.
ITERATIONS = ".option itl1=200 itl2=100\n"
START_LADDER = toplevel.START_LADDER
NEWTON_ONLY = toplevel.NEWTON_ONLY


def fail(message):
    toplevel.fail("loop", message)


def guesses(paths):
    return ITERATIONS + "".join(f".include {path}\n" for path in paths)


def logic(preset, load_end):
    """The tracking logic in d_cosim, holding the preset until load_end."""
    straps = "".join(f"rpreset{bit} load_code{bit} {'vdd' if preset >> bit & 1 else '0'} 1k\n"
                     for bit in range(12))
    straps += "".join(f"rgain{bit} gain{bit} 0 1k\n" for bit in range(3))
    # the bridges show their reset state during the operating point, so the DAC
    # lines are held at the preset there, as the static runs have them
    straps += "".join(f".ic v({name})={{{'0' if active else 'vdd'}}}\n"
                      for name, active in zip(toplevel.line_names(), toplevel.code_lines(preset)))
    return f""".param logic_release=0.5n logic_load_end={load_end}
.include {ROOT}/benches/logic_cosim.inc
{straps}"""


def operating_method(text):
    if "Source stepping completed" in text:
        return "source stepping"
    if re.search(r"gmin stepping completed", text, re.IGNORECASE):
        return "gmin stepping"
    return "Newton"


def prepare(corner):
    library = ROOT / "build" / "rtl" / "loop_logic.so"
    if not library.is_file():
        fail(f"{library} is missing, run make first")
    link = corner.folder / "loop_logic.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)


def run(corner, name, text):
    started = clock.time()
    toplevel.run_ngspice(corner, name, text)
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    found = re.search(r"time points: (\d+)", log)
    if not found:
        fail(f"{name} printed no point count")
    return log, int(found.group(1)), clock.time() - started


# start point

def start_point(corner):
    """Operating point of the loop deck at the first code, the starting guess of every later run.

    The ring, both latches and the DAC lines are held, so the point that gmin or
    source stepping reaches does not depend on the path they take. Every later
    run gets its node voltages as .nodeset and must converge by Newton alone.
    The DAC's own nodes are left out, because a cell that another code turns
    off sends Newton away from a guess taken with it on.
    """
    deck = (toplevel.deck(corner, 0.0, NEVER, ITERATIONS + logic(FIRST_CODE, NEVER))
            + f""".control
set num_threads=1
set xtrtol=7
{START_LADDER}
set filetype=ascii
tran 1p 2p
write start.raw
echo "time points: 1"
.endc
.end
""")
    text, _, seconds = run(corner, "start", deck)
    try:
        voltages = measure.read_operating_point(corner.folder / "start.raw")
    except (OSError, measure.MeasureError) as error:
        fail(f"start point at {corner.name}: {error}")

    half = corner.vdd / 2
    problems = []
    if not all(np.isfinite(value) for value in voltages.values()):
        problems.append("node voltages that are not finite")
    for name in ("bg_ready", "reg_ready"):
        if voltages.get(name, 0.0) < half:
            problems.append(f"{name} low")
    vreg = voltages.get("xdut.vreg", 0.0)
    if not VREG_RANGE[0] <= vreg <= VREG_RANGE[1]:
        problems.append(f"vreg at {vreg:.3f} V")
    for name in LATCHES:
        if abs(voltages.get(name, half)) > 0.1 * corner.vdd:
            problems.append(f"the {name} latch unresolved")
    if problems:
        fail(f"start point at {corner.name} has " + ", ".join(problems) + f", see {corner.folder / 'start.log'}")

    shared, logic_only = [], []
    for name, value in voltages.items():
        if name in RING_NODES or name in LATCHES or name in HELD or DRIVEN_NODE.match(name) or CODE_NODE.match(name):
            continue
        (logic_only if LOGIC_NODE.match(name) else shared).append(f".nodeset v({name})={value:.6g}\n")
    (corner.folder / "start.nodeset").write_text("".join(shared))
    (corner.folder / "start_logic.nodeset").write_text("".join(logic_only))
    print(f"start point: {operating_method(text)}, {seconds:.0f} s, vreg {vreg:.3f} V, "
          f"{len(shared) + len(logic_only)} nodesets")
    return {"static": guesses([corner.folder / "start.nodeset"]),
            "logic": guesses([corner.folder / "start.nodeset", corner.folder / "start_logic.nodeset"]),
            "seconds": seconds}


# characterisation

def characterise(corner, start):
    """Target code from a power-law secant over two static runs, the sampling
    instant, and the loop deck itself up to its first injecting edge.

    The first code is near the typical target, so the second run lands within
    a few codes of it. The third run is the loop deck with injection off, which
    gives the ring's crossings at that edge: a static run scaled to the preset
    missed them by 0.6 ns, because the logic's deck starts the ring faster.
    """
    started = clock.time()
    target, exponent, first, second = toplevel.target_code(corner, FIRST_CODE, GUESS_EXPONENT,
                                                           start["static"], NEWTON_ONLY)
    for trial in (first, second):
        print(f"free run: code {trial['code']} at {trial['frequency'] / 1e6:.3f} MHz, {trial['points']} time points")
    preset = int(round(target)) + PRESET_OFFSET
    if not 1 <= preset <= 4094:
        fail(f"the preset code {preset} is out of range")
    sampling = toplevel.aperture(corner, second["code"], second, APERTURE_STEPS, *APERTURE_RANGE,
                                 extra=start["static"], ladder=NEWTON_ONLY)
    free = preset_run(corner, preset, start)
    seconds = start["seconds"] + clock.time() - started
    print(f"characterisation: exponent {exponent:.3f}, target code {target:.2f}, preset {preset}, "
          f"aperture {sampling * 1e12:.1f} ps, {seconds:.0f} s")
    return {"target": target, "preset": preset, "free": free, "aperture": sampling}


def preset_run(corner, preset, start):
    """The loop deck with injection off, up to just past its first injecting edge."""
    stop = REFERENCE_START + INJECTION_EDGE / REFERENCE + 3e-9
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", *STROBES]
    deck = (toplevel.deck(corner, 0.0, NEVER, start["logic"] + logic(preset, NEVER))
            + toplevel.transient(stop, vectors, "free_preset", NEWTON_ONLY))
    _, points, seconds = run(corner, "free_preset", deck)
    free = toplevel.edges(corner, measure.read_wrdata(corner.folder / "free_preset.txt"))
    print(f"free_preset: code {preset}, {points} time points, {seconds:.0f} s")
    return free


# closed loop

def reference_shift(character):
    """Shift of the reference that puts a rising stage-0 crossing PHASE_ERROR after
    the sampling instant of the first injecting edge.

    The loop deck is the preset run up to that edge, so the ring's crossings
    are known from it. Shifting the reference also shifts the samplers' load
    on the ring, so a few picoseconds remain, and the first cycle's error is
    printed as measured.
    """
    free = character["free"]
    period = 1 / TARGET_HZ
    strobe = free["strobe"][free["strobe"] > free["reference"][INJECTION_EDGE]][0]
    instant = strobe + character["aperture"]
    crossing = free["rising"][np.argmin(np.abs(free["rising"] - instant))]
    return (crossing - PHASE_ERROR - instant + period / 2) % period - period / 2


def closed_loop(corner, character, start):
    shift = reference_shift(character)
    injecting = REFERENCE_START + shift + INJECTION_EDGE / REFERENCE
    saved = ["v(ref)", *STROBES, "v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(clk_out0)", "v(early)",
             "v(crossing)"] + [f"v(code{bit})" for bit in range(12)] + ["i(vsup)"]
    deck = toplevel.deck(corner, shift, injecting - 0.5 / REFERENCE,
                         start["logic"] + logic(character["preset"], injecting + 5e-9))
    deck += f""".control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
{NEWTON_ONLY}
save {' '.join(saved)}
tran 5p {RUN} 0 {MAX_STEP}
wrdata loop.txt {' '.join(saved)}
let points = length(time)
echo "time points: $&points"
.endc
.end
"""
    _, points, seconds = run(corner, "loop", deck)
    return {"first_edge": injecting, "points": points, "seconds": seconds}


def device_count(corner):
    """Kit transistors in the loop deck, counted through the hierarchy."""
    text = corner.netlist.read_text() + (ROOT / "analog" / "ring_multiplier.spice").read_text()
    lines, body = [], {}
    for raw in text.replace("\n+", " ").splitlines():
        lines.append(raw.split("$")[0].split())
    current = None
    for fields in lines:
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1].lower()
            body[current] = []
        elif fields[0].lower().startswith(".ends"):
            current = None
        elif current and fields[0][0].lower() == "x":
            body[current].append([field for field in fields if "=" not in field][-1].lower())

    def count(name):
        return sum(1 if child.startswith("sg13_lv_") else count(child) for child in body.get(name, []))

    if "ring_multiplier" not in body:
        fail("ring_multiplier is not in the netlist")
    return count("ring_multiplier")


def evaluate(corner, character, run):
    data = measure.read_wrdata(corner.folder / "loop.txt")
    time = data["time"]
    half = corner.vdd / 2
    reference = measure.crossings(time, data["v(ref)"], half, 1)
    reference = reference[reference > run["first_edge"] - 0.1 / REFERENCE]
    if len(reference) < 3:
        fail(f"only {len(reference)} reference edges in the loop run")
    stage = data["v(xdut.xcore.p0)"] - data["v(xdut.xcore.n0)"]
    ring_rising = measure.crossings(time, stage, 0.0, 1)
    stage_crossings = measure.crossings(time, stage, 0.0, 0)
    strobes = toplevel.strobes(data, corner.vdd)

    cycles = len(reference) - 1
    counts = measure.counts_per_cycle(reference, ring_rising)
    strobe_in_cycle = [strobes[(strobes >= reference[k]) & (strobes < reference[k + 1])] for k in range(cycles)]
    if any(len(found) != 1 for found in strobe_in_cycle):
        fail("each reference cycle must hold exactly one sampling edge")
    strobe_times = np.array([found[0] for found in strobe_in_cycle])
    errors = measure.nearest_offsets(strobe_times + character["aperture"], stage_crossings)
    middle = reference[:-1] + 0.5 / REFERENCE
    codes = measure.codes_from_bits([measure.sample(time, data[f"v(code{bit})"], middle) for bit in range(12)], half)
    early = measure.sample(time, data["v(early)"], middle) > half
    crossing = measure.sample(time, data["v(crossing)"], middle) > half
    decisions = (early ^ crossing).astype(int)

    held, reason = measure.lock_cycles(counts, errors, codes, decisions, RATIO,
                                       character["target"], character["preset"])
    offset = measure.code_offset(codes, character["target"], held)
    window = held if held >= 10 else min(20, cycles)
    start = reference[cycles - window]
    stop = reference[cycles]
    spur = measure.spur_dbc(time, data["v(clk_out0)"], start, window, REFERENCE, RATIO)
    power = measure.mean_power(time, data["i(vsup)"], corner.vdd, start, stop)

    for k in range(cycles):
        print(f"cycle {k:2d}: ring cycles {counts[k]}, phase error {errors[k] * 1e12:7.1f} ps, "
              f"code {codes[k]}, early {int(early[k])}, crossing {int(crossing[k])}")
    if reason:
        print(f"no lock counted: {reason}")
    if held < 10:
        print(f"spur and power taken over the last {window} cycles, as fewer than 10 were held")
    if held == 0:
        print(f"code offset taken over the last {measure.OFFSET_CYCLES} cycles, as none was held")
    return held, offset, spur, power * 1e3


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        prepare(corner)
        start = start_point(corner)
        character = characterise(corner, start)
        if "--characterise" in sys.argv[1:]:
            print(f"characterisation only, {clock.time() - started:.0f} s")
            return
        run = closed_loop(corner, character, start)
        held, offset, spur, power = evaluate(corner, character, run)
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    devices = device_count(corner)
    total = clock.time() - started
    print(f"loop run: {devices} devices, {run['points']} time points, {run['seconds']:.0f} s; "
          f"whole bench {total:.0f} s; preset code {character['preset']}, "
          f"first injecting edge {run['first_edge'] * 1e9:.3f} ns")
    print(f"lock_cycles = {held}")
    print(f"code_offset_lsb = {offset:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"devices = {devices}")
    print(f"time_points = {run['points']}")
    print(f"loop_minutes = {run['seconds'] / 60:.1f}")
    print(f"bench_minutes = {total / 60:.1f}")


if __name__ == "__main__":
    main()
