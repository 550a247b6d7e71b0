#!/usr/bin/env python3
"""Block characterisation at one corner and the real-number model's cold start and tracking bandwidth, run by signoff as the bench `model`."""

import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dac_start  # noqa: E402
import measure  # noqa: E402
import toplevel  # noqa: E402
import tuning  # noqa: E402
from toplevel import (MAX_STEP, NEVER, NEWTON_ONLY, RATIO, REFERENCE, REFERENCE_START, ROOT, STROBES,  # noqa: E402
                      TARGET_HZ, BenchError)

MODEL = ROOT / "build" / "model" / "model_bench"
FIRST_CODE = toplevel.FIRST_CODE
TABLE_CODES = (480, FIRST_CODE, 4095)  # with the run at the 400 MHz code, 155 to 520 MHz over the corners
TABLE_STOP = 22e-9
LONG_STOP = 42e-9
TABLE_WINDOW = (10e-9, 22e-9)  # the rail is within about 1 mV of its level from 10 ns
DAC_HOLD = tuning.FIRST_HOLD
DAC_CODES = (0, 0, 63, 4032, 4095)
DAC_CHECK = 1.0  # of a binary LSB
# each point of the five-code sweep jumps by up to 3969 codes, and at the transfer's 1e-5
# Newton stopped 0.4 uA short at codes 4032 and 4095 at tt
DAC_RELTOL = 1e-7
INJECTION_EDGE = 1  # the reference edge at 22 ns
INJECTION_ERROR = 100e-12
REACH_ERROR = 300e-12
PULSE_GUARD = 0.1e-9  # crossings this close after the switch pulse are left out
PULSE_LEAD = 0.5e-9  # and this close before it
KICK_CYCLES = 3
PULSE_TAIL = 3.4e-9  # one ring period after the pulse and its crossing
APERTURE_STEPS = 4
APERTURE_RANGE = (-20e-12, 236e-12)
RATIOS = (5, 8, 9)
SEEDS = (1, 2, 3, 4)
STEPS_LSB = (1, 2)
TRACKING_GAIN = 0  # the highest
MODEL_TIMEOUT = 600  # seconds for one model run, far above the few it takes

# bias start-up: ramp to 1 us, trim 1000 to 12 us then 1001, a 0.2 mA load step at 18 us;
# the rail settles through r1 and the 10 pF across it (0.7 us), so it is read 6 us after each change
BIAS_STOP = 24e-6
TRIM_STEP = 12e-6
LOAD_STEP = 18e-6
LIGHT_LOAD = 36e-6  # mirror reference, 10 times this on vreg
HEAVY_LOAD = 56e-6


def fail(message):
    toplevel.fail("model", message)


# bias and rail

def bias_deck(corner):
    return f"""* bias start-up at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=trap

* supply ramp, enable and trim
vsup vdd 0 pwl 0 0 1u {{vdd}}
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
vtrim0 trim0_source 0 pwl 0 0 {TRIM_STEP} 0 {TRIM_STEP + 1e-9} {{vdd}}
rtrim0 trim0_source trim0 1k

* bandgap with its idac diode, regulator
xbandgap vdd 0 en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat_bandgap bg_ready bandgap
xdac_diode ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=4u m=60
vntat intat intat_bandgap 0
xregulator vdd 0 en ibias_reg intat vreg reg_ready regulator
cbg_ready bg_ready 0 5f
creg_ready reg_ready 0 5f

* load: nmos mirror 1:10, 0.4 mA, 0.6 mA from the step
iref 0 load_gate pwl 0 {LIGHT_LOAD} {LOAD_STEP} {LIGHT_LOAD} {LOAD_STEP + 100e-12} {HEAVY_LOAD}
xload_ref load_gate load_gate 0 0 sg13_lv_nmos w=2u l=0.5u
vload vreg load_drain 0
xload load_drain load_gate 0 0 sg13_lv_nmos w=2u l=0.5u m=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n {BIAS_STOP} 0 1n
linearize v(bg_ready) v(reg_ready) v(vreg) v(xregulator.sense) i(vntat) i(vload)
wrdata bias.txt v(bg_ready) v(reg_ready) v(vreg) v(xregulator.sense) i(vntat) i(vload)
.endc
.end
"""


