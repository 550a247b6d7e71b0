"""Decks of the ring multiplier's own netlist, shared by the command benches."""

import copy
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = 50e6
RATIO = 8
TARGET_HZ = RATIO * REFERENCE
REFERENCE_START = 2e-9
MAX_STEP = 50e-12  # 50 steps a cycle at 400 MHz
SETTLE = 20e-9
RAIL_SETTLE = 20e-9  # vreg within 0.1 mV of its running level by 20 ns at tt, ss_hot and ff_cold
RAIL_DRIFT = 0.2e-3  # about 0.06% of frequency at 0.3% a millivolt
FIRST_CODE = 1606  # 400 MHz at tt, 27 C on the 0.80 V rail
FREE_TAIL = 6e-9  # one period of a 170 MHz ring after the measured cycle
KICK_MIDDLE = 0.45
KICK_SWING = 0.3
NEVER = 1.0
LATCHES = ["early", "crossing"]
RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
WIRE_ESTIMATE = "5f"  # each ring node's wire before the ring was drawn
BLOCKS = ["bandgap", "regulator", "idac", "ring", "injpulse", "sampler", "divider", "outbuf"]
STROBES = ["v(xdut.xcore.sclk)"]

# sampler latches, each preset to one state because a free latch settles at its
# metastable point; 1 is the supply
HELD = {"early": 0, "crossing": 0, "xdut.xcore.spare1": 0, "xdut.xcore.spare3": 0}


# operating point limits
# optran with a step of 0 turns off the transient operating point that ngspice 45
# otherwise runs after failed stepping, without any iteration bound
ITERATIONS = ".option itl1=200 itl2=100\n"
START_LADDER = "optran 1 1 1 0 1n 0"
NEWTON_ONLY = "optran 1 0 0 0 1n 0"
DRIVEN_NODE = re.compile(r"(therm_n\d+|bin_n\d)$")
OPERATING_POINT_MISSED = re.compile(r"operating point could not be simulated|Too many iterations without convergence")
# only the DAC's cell nodes follow the code. Its bias nodes stay in the nodesets, because
# Newton from the nodesets of a converged point failed at tt whenever they were left free
CODE_NODE = re.compile(r"xdut\.xidac\.[tb](src|cas)\d+$")
# the regulator's ready output is held low in a rescue operating point. It closes a loop of
# high gain through the start-up boost, round which Newton and gmin stepping cycled at tt
READY_HOLD = ".ic v(xdut.xregulator.readyb)=0\n"
NODESET_FILE = re.compile(r"^\.include (\S+)\.nodeset\n", re.MULTILINE)
# a transient that stalls at one instant is run once more on another time grid; at ff_cold
# a falling-crossing lock run of the injection bench stalled 150 ps after a reference edge
# with a 50 ps largest step and ran through with 40 ps
TIME_STEP_TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
TRANSIENT_LINE = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\d\S*)\s*$", re.MULTILINE)
RETRY_STEP = 0.8


class BenchError(Exception):
    pass


def fail(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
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
                raise BenchError(f"{path} is missing")
        self.drawn_only = "regulator" in missing_blocks(self.netlist)
        self.netlist = blocks(self.netlist, self.folder)
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
        lines = [f"osdi '{kit / name}'" for name in models]
        (self.folder / ".spiceinit").write_text("set num_threads=1\n" + "\n".join(lines) + "\n")


def missing_blocks(netlist):
    defined = re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(errors="replace"), re.I | re.M)
    return [name for name in BLOCKS if name not in {item.lower() for item in defined}]


def blocks(netlist, folder):
    """The netlist that signoff gives, with the schematics of the top level's blocks that it lacks.

    A configuration of one drawn block lists that block alone, and its benches still hold it
    on the schematic loads of the level above.
    """
    missing = missing_blocks(netlist)
    if not missing:
        return netlist
    path = folder / f"{netlist.stem}_blocks.spice"
    path.write_text(f".include {netlist}\n" + "".join(f".include {ROOT}/analog/{name}.spice\n" for name in missing))
    return path


def ring_is_drawn():
    """Whether the netlist's ring is an extracted layout, whose devices carry pre_layout=0."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    found = re.search(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    return bool(found) and "pre_layout=0" in found.group(0)


def schematic_ring(corner):
    """The corner with the ring's schematic and its estimated wire loads in place of the netlist's ring,
    for comparing a drawn ring with the schematic that it was designed on."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    drawn = re.compile(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends\b[^\n]*\n", re.I | re.M | re.S)
    if not drawn.search(text):
        raise BenchError("the netlist holds no ring")
    schematic = (ROOT / "analog" / "ring.spice").read_text()
    wires = "".join(f"cw_{node} {node} vss {{{WIRE_ESTIMATE}*wire_scale}}\n" for node in RING_NODES)
    schematic = re.sub(r"^\.ends", wires + ".ends", schematic, flags=re.M)
    path = corner.folder / "schematic_ring.spice"
    path.write_text(drawn.sub(lambda found: schematic, text))
    variant = copy.copy(corner)
    variant.netlist = blocks(path, corner.folder)
    return variant


