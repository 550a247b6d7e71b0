#!/usr/bin/env python3
"""Random jitter estimate at 400 MHz from the ring's impulse sensitivity and .noise, run by signoff as the bench `jitter`."""

import json
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import jitter_budget  # noqa: E402
import measure  # noqa: E402
import toplevel  # noqa: E402
from toplevel import NEVER, NEWTON_ONLY, RAIL_SETTLE, RATIO, REFERENCE, TARGET_HZ, BenchError  # noqa: E402

FIRST_CODE = toplevel.FIRST_CODE
RING_NODES = [f"{side}{stage}" for stage in range(4) for side in "pn"]
KICK_NODE = "p0"

# charge kicks
# 1 fC moved the extracted ring's phase by up to 14 ps, where a negative kick departed
# 15.2% from its partner at tt
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
KICK_SPACING = 2  # whole ring cycles from one kick to the next
KICK_PHASES = 20  # positive kicks spread over one cycle
CHECK_KICKS = 4  # negative kicks for the linearity check
KICK_START = RAIL_SETTLE + 9e-9
SKIPPED_CROSSINGS = 1  # crossings after a kick left out of the fit
# largest time step of the kick run, about 250 a cycle; the shared 50 ps left six points a
# cycle on the rail's ripple at eight times the ring frequency, and the kicks' breakpoints
# moved that grid, so a negative kick read -0.03 ps/fC against its partner's -4.52 at tt
KICK_STEP = 10e-12
# largest departure of a negative kick from its positive partner, of the ISF's peak;
# two positive kicks at nearly the same phase differed by up to 10% of the peak at tt
# with the 50 ps step
LINEARITY = 0.15

# bias points and noise
BIAS_POINTS = 12
NOISE_SWEEP = "dec 5 1k 1g"
RAIL_LOAD = 2e-3  # extra load on vreg, about 3 mV at tt
CURRENT_STEP = 3e-6  # extra current into the ring's mirror, about 1% of the DAC's
QUIET_CYCLES = 4
STEP_SETTLE = 12e-9
STEP_WINDOW = 8e-9  # three rising crossings at least; 6 ns held only two at 2.48 ns a cycle
# the rail load ramps in and the rail is read once its ringing has settled; a 50 ps step
# pulled vreg 180 mV down, and 12 ns later it still rang 1 mV above its level
RAIL_RAMP = 10e-9
RAIL_STEP_SETTLE = 30e-9
REGULATOR_DEVICES = re.compile(r"xdut\.(xregulator|xbandgap)\.")
DEVICE_TOTAL = re.compile(r"^onoise_(n\..*\.(nsg13_lv_[np]mos|nr1))$")

# injected run
INJECTED_CYCLES = 2
INJECTION_OFFSET = 320e-12
LEAST_CORRECTION = 20e-12

# tracker step in lock, a cycle, at the reset gain (register gains 0 to 2 all step 1/32 LSB)
TRACKING_STEP = 2 ** -5


def fail(message):
    toplevel.fail("jitter", message)


# free runs

def quiet_period(free, code, exponent):
    """Ring period with the reference held, from the cycles of a free run that
    hold no sampling edge, scaled to code by the search's power law."""
    start = free["window"][0] + 0.5 / REFERENCE
    _, around = measure.sampler_phase_periods(free["rising"], free["strobe"], start, free["time"][-1])
    return around * (free["code"] / code) ** exponent


# impulse sensitivity

