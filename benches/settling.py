"""The loop's settling run: behavioural oscillator, DAC and samplers around the
tracking logic in d_cosim, fitted to the loop bench's own transistor runs at
the same corner.

The specification allows two runs in place of one closed loop on transistors
that would take over 30 minutes a corner: a settling run with a behavioural
oscillator and dividers fitted to their benches at that corner, and ten
reference cycles on transistors alone. This module builds and fits the first.

The oscillator is four differential stages of behavioural current sources and
capacitors with tanh gain, released at ring_start, whose drive follows the code
as the transistor ring does near the target:

    f(code) = 400 MHz * (code / target) ** exponent

with the target and exponent of the transistor free runs. The injection switch
is a conductance across stage 0 that conducts for the width of the transistor
run's switch pulse; its strength and the instant of its pulse are fitted so
that the behavioural run repeats the transistor run's phase errors. The
samplers decide at the transistor run's sampling instants. No divider is
modelled: the tracking logic does not read it, and the ring's own cycles are
counted in each reference cycle.
"""

import numpy as np

import measure
from toplevel import REFERENCE, ROOT, TARGET_HZ, BenchError

SWING = 0.8
SHARPNESS = 0.1
DRIVE = 4e-4  # drive current at the target code, 400 MHz with about 250 fF; the capacitor sets the frequency
FIRST_CAPACITANCE = 250e-15
STEP = 5e-12
HOLD_START = 1e-9  # the ring is released after the logic's reset


def code_expression(vdd):
    """The code from the DAC lines, which are active low."""
    thermometer = "+".join(f"v(therm_n{index})" for index in range(63))
    binary = "+".join(f"{2 ** bit}*v(bin_n{bit})" for bit in range(6))
    return f"(4095 - (64*({thermometer}) + {binary})/{vdd})"


def bits(value, count):
    return [value >> bit & 1 for bit in range(count)]


