#!/usr/bin/env python3
"""Random jitter of the injection-locked ring at 400 MHz, a model estimate from
the ring's impulse sensitivity function and the device noise of .noise.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate built from simulated
sensitivities and densities, never the jitter of a simulated waveform.
"""

import argparse
import json
import math
import sys

import numpy as np
from scipy.optimize import brentq, nnls

BAND = (10e3, 25e6)
GRID_POINTS = 2000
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
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
        raise BudgetError(f"{name} spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the band {BAND[0]:g} to {BAND[1]:g} Hz")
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
    """|H|^2 of the locked ring's phase against its free-running phase, when each
    reference edge removes the fraction beta of the error.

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


def rms_jitter(frequency, time_density):
    """RMS of a time error whose one-sided density is given, over the grid."""
    return float(np.sqrt(np.trapezoid(time_density, frequency)))


def log_interp(frequency, known, density):
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(known), np.log(floor)))


# the budget

def time_densities(inputs, frequency):
    """One-sided density of the free-running ring's time error, s^2/Hz, by source."""
    carrier = positive(field(inputs, "carrier_hz"), "carrier_hz")
    nodes = int(positive(field(inputs, "nodes"), "nodes"))
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)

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
    parts = {
        "ring_thermal": thermal_rate / omega ** 2,
        "ring_flicker": flicker_rate / (np.asarray(frequency) * omega ** 2),
    }

    # frequency modulation by the DAC current and the rail
    for name in ("dac", "regulator"):
        known, values = spectrum(field(inputs, name, "frequency"), field(inputs, name, "density"), name)
        gain = float(field(inputs, name, "hz_per_unit"))
        if not math.isfinite(gain):
            raise BudgetError(f"{name}.hz_per_unit is not finite")
        parts[name] = (gain / carrier) ** 2 * log_interp(frequency, known, values) / omega ** 2

    summary = {"isf_rms": float(np.sqrt(np.mean(sensitivity ** 2))), "isf_dc": float(np.mean(sensitivity)),
               "white": whites, "flicker": flickers}
    return parts, summary


def phase_noise(inputs, frequency):
    """Single-sideband phase noise L(f) in dBc/Hz at the locked carrier, by source,
    free-running and locked, and the injection transfer."""
    reference = positive(field(inputs, "reference_hz"), "reference_hz")
    ratio = positive(field(inputs, "ratio"), "ratio")
    beta = positive(field(inputs, "beta"), "beta")
    if beta >= 2:
        raise BudgetError(f"beta {beta} makes the injected ring unstable")
    parts, summary = time_densities(inputs, frequency)
    transfer = injection_transfer(frequency, beta, reference)
    scale = (2 * np.pi * ratio * reference) ** 2 / 2
    free = {name: 10 * np.log10(np.maximum(scale * values, 1e-300)) for name, values in parts.items()}
    locked = {name: 10 * np.log10(np.maximum(scale * values * transfer, 1e-300)) for name, values in parts.items()}
    return free, locked, transfer, parts, summary


def budget(inputs):
    frequency = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), GRID_POINTS)
    free, locked, transfer, parts, summary = phase_noise(inputs, frequency)
    parts_ps = {name: rms_jitter(frequency, values * transfer) * 1e12 for name, values in parts.items()}
    total = math.sqrt(sum(value ** 2 for value in parts_ps.values()))
    free_total = math.sqrt(sum(rms_jitter(frequency, values) ** 2 for values in parts.values())) * 1e12
    return {"rj_ps": total, "parts_ps": parts_ps, "free_rj_ps": free_total,
            "corner_hz": transfer_corner(float(inputs["beta"]), float(inputs["reference_hz"])), **summary}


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


if __name__ == "__main__":
    main()
