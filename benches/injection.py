#!/usr/bin/env python3
"""Sampling instant against the injection's no-correction instant, run by signoff as the bench `injection`."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tempco  # noqa: E402
import toplevel  # noqa: E402
from toplevel import RAIL_SETTLE, REFERENCE, TARGET_HZ  # noqa: E402

FIRST_CODE = toplevel.FIRST_CODE
LOCK_CYCLES = 3
LOAD_CYCLES = 2
BRACKET_ATTEMPTS = 4
SPAN = 8  # codes between the bracketing pair, about 0.17% at tt
APERTURE_STEPS = 6  # the flip within 4 ps, the aperture within 2 ps
WALK_FROM = (27, 125)  # temperatures to walk the start point from when it is not found directly


def lock(corner, code, free, sampling, direction, guess):
    """Injection on from the first reference edge after RAIL_SETTLE, with the sampling
    instant placed on a crossing of stage 0 (direction 1 rising, -1 falling).
    Returns the skew (sampling instant minus crossing) of each injected cycle.

    Injection from the first reference edge, placed from the free run's
    crossings there while the rail still settled, was tried: the first cycle
    then started 50 to 80 ps off at ss_hot and the skew still moved by 10 ps in
    the third cycle.
    """
    strobe = free["strobe"][free["strobe"] > RAIL_SETTLE][0]
    crossings = free["rising"] if direction > 0 else free["falling"]
    crossing = crossings[np.argmin(np.abs(crossings - strobe - sampling))]
    shift = crossing - strobe - sampling
    first_edge = free["reference"][free["reference"] > RAIL_SETTLE][0] + shift
    stop = first_edge + LOCK_CYCLES / REFERENCE + 1.5e-9
    name = f"lock_{code}_{'rise' if direction > 0 else 'fall'}"
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", *toplevel.STROBES, "v(crossing)"]
    section = toplevel.static_code(code)
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, shift, first_edge - 0.5 / REFERENCE, guess + section)
                         + toplevel.transient(stop, vectors, name, toplevel.NEWTON_ONLY))
    data = measure.read_wrdata(corner.folder / f"{name}.txt")
    found = toplevel.edges(corner, data)
    strobes = found["strobe"][found["strobe"] > first_edge - 1e-9]
    events = found["rising"] if direction > 0 else found["falling"]
    skews = -measure.nearest_offsets(strobes + sampling, events)
    decision = int(data["v(crossing)"][-1] > corner.vdd / 2)
    return skews, decision


def load_step(corner, code, free, sampling, guess):
    """Ring period in the cycles that hold a sampling edge against their neighbours,
    injection off, with the reference placed so that each sampling instant falls on a
    rising crossing of stage 0, where it sits in lock.

    At the code just below the target the ring drifts by less than a code's worth
    of phase, about 12 ps, in each reference cycle, so the later sampling
    instants stay near the crossing too.
    """
    strobe = free["strobe"][free["strobe"] > RAIL_SETTLE][0]
    crossing = free["rising"][np.argmin(np.abs(free["rising"] - strobe - sampling))]
    shift = crossing - strobe - sampling
    stop = RAIL_SETTLE + toplevel.REFERENCE_START + LOAD_CYCLES / REFERENCE + shift + 3e-9
    name = f"load_{code}"
    vectors = ["v(xdut.xcore.p0)", "v(xdut.xcore.n0)", "v(ref)", *toplevel.STROBES]
    toplevel.run_ngspice(corner, name, toplevel.deck(corner, shift, toplevel.NEVER, guess + toplevel.static_code(code))
                         + toplevel.transient(stop, vectors, name, toplevel.NEWTON_ONLY))
    found = toplevel.edges(corner, measure.read_wrdata(corner.folder / f"{name}.txt"))
    return measure.sampler_phase_periods(found["rising"], found["strobe"], RAIL_SETTLE, found["time"][-1])


def bracket(corner, estimate, exponent, guess):
    """Two codes SPAN apart whose free-running frequencies bracket the target.

    One code moves the ring by about 0.02%, no more than the noise of a
    one-cycle measurement, so a pair of adjacent codes brackets the target only
    by chance. Each step measures the pair around the estimate and moves it by
    the power-law slope of the search. If no pair brackets the target, the pair
    nearest to it is returned, with the fraction clamped.

    Taking the second search run as one code of the first pair was tried to save
    a run: it put 400 MHz near one end of the pair at tt (1606 and 1614 for a
    target of 1606.6), where the far code held the ring 30 ps from its lock
    crossing and had not settled in three cycles.
    """
    runs = {}
    nearest = None
    for attempt in range(BRACKET_ATTEMPTS):
        low_code = int(np.floor(estimate - SPAN / 2))
        for code in (low_code, low_code + SPAN):
            if code not in runs:
                runs[code] = toplevel.free_running(corner, f"free_{code}", code, guess, toplevel.NEWTON_ONLY)
        low, high = runs[low_code], runs[low_code + SPAN]
        if low["frequency"] <= TARGET_HZ < high["frequency"]:
            return low_code, low, high, True
        middle = (low["frequency"] + high["frequency"]) / 2
        if nearest is None or abs(middle - TARGET_HZ) < abs(nearest[0] - TARGET_HZ):
            nearest = (middle, low_code)
        slope = exponent * middle / (low_code + SPAN / 2)
        move = (TARGET_HZ - middle) / slope
        estimate = low_code + SPAN / 2 + np.sign(move) * max(SPAN / 2, abs(move))
    low_code = nearest[1]
    return low_code, runs[low_code], runs[low_code + SPAN], False


def start(corner):
    """Nodesets of the deck's operating point at FIRST_CODE.

    At ss, 1.14 V and -40 C the operating point is not found from nothing
    within the iteration limits, as in the tempco bench, so there it is solved
    at another temperature of the same corner and walked to this one in steps
    of at most 25 K (tempco.walk).
    """
    try:
        return toplevel.start_point(corner, FIRST_CODE)
    except toplevel.BenchError as error:
        print(f"start point: {error}; walking from another temperature")
    own = int(round(float(toplevel.environment("SIGNOFF_TEMP"))))
    for temp in WALK_FROM:
        if temp == own:
            continue
        try:
            first = tempco.settle(tempco.Condition(temp=temp), FIRST_CODE)
        except toplevel.BenchError as error:
            print(f"start point at {temp} C: {error}")
            continue
        walked = tempco.walk(first, FIRST_CODE, temp=own)
        print(f"start point walked from {temp} C to {own} C")
        return toplevel.ITERATIONS + f".include {walked.guess}\n"
    raise toplevel.BenchError(f"no operating point at {corner.name}, directly or walked from {WALK_FROM} C")


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        guess = start(corner)
        estimate, exponent, *trials = toplevel.target_code(corner, FIRST_CODE, extra=guess, ladder=toplevel.NEWTON_ONLY)
        low_code, low, high, bracketed = bracket(corner, estimate, exponent, guess)
        step = high["frequency"] - low["frequency"]
        fraction = (TARGET_HZ - low["frequency"]) / step if step > 0 else 0.5
        if not bracketed:
            fraction = min(max(fraction, 0.0), 1.0)
            print(f"no pair {SPAN} codes apart brackets 400 MHz; "
                  f"codes {low_code} and {low_code + SPAN} are taken, fraction clamped to {fraction:.2f}")
        target = low_code + SPAN * fraction
        sampling = toplevel.aperture(corner, low_code, low, APERTURE_STEPS, extra=guess, ladder=toplevel.NEWTON_ONLY)
        evaluate, reset = load_step(corner, low_code, low, sampling, guess)

        skew = {}
        decisions = {}
        for direction, label in ((1, "rise"), (-1, "fall")):
            runs = []
            for code, free in ((low_code, low), (low_code + SPAN, high)):
                skews, decision = lock(corner, code, free, sampling, direction, guess)
                print(f"lock {label} at code {code}: skew by cycle " + " ".join(f"{value * 1e12:.2f}" for value in skews)
                      + f" ps, crossing decision {decision}")
                runs.append(skews)
                decisions.setdefault(label, set()).add(decision)
            # the ring runs at exactly 400 MHz between the two codes, where the lock
            # crossing is the no-correction instant
            skew[label] = runs[0][-1] + (target - low_code) / SPAN * (runs[1][-1] - runs[0][-1])
            skew[f"settle_{label}"] = max(abs(run[-1] - run[-2]) for run in runs)
            skew[f"gain_{label}"] = (runs[1][-1] - runs[0][-1]) / SPAN
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("injection", error)

    for label, found in decisions.items():
        if len(found) != 1:
            toplevel.fail("injection", f"the crossing decision differs between codes on the {label} crossing")
    for trial in trials:
        print(f"free run at code {trial['code']}: {trial['frequency'] / 1e6:.3f} MHz")
    print(f"free run at code {low_code}: {low['frequency'] / 1e6:.3f} MHz, code {low_code + SPAN}: "
          f"{high['frequency'] / 1e6:.3f} MHz, exponent {exponent:.3f}; whole bench {clock.time() - started:.0f} s")
    print(f"target_code = {target:.3f}")
    print(f"aperture_ps = {sampling * 1e12:.2f}")
    print(f"period_swap_ps = {evaluate * 1e12:.2f}")
    print(f"period_other_ps = {reset * 1e12:.2f}")
    print(f"load_step_pct = {abs(evaluate / reset - 1) * 100:.4f}")
    print(f"skew_rise_ps = {skew['rise'] * 1e12:.2f}")
    print(f"skew_fall_ps = {skew['fall'] * 1e12:.2f}")
    print(f"skew_ps = {max(abs(skew['rise']), abs(skew['fall'])) * 1e12:.2f}")
    print(f"settle_rise_ps = {skew['settle_rise'] * 1e12:.2f}")
    print(f"settle_fall_ps = {skew['settle_fall'] * 1e12:.2f}")
    print(f"gain_rise_ps_per_lsb = {skew['gain_rise'] * 1e12:.3f}")
    print(f"gain_fall_ps_per_lsb = {skew['gain_fall'] * 1e12:.3f}")
    print(f"crossing_rise = {decisions['rise'].pop()}")
    print(f"crossing_fall = {decisions['fall'].pop()}")


if __name__ == "__main__":
    main()