def deck(corner, name, fit, stop, preset, load_end, injection_from):
    """One behavioural run; fit holds the fitted parameters.

    fit["reference"] is the first reference edge's mid-swing instant, and the
    sampling instant and the switch pulse's mid-swing rise are taken after each
    reference edge; injection pulses start at the edge injection_from.
    """
    vdd = corner.vdd
    straps = "".join(f"vload_code{bit} load_code{bit} 0 {vdd * level}\n"
                     for bit, level in enumerate(bits(preset, 12)))
    straps += "".join(f"vgain{bit} gain{bit} 0 0\n" for bit in range(3))
    period = 1 / REFERENCE
    lines = [f"* {name}: behavioural settling run at {corner.name}",
             f".option method=trap",
             f".param vdd={vdd}",
             f".param logic_release=0.5n logic_load_end={load_end:.6e}",
             "",
             "* reference, injection pulses and sampling instants",
             f"vref ref_drive 0 pulse(0 {vdd} {fit['reference'] - 25e-12:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
             "rref ref_drive ref 1k",
             f"vinj inj 0 pulse(0 {vdd} {injection_from + fit['injection'] - 10e-12:.6e} 20p 20p "
             f"{max(fit['width'] - 20e-12, 1e-12):.6e} {period:.6e})",
             f"vsclk sclk 0 pulse(0 {vdd} {fit['reference'] + fit['sampling'] - 0.5e-12:.6e} 1p 1p {period / 2:.6e} {period:.6e})",
             "",
             "* DAC and tuning law fitted to the transistor free runs",
             f"bdrive drive 0 v = {DRIVE}*pwr(max({code_expression(vdd)}, 1)/{fit['target']:.6f}, {fit['exponent']:.6f})",
             f"vrun run 0 pwl(0 0 {fit['ring_start']:.6e} 0 {fit['ring_start'] + 10e-12:.6e} 1)",
             "",
             "* ring"]
    stages = [("p0", "p3", "n3", 1), ("n0", "p3", "n3", -1), ("p1", "p0", "n0", -1), ("n1", "p0", "n0", 1),
              ("p2", "p1", "n1", -1), ("n2", "p1", "n1", 1), ("p3", "p2", "n2", -1), ("n3", "p2", "n2", 1)]
    for node, plus, minus, sign in stages:
        lines.append(f"b{node} 0 {node} i = v(drive)*v(run)/{SWING}*({SWING / 2}{'+' if sign > 0 else '-'}"
                     f"{SWING / 2}*tanh(v({plus},{minus})/{SHARPNESS})-v({node}))")
        lines.append(f"c{node} {node} 0 {fit['capacitance']:.6e}")
    lines += [".ic v(p0)=0.4 v(n0)=0.4 v(p1)=0.1 v(n1)=0.7 v(p2)=0.05 v(n2)=0.75 v(p3)=0.1 v(n3)=0.7",
              f"binj p0 n0 i = {fit['conductance']:.6e}*v(inj)/{vdd}*v(p0,n0)",
              "",
              "* samplers, deciding on the rising edge of sclk",
              ".model sampler_compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
              f".model sampler_clock adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
              ".model sampler_latch d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p",
              f".model sampler_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p",
              "acompare [%vd(p0 n0) %vd(p2 n2)] [above0 above2] sampler_compare",
              "aclock [sclk] [sclk_d] sampler_clock",
              "alatch0 above0 sclk_d null null early_d null sampler_latch",
              "alatch2 above2 sclk_d null null crossing_d null sampler_latch",
              "asampled [early_d crossing_d] [early_drive crossing_drive] sampler_out",
              "rearly early_drive early 1k",
              "rcrossing crossing_drive crossing 1k",
              "",
              "* preset and gain straps",
              straps,
              f".include {ROOT}/benches/logic_cosim.inc",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {STEP} {stop:.6e} 0 {STEP} uic",
              f"wrdata {name}.txt v(ref) v(sclk) v(p0) v(n0) v(early) v(crossing) "
              + " ".join(f"v(code{bit})" for bit in range(12)),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def cycles(corner, name, first_edge):
    """Per reference cycle from first_edge: ring cycles, sampled phase error, code, decision."""
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]
    half = corner.vdd / 2
    reference = measure.crossings(time, data["v(ref)"], half, 1)
    reference = reference[reference > first_edge - 0.1 / REFERENCE]
    if len(reference) < 3:
        raise BenchError(f"{name}: only {len(reference)} reference edges")
    stage = data["v(p0)"] - data["v(n0)"]
    rising = measure.crossings(time, stage, 0.0, 1)
    both = measure.crossings(time, stage, 0.0, 0)
    count = len(reference) - 1
    counts = measure.counts_per_cycle(reference, rising)
    instants = measure.crossings(time, data["v(sclk)"], half, 1)
    strobes = []
    for k in range(count):
        found = instants[(instants >= reference[k]) & (instants < reference[k + 1])]
        if len(found) != 1:
            raise BenchError(f"{name}: reference cycle {k} holds {len(found)} sampling instants")
        strobes.append(found[0])
    errors = measure.nearest_offsets(np.array(strobes), both)
    middle = reference[:-1] + 0.5 / REFERENCE
    codes = measure.codes_from_bits([measure.sample(time, data[f"v(code{bit})"], middle) for bit in range(12)], half)
    early = measure.sample(time, data["v(early)"], middle) > half
    crossing = measure.sample(time, data["v(crossing)"], middle) > half
    decisions = (early ^ crossing).astype(int)
    return {"reference": reference, "counts": counts, "errors": errors, "codes": codes,
            "decisions": decisions, "early": early.astype(int), "crossing": crossing.astype(int)}


def free_frequency(corner, name, run, fit, preset, stop):
    """Frequency of the behavioural ring with injection off and the code held, and its rising crossings."""
    text = deck(corner, name, fit, stop, preset, 1.0, 1.0)
    run(name, text)
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    time = data["time"]
    stage = data["v(p0)"] - data["v(n0)"]
    rising = measure.crossings(time, stage, 0.0, 1)
    counted = rising[rising > fit["ring_start"] + 3e-9]
    if len(counted) < 4:
        raise BenchError(f"{name}: the behavioural ring made {len(counted)} cycles")
    return (len(counted) - 1) / (counted[-1] - counted[0]), rising


FIT_ITERATIONS = 5
DAMPING = 0.7
FIT_CYCLES = 5  # the last cycles of the transistor run, which hold its lock point
STRENGTH_RANGE = (0.1, 30.0)  # of the first conductance


def first_conductance(capacitance):
    """3 mS across 248.6 fF held a 200 ps error to a few ps in two cycles in the
    behavioural loop of the unit tests; the same ratio to the capacitance keeps
    that strength at another capacitance."""
    return 3e-3 * capacitance / 248.565e-15


def remaining(errors):
    """Fraction of the first cycle's distance from the lock point left one cycle later."""
    lock = np.mean(errors[-FIT_CYCLES:])
    first = errors[0] - lock
    if abs(first) < 1e-12:
        return 0.0
    return (errors[1] - lock) / first