# deck pieces

def line_names():
    return [f"therm_n{index}" for index in range(63)] + [f"bin_n{bit}" for bit in range(6)]


def code_lines(code):
    """DAC pin levels for a code: thermometer then binary, active low."""
    thermometer = [index < code >> 6 for index in range(63)]
    binary = [bool(code >> bit & 1) for bit in range(6)]
    return thermometer + binary


def static_code(code):
    return "".join(f"r{name} {name} {'0' if active else 'vdd'} 1k\n"
                   for name, active in zip(line_names(), code_lines(code)))


def dut_line():
    outputs = " ".join(f"clk_out{index}" for index in range(8))
    return ("xdut vdd 0 en trim3 trim2 trim1 trim0 ref inj_en ratio3 ratio2 ratio1 ratio0 load\n+ "
            + " ".join(line_names()) + "\n+ " + outputs
            + " div early crossing bg_ready reg_ready ring_multiplier\n")


def kick(corner):
    """Ring nodes preset to one instant of the oscillation and both sampler
    latches reset, the same in every run.

    All eight ring nodes are given, because the operating point does not
    converge with only stage 0 held apart.. A free latch settles at its
    metastable point.
    """
    lines = []
    for stage in range(4):
        swing = KICK_SWING * np.sin(np.radians(90 - 45 * stage))
        lines.append(f"v(xdut.xcore.p{stage})={KICK_MIDDLE + swing:.4f} v(xdut.xcore.n{stage})={KICK_MIDDLE - swing:.4f}")
    latches = " ".join(f"v({name})={level * corner.vdd:g}" for name, level in HELD.items())
    return "* ring and latch preset\n.ic " + "\n+ ".join(lines) + f"\n.ic {latches}\n"


def deck(corner, shift, injection_on, section):
    """The whole ring multiplier with its loads, the reference delayed by shift.

    rshunt gives the divider's dynamic nodes and the latches a path in the
    operating point, where they float; 1 GOhm holds a 5 fF node for 5 us.
    """
    loads = "".join(f"cload{index} clk_out{index} 0 50f\n" for index in range(8))
    return f"""* ring multiplier at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/analog/ring_multiplier.spice
.option method=trap rshunt=1e9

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
{kick(corner)}{section}"""


def transient(stop, vectors, name, ladder=""):
    """Control section of a transient run.

    ngspice lowers trtol from 7 to 1 in a deck that holds XSPICE models unless
    xtrtol is set, and that moved the free-running ring by about 700 ppm, more
    than a code, so every deck keeps 7, with the logic or without.
    """
    return f""".control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
{ladder}
tran 5p {stop} 0 {MAX_STEP}
wrdata {name}.txt {' '.join(vectors)}
let points = length(time)
echo "time points: $&points"
.endc
.end
"""


