#!/usr/bin/env python3
"""The closed loop at one corner in the specification's two runs, run by signoff as the bench `loop`.

Ten reference cycles of the whole loop on transistors, started at the preset
code with a phase error, show the ring's count and the sign of each correction,
and give the spur and the power. A settling run with a behavioural oscillator
fitted to this bench's transistor runs (benches/settling.py) carries the same
start on for SETTLE_CYCLES and gives the lock cycles and the code offset.
"""

import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
import settling  # noqa: E402

from toplevel import (HELD, LATCHES, MAX_STEP, NEVER, RATIO, REFERENCE, REFERENCE_START, STROBES,  # noqa: E402
                      ROOT, TARGET_HZ, BenchError)
import toplevel  # noqa: E402

PRESET_OFFSET = 2
PHASE_ERROR = 200e-12
RUN_CYCLES = 10  # reference cycles on transistors from the first injecting edge
SPUR_CYCLES = 8  # the last ones, for the spur and the power
SETTLE_CYCLES = 40  # reference cycles of the settling run
FIRST_CODE = toplevel.FIRST_CODE
INJECTION_EDGE = 1  # the reference edge at 22 ns, after RAIL_SETTLE
GUESS_EXPONENT = 0.7
APERTURE_STEPS = 5
APERTURE_RANGE = (-20e-12, 236e-12)
COMPARE_CYCLES = 8
# the model run passes code 2048 before the preset is loaded, so the power law
# through the two free runs is carried from half the lower code to 1.5 times the upper
TABLE_REACH = (0.5, 1.5)
DAC_UNIT = 0.2083e-6  # the DAC's design unit
RING_NODES = [f"xdut.xcore.{side}{stage}" for stage in range(4) for side in "pn"]
VREG_RANGE = (0.62, 1.06)
LOGIC_NODE = re.compile(r"(logic_\w+|code\d+|load_code\d+|gain\d)$")
DRIVEN_NODE = re.compile(r"(therm_n\d+|bin_n\d|load_code\d+)$")
# the DAC's bias nodes stay in the nodesets, as in the other top-level benches
CODE_NODE = re.compile(r"xdut\.xidac\.[tb](src|cas)\d+$")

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
    return {"target": target, "exponent": exponent, "preset": preset, "free": free, "aperture": sampling,
            "runs": [(trial["code"], trial["frequency"]) for trial in (first, second)]}


