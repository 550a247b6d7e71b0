#!/usr/bin/env python3
"""Closed loop on transistors at one corner, run by signoff as the bench `loop`."""

import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 50e6
RATIO = 8
TARGET_HZ = RATIO * REFERENCE
PRESET_OFFSET = 2
PHASE_ERROR = 200e-12
RUN = 0.8e-6
MAX_STEP = 40e-12
FIRST_CODE = 1600
REFERENCE_START = 2e-9
SETTLE = 30e-9
CHARACTERISE_STOP = SETTLE + 1 / REFERENCE + 4e-9
INJECTION_EDGE = 2
NEVER = 1.0
GUESS_EXPONENT = 0.7
KICK_MIDDLE = 0.45
KICK_SWING = 0.3
APERTURE_STEPS = 10
SAMPLING_EDGE = -1  # the samplers decide on the falling edge of sclk
RING_NODES = [f"xdut.{side}{stage}" for stage in range(4) for side in "pn"]
LATCHES = ["early", "crossing"]
VREG_RANGE = (0.75, 1.0)
LOGIC_NODE = re.compile(r"(logic_\w+|code\d+|load_code\d+|gain\d)$")
DRIVEN_NODE = re.compile(r"(therm_n\d+|bin_n\d|load_code\d+)$")
CODE_NODE = re.compile(r"xdut\.xidac\.")

# operating point limits
# The optran lines set the step to 0, which turns off the transient operating
# point that ngspice 45 otherwise runs after failed stepping. It simulates the
# whole deck for 10 us and has no iteration bound.
ITERATIONS = ".option itl1=200 itl2=100\n"
START_LADDER = "optran 1 1 1 0 1n 0"
NEWTON_ONLY = "optran 1 0 0 0 1n 0"


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


class Corner:
    def __init__(self):
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.name = environment("SIGNOFF_CORNER")
        for path in (self.header, self.netlist):
            if not path.is_file():
                fail(f"{path} is missing")


def code_lines(code):
    """DAC pin levels for a code: thermometer then binary, active low."""
    thermometer = [index < code >> 6 for index in range(63)]
    binary = [bool(code >> bit & 1) for bit in range(6)]
    return thermometer + binary


def line_names():
    return [f"therm_n{index}" for index in range(63)] + [f"bin_n{bit}" for bit in range(6)]


def dut_line():
    outputs = " ".join(f"clk_out{index}" for index in range(8))
    return ("xdut vdd 0 en trim3 trim2 trim1 trim0 ref inj_en ratio3 ratio2 ratio1 ratio0 load\n+ "
            + " ".join(line_names()) + "\n+ " + outputs
            + " div early crossing bg_ready reg_ready ring_multiplier\n")


def common_deck(corner, shift, injection_on, nodesets=()):
    loads = "".join(f"cload{index} clk_out{index} 0 50f\n" for index in range(8))
    includes = "".join(f".include {path}\n" for path in nodesets)
    return f"""* ring multiplier loop at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/analog/ring_multiplier.spice
.option method=trap
{ITERATIONS}{includes}
* supply and straps
vsup vdd 0 {{vdd}}
ren en vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rratio3 ratio3 vdd 1k
rratio2 ratio2 0 1k
rratio1 ratio1 0 1k
rratio0 ratio0 0 1k
rload load 0 1k

* reference and injection enable through their driver impedance
vref refsource 0 pulse(0 {{vdd}} {REFERENCE_START + shift} 50p 50p {0.5 / REFERENCE - 50e-12} {1 / REFERENCE})
rref refsource ref 200
vinj injsource 0 pwl(0 0 {injection_on} 0 {injection_on + 50e-12} {{vdd}})
rinj injsource inj_en 1k

* dut and loads
{dut_line()}{loads}
{kick()}"""


def kick():
    """Ring nodes preset to one instant of the oscillation and both sampler
    latches reset, the same in every run.

    All eight ring nodes are given, because the operating point does not
    converge with only stage 0 held apart. A free latch settles at its
    metastable point.
    """
    lines = []
    for stage in range(4):
        swing = KICK_SWING * np.sin(np.radians(90 - 45 * stage))
        lines.append(f"v(xdut.p{stage})={KICK_MIDDLE + swing:.4f} v(xdut.n{stage})={KICK_MIDDLE - swing:.4f}")
    latches = " ".join(f"v({name})=0" for name in LATCHES)
    return "* ring and latch preset\n.ic " + "\n+ ".join(lines) + f"\n.ic {latches}\n"