def last_rise(time, value, level, before):
    rising = measure.crossings(time, value, level, 1)
    rising = rising[rising < before]
    if len(rising) == 0:
        raise BenchError("a ready never rises in the bias run")
    if value[np.searchsorted(time, before)] < level:
        raise BenchError("a ready is low at the end of the bias start-up")
    return float(rising[-1])


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise BenchError("an empty averaging window")
    return float(np.mean(value[inside]))


def bias(corner):
    """Ready times, rail, sense voltage and NTAT current, the trim's effect and the rail's settling.

    Equation 5 is fitted as vreg = gain Vs - R1 Intat: R1 from the trim step,
    which moves Intat alone, and the gain from the rail at trim 1000, so that it
    also holds the tap's fixed current.
    """
    toplevel.run_ngspice(corner, "bias", bias_deck(corner))
    data = measure.read_wrdata(corner.folder / "bias.txt")
    time = data["time"]
    half = corner.vdd / 2
    bandgap = last_rise(time, data["v(bg_ready)"], half, TRIM_STEP)
    regulator = last_rise(time, data["v(reg_ready)"], half, TRIM_STEP)
    vreg = window_mean(time, data["v(vreg)"], TRIM_STEP - 0.5e-6, TRIM_STEP)
    # the amplifier holds the tap at the sense node, 0.44 of the replicas' mean
    sense = window_mean(time, data["v(xregulator.sense)"], TRIM_STEP - 0.5e-6, TRIM_STEP)
    # ngspice gives the current into vntat's positive node, the regulator's side
    intat = window_mean(time, data["i(vntat)"], TRIM_STEP - 0.5e-6, TRIM_STEP)
    trimmed = window_mean(time, data["v(vreg)"], LOAD_STEP - 0.5e-6, LOAD_STEP)
    intat_trimmed = window_mean(time, data["i(vntat)"], LOAD_STEP - 0.5e-6, LOAD_STEP)
    if abs(intat_trimmed - intat) < 1e-9:
        raise BenchError("the trim step does not move the NTAT current")
    slope = (trimmed - vreg) / (intat_trimmed - intat)

    final = window_mean(time, data["v(vreg)"], BIAS_STOP - 0.1e-6, BIAS_STOP)
    after = time >= LOAD_STEP
    deviation = np.abs(data["v(vreg)"][after] - final)
    peak = int(np.argmax(deviation))
    below = np.nonzero(deviation[peak:] < deviation[peak] / np.e)[0]
    if len(below) == 0:
        raise BenchError("vreg does not settle after the load step")
    tau = float(time[after][peak + below[0]] - LOAD_STEP)
    # the ntat current is sourced into the tap, so vreg falls as it rises
    return {"bg_ready_s": bandgap, "reg_ready_s": max(regulator - bandgap, 0.0), "reg_tau_s": tau,
            "vreg_v": vreg, "reg_vs_v": sense, "reg_r1_ohm": -slope, "intat_a": intat,
            "reg_gain": (vreg - slope * intat) / sense, "intat_step_a": intat_trimmed - intat}


# dac