def run_ngspice(corner, name, text):
    """One ngspice run in the corner's folder.

    A run that must converge by Newton alone from the start point's nodesets
    and does not is run once more with gmin and source stepping. On the new
    operating point Newton missed one run in a few at tt, each time a
    different one, while the stepping ladder always converged.
    """
    output, result, log = ngspice(corner, name, text)
    if NEWTON_ONLY in text and OPERATING_POINT_MISSED.search(output):
        print(f"{name}: Newton alone found no operating point, run again with gmin and source stepping")
        output, result, log = ngspice(corner, name, text.replace(NEWTON_ONLY, START_LADDER))
    if OPERATING_POINT_MISSED.search(output):
        output, result, log = rescue(corner, name, text, output, result, log)
    if OPERATING_POINT_MISSED.search(output):
        raise BenchError(f"{name}: no operating point at {corner.name} within the iteration limits, see {log}")
    if TIME_STEP_TOO_SMALL.search(output) and TRANSIENT_LINE.search(text):
        print(f"{name}: time step too small, run again with {RETRY_STEP:g} of the largest time step")
        output, result, log = ngspice(corner, name, TRANSIENT_LINE.sub(shorter_step, text))
    if TIME_STEP_TOO_SMALL.search(output):
        raise BenchError(f"{name}: time step too small at {corner.name}, see {log}")
    if result.returncode != 0 or re.search(r"^\s*error|d_cosim failed", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {name}, see {log}")
    found = re.search(r"time points: (\d+)", output)
    return int(found.group(1)) if found else 0


def rescue(corner, name, text, output, result, log):
    """A run whose stepping failed, run again by Newton from a point solved with
    the ready output held.

    The held point starts from the nodesets of the run with the DAC's bias
    nodes added from the rawfile next to them. Its nodesets take every node,
    and the run is tried first free and then held, since the held point differs
    from the free one only by the 0.2 uV of readyb.
    """
    print(f"{name}: stepping found no operating point, solved again with readyb held and run from that point")
    head = text[:text.index(".control")]
    held = f"{name}_held"
    raw = corner.folder / f"{held}.raw"
    raw.unlink(missing_ok=True)
    try:
        ngspice(corner, held, head + bias_nodesets(head) + READY_HOLD + operating_point(held))
        voltages = measure.read_operating_point(raw)
    except (OSError, measure.MeasureError):
        return output, result, log
    preset = preset_nodes(text)
    lines = [f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items() if node not in preset]
    path = corner.folder / f"{held}.nodeset"
    path.write_text("".join(lines))

    free = NODESET_FILE.sub("", text).replace(START_LADDER, NEWTON_ONLY)
    free = free.replace(".control", f".include {path}\n.control", 1)
    for attempt in (free, free.replace(".control", READY_HOLD + ".control", 1)):
        output, result, log = ngspice(corner, name, attempt)
        if not OPERATING_POINT_MISSED.search(output):
            break
    return output, result, log


def bias_nodesets(text):
    lines = []
    for found in NODESET_FILE.finditer(text):
        raw = Path(f"{found.group(1)}.raw")
        if not raw.is_file():
            continue
        voltages = measure.read_operating_point(raw)
        lines += [f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()
                  if node.startswith("xdut.xidac.") and not CODE_NODE.match(node)]
    return "".join(lines)


def preset_nodes(text):
    """Nodes given by .ic in a deck, which a nodeset must not contradict."""
    nodes = set()
    statement = False
    for line in text.splitlines():
        if line.lower().startswith(".ic"):
            statement = True
        elif not line.startswith("+"):
            statement = False
        if statement:
            nodes.update(name.lower() for name in re.findall(r"v\(([^)]+)\)", line))
    return nodes


def shorter_step(found):
    return f"{found.group(1)}{float(found.group(2)) * RETRY_STEP:.6g}"


def ngspice(corner, name, text):
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    return log.read_text(errors="replace"), result, log


def operating_point(name, ladder=START_LADDER):
    """Control section that solves the operating point alone and writes it to NAME.raw."""
    return f""".control
set num_threads=1
set xtrtol=7
{ladder}
set filetype=ascii
tran 1p 2p
write {name}.raw
echo "time points: 1"
.endc
.end
"""


def start_point(corner, code):
    """Operating point at a static code by gmin and source stepping, whose node
    voltages every later run takes as nodesets, with Newton alone.

    The ring nodes, the preset latches, the DAC lines and the DAC's cell nodes
    are left out, because they differ from run to run.
    """
    name = "start"
    text = deck(corner, 0.0, NEVER, ITERATIONS + static_code(code)) + operating_point(name)
    run_ngspice(corner, name, text)
    voltages = measure.read_operating_point(corner.folder / f"{name}.raw")
    ring = {f"xdut.xcore.{side}{stage}" for stage in range(4) for side in "pn"}
    lines = [f".nodeset v({node})={value:.6g}\n" for node, value in voltages.items()
             if node not in ring and node not in HELD and node not in LATCHES
             and not DRIVEN_NODE.match(node) and not CODE_NODE.match(node)]
    path = corner.folder / f"{name}.nodeset"
    path.write_text("".join(lines))
    return ITERATIONS + f".include {path}\n"


# measurements on the free-running ring

def strobes(data, vdd):
    """Sampling instants: the falling edges of sclk, on which the samplers decide."""
    found = [measure.crossings(data["time"], data[name], vdd / 2, -1) for name in STROBES]
    return np.sort(np.concatenate(found))


def edges(corner, data):
    time = data["time"]
    stage = data["v(xdut.xcore.p0)"] - data["v(xdut.xcore.n0)"]
    return {
        "time": time,
        "stage": stage,
        "rising": measure.crossings(time, stage, 0.0, 1),
        "falling": measure.crossings(time, stage, 0.0, -1),
        "reference": measure.crossings(time, data["v(ref)"], corner.vdd / 2, 1),
        "strobe": strobes(data, corner.vdd),
    }


def settled(corner, name, data, start, stop):
    """The rail's drift over a free-running window, which must stay within RAIL_DRIFT.

    A frequency taken while vreg still settles after the ring starts puts the
    target code off by as many codes as the rail moves in tenths of a millivolt.
    """
    drift = measure.rail_drift(data["time"], data["v(xdut.vreg)"], start, stop)
    if abs(drift) > RAIL_DRIFT:
        raise BenchError(f"{name}: vreg moves {drift * 1e3:.3f} mV over the free-running window at {corner.name}")
    return drift


def free_running(corner, name, code, extra="", ladder=""):
    """Ring frequency over one whole reference cycle with injection off.

    The samplers keep running, so the frequency includes whatever load they
    put on the ring in each of their phases. The window starts after
    RAIL_SETTLE, once vreg has recovered from the ring's start.
    """
    stop = RAIL_SETTLE + REFERENCE_START + 1 / REFERENCE + FREE_TAIL
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.vreg)", *STROBES]
    points = run_ngspice(corner, name, deck(corner, 0.0, NEVER, extra + static_code(code))
                         + transient(stop, vectors, name, ladder))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = edges(corner, data)
    start = found["reference"][found["reference"] > RAIL_SETTLE][0]
    found["frequency"] = measure.mean_frequency(found["rising"], start, start + 1 / REFERENCE)
    found["drift"] = settled(corner, name, data, start, start + 1 / REFERENCE)
    found["window"] = (start, start + 1 / REFERENCE)
    found["points"] = points
    return found