def preset_run(corner, preset, start):
    """The loop deck with injection off, up to just past its first injecting edge."""
    # long enough for the injection runs of the model comparison
    stop = REFERENCE_START + INJECTION_EDGE / REFERENCE + 0.5 / TARGET_HZ + model.PULSE_TAIL + 0.5e-9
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
    stop = injecting + RUN_CYCLES / REFERENCE + 2e-9
    saved = ["v(ref)", *STROBES, "v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(clk_out0)", "v(early)",
             "v(crossing)", "v(xdut.xcore.inj)"] + [f"v(code{bit})" for bit in range(12)] + ["i(vsup)"]
    load_end = injecting + 5e-9
    deck = toplevel.deck(corner, shift, injecting - 0.5 / REFERENCE,
                         start["logic"] + logic(character["preset"], load_end))
    deck += f""".control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
{NEWTON_ONLY}
save {' '.join(saved)}
tran 5p {stop:.6e} 0 {MAX_STEP}
wrdata loop.txt {' '.join(saved)}
let points = length(time)
echo "time points: $&points"
.endc
.end
"""
    _, points, seconds = run(corner, "loop", deck)
    return {"first_edge": injecting, "points": points, "seconds": seconds, "load_end": load_end}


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
    """Per-cycle figures of the transistor run, its checks, spur and power, and
    what the settling run is fitted to."""
    data = measure.read_wrdata(corner.folder / "loop.txt")
    time = data["time"]
    half = corner.vdd / 2
    reference = measure.crossings(time, data["v(ref)"], half, 1)
    reference = reference[reference > run["first_edge"] - 0.1 / REFERENCE]
    if len(reference) < RUN_CYCLES + 1:
        fail(f"only {len(reference)} reference edges in the transistor run")
    reference = reference[:RUN_CYCLES + 1]
    stage = data["v(xdut.xcore.p0)"] - data["v(xdut.xcore.n0)"]
    ring_rising = measure.crossings(time, stage, 0.0, 1)
    stage_crossings = measure.crossings(time, stage, 0.0, 0)
    strobes = toplevel.strobes(data, corner.vdd)

    cycles = RUN_CYCLES
    counts = measure.counts_per_cycle(reference, ring_rising)
    strobe_in_cycle = [strobes[(strobes >= reference[k]) & (strobes < reference[k + 1])] for k in range(cycles)]
    if any(len(found) != 1 for found in strobe_in_cycle):
        fail("each reference cycle must hold exactly one sampling edge")
    strobe_times = np.array([found[0] for found in strobe_in_cycle])
    instants = strobe_times + character["aperture"]
    errors = measure.nearest_offsets(instants, stage_crossings)
    middle = reference[:-1] + 0.5 / REFERENCE
    codes = measure.codes_from_bits([measure.sample(time, data[f"v(code{bit})"], middle) for bit in range(12)], half)
    early = measure.sample(time, data["v(early)"], middle) > half
    crossing = measure.sample(time, data["v(crossing)"], middle) > half
    decisions = (early ^ crossing).astype(int)

    # the switch pulse of the first injecting edge
    pulse_rise = measure.crossings(time, data["v(xdut.xcore.inj)"], half, 1)
    pulse_fall = measure.crossings(time, data["v(xdut.xcore.inj)"], half, -1)
    pulse_rise = pulse_rise[pulse_rise > reference[0] - 0.5e-9]
    if len(pulse_rise) == 0:
        fail("no switch pulse after the first injecting edge")
    pulse_fall = pulse_fall[pulse_fall > pulse_rise[0]]
    if len(pulse_fall) == 0:
        fail("the first switch pulse does not end")

    for k in range(cycles):
        print(f"transistor cycle {k:2d}: ring cycles {counts[k]}, phase error {errors[k] * 1e12:7.1f} ps, "
              f"code {codes[k]}, early {int(early[k])}, crossing {int(crossing[k])}")

    problems = []
    if np.any(counts != RATIO):
        problems.append(f"ring cycles {counts.tolist()} against {RATIO}")
    moved = np.nonzero(codes != character["preset"])[0]
    if len(moved) == 0:
        problems.append("the code never moved")
    elif abs(codes[moved[0]] - character["target"]) >= abs(character["preset"] - character["target"]):
        problems.append(f"the code first moved away from the target ({character['preset']} to {codes[moved[0]]})")
    if abs(np.mean(errors[-settling.FIT_CYCLES:])) >= PHASE_ERROR:
        problems.append("the phase error was not corrected")

    start = reference[cycles - SPUR_CYCLES]
    stop = reference[cycles]
    spur = measure.spur_dbc(time, data["v(clk_out0)"], start, SPUR_CYCLES, REFERENCE, RATIO)
    power = measure.mean_power(time, data["i(vsup)"], corner.vdd, start, stop)
    return {"errors": errors, "codes": codes, "counts": counts, "problems": problems,
            "spur": spur, "power": power * 1e3,
            "sampling": float(np.mean(instants - reference[:-1])),
            "injection": float(pulse_rise[0] - reference[0]),
            "width": float(pulse_fall[0] - pulse_rise[0]),
            "first_edge": float(reference[0]),
            "reference": float(reference[0] - INJECTION_EDGE / REFERENCE)}