def dac(corner):
    """Cell currents from one DC sweep through DAC_CODES at a held output.

    The sweep's first point repeats code 0 and is dropped, because the sweep's
    own operating point can land on the bias's other solution (tuning bench).
    The cells' sum must give code 4095 within DAC_CHECK of a code.
    """
    steps = " : ".join(f"(v(step) < {index + 0.5}) ? {code}" for index, code in enumerate(DAC_CODES[:-1]))
    name = "dac"
    text = tuning.bias(corner, "idac cells") + f""".option reltol={DAC_RELTOL:g}

* code lines
vstep step 0 0
bcode code 0 v = {steps} : {DAC_CODES[-1]}
{tuning.code_lines()}
* dac
xidac vdd 0 ibias_dac
+ {' '.join(toplevel.line_names())}
+ iosc_dac idac
vsense iosc_dac iosc 0
vhold iosc 0 {DAC_HOLD:.6f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep 0 {len(DAC_CODES) - 1} 1
wrdata {name}.txt v(code) i(vsense) v(reg_ready)
.endc
.end
"""
    toplevel.run_ngspice(corner, name, text)
    data = measure.read_sweep(corner.folder / f"{name}.txt")
    if len(data.get("i(vsense)", [])) != len(DAC_CODES) or data["v(reg_ready)"][1:].min() < corner.vdd / 2:
        raise BenchError(f"{name}: the sweep does not hold its {len(DAC_CODES)} codes with the regulator ready")
    codes = np.rint(data["v(code)"]).astype(int).tolist()
    if codes != list(DAC_CODES):
        raise BenchError(f"{name}: swept codes {codes}")
    # ngspice gives the branch current flowing into the positive node, here out of the DAC
    current = dict(zip(DAC_CODES[1:], data["i(vsense)"][1:]))
    cells = {"dac_offset_a": float(current[0]),
             "dac_binary_lsb_a": float((current[63] - current[0]) / 63),
             "dac_therm_cell_a": float((current[4032] - current[0]) / 63)}
    check = cells["dac_offset_a"] + 63 * cells["dac_therm_cell_a"] + 63 * cells["dac_binary_lsb_a"]
    if abs(check - current[4095]) > DAC_CHECK * cells["dac_binary_lsb_a"]:
        raise BenchError(f"{name}: the cells sum to {check * 1e6:.3f} uA at code 4095 against "
                         f"{current[4095] * 1e6:.3f} uA")
    return cells


def dac_current(cells, code):
    return cells["dac_offset_a"] + cells["dac_therm_cell_a"] * (code >> 6) + cells["dac_binary_lsb_a"] * (code & 63)


# ring

def table_run(corner, code, start):
    """Ring frequency at a static code over TABLE_WINDOW, the samplers running.

    A ring too slow for two rising crossings there is run again to LONG_STOP.
    """
    name = f"table_{code}"
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.vreg)", *STROBES]
    for stop in (TABLE_STOP, LONG_STOP):
        toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, NEVER, start + toplevel.static_code(code))
                             + toplevel.transient(stop, vectors, name, NEWTON_ONLY))
        found = toplevel.edges(corner, measure.read_wrdata(corner.folder / f"{name}.txt"))
        rising = found["rising"]
        if len(rising[(rising >= TABLE_WINDOW[0]) & (rising <= stop)]) >= 2:
            return window_frequency(rising, name, (TABLE_WINDOW[0], stop))
    raise BenchError(f"{name}: fewer than two rising crossings from {TABLE_WINDOW[0] * 1e9:.0f} to "
                     f"{LONG_STOP * 1e9:.0f} ns")