def kick_times(period):
    """Kick instants, each KICK_SPACING whole cycles and 1/KICK_PHASES of a cycle
    after the last, with a negative kick a whole number of cycles after every
    fifth, at the same phase, for the linearity check."""
    times, charges = [], []
    instant = KICK_START
    for index in range(KICK_PHASES):
        times.append(instant)
        charges.append(KICK_CHARGE)
        if index % (KICK_PHASES // CHECK_KICKS) == 2:
            instant += KICK_SPACING * period
            times.append(instant)
            charges.append(-KICK_CHARGE)
        instant += (KICK_SPACING + 1 / KICK_PHASES) * period
    return np.array(times), np.array(charges)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def kick_source(times, charges):
    level = 1 / KICK_WIDTH  # a trapezoid of KICK_EDGE ramps holds charge * level for KICK_WIDTH
    points = [(0, 0)]
    for start, charge in zip(times, charges):
        points += [(start, 0), (start + KICK_EDGE, charge * level), (start + KICK_WIDTH, charge * level),
                   (start + KICK_WIDTH + KICK_EDGE, 0)]
    return f"ikick 0 xdut.xcore.{KICK_NODE} {pwl(points)}\n"


def step_sources(current_on, rail_on):
    """A small step of the mirror current, then in its place a load step on the rail."""
    edge = 50e-12
    current = [(0, 0), (current_on, 0), (current_on + edge, CURRENT_STEP), (rail_on, CURRENT_STEP), (rail_on + edge, 0)]
    rail = [(0, 0), (rail_on, 0), (rail_on + RAIL_RAMP, RAIL_LOAD)]
    return f"icurrentup 0 xdut.iosc {pwl(current)}\nirailload xdut.vreg 0 {pwl(rail)}\n"


def impulse_sensitivity(corner, code, guess, period):
    """Charge kicks into p0 in one transient, with the reference held still so that
    the samplers stay in reset and the ring runs exactly periodic between kicks,
    then the ring's frequency against its current and its rail from two steps.

    The kicks are timed from period, the ring's period with the reference held
    as far as it is known ahead of the run, and their phases are taken from the
    run itself.
    """
    times, charges = kick_times(period)
    quiet = times[-1] + (KICK_SPACING + 1) * period
    current_on = quiet + QUIET_CYCLES * period
    rail_on = current_on + STEP_SETTLE + STEP_WINDOW
    stop = rail_on + RAIL_STEP_SETTLE + STEP_WINDOW
    vectors = [f"v(xdut.xcore.{node})" for node in RING_NODES] + ["v(xdut.vreg)"]
    name = "kicks"
    control, found = toplevel.TRANSIENT_LINE.subn(lambda line: f"{line.group(1)}{KICK_STEP:g}",
                                                  toplevel.transient(stop, vectors, name, NEWTON_ONLY))
    if found != 1:
        raise BenchError(f"{found} transient lines where the kick run sets its time step on one")
    points = toplevel.run_ngspice(corner, name, toplevel.deck(corner, NEVER, NEVER, guess + toplevel.static_code(code)
                                                              + kick_source(times, charges)
                                                              + step_sources(current_on, rail_on))
                                  + control)
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = fit_kicks(data, times, charges, quiet)
    found["points"] = points
    found.update(steps(data, (quiet, current_on), (current_on + STEP_SETTLE, rail_on),
                       (rail_on + RAIL_STEP_SETTLE, stop)))
    return found


def steps(data, base, current, rail):
    """Sensitivities of the frequency to the mirror current and the rail, each window
    against the quiet one before the steps."""
    time = data["time"]
    stage = data["v(xdut.xcore.p0)"] - data["v(xdut.xcore.n0)"]
    rising = measure.crossings(time, stage, 0.0, 1)
    frequency = {}
    level = {}
    for label, (start, stop) in (("base", base), ("current", current), ("rail", rail)):
        inside = rising[(rising >= start) & (rising <= stop)]
        if len(inside) < 3:
            raise BenchError(f"fewer than three crossings in the {label} window")
        frequency[label] = (len(inside) - 1) / (inside[-1] - inside[0])
        grid = np.linspace(inside[0], inside[-1], 1001)
        level[label] = float(np.mean(np.interp(grid, time, data["v(xdut.vreg)"])))
    rail_step = level["rail"] - level["base"]
    if not rail_step < -0.5e-3:
        raise BenchError(f"the {RAIL_LOAD * 1e3:g} mA load moved vreg by {rail_step * 1e3:.3f} mV only")
    per_volt = (frequency["rail"] - frequency["base"]) / rail_step
    per_amp = (frequency["current"] - frequency["base"]) / CURRENT_STEP
    print(f"steps: {frequency['base'] / 1e6:.3f} MHz at vreg {level['base']:.4f} V, "
          f"{frequency['current'] / 1e6:.3f} MHz with {CURRENT_STEP * 1e6:g} uA more mirror current, "
          f"{frequency['rail'] / 1e6:.3f} MHz with the rail {rail_step * 1e3:.3f} mV down")
    if per_volt <= 0 or per_amp <= 0:
        raise BenchError("the ring does not speed up with its rail and its current")
    return {"per_volt": per_volt, "per_amp": per_amp, "rail": level["base"], "base_frequency": frequency["base"]}


def fit_kicks(data, times, charges, stop):
    time = data["time"]
    stage = data["v(xdut.xcore.p0)"] - data["v(xdut.xcore.n0)"]
    rising = measure.crossings(time, stage, 0.0, 1)
    rising = rising[(rising > RAIL_SETTLE) & (rising < stop)]
    before = rising[rising < times[0]]
    if len(before) < 3:
        raise BenchError("fewer than three crossings before the first kick")
    period = float(np.mean(np.diff(before)))

    # Both crossings of stage 0 go into the fit, as a grid of half periods with
    # an offset on the falling ones. With the rising ones alone, a kick every
    # 2.05 cycles leaves one crossing between kicks once the first is dropped,
    # and the period then trades against a common part of every step.
    both = measure.crossings(time, stage, 0.0, 0)
    both = both[(both > before[0] - period / 4) & (both < stop)]
    falling = (np.interp(both + 1e-13, time, stage) < 0).astype(float)
    kicked = np.searchsorted(times, both) - 1
    keep = np.ones(len(both), bool)
    for start in times:
        keep[np.nonzero(both > start)[0][:SKIPPED_CROSSINGS]] = False
    index = np.arange(len(both), dtype=float)
    columns = [np.ones(len(both)), falling, index, index ** 2] + [(kicked >= kick).astype(float) for kick in range(len(times))]
    design = np.array(columns).T[keep]
    solution, *_ = np.linalg.lstsq(design, both[keep], rcond=None)
    residual = both[keep] - design @ solution
    steps = solution[4:]
    previous = rising[np.searchsorted(rising, times) - 1]
    phases = ((times + (KICK_WIDTH + KICK_EDGE) / 2 - previous) / period) % 1

    # a late crossing is a phase moved back
    sensitivity = -steps / charges
    positive = charges > 0
    order = np.argsort(phases[positive])
    isf_phase = phases[positive][order]
    isf = sensitivity[positive][order]
    # each negative kick follows its positive partner by whole cycles
    partners = np.nonzero(~positive)[0] - 1
    departure = float(np.max(np.abs(sensitivity[~positive] - sensitivity[partners])) / np.max(np.abs(isf)))
    spread = float(np.max(np.abs(phases[~positive] - phases[partners])))
    for phase, value, charge in zip(phases, sensitivity, charges):
        print(f"kick at phase {phase:.3f}, {charge * 1e15:+.2f} fC: {value * 1e-3:+.3f} ps/fC")
    rms = float(np.sqrt(np.mean(residual ** 2)))
    print(f"kick run: {len(times)} kicks, period {period * 1e12:.2f} ps, fit residual {rms * 1e12:.3f} ps rms, "
          f"negative kicks off their partners by up to {departure * 100:.1f}% of the peak, "
          f"{spread:.4f} of a cycle apart")
    if departure > LINEARITY:
        raise BenchError(f"the kicks are not linear: a negative kick departs by {departure * 100:.1f}% of the peak")
    return {"phase": isf_phase.tolist(), "seconds_per_coulomb": isf.tolist(), "period": period,
            "linearity": departure, "fit_rms": rms, "bias": bias_points(data, rising, times[0]),
            "residual": residual}


def bias_points(data, rising, first_kick):
    """Ring node voltages at BIAS_POINTS phases of the last whole cycle before the first kick."""
    whole = rising[rising < first_kick]
    start, stop = whole[-2], whole[-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = start + phases * (stop - start)
    voltages = {node: np.interp(instants, data["time"], data[f"v(xdut.xcore.{node})"]).tolist() for node in RING_NODES}
    return {"phase": phases.tolist(), "voltages": voltages}


# device noise

def read_raw(path):
    """Vectors of a real binary ngspice rawfile."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary rawfile")
    header = blob[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        rows = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1]
        first = header.index("Variables:") + 1
        names = [line.split()[1] for line in header[first:first + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unreadable header ({error})") from None
    if "complex" in flags:
        raise BenchError(f"{path}: complex data where a noise plot is real")
    values = np.frombuffer(blob[marker + 8:], dtype="<f8")
    if values.size != count * rows:
        raise BenchError(f"{path}: {values.size} values for {count} vectors of {rows} points")
    table = values.reshape(rows, count)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def device_groups(netlist):
    """Patterns for the DAC's devices, the ring's mirror diode among them, and the ring's own.

    The diode is found by its gate and one channel terminal on iosc, because a drawn ring's
    devices are renumbered by the extraction.
    """
    text = netlist.read_text(errors="replace")
    body = re.search(r"^\s*\.subckt\s+ring\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"{netlist} holds no ring")
    diodes = [fields[0].lower() for fields in (line.split() for line in body.group(0).splitlines()[1:])
              if len(fields) > 3 and fields[0][0].lower() in "xm" and fields[2] == "iosc"
              and "iosc" in (fields[1], fields[3])]
    if not diodes:
        raise BenchError("no diode on iosc in the ring")
    names = "|".join(re.escape(name) for name in diodes)
    dac = re.compile(rf"xdut\.(xidac|xbandgap|xcore\.xring\.({names}))\.")
    ring = re.compile(rf"xdut\.xcore\.xring\.(?!({names})\.)")
    return dac, ring, len(diodes)


def group_density(vectors, pattern):
    """Sum of the output noise power of the devices whose instance matches pattern, V^2/Hz."""
    total = None
    found = 0
    for name, values in vectors.items():
        matched = DEVICE_TOTAL.match(name)
        if matched and pattern.search(matched.group(1)):
            power = values ** 2
            total = power if total is None else total + power
            found += 1
    if not found:
        raise BenchError(f"no device noise matches {pattern.pattern}")
    return total, found


def checked(path):
    """Vectors of a noise plot whose device densities add up to its output noise.

    Every device total is in V/sqrt(Hz), so their powers must sum to the output
    noise, less what the testbench's own resistors add.
    """
    vectors = read_raw(path)
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise BenchError(f"{path}: no output noise in the plot")
    devices = sum(values ** 2 for name, values in vectors.items() if DEVICE_TOTAL.match(name))
    share = devices / np.maximum(vectors["onoise_spectrum"] ** 2, 1e-300)
    if np.any(share > 1.01) or np.any(share < 0.9):
        raise BenchError(f"{path}: the devices give {share.min():.3f} to {share.max():.3f} of the output noise")
    return vectors


def noise(corner, code, guess, bias):
    """.noise with the ring nodes held at each bias point.

    The current into p0 is read through a current-controlled source of 1 ohm,
    which is noiseless, so the held node adds nothing of its own. The mirror
    gate and the rail are taken at the first bias point only, where the ring's
    load on the rail is a fixed conductance.
    """
    holds = ""
    for node in RING_NODES:
        holds += f"vhold_{node} hold_{node} 0 dc {bias['voltages'][node][0]:.5f} ac 0\n"
        holds += f"vsense_{node} hold_{node} xdut.xcore.{node} 0\n"
    holds += f"hsense sense 0 vsense_{KICK_NODE} 1\niprobe 0 xdut.iosc dc 0 ac 0\n.option sparse\n"
    deck = toplevel.deck(corner, NEVER, NEVER, guess + toplevel.static_code(code) + holds)
    # the transient's ring preset would fight the holds
    preset = toplevel.kick(corner)
    deck = deck.replace(preset, preset[preset.rindex(".ic"):])
    lines = ["set num_threads=1", "set filetype=binary"]
    plot = 0
    for point in range(BIAS_POINTS):
        for node in RING_NODES:
            lines.append(f"alter vhold_{node} dc = {bias['voltages'][node][point]:.5f}")
        lines.append(f"noise v(sense) vhold_{KICK_NODE} {NOISE_SWEEP} 1")
        plot += 1
        lines += [f"setplot noise{2 * plot - 1}", f"write ring_{point}.raw"]
    for label, node in (("mirror", "xdut.iosc"), ("rail", "xdut.vreg")):
        for node_name in RING_NODES:
            lines.append(f"alter vhold_{node_name} dc = {bias['voltages'][node_name][0]:.5f}")
        lines.append(f"noise v({node}) iprobe {NOISE_SWEEP} 1")
        plot += 1
        lines += [f"setplot noise{2 * plot - 1}", f"write {label}.raw"]
    lines.append('echo "time points: 0"')
    text = deck + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    toplevel.run_ngspice(corner, "noise", text)

    dac_devices_pattern, ring_devices, _ = device_groups(Path(toplevel.environment("SIGNOFF_NETLIST")))
    ring = []
    for point in range(BIAS_POINTS):
        path = corner.folder / f"ring_{point}.raw"
        vectors = checked(path)
        density, devices = group_density(vectors, ring_devices)
        ring.append(density)
        frequency = vectors["frequency"]
        path.unlink()
    mirror = checked(corner.folder / "mirror.raw")
    dac_voltage, dac_devices = group_density(mirror, dac_devices_pattern)
    # the probe is a current source into the mirror gate, so onoise over inoise
    # is the gate's impedance
    impedance = (mirror["onoise_spectrum"] / mirror["inoise_spectrum"]) ** 2
    rail = checked(corner.folder / "rail.raw")
    regulator, regulator_devices = group_density(rail, REGULATOR_DEVICES)
    for label in ("mirror", "rail"):
        (corner.folder / f"{label}.raw").unlink()
    print(f"noise: {devices} ring devices into {KICK_NODE} at {BIAS_POINTS} bias points, {dac_devices} DAC, mirror "
          f"and bias devices on iosc, {regulator_devices} regulator and bandgap devices on vreg")
    return {"frequency": frequency.tolist(), "ring": [values.tolist() for values in ring],
            "dac": (dac_voltage / impedance).tolist(), "regulator": regulator.tolist()}


# injection strength

def injection_strength(corner, code, guess, free):
    """Fraction of a phase error that one pulse removes, from INJECTED_CYCLES
    reference cycles with injection on from the first edge after RAIL_SETTLE.

    The free-running crossing of stage 0 is placed INJECTION_OFFSET after that
    edge, about 100 ps late of the lock point at tt. The error is read on the
    crossing one ring cycle ahead of each pulse, after the ring has run free for
    a reference cycle, so the lock point and the samplers' load, which are the
    same in every cycle, drop out of the differences between cycles.
    """
    first = free["reference"][free["reference"] > RAIL_SETTLE][0]
    target = first + INJECTION_OFFSET
    crossing = free["rising"][np.argmin(np.abs(free["rising"] - target))]
    shift = crossing - target
    first_edge = first + shift
    stop = first_edge + INJECTED_CYCLES / REFERENCE + 0.5e-9
    name = "injected"
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", *toplevel.STROBES]
    points = toplevel.run_ngspice(corner, name,
                                  toplevel.deck(corner, shift, first_edge - 0.5 / REFERENCE,
                                                guess + toplevel.static_code(code))
                                  + toplevel.transient(stop, vectors, name, NEWTON_ONLY))
    found = toplevel.edges(corner, measure.read_wrdata(corner.folder / f"{name}.txt"))
    edges = found["reference"][found["reference"] > first_edge - 0.1e-9][:INJECTED_CYCLES + 1]
    if len(edges) < INJECTED_CYCLES + 1:
        raise BenchError(f"only {len(edges)} reference edges in the injected run")
    errors = measure.nearest_offsets(edges + INJECTION_OFFSET - 1 / TARGET_HZ, found["rising"])
    differences = np.diff(errors)
    print(f"injected run: code {code}, {points} time points, crossing ahead of each pulse "
          + " ".join(f"{value * 1e12:.2f}" for value in errors) + " ps from its free-running place")
    if abs(differences[0]) < LEAST_CORRECTION:
        raise BenchError(f"the first pulse moved the ring by {differences[0] * 1e12:.1f} ps only, "
                         "too little to measure its strength")
    beta = 1 - float(differences[1] / differences[0])
    if not 0 < beta < 2:
        raise BenchError(f"injection strength {beta:.3f} outside 0 to 2")
    return beta, differences


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        guess = toplevel.start_point(corner, FIRST_CODE)
        estimate, exponent, first, second = toplevel.target_code(corner, FIRST_CODE, extra=guess, ladder=NEWTON_ONLY)
        for trial in (first, second):
            print(f"free run: code {trial['code']} at {trial['frequency'] / 1e6:.3f} MHz, {trial['points']} time points")
        code = int(round(estimate))
        print(f"target code {estimate:.2f}, exponent {exponent:.3f}, runs at code {code}")
        nearest = min((first, second), key=lambda run: abs(run["code"] - code))
        isf = impulse_sensitivity(corner, code, guess, quiet_period(nearest, code, exponent))
        per_volt, per_amp, rail = isf["per_volt"], isf["per_amp"], isf["rail"]
        spectra = noise(corner, code, guess, isf["bias"])
        beta, corrections = injection_strength(corner, code, guess, nearest)
        inputs = {
            "source": f"jitter bench, {corner.name}, schematic",
            "carrier_hz": 1 / isf["period"], "reference_hz": REFERENCE, "ratio": RATIO,
            "code": code, "rail_v": rail, "nodes": len(RING_NODES),
            "isf": {"phase": isf["phase"], "seconds_per_coulomb": isf["seconds_per_coulomb"]},
            "ring_noise": {"phase": isf["bias"]["phase"], "frequency": spectra["frequency"],
                           "density": spectra["ring"]},
            "dac": {"frequency": spectra["frequency"], "density": spectra["dac"], "hz_per_unit": per_amp},
            "regulator": {"frequency": spectra["frequency"], "density": spectra["regulator"], "hz_per_unit": per_volt},
            "beta": beta,
            "tracking": {"step_codes": TRACKING_STEP, "fraction_per_code": exponent / code},
        }
        (corner.folder / "jitter_inputs.json").write_text(json.dumps(inputs, indent=1) + "\n")
        result = jitter_budget.budget(inputs)
        if not all(np.isfinite([result["rj_ps"], result["peak_ps"], result["rail_mv"], *result["parts_ps"].values()])):
            raise BenchError("the budget gave a figure that is not finite")
    except (BenchError, measure.MeasureError, jitter_budget.BudgetError) as error:
        fail(str(error))
    print(f"injection strength {beta:.3f}: the first pulse moved the ring by {corrections[0] * 1e12:.2f} ps, "
          f"the second by {corrections[1] * 1e12:.2f} ps; kick linearity {isf['linearity'] * 100:.1f}%; "
          f"whole bench {clock.time() - started:.0f} s")
    print("rj_ps is a model estimate of the output's phase noise over 10 kHz to 25 MHz, from the impulse "
          "sensitivity and .noise at the cycle's bias points, reference taken as ideal; peak_ps is the error "
          "just before each pulse over the same band")
    print(f"rj_ps = {result['rj_ps']:.3f}")
    for name, value in result["parts_ps"].items():
        print(f"{name}_ps = {value:.3f}")
    print(f"peak_ps = {result['peak_ps']:.3f}")
    for name, value in result["peak_parts_ps"].items():
        print(f"{name}_peak_ps = {value:.3f}")
    print(f"rail_mv = {result['rail_mv']:.4f}")
    print(f"tracking_khz = {result['tracking_hz'] / 1e3:.2f}")
    print(f"free_rj_ps = {result['free_rj_ps']:.3f}")
    print(f"beta = {beta:.4f}")
    print(f"corner_mhz = {result['corner_hz'] / 1e6:.3f}")
    print(f"isf_rms_ps_per_fc = {result['isf_rms'] * 1e-3:.4f}")
    print(f"isf_dc_ps_per_fc = {result['isf_dc'] * 1e-3:.4f}")
    print(f"rail_pct_per_mv = {per_volt / inputs['carrier_hz'] * 0.1:.4f}")
    print(f"current_pct_per_ua = {per_amp / inputs['carrier_hz'] * 1e-4:.5f}")
    print(f"bench_minutes = {(clock.time() - started) / 60:.1f}")


if __name__ == "__main__":
    main()