def target_code(corner, first_code, exponent_guess=0.7, extra="", ladder=""):
    """Code of the free-running target from a power-law secant over two runs.

    Returns the estimate, the exponent and both runs, each with its code.
    """
    first = free_running(corner, "free_first", first_code, extra, ladder)
    guess = first_code * (TARGET_HZ / first["frequency"]) ** (1 / exponent_guess)
    second_code = int(round(min(max(guess, 64), 4031)))
    if second_code == first_code:
        second_code += 16
    second = free_running(corner, "free_second", second_code, extra, ladder)
    exponent = np.log(second["frequency"] / first["frequency"]) / np.log(second_code / first_code)
    if not 0.1 < exponent < 3:
        raise BenchError(f"frequency against code has an exponent of {exponent:.2f}")
    estimate = second_code * (TARGET_HZ / second["frequency"]) ** (1 / exponent)
    first["code"], second["code"] = first_code, second_code
    return estimate, exponent, first, second


def aperture(corner, code, free, steps=8, low=-20e-12, high=236e-12, extra="", ladder=""):
    """Delay from the sampling edge to the stage-0 crossing at which the early
    sampler's decision flips, on the free-running ring in the whole netlist.

    The reference is moved so that the first sampling edge after SETTLE lands at a
    trial distance before a rising crossing of p0 - n0, and a bisection on that
    distance finds the flip. Both instants are taken from each run.
    """
    first = free["strobe"][free["strobe"] > SETTLE][0]
    rising = free["rising"]
    crossing = rising[np.argmin(np.abs(rising - (first + (low + high) / 2)))]
    measured = {}
    for step in range(steps):
        trial = (low + high) / 2
        shift = crossing - trial - first
        stop = first + shift + 1.3e-9
        vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", *STROBES, "v(early)"]
        name = "aperture"
        run_ngspice(corner, name, deck(corner, shift, NEVER, extra + static_code(code))
                    + transient(stop, vectors, name, ladder))
        data = measure.read_wrdata(corner.folder / f"{name}.txt")
        found = edges(corner, data)
        strobe = found["strobe"][found["strobe"] > SETTLE + shift]
        if len(strobe) == 0:
            raise BenchError("no sampling edge in the aperture run")
        near = found["rising"][np.argmin(np.abs(found["rising"] - strobe[0] - trial))]
        # early is high when p0 was above n0 at the sampling instant, so the
        # crossing came before it
        decision = data["v(early)"][-1] > corner.vdd / 2
        print(f"aperture trial {trial * 1e12:.1f} ps: crossing {(near - strobe[0]) * 1e12:.2f} ps "
              f"after the sampling edge, early {int(decision)}")
        if decision:
            low = trial
            measured["low"] = near - strobe[0]
        else:
            high = trial
            measured["high"] = near - strobe[0]
    if set(measured) != {"low", "high"}:
        raise BenchError("the aperture search did not bracket the decision's flip")
    return (measured["low"] + measured["high"]) / 2