def window_frequency(rising, name, window=TABLE_WINDOW):
    """Whole periods between the first and last rising crossing inside the window."""
    inside = rising[(rising >= window[0]) & (rising <= window[1])]
    if len(inside) < 2:
        raise BenchError(f"{name}: fewer than two rising crossings in the window")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def free_at(corner, name, code, start):
    """The deck at a static code with injection off, past its first injecting edge,
    with the ring's crossings and the frequency over the reference cycle before it."""
    stop = REFERENCE_START + INJECTION_EDGE / REFERENCE + 0.5 / TARGET_HZ + PULSE_TAIL + 0.5e-9
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.vreg)", "v(clk_out0)", "v(div)",
               *STROBES]
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, 0.0, NEVER, start + toplevel.static_code(code))
                         + toplevel.transient(stop, vectors, name, NEWTON_ONLY))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = toplevel.edges(corner, data)
    found["frequency"] = window_frequency(found["rising"], name)
    # the divider counts the falling edges of clk_out0
    out = measure.crossings(data["time"], data["v(clk_out0)"], corner.vdd / 2, -1)
    div = measure.crossings(data["time"], data["v(div)"], corner.vdd / 2, 1)
    div = div[div > REFERENCE_START]
    if len(div) == 0 or len(out) == 0:
        raise BenchError(f"{name}: no div or clk_out0 edge")
    before = out[out < div[0]]
    if len(before) == 0:
        raise BenchError(f"{name}: no clk_out0 edge before a div edge")
    found["divider_delay"] = float(div[0] - before[-1])
    found["kick"] = strobe_kick(found, name)
    return found


def strobe_kick(found, name):
    """Extra time of the ring cycle that holds the sampling edge after RAIL_SETTLE,
    against the mean of the KICK_CYCLES before it: the samplers' load and kick,
    once a reference cycle, which the table's windows leave out."""
    rising = found["rising"]
    strobe = found["strobe"][found["strobe"] > toplevel.RAIL_SETTLE][0]
    holding = int(np.searchsorted(rising, strobe))
    if holding < KICK_CYCLES + 1 or holding >= len(rising):
        raise BenchError(f"{name}: the ring cycles around the sampling edge are not all in the run")
    periods = np.diff(rising[holding - KICK_CYCLES - 1:holding + 1])
    return float(periods[-1] - np.mean(periods[:-1]))


def target(codes, frequencies):
    """Code of N*fref by power law between the two table points around it."""
    order = np.argsort(codes)
    codes, frequencies = np.asarray(codes)[order], np.asarray(frequencies)[order]
    if not frequencies[0] < TARGET_HZ < frequencies[-1]:
        raise BenchError(f"{TARGET_HZ / 1e6:.0f} MHz lies outside {frequencies[0] / 1e6:.1f} to "
                         f"{frequencies[-1] / 1e6:.1f} MHz")
    upper = int(np.searchsorted(frequencies, TARGET_HZ))
    exponent = np.log(frequencies[upper] / frequencies[upper - 1]) / np.log(codes[upper] / codes[upper - 1])
    return codes[upper - 1] * (TARGET_HZ / frequencies[upper - 1]) ** (1 / exponent)


# injection

def shift_for(free, aperture, error, direction):
    """Reference shift that puts a stage-0 crossing of the given direction error after
    the sampling instant of the first injecting edge."""
    period = 1 / TARGET_HZ
    strobe = free["strobe"][free["strobe"] > free["reference"][INJECTION_EDGE]][0]
    instant = strobe + aperture
    crossings = free["rising"] if direction > 0 else free["falling"]
    crossing = crossings[np.argmin(np.abs(crossings - instant))]
    return (crossing - error - instant + period / 2) % period - period / 2


def displacement(free, found, pulse, direction):
    """Shift of the ring's phase across the pulse: its crossings after the pulse
    less those before it, each against the free run's crossing nearest in time.

    The free run carries the samplers' kick of its own sampling edge, so the
    shift is the pulse's alone. The reference moves the samplers' load on the
    ring, so the crossings before the pulse already differ from the free run
    by a few picoseconds, and that difference is taken off. The crossings
    before it end PULSE_LEAD ahead of the pulse, because the reference edge
    that starts the pulse also clocks the samplers.
    """
    key = "rising" if direction > 0 else "falling"
    own, reference = found[key], free[key]

    def offsets(times):
        index = np.clip(np.searchsorted(reference, times), 1, len(reference) - 1)
        nearest = np.where(times - reference[index - 1] <= reference[index] - times,
                           reference[index - 1], reference[index])
        return times - nearest

    before = own[(own < pulse[0] - PULSE_LEAD) & (own > pulse[0] - PULSE_LEAD - 2 / TARGET_HZ)]
    after = own[(own > pulse[1] + PULSE_GUARD) & (own < pulse[1] + PULSE_GUARD + 2 / TARGET_HZ)]
    after = after[after < reference[-1] + 0.5 / TARGET_HZ]
    if len(before) == 0 or len(after) == 0:
        raise BenchError("no ring crossing on one side of the injection pulse")
    return float(np.mean(offsets(after)) - np.mean(offsets(before))), float(np.mean(offsets(before)))