def settle(corner, character, run, transistor):
    """The settling run, fitted to the transistor runs, and its lock and code figures."""
    def runner(name, text):
        toplevel.run_ngspice(corner, name, text)

    inputs = {"target": character["target"], "exponent": character["exponent"], "preset": character["preset"],
              "first_edge": transistor["first_edge"], "reference": transistor["reference"],
              "sampling": transistor["sampling"], "injection": transistor["injection"],
              "width": transistor["width"], "free_error": PHASE_ERROR, "errors": transistor["errors"],
              "codes": transistor["codes"],
              "load_end": run["load_end"]}
    started = clock.time()
    parameters, residual, held_code = settling.fit(corner, runner, inputs)
    found = settling.settle(corner, runner, parameters, inputs, SETTLE_CYCLES)
    held, reason = measure.lock_cycles(found["counts"], found["errors"], found["codes"], found["decisions"],
                                       RATIO, character["target"], character["preset"])
    offset = measure.code_offset(found["codes"], character["target"], held)
    for k in range(len(found["counts"])):
        print(f"settling cycle {k:2d}: ring cycles {found['counts'][k]}, phase error "
              f"{found['errors'][k] * 1e12:7.1f} ps, code {found['codes'][k]}, early {found['early'][k]}, "
              f"crossing {found['crossing'][k]}")
    if reason:
        print(f"no lock counted in the settling run: {reason}")
    print(f"settling run: capacitance {parameters['capacitance'] * 1e15:.2f} fF, conductance "
          f"{parameters['conductance'] * 1e3:.3f} mS, injection {parameters['injection'] * 1e12:.1f} ps and "
          f"sampling {parameters['sampling'] * 1e12:.1f} ps after the reference edge, fitted at code {held_code} "
          f"with an rms difference of {residual * 1e12:.2f} ps over {RUN_CYCLES} cycles, {clock.time() - started:.0f} s")
    return held, offset, residual


# model comparison

def model_parameters(character, beta, skew):
    """The model's ring from this bench's two free runs and the power law through
    them, and its injection from the pulse runs at the preset. The other
    parameters keep the model's tt defaults, which the phase step does not use.

    The code maps to current at the DAC's design unit, in the DAC and the table
    alike, so the model's frequency at each code is the free runs'.
    """
    (low, f_low), (high, f_high) = sorted(character["runs"])
    exponent = character["exponent"]
    reach = [int(min(low, character["preset"]) * TABLE_REACH[0]),
             min(int(max(high, character["preset"]) * TABLE_REACH[1]), 4095)]
    points = [(reach[0], f_low * (reach[0] / low) ** exponent), (low, f_low), (high, f_high),
              (reach[1], f_high * (reach[1] / high) ** exponent)]
    # the free runs were taken on the corner's settled rail, so the model's rail term is set to zero
    parameters = {"dac_therm_cell_a": 64 * DAC_UNIT, "dac_binary_lsb_a": DAC_UNIT, "dac_offset_a": 0.0,
                  "ring_rail_pct_per_mv": 0.0, "ring_points": len(points)}
    for index, (code, frequency) in enumerate(points):
        parameters[f"ring_current_a_{index}"] = code * DAC_UNIT
        parameters[f"ring_frequency_hz_{index}"] = frequency
    parameters.update({"inj_beta": beta, "skew_rising_s": skew, "skew_falling_s": skew, "sampler_offset_s": 0.0})
    return parameters


MODEL_CHECKS = re.compile(r"fail (first code change away from the target|phase error not reduced|the code never moved)$")
MODEL_CYCLE = re.compile(r"^cycle (\d+): phase_error_ps = (\S+) code = (\d+)", re.MULTILINE)


