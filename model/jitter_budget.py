#!/usr/bin/env python3
"""Random jitter of the injection-locked ring at 400 MHz, a model estimate from
the ring's impulse sensitivity function and the device noise of .noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate built from simulated
sensitivities and densities, never the jitter of a simulated waveform.
The figure is the output's phase noise integrated over the band, with the
error's restart at every reference edge and the tracking loop in the path.
"""

import argparse
import json
import math
import sys

import numpy as np
from scipy.optimize import brentq, nnls
from scipy.special import polygamma

BAND = (10e3, 25e6)
# the detector's error is taken from here up, so the sources must reach down to it
DETECTOR_LOW = 1e3
GRID_POINTS = 2000
ALIASES = 200  # reference harmonics summed one by one, the rest in closed form
CYCLE_POINTS = 720
LEAST_KICKS = 20


class BudgetError(Exception):
    pass


# input checks

def finite_array(value, name, least=1):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a list of numbers") from None
    if array.size < least:
        raise BudgetError(f"{name} needs at least {least} values, has {array.size}")
    if not np.all(np.isfinite(array)):
        raise BudgetError(f"{name} holds a value that is not finite")
    return array


def positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise BudgetError(f"{name} must be a positive number, is {value}")
    return number


def field(inputs, *path):
    value = inputs
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise BudgetError(f"the input has no {'.'.join(path)}")
        value = value[key]
    return value