def pulse_run(corner, name, code_section, free, aperture, error, direction):
    """One injection pulse from a known phase error: the error before it and the
    shift of the ring's phase that it causes."""
    shift = shift_for(free, aperture, error, direction)
    injecting = REFERENCE_START + shift + INJECTION_EDGE / REFERENCE
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", "v(xdut.xcore.inj)", *STROBES]
    stop = injecting + PULSE_TAIL
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, shift, injecting - 0.5 / REFERENCE, code_section)
                         + toplevel.transient(stop, vectors, name, NEWTON_ONLY))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = toplevel.edges(corner, data)
    half = corner.vdd / 2
    rise = measure.crossings(data["time"], data["v(xdut.xcore.inj)"], half, 1)
    fall = measure.crossings(data["time"], data["v(xdut.xcore.inj)"], half, -1)
    rise = rise[rise > injecting - 0.1e-9]
    if len(rise) == 0 or len(fall[fall > rise[0]]) == 0:
        raise BenchError(f"{name}: no whole switch pulse after the injecting edge")
    pulse = (float(rise[0]), float(fall[fall > rise[0]][0]))
    moved, loaded = displacement(free, found, pulse, direction)
    return error + loaded, moved


def injection(corner, code_section, free, aperture, direction, tag, reach=True):
    """Strength and no-correction instant on one crossing, from two pulses at
    +-INJECTION_ERROR, and the smaller of the corrections at +-REACH_ERROR.

    A pulse moves the ring's phase by -beta (e - x), with e the crossing's error
    against the sampling instant and x the error at which the pulse corrects
    nothing, so two starting errors give both. The correction at the larger
    errors bounds the frequency offset that injection alone holds.
    """
    moved = {}
    for error in (INJECTION_ERROR, -INJECTION_ERROR) + ((REACH_ERROR, -REACH_ERROR) if reach else ()):
        name = f"pulse_{tag}_{'late' if error > 0 else 'early'}_{abs(error) * 1e12:.0f}ps"
        moved[error] = pulse_run(corner, name, code_section, free, aperture, error, direction)
    (late, late_moved), (early, early_moved) = moved[INJECTION_ERROR], moved[-INJECTION_ERROR]
    beta = (early_moved - late_moved) / (late - early)
    if not 0 < beta <= 1.5:
        raise BenchError(f"injection on the {tag} crossing has a strength of {beta:.3f}")
    skew = (late_moved + early_moved) / (2 * beta) + (late + early) / 2
    print(f"injection on the {tag} crossing: {late * 1e12:+.1f} ps moved {late_moved * 1e12:+.2f} ps, "
          f"{early * 1e12:+.1f} ps moved {early_moved * 1e12:+.2f} ps: beta {beta:.3f}, "
          f"no correction at {skew * 1e12:+.2f} ps from the sampling instant")
    if not reach:
        return beta, skew, None
    corrections = [abs(moved[error][1]) for error in (REACH_ERROR, -REACH_ERROR)]
    print(f"injection on the {tag} crossing: corrections of {corrections[0] * 1e12:.1f} and "
          f"{corrections[1] * 1e12:.1f} ps at {REACH_ERROR * 1e12:+.0f} and {-REACH_ERROR * 1e12:+.0f} ps")
    return beta, skew, min(corrections) * REFERENCE


# characterisation