def control(ladder, body):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ladder}
{body}
.endc
.end
"""


def static_code(code):
    lines = []
    for name, active in zip(line_names(), code_lines(code)):
        lines.append(f"r{name} {name} {'0' if active else 'vdd'} 1k")
    return "\n".join(lines) + "\n"


def logic(preset, load_end):
    """The tracking logic in d_cosim, holding the preset until load_end."""
    straps = "".join(f"rpreset{bit} load_code{bit} {'vdd' if preset >> bit & 1 else '0'} 1k\n"
                     for bit in range(12))
    straps += "".join(f"rgain{bit} gain{bit} 0 1k\n" for bit in range(3))
    # the bridges show their reset state during the operating point, so the DAC
    # lines are held at the preset there, as the static runs have them
    straps += "".join(f".ic v({name})={{{'0' if active else 'vdd'}}}\n"
                      for name, active in zip(line_names(), code_lines(preset)))
    return f""".param logic_release=0.5n logic_load_end={load_end}
.include {ROOT}/benches/logic_cosim.inc
{straps}"""


def run_ngspice(corner, name, deck):
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    started = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if re.search(r"operating point could not be simulated|Too many iterations without convergence", text):
        fail(f"{name}: no operating point at {corner.name} within the iteration limits, see {log}")
    if re.search(r"timestep too small", text, re.IGNORECASE):
        fail(f"{name}: time step too small at {corner.name}, see {log}")
    if result.returncode != 0 or re.search(r"^\s*error|d_cosim failed", text, re.IGNORECASE | re.MULTILINE):
        fail(f"ngspice failed on {name}, see {log}")
    return text, clock.time() - started


def operating_method(text):
    if "Source stepping completed" in text:
        return "source stepping"
    if re.search(r"gmin stepping completed", text, re.IGNORECASE):
        return "gmin stepping"
    return "Newton"


def time_points(name, text):
    found = re.search(r"time points: (\d+)", text)
    if not found:
        fail(f"{name} printed no point count")
    return int(found.group(1))


def prepare(corner):
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = [f"osdi '{kit / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (corner.folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(lines) + "\n")
    library = ROOT / "build" / "rtl" / "loop_logic.so"
    if not library.is_file():
        fail(f"{library} is missing, run make first")
    link = corner.folder / "loop_logic.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)


# start point

def start_point(corner):
    """Operating point of the loop deck at the first code, the starting guess of every later run.

    The ring, both latches and the DAC lines are held, so the point that gmin or
    source stepping reaches does not depend on the path they take. Every later
    run gets its node voltages as .nodeset and must converge by Newton alone.
    The DAC's own nodes are left out, because a cell that another code turns
    off sends Newton away from a guess taken with it on.
    """
    deck = (common_deck(corner, 0.0, NEVER) + logic(FIRST_CODE, NEVER)
            + control(START_LADDER, "set filetype=ascii\ntran 1p 2p\nwrite start.raw"))
    text, seconds = run_ngspice(corner, "start", deck)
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
        if name in RING_NODES or name in LATCHES or DRIVEN_NODE.match(name) or CODE_NODE.match(name):
            continue
        (logic_only if LOGIC_NODE.match(name) else shared).append(f".nodeset v({name})={value:.6g}\n")
    (corner.folder / "start.nodeset").write_text("".join(shared))
    (corner.folder / "start_logic.nodeset").write_text("".join(logic_only))
    print(f"start point: {operating_method(text)}, {seconds:.0f} s, vreg {vreg:.3f} V, "
          f"{len(shared) + len(logic_only)} nodesets")
    return {"static": [corner.folder / "start.nodeset"],
            "logic": [corner.folder / "start.nodeset", corner.folder / "start_logic.nodeset"],
            "seconds": seconds}


# characterisation

def free_running(corner, name, section, nodesets):
    """Ring frequency over one reference cycle with injection off, and the sclk delay.

    The samplers keep running, because their inputs load the ring differently
    while they reset and while they evaluate, so only a whole reference cycle
    gives the frequency that the ring has in the loop.
    """
    deck = common_deck(corner, 0.0, NEVER, nodesets) + section + control(NEWTON_ONLY, f"""\