def compare(corner, character, start, transistor):
    """The model from the transistor run's preset and phase error, against that run."""
    started = clock.time()
    free = character["free"]
    section = start["logic"] + logic(character["preset"], NEVER)
    beta, skew, _ = model.injection(corner, section, free, character["aperture"], 1, "rising", reach=False)
    parameters = model_parameters(character, beta, skew)
    path = corner.folder / "model_parameters.txt"
    model.write_parameters(path, parameters, corner)
    # the model's own checks of the step's direction are read, not required, as the transistor run's are
    figures, output = model.model_run(corner, path, "phase_step", allowed=MODEL_CHECKS, preset=character["preset"],
                                      phase_error_ps=f"{PHASE_ERROR * 1e12:g}", cycles=RUN_CYCLES, gain=0)
    if "outcome" in figures:
        print(f"model run: {figures['outcome']}")
    found = MODEL_CYCLE.findall(output)
    if len(found) < COMPARE_CYCLES or [int(cycle) for cycle, _, _ in found[:COMPARE_CYCLES]] != list(range(COMPARE_CYCLES)):
        raise BenchError(f"the model printed {len(found)} cycles, {COMPARE_CYCLES} are compared")
    before = np.array([float(error) for _, error, _ in found]) * 1e-12
    codes = np.array([int(code) for _, _, code in found])
    # the model prints the error the pulse meets; the transistors' is read at the
    # sampling instant, after the part of the pulse that comes before it
    after = before - beta * (before - skew)
    difference = np.abs(after[:COMPARE_CYCLES] - transistor["errors"][:COMPARE_CYCLES])
    for k in range(COMPARE_CYCLES):
        print(f"model cycle {k}: phase error {after[k] * 1e12:7.1f} ps against {transistor['errors'][k] * 1e12:7.1f} ps "
              f"on transistors, code {codes[k]} against {transistor['codes'][k]}")

    def first_move(values):
        moved = np.nonzero(values != character["preset"])[0]
        return int(moved[0]) if len(moved) else None

    moves = (first_move(codes[:RUN_CYCLES]), first_move(transistor["codes"]))
    print(f"model comparison: beta {beta:.3f}, no correction at {skew * 1e12:+.2f} ps, largest phase error "
          f"difference {difference.max() * 1e12:.1f} ps over {COMPARE_CYCLES} cycles, first code change in cycle "
          f"{moves[0]} (model) and {moves[1]} (transistors), {clock.time() - started:.0f} s")
    return 100 * float(difference.max()) / PHASE_ERROR, moves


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
        transistor = evaluate(corner, character, run)
        held, offset, residual = settle(corner, character, run, transistor)
        agreement, moves = compare(corner, character, start, transistor)
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    if transistor["problems"]:
        print("the transistor run does not show the loop's count and correction: "
              + "; ".join(transistor["problems"]) + ", so no lock is counted")
        held = 0
    devices = device_count(corner)
    total = clock.time() - started
    print(f"transistor run: {devices} devices, {run['points']} time points, {run['seconds']:.0f} s; "
          f"whole bench {total:.0f} s; preset code {character['preset']}, "
          f"first injecting edge {run['first_edge'] * 1e9:.3f} ns")
    print("lock_cycles and code_offset_lsb from the settling run (behavioural ring fitted at this corner); "
          "spur_dbc and power_mw from the transistor run")
    print(f"lock_cycles = {held}")
    print(f"code_offset_lsb = {offset:.2f}")
    print(f"spur_dbc = {transistor['spur']:.2f}")
    print(f"power_mw = {transistor['power']:.3f}")
    print(f"transistor_checks = {0 if transistor['problems'] else 1}")
    print(f"settling_fit_rms_ps = {residual * 1e12:.2f}")
    print("agree_pct from the real-number model against the transistor run: the largest difference of the "
          f"phase error over the first {COMPARE_CYCLES} cycles, relative to the {PHASE_ERROR * 1e12:.0f} ps step")
    print(f"agree_pct = {agreement:.2f}")
    print(f"devices = {devices}")
    print(f"time_points = {run['points']}")
    print(f"loop_minutes = {run['seconds'] / 60:.1f}")
    print(f"bench_minutes = {total / 60:.1f}")


if __name__ == "__main__":
    main()