def characterise(corner):
    started = clock.time()
    parameters = bias(corner)
    print(f"bias: bandgap ready {parameters['bg_ready_s'] * 1e6:.2f} us, regulator ready "
          f"{parameters['reg_ready_s'] * 1e6:.2f} us later, vreg {parameters['vreg_v']:.4f} V, "
          f"sense {parameters['reg_vs_v']:.4f} V, intat {parameters['intat_a'] * 1e6:.3f} uA, "
          f"settling {parameters['reg_tau_s'] * 1e9:.1f} ns, {clock.time() - started:.0f} s")

    rise = dac_start.run(corner)
    delay, tau = dac_start.fit(rise)
    parameters.update({"dac_start_delay_s": delay, "dac_start_tau_s": tau})
    print(f"dac start: within 0.1% {rise['settle'] * 1e6:.3f} us after en, fitted {delay * 1e6:.3f} us dead and "
          f"{tau * 1e6:.3f} us, {clock.time() - started:.0f} s")

    cells = dac(corner)
    parameters.update(cells)
    print(f"dac: {cells['dac_therm_cell_a'] * 1e6:.3f} uA a thermometer cell, "
          f"{cells['dac_binary_lsb_a'] * 1e9:.2f} nA a binary LSB, {clock.time() - started:.0f} s")

    start = toplevel.start_point(corner, FIRST_CODE)
    codes, frequencies = [], []
    for code in TABLE_CODES:
        frequencies.append(table_run(corner, code, start))
        codes.append(code)
        print(f"table: code {code}, {dac_current(cells, code) * 1e6:.2f} uA, {frequencies[-1] / 1e6:.3f} MHz")
    code = int(round(target(codes, frequencies)))
    free = free_at(corner, "free_target", code, start)
    codes.append(code)
    frequencies.append(free["frequency"])
    print(f"table: code {code}, {dac_current(cells, code) * 1e6:.2f} uA, {free['frequency'] / 1e6:.3f} MHz (the 400 MHz "
          f"estimate)")

    aperture = toplevel.aperture(corner, code, free, APERTURE_STEPS, *APERTURE_RANGE, extra=start,
                                 ladder=NEWTON_ONLY)
    section = start + toplevel.static_code(code)
    beta, skew, reach = injection(corner, section, free, aperture, 1, "rising")

    # every table frequency takes the samplers' kick of one reference cycle
    scale = 1 - free["kick"] * REFERENCE
    order = np.argsort(codes)
    parameters["ring_points"] = len(codes)
    # the lowest current that the table shows running
    parameters["ring_min_current_a"] = float(dac_current(cells, min(codes)))
    for index, position in enumerate(order):
        parameters[f"ring_current_a_{index}"] = float(dac_current(cells, codes[position]))
        parameters[f"ring_frequency_hz_{index}"] = float(frequencies[position] * scale)
    parameters.update({"inj_beta": beta,
                       "inj_lock_range": reach,
                       # the falling crossing is taken as the rising one's mirror image
                       "skew_rising_s": skew, "skew_falling_s": skew,
                       # the sampling instant already holds the sampler's own offset
                       "sampler_offset_s": 0.0,
                       "divider_delay_s": free["divider_delay"]})
    print(f"sampling instant {aperture * 1e12:.1f} ps after sclk falls; samplers' kick {free['kick'] * 1e12:.1f} ps "
          f"a reference cycle; characterisation {clock.time() - started:.0f} s")
    return parameters


def write_parameters(path, parameters, corner):
    lines = [f"# model parameters from the transistor runs of this bench at {corner.name}\n"]
    for name, value in parameters.items():
        if name == "ring_points":
            lines.append(f"{name} {int(value)}\n")
        else:
            lines.append(f"{name} {value:.9g}\n")
    path.write_text("".join(lines))


# model runs