def fit(corner, run, transistor):
    """Behavioural parameters from the transistor runs of the loop bench.

    transistor holds: target, exponent, preset, first_edge (first injecting
    edge), reference (first reference edge of the deck), sampling (sampling
    instant after each reference edge), injection and width (switch pulse after
    the reference edge, and its width), free_error (ring crossing less the
    sampling instant at the first injecting edge with injection off), errors
    and codes (the loop run's sampled phase errors and codes) and load_end.
    Returns the parameters, the rms difference of the fitted run's phase errors
    from the transistor run's, and the code held in the fit.
    """
    preset = transistor["preset"]
    period = 1 / REFERENCE
    parameters = {"target": transistor["target"], "exponent": transistor["exponent"],
                  "reference": transistor["reference"], "sampling": transistor["sampling"],
                  "injection": transistor["injection"], "width": transistor["width"],
                  "capacitance": FIRST_CAPACITANCE, "ring_start": HOLD_START,
                  "conductance": first_conductance(FIRST_CAPACITANCE)}
    stop = transistor["first_edge"] + 4e-9

    # the capacitor scales every time constant of the ring, so one free run sets it
    wanted = TARGET_HZ * (preset / transistor["target"]) ** transistor["exponent"]
    frequency, crossings = free_frequency(corner, "settling_free", run, parameters, preset, stop)
    scale = frequency / wanted
    parameters["capacitance"] *= scale
    parameters["conductance"] = first_conductance(parameters["capacitance"])
    # and the release instant places the rising crossing where the transistor ring had it
    rising = HOLD_START + (np.asarray(crossings) - HOLD_START) * scale
    instant = transistor["first_edge"] + transistor["sampling"]
    wanted_at = instant + transistor["free_error"]
    ring_period = 1 / wanted
    nearest = rising[np.argmin(np.abs(rising - wanted_at))]
    parameters["ring_start"] = HOLD_START + (wanted_at - nearest) % ring_period

    # injection strength and instant from the loop run's phase errors, with the
    # code held at the loop run's last code, so that the lock point is compared
    # at the code where the transistor run held it
    target_errors = np.asarray(transistor["errors"])
    codes = np.asarray(transistor["codes"])
    count = len(target_errors)
    held_code = int(codes[-1])
    tail = np.arange(count - FIT_CYCLES, count)
    tail = tail[codes[tail] == held_code]
    want_remaining = remaining(target_errors)
    want_lock = float(np.mean(target_errors[tail]))
    first = parameters["conductance"]
    history = []
    stop = transistor["first_edge"] + count * period + 2e-9
    for iteration in range(FIT_ITERATIONS):
        name = f"settling_fit{iteration}"
        run(name, deck(corner, name, parameters, stop, held_code, 1.0, transistor["first_edge"]))
        found = cycles(corner, name, transistor["first_edge"])
        errors = found["errors"][:count]
        if len(errors) < count:
            raise BenchError(f"{name}: {len(errors)} of {count} cycles")
        got_remaining = remaining(errors)
        got_lock = float(np.mean(errors[tail]))
        residual = float(np.sqrt(np.mean((errors - target_errors) ** 2)))
        score = abs(got_lock - want_lock) + abs(got_remaining - want_remaining) * 10e-12
        history.append((score, residual, dict(parameters)))
        print(f"settling fit {iteration}: code {held_code} held, conductance {parameters['conductance'] * 1e3:.3f} mS, "
              f"injection {parameters['injection'] * 1e12:.1f} ps after the reference edge, lock point "
              f"{got_lock * 1e12:.2f} ps (transistors {want_lock * 1e12:.2f} over {len(tail)} cycles), remaining "
              f"after one cycle {got_remaining:.3f} ({want_remaining:.3f}), rms difference {residual * 1e12:.2f} ps")
        # injection later by d holds the ring about d later, and a stronger switch
        # leaves less of the error; the strength also moves the lock point away
        # from the target code, so both steps are damped
        parameters["injection"] -= DAMPING * (got_lock - want_lock)
        if abs(got_remaining - want_remaining) > 0.02:
            ratio = max(got_remaining, 0.01) / max(want_remaining, 0.01)
            strength = parameters["conductance"] * float(np.clip(ratio, 0.7, 1.4))
            parameters["conductance"] = float(np.clip(strength, STRENGTH_RANGE[0] * first, STRENGTH_RANGE[1] * first))
    _, residual, best = min(history, key=lambda entry: entry[0])
    return best, residual, held_code


def settle(corner, run, parameters, transistor, cycles_wanted):
    """The settling run from the transistor run's start, for cycles_wanted reference cycles."""
    name = "settling"
    stop = transistor["first_edge"] + cycles_wanted / REFERENCE + 2e-9
    run(name, deck(corner, name, parameters, stop, transistor["preset"], transistor["load_end"],
                   transistor["first_edge"]))
    return cycles(corner, name, transistor["first_edge"])