tran 5p {CHARACTERISE_STOP} 0 {MAX_STEP}
wrdata {name}.txt v(xdut.p0) v(xdut.n0) v(ref) v(xdut.sclk)
let points = length(time)
echo "time points: $&points"
""")
    text, seconds = run_ngspice(corner, name, deck)
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]
    stage = data["v(xdut.p0)"] - data["v(xdut.n0)"]
    rising = measure.crossings(time, stage, 0.0, 1)
    stop = SETTLE + 1 / REFERENCE
    frequency = measure.mean_frequency(rising, SETTLE, stop)
    reference = measure.crossings(time, data["v(ref)"], corner.vdd / 2, 1)
    strobe = measure.crossings(time, data["v(xdut.sclk)"], corner.vdd / 2, SAMPLING_EDGE)
    delays = [strobe[strobe > edge][0] - edge for edge in reference if np.any(strobe > edge)]
    if len(delays) < 2:
        fail(f"{name}: no sclk edges after the reference edges")
    index = np.searchsorted(time, rising[-1])
    slope = (stage[index] - stage[index - 1]) / (time[index] - time[index - 1])
    points = time_points(name, text)
    print(f"{name}: {frequency / 1e6:.3f} MHz, {points} time points, {seconds:.0f} s")
    return {"frequency": frequency, "rising": rising, "reference": reference,
            "sclk_delay": delays[-1], "slope": slope, "seconds": seconds}


def characterise(corner, start):
    """Target code from a power-law secant over two static runs, then the preset deck.

    The third run is the loop deck itself with the reference idle, so it also
    gives the ring's phase at the first reference edge of the loop run.
    """
    started = clock.time()
    first = free_running(corner, "free_first", static_code(FIRST_CODE), start["static"])
    guess = FIRST_CODE * (TARGET_HZ / first["frequency"]) ** (1 / GUESS_EXPONENT)
    second_code = int(round(min(max(guess, 64), 4031)))
    if second_code == FIRST_CODE:
        second_code += 64
    second = free_running(corner, "free_second", static_code(second_code), start["static"])
    exponent = np.log(second["frequency"] / first["frequency"]) / np.log(second_code / FIRST_CODE)
    if not 0.1 < exponent < 3:
        fail(f"frequency against code has an exponent of {exponent:.2f}")
    estimate = second_code * (TARGET_HZ / second["frequency"]) ** (1 / exponent)
    preset = int(round(estimate)) + PRESET_OFFSET
    if not 1 <= preset <= 4094:
        fail(f"the preset code {preset} is out of range")
    third = free_running(corner, "free_preset", logic(preset, NEVER), start["logic"])
    if preset != second_code:
        exponent = np.log(third["frequency"] / second["frequency"]) / np.log(preset / second_code)
    target = preset * (TARGET_HZ / third["frequency"]) ** (1 / exponent)
    sampling = aperture(corner, third["slope"])
    seconds = start["seconds"] + clock.time() - started
    print(f"characterisation: code {FIRST_CODE} runs at {first['frequency'] / 1e6:.3f} MHz, "
          f"code {second_code} at {second['frequency'] / 1e6:.3f} MHz, preset {preset} at "
          f"{third['frequency'] / 1e6:.3f} MHz, target code {target:.2f}, "
          f"sclk {third['sclk_delay'] * 1e12:.1f} ps after ref, aperture {sampling * 1e12:.1f} ps, "
          f"{seconds:.0f} s")
    return {"target": target, "preset": preset, "free": third, "aperture": sampling}


def aperture(corner, slope):
    """Delay from the sampling edge of sclk to the instant the early sampler decides on.

    A differential ramp with the ring's slope at its crossing is swept across the
    sclk edge of the real injpulse and sampler cells, and a bisection finds where
    the decision flips.
    """
    swing = KICK_MIDDLE / (slope / 2)
    edge = 2e-9
    low, high = -100e-12, 300e-12
    strobe = None
    for step in range(APERTURE_STEPS):
        trial = (low + high) / 2
        if strobe is not None:
            centre = strobe + trial
        else:
            centre = edge + trial
        points_p = f"0 0 {centre - swing} 0 {centre + swing} {2 * KICK_MIDDLE} 10n {2 * KICK_MIDDLE}"
        points_n = f"0 {2 * KICK_MIDDLE} {centre - swing} {2 * KICK_MIDDLE} {centre + swing} 0 10n 0"
        deck = f"""* sampler aperture at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap
vsup vdd 0 {{vdd}}
vref refsource 0 pulse(0 {{vdd}} {edge} 50p 50p 5n 20n)
rref refsource ref 200
rinj inj_en vdd 1k
xpulse vdd 0 ref inj_en inj sclk injpulse
xswitch 0 inj 0 0 sg13_lv_nmos w=1u l=0.13u
xearly vdd 0 sclk inp inn early sampler
xcrossing vdd 0 sclk high low crossing sampler
vinp inp 0 pwl({points_p})
vinn inn 0 pwl({points_n})
vhigh high 0 {2 * KICK_MIDDLE}
vlow low 0 0
{ITERATIONS}.ic {" ".join(f"v({name})=0" for name in LATCHES)}
""" + control(START_LADDER, """\
tran 2p 4n 0 5p
wrdata aperture.txt v(ref) v(sclk) v(early)""")
        run_ngspice(corner, "aperture", deck)
        data = measure.read_wrdata(corner.folder / "aperture.txt")
        edges = measure.crossings(data["time"], data["v(sclk)"], corner.vdd / 2, SAMPLING_EDGE)
        edges = edges[edges > edge]
        if len(edges) == 0:
            fail("no sampling edge of sclk in the aperture run")
        if strobe is None:
            strobe = edges[0]
            continue
        if data["v(early)"][-1] > corner.vdd / 2:
            low = trial
        else:
            high = trial
    return (low + high) / 2


# closed loop

def reference_shift(free, sampling):
    """Shift of the reference that puts a rising stage-0 crossing PHASE_ERROR after
    the sampling instant of the first injecting edge.

    The loop deck is the free-running preset deck up to that edge, so the ring's
    crossings are known from that run. Shifting the reference also shifts the
    samplers' load on the ring, so a few tens of picoseconds remain, and the
    first cycle's error is printed as measured.
    """
    period = 1 / free["frequency"]
    instant = free["reference"][INJECTION_EDGE] + free["sclk_delay"] + sampling
    crossing = free["rising"][np.argmin(np.abs(free["rising"] - instant))]
    shift = (crossing - PHASE_ERROR - instant + period / 2) % period - period / 2
    return shift


def closed_loop(corner, character, start):
    shift = reference_shift(character["free"], character["aperture"])
    injecting = REFERENCE_START + shift + INJECTION_EDGE / REFERENCE
    saved = ["v(ref)", "v(xdut.sclk)", "v(xdut.p0)", "v(xdut.n0)", "v(clk_out0)", "v(early)",
             "v(crossing)"] + [f"v(code{bit})" for bit in range(12)] + ["i(vsup)"]
    deck = (common_deck(corner, shift, injecting - 0.5 / REFERENCE, start["logic"])
            + logic(character["preset"], injecting + 5e-9))
    deck += control(NEWTON_ONLY, f"""\
save {' '.join(saved)}
tran 5p {RUN} 0 {MAX_STEP}
wrdata loop.txt {' '.join(saved)}
let points = length(time)
echo "time points: $&points"
""")
    log, seconds = run_ngspice(corner, "loop", deck)
    return {"first_edge": injecting, "points": time_points("loop", log), "seconds": seconds}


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
    stage = data["v(xdut.p0)"] - data["v(xdut.n0)"]
    ring_rising = measure.crossings(time, stage, 0.0, 1)
    stage_crossings = measure.crossings(time, stage, 0.0, 0)
    strobes = measure.crossings(time, data["v(xdut.sclk)"], half, SAMPLING_EDGE)

    cycles = len(reference) - 1
    counts = measure.counts_per_cycle(reference, ring_rising)
    strobe_in_cycle = [strobes[(strobes >= reference[k]) & (strobes < reference[k + 1])] for k in range(cycles)]
    if any(len(found) != 1 for found in strobe_in_cycle):
        fail("each reference cycle must hold exactly one sclk edge")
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
    corner = Corner()
    prepare(corner)
    started = clock.time()
    start = start_point(corner)
    character = characterise(corner, start)
    if "--characterise" in sys.argv[1:]:
        print(f"characterisation only, {clock.time() - started:.0f} s")
        return
    run = closed_loop(corner, character, start)
    held, offset, spur, power = evaluate(corner, character, run)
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