FIGURE = re.compile(r"^(\w+) = (\S+)", re.MULTILINE)
NO_LOCK = re.compile(r"fail (cal_fail|no lock within \d+ reference cycles)$")
# verilator prints one of these for every failed assertion, $error and $fatal
STOPPED = re.compile(r"^(?:\[\d+\] )?%(?:Error|Fatal)[^:]*: (.*)$", re.MULTILINE)
# the bench's own end on a failed result, and the line that follows every stop
BENCH_END = re.compile(r"in model_bench\.finish_fail: model_bench: |Verilog \$stop$")


def assertion_failure(output):
    """The message of the first failed assertion in a model run's output, or None."""
    for message in STOPPED.findall(output):
        if not BENCH_END.search(message):
            return message
    return None


def model_run(corner, parameters, test, allowed=None, **arguments):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing, run make first")
    command = [str(MODEL), f"+params={parameters}", f"+test={test}"] + [f"+{key}={value}"
                                                                       for key, value in arguments.items()]
    tag = "_".join([test] + [f"{key}{value}" for key, value in arguments.items()])
    log = corner.folder / f"model_{tag}.log"
    try:
        result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model's {tag} run did not end in {MODEL_TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    # a failed check counts even where the run's result line would be accepted
    failed = assertion_failure(result.stdout + result.stderr)
    if failed:
        raise BenchError(f"the model's {tag} run stopped on an assertion ({failed}), see {log}")
    figures = dict(FIGURE.findall(result.stdout))
    outcome = figures.get("result")
    if result.returncode != 0 or outcome != "ok":
        found = re.search(r"^result = (.*)$", result.stdout, re.MULTILINE)
        if allowed and found and allowed.match(found.group(1)):
            figures["outcome"] = found.group(1)
            return figures, result.stdout
        raise BenchError(f"the model's {tag} run failed ({found.group(1) if found else 'no result line'}), "
                         f"see {log}")
    return figures, result.stdout


def number(figures, name, tag):
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        raise BenchError(f"the model's {tag} run printed no {name}") from None


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        parameters = characterise(corner)
        path = corner.folder / "model_parameters.txt"
        write_parameters(path, parameters, corner)

        worst_lock = 0.0
        for ratio in RATIOS:
            times = []
            for seed in SEEDS:
                figures, _ = model_run(corner, path, "cold_start", allowed=NO_LOCK, ratio=ratio, seed=seed)
                if "outcome" in figures:
                    # a run that ends without lock counts at the model run's bound, which fails the row
                    times.append(number(figures, "lock_bound_us", f"cold start at N = {ratio}"))
                    print(f"model cold start at N = {ratio}, seed {seed}: no lock ({figures['outcome']}), "
                          f"counted at the run's bound of {times[-1]:.0f} us")
                else:
                    times.append(number(figures, "lock_us", f"cold start at N = {ratio}"))
            print(f"model cold start at N = {ratio}: " + ", ".join(f"{value:.2f}" for value in times)
                  + f" us over seeds {', '.join(str(seed) for seed in SEEDS)}")
            worst_lock = max(worst_lock, max(times))

        bandwidths = []
        for step in STEPS_LSB:
            figures, _ = model_run(corner, path, "bandwidth", step_lsb=step, gain=TRACKING_GAIN)
            bandwidths.append(number(figures, "track_bw_mhz", f"bandwidth at {step} LSB"))
            print(f"model tracking bandwidth after a {step} LSB step at gain {TRACKING_GAIN}: "
                  f"{bandwidths[-1]:.3f} MHz")
    except (BenchError, measure.MeasureError) as error:
        fail(str(error))
    print("lock_us and track_bw_mhz from the real-number model, its parameters from this bench's transistor "
          f"runs at {corner.name}; whole bench {clock.time() - started:.0f} s")
    print(f"lock_us = {worst_lock:.3f}")
    print(f"track_bw_mhz = {max(bandwidths):.4f}")


if __name__ == "__main__":
    main()