def spectrum(frequency, density, name):
    frequency = finite_array(frequency, f"{name} frequency", 2)
    density = finite_array(density, f"{name} density", 2)
    if density.shape != frequency.shape:
        raise BudgetError(f"{name} has {density.size} densities for {frequency.size} frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BudgetError(f"{name} frequencies must be positive and rise")
    if np.any(density < 0):
        raise BudgetError(f"{name} has a negative density")
    if frequency[0] > DETECTOR_LOW or frequency[-1] < BAND[1]:
        raise BudgetError(f"{name} spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not {DETECTOR_LOW:g} to {BAND[1]:g} Hz")
    return frequency, density


def cycle_phases(phase, name, least):
    phase = finite_array(phase, f"{name} phase", least)
    if np.any(phase < 0) or np.any(phase >= 1) or np.any(np.diff(phase) <= 0):
        raise BudgetError(f"{name} phases must rise inside [0, 1)")
    return phase


# pieces

def periodic_interp(x, phase, value):
    """Linear interpolation of a function of one cycle's phase, wrapping at 1."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    wrapped = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    extended = np.concatenate([value[-1:], value, value[:1]])
    return np.interp(np.mod(x, 1.0), wrapped, extended)


def white_and_flicker(frequency, density, top):
    """Least-squares fit of density as white + flicker / f over frequencies up to top,
    in relative terms, both parts non-negative."""
    chosen = (frequency <= top) & (density > 0)
    if np.count_nonzero(chosen) < 3:
        raise BudgetError("fewer than three noise points below the carrier to fit")
    f, s = frequency[chosen], density[chosen]
    matrix = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), _ = nnls(matrix, np.ones(len(f)))
    return white, flicker


def injection_transfer(frequency, beta, reference):
    """|H|^2 of the error just before each pulse against the free-running phase,
    when each reference edge removes the fraction beta of the error and the
    tracker is left out.

    e[k+1] = (1 - beta) e[k] + w[k] gives H(z) = (1 - 1/z) / (1 - (1 - beta)/z).
    """
    keep = 1 - beta
    angle = 2 * np.pi * np.asarray(frequency, dtype=float) / reference
    return 4 * np.sin(angle / 2) ** 2 / (1 + keep ** 2 - 2 * keep * np.cos(angle))


def transfer_corner(beta, reference):
    """Offset at which the injection's high-pass passes half the power."""
    def excess(frequency):
        return injection_transfer(frequency, beta, reference) - 0.5
    top = reference / 2
    if excess(top) < 0:
        return top
    return brentq(excess, 1e-9 * reference, top, xtol=1e-6 * reference)


def restart_gain(frequency, beta, reference, tracking):
    """Q(f) of the locked output's phase: a frequency noise at f reaches the output at f
    as S(f) |1 - Q|^2 and at every f + n fref as S(f) |Q|^2, each pulse keeping
    1 - beta of the error and the tracker taking tracking times the error before
    the pulse off the next cycle's frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float) / reference
    step = np.expm1(s)
    loop = (step + beta) * step + tracking
    return step ** 2 * (beta * (step + 1) * s + tracking) / ((step + 1) * s ** 2 * loop)


def sample_gain(frequency, beta, reference, tracking):
    """|E|^2 w^2 of the error just before each pulse, against the free-running phase."""
    step = np.expm1(2j * np.pi * np.asarray(frequency, dtype=float) / reference)
    return np.abs(step) ** 4 / np.abs((step + beta) * step + tracking) ** 2


def aliased(rate, frequency, reference):
    """Sum over n >= 1 of the free-running density S_y / w^2 at n fref - f and n fref + f.

    Past ALIASES harmonics S_y is held at its last value and the sum of
    1 / (n fref -+ f)^2 is the trigamma function."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or np.any(frequency > reference / 2):
        raise BudgetError(f"the locked spectrum is folded into 0 to {reference / 2:g} Hz")
    total = np.zeros_like(frequency)
    for harmonic in range(1, ALIASES + 1):
        for offset in (harmonic * reference - frequency, harmonic * reference + frequency):
            total += rate(offset) / (2 * np.pi * offset) ** 2
    fraction = frequency / reference
    tail = polygamma(1, ALIASES + 1 - fraction) + polygamma(1, ALIASES + 1 + fraction)
    return total + rate(np.full_like(frequency, (ALIASES + 1) * reference)) * tail / (2 * np.pi * reference) ** 2


def locked_density(rate, frequency, beta, reference, tracking):
    """One-sided density of the locked output's time error, s^2/Hz, for a stationary
    frequency noise of one-sided density rate(f) (fractional frequency, 1/Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    gain = restart_gain(frequency, beta, reference, tracking)
    free = rate(frequency) / (2 * np.pi * frequency) ** 2
    return free * np.abs(1 - gain) ** 2 + np.abs(gain) ** 2 * aliased(rate, frequency, reference)


def sampled_density(rate, frequency, beta, reference, tracking):
    """One-sided density of the error just before each pulse, s^2/Hz, folded into 0 to fref/2."""
    frequency = np.asarray(frequency, dtype=float)
    folded = rate(frequency) / (2 * np.pi * frequency) ** 2 + aliased(rate, frequency, reference)
    return sample_gain(frequency, beta, reference, tracking) * folded


def rms_jitter(frequency, time_density):
    """RMS of a time error whose one-sided density is given, over the grid."""
    return float(np.sqrt(np.trapezoid(time_density, frequency)))


def log_interp(frequency, known, density):
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(floor)))


def band_grid(low, high):
    grid = np.logspace(np.log10(low), np.log10(high), GRID_POINTS)
    grid[[0, -1]] = low, high
    return grid


# the budget

def frequency_noise(inputs):
    """One-sided density of the free-running ring's fractional frequency, 1/Hz, by
    source, as functions of the offset."""
    carrier = positive(field(inputs, "carrier_hz"), "carrier_hz")
    nodes = int(positive(field(inputs, "nodes"), "nodes"))

    # ring devices through the impulse sensitivity
    isf_phase = cycle_phases(field(inputs, "isf", "phase"), "isf", LEAST_KICKS)
    isf = finite_array(field(inputs, "isf", "seconds_per_coulomb"), "isf values", LEAST_KICKS)
    if isf.shape != isf_phase.shape:
        raise BudgetError(f"the isf has {isf.size} values for {isf_phase.size} phases")
    bias_phase = cycle_phases(field(inputs, "ring_noise", "phase"), "ring_noise", 1)
    densities = field(inputs, "ring_noise", "density")
    if not isinstance(densities, list) or len(densities) != len(bias_phase):
        raise BudgetError("ring_noise needs one density for each bias point")
    whites, flickers = [], []
    for point, density in enumerate(densities):
        known, values = spectrum(field(inputs, "ring_noise", "frequency"), density, f"ring noise at bias point {point}")
        white, flicker = white_and_flicker(known, values, carrier)
        whites.append(white)
        flickers.append(flicker)
    cycle = np.arange(CYCLE_POINTS) / CYCLE_POINTS
    sensitivity = periodic_interp(cycle, isf_phase, isf)
    white = periodic_interp(cycle, bias_phase, whites)
    flicker = periodic_interp(cycle, bias_phase, flickers)
    # white noise reaches the phase through the mean square of the ISF, weighted by
    # the density at each instant; flicker through the ISF's mean, weighted by the
    # amplitude of its modulation
    thermal_rate = nodes * np.mean(sensitivity ** 2 * white)
    flicker_rate = nodes * np.mean(sensitivity * np.sqrt(flicker)) ** 2
    rates = {
        "ring_thermal": lambda frequency: np.full_like(frequency, thermal_rate),
        "ring_flicker": lambda frequency: flicker_rate / frequency,
    }

    # frequency modulation by the DAC current and the rail, held at the sweep's ends
    for name in ("dac", "regulator"):
        known, values = spectrum(field(inputs, name, "frequency"), field(inputs, name, "density"), name)
        gain = float(field(inputs, name, "hz_per_unit"))
        if not math.isfinite(gain):
            raise BudgetError(f"{name}.hz_per_unit is not finite")
        rates[name] = (lambda known, values, scale: lambda frequency: scale * log_interp(frequency, known, values))(
            known, values, (gain / carrier) ** 2)

    summary = {"isf_rms": float(np.sqrt(np.mean(sensitivity ** 2))), "isf_dc": float(np.mean(sensitivity)),
               "white": whites, "flicker": flickers}
    return rates, summary


def time_densities(inputs, frequency):
    """One-sided density of the free-running ring's time error, s^2/Hz, by source."""
    frequency = np.asarray(frequency, dtype=float)
    rates, summary = frequency_noise(inputs)
    return {name: rate(frequency) / (2 * np.pi * frequency) ** 2 for name, rate in rates.items()}, summary


def injection(inputs):
    reference = positive(field(inputs, "reference_hz"), "reference_hz")
    beta = positive(field(inputs, "beta"), "beta")
    if beta >= 2:
        raise BudgetError(f"beta {beta} makes the injected ring unstable")
    return reference, beta


def tracker_gain(inputs, rates, reference, beta):
    """Linear gain of the bang-bang tracker, the fraction of the error before a pulse
    that its correction takes off the next cycles, and its bandwidth in Hz.

    The tracker moves the code by step_codes a cycle on the sign of the error, and
    the sign of a Gaussian error of rms sigma passes sqrt(2/pi) / sigma of it, so
    the gain is sqrt(2/pi) step_codes fraction_per_code T / sigma, where sigma is
    the error before the pulse with that same gain in the loop."""
    try:
        step = float(field(inputs, "tracking", "step_codes"))
        per_code = float(field(inputs, "tracking", "fraction_per_code"))
    except (TypeError, ValueError):
        raise BudgetError("tracking holds a value that is not a number") from None
    if not (math.isfinite(step) and step >= 0 and math.isfinite(per_code) and per_code > 0):
        raise BudgetError("tracking needs step_codes of zero or more and a positive fraction_per_code")
    if step == 0:
        return 0.0, 0.0
    drive = math.sqrt(2 / math.pi) * step * per_code / reference
    grid = band_grid(DETECTOR_LOW, reference / 2)

    def error(tracking):
        return math.sqrt(sum(np.trapezoid(sampled_density(rate, grid, beta, reference, tracking), grid)
                             for rate in rates.values()))

    def excess(tracking):
        return tracking * error(tracking) - drive

    top = beta / 2
    if excess(top) < 0:
        raise BudgetError(f"the error before the pulse is too small for the tracker's sign to act linearly "
                          f"(below {drive / top * 1e12:.3g} ps)")
    tracking = brentq(excess, 0.0, top, xtol=1e-9 * top)
    return tracking, tracking / beta * reference / (2 * np.pi)


def phase_noise(inputs, frequency):
    """Single-sideband phase noise L(f) in dBc/Hz at the locked carrier, by source,
    free-running and locked, the locked densities in s^2/Hz and the tracker's gain."""
    reference, beta = injection(inputs)
    ratio = positive(field(inputs, "ratio"), "ratio")
    rates, summary = frequency_noise(inputs)
    tracking, tracking_hz = tracker_gain(inputs, rates, reference, beta)
    frequency = np.asarray(frequency, dtype=float)
    free = {name: rate(frequency) / (2 * np.pi * frequency) ** 2 for name, rate in rates.items()}
    locked = {name: locked_density(rate, frequency, beta, reference, tracking) for name, rate in rates.items()}
    scale = (2 * np.pi * ratio * reference) ** 2 / 2

    def level(values):
        return {name: 10 * np.log10(np.maximum(scale * value, 1e-300)) for name, value in values.items()}

    summary = {**summary, "tracking_gain": tracking, "tracking_hz": tracking_hz}
    return level(free), level(locked), locked, rates, summary


def budget(inputs):
    reference, beta = injection(inputs)
    frequency = band_grid(*BAND)
    _, _, locked, rates, summary = phase_noise(inputs, frequency)
    tracking = summary["tracking_gain"]
    parts_ps = {name: rms_jitter(frequency, values) * 1e12 for name, values in locked.items()}
    peak_parts_ps = {name: rms_jitter(frequency, sampled_density(rate, frequency, beta, reference, tracking)) * 1e12
                     for name, rate in rates.items()}
    free_total = math.sqrt(sum(rms_jitter(frequency, rate(frequency) / (2 * np.pi * frequency) ** 2) ** 2
                               for rate in rates.values())) * 1e12
    known, values = spectrum(field(inputs, "regulator", "frequency"), field(inputs, "regulator", "density"), "regulator")
    return {"rj_ps": math.sqrt(sum(value ** 2 for value in parts_ps.values())), "parts_ps": parts_ps,
            "peak_ps": math.sqrt(sum(value ** 2 for value in peak_parts_ps.values())), "peak_parts_ps": peak_parts_ps,
            "rail_mv": rms_jitter(frequency, log_interp(frequency, known, values)) * 1e3,
            "free_rj_ps": free_total, "corner_hz": transfer_corner(beta, reference), **summary}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("inputs", help="inputs written by the jitter bench (json)")
    arguments = parser.parse_args()
    try:
        with open(arguments.inputs) as handle:
            inputs = json.load(handle)
        result = budget(inputs)
    except (OSError, ValueError, BudgetError) as error:
        sys.exit(f"jitter_budget: {error}")
    print(f"rj_ps = {result['rj_ps']:.3f}")
    for name, value in result["parts_ps"].items():
        print(f"{name}_ps = {value:.3f}")
    print(f"peak_ps = {result['peak_ps']:.3f}")
    print(f"rail_mv = {result['rail_mv']:.4f}")


if __name__ == "__main__":
    main()
