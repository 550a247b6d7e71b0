import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import jitter_budget  # noqa: E402
from jitter_budget import BudgetError  # noqa: E402

CARRIER = 400e6
REFERENCE = 50e6
FREQUENCY = np.logspace(3, 9, 31)


def inputs(isf=None, white=1e-24, flicker=0.0, nodes=8, beta=0.5, dac=0.0, regulator=0.0, step=2 ** -5):
    phase = np.arange(24) / 24
    if isf is None:
        isf = np.full(24, 2e3)
    density = (white + flicker / FREQUENCY).tolist()
    return {
        "carrier_hz": CARRIER, "reference_hz": REFERENCE, "ratio": 8, "nodes": nodes,
        "isf": {"phase": phase.tolist(), "seconds_per_coulomb": list(isf)},
        "ring_noise": {"phase": [0.0, 0.5], "frequency": FREQUENCY.tolist(), "density": [density, density]},
        "dac": {"frequency": FREQUENCY.tolist(), "density": np.full(31, dac).tolist(), "hz_per_unit": 1e12},
        "regulator": {"frequency": FREQUENCY.tolist(), "density": np.full(31, regulator).tolist(),
                      "hz_per_unit": 1e9},
        "beta": beta,
        "tracking": {"step_codes": step, "fraction_per_code": 2.5e-5},
    }


# integration

def test_white_floor_integrates_to_its_band():
    frequency = np.logspace(4, np.log10(25e6), 4000)
    density = np.full(frequency.size, 1e-30)
    assert jitter_budget.rms_jitter(frequency, density) == pytest.approx(math.sqrt(1e-30 * (25e6 - 1e4)), rel=1e-6)


def test_random_walk_integrates_to_its_band():
    frequency = np.logspace(4, np.log10(25e6), 4000)
    density = 1e-12 / frequency ** 2
    expected = math.sqrt(1e-12 * (1 / 1e4 - 1 / 25e6))
    assert jitter_budget.rms_jitter(frequency, density) == pytest.approx(expected, rel=1e-3)


# free-running ring

def test_thermal_part_from_isf_rms():
    parts, summary = jitter_budget.time_densities(inputs(white=1e-24), FREQUENCY)
    expected = 8 * 2e3 ** 2 * 1e-24 / (2 * np.pi * FREQUENCY) ** 2
    assert parts["ring_thermal"] == pytest.approx(expected, rel=1e-3)
    assert summary["isf_rms"] == pytest.approx(2e3)


def test_thermal_part_scales_with_nodes():
    eight, _ = jitter_budget.time_densities(inputs(nodes=8), FREQUENCY)
    four, _ = jitter_budget.time_densities(inputs(nodes=4), FREQUENCY)
    assert eight["ring_thermal"] == pytest.approx(2 * four["ring_thermal"], rel=1e-9)


def test_sinusoidal_isf_gives_the_hajimiri_lee_level():
    # L = 10 log10(gamma_rms^2 / q_max^2 * S_i / (8 pi^2 f^2)) for one node, with the
    # ISF in radians a coulomb of q_max; here h = gamma / (q_max * omega0)
    q_max, gamma_peak, current = 10e-15, 0.8, 1e-24
    omega0 = 2 * np.pi * CARRIER
    phase = np.arange(24) / 24
    isf = gamma_peak * np.cos(2 * np.pi * phase) / (q_max * omega0)
    band = FREQUENCY[FREQUENCY <= REFERENCE / 2]
    free, *_ = jitter_budget.phase_noise(inputs(isf=isf, white=current, nodes=1), band)
    offset = 1e6
    expected = 10 * math.log10((gamma_peak ** 2 / 2) / q_max ** 2 * current / (8 * np.pi ** 2 * offset ** 2))
    # the linear interpolation of 24 samples lowers the mean square of a cosine by 0.2%
    assert np.interp(6, np.log10(band), free["ring_thermal"]) == pytest.approx(expected, abs=0.05)


def test_flicker_part_from_isf_dc():
    isf = 1e3 + 3e3 * np.cos(2 * np.pi * np.arange(24) / 24)
    parts, summary = jitter_budget.time_densities(inputs(isf=isf, white=1e-26, flicker=1e-18), FREQUENCY)
    expected = 8 * 1e3 ** 2 * 1e-18 / (FREQUENCY * (2 * np.pi * FREQUENCY) ** 2)
    assert summary["isf_dc"] == pytest.approx(1e3, rel=1e-6)
    assert parts["ring_flicker"] == pytest.approx(expected, rel=0.02)


def test_white_and_flicker_fit():
    density = 3e-24 + 2e-17 / FREQUENCY
    white, flicker = jitter_budget.white_and_flicker(FREQUENCY, density, CARRIER)
    assert white == pytest.approx(3e-24, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)


def test_dac_part_from_its_sensitivity():
    parts, _ = jitter_budget.time_densities(inputs(dac=1e-22), FREQUENCY)
    expected = (1e12 / CARRIER) ** 2 * 1e-22 / (2 * np.pi * FREQUENCY) ** 2
    assert parts["dac"] == pytest.approx(expected, rel=1e-6)


# injection

def test_full_correction_is_a_first_difference():
    frequency = np.array([REFERENCE / 6, REFERENCE / 2])
    assert jitter_budget.injection_transfer(frequency, 1.0, REFERENCE) == pytest.approx([1.0, 4.0])


def test_high_pass_corner_of_full_correction():
    expected = REFERENCE * math.asin(math.sqrt(0.125)) / math.pi
    assert jitter_budget.transfer_corner(1.0, REFERENCE) == pytest.approx(expected, rel=1e-5)


def test_high_pass_corner_of_weak_injection():
    beta = 0.05
    expected = beta * REFERENCE / (2 * math.pi * math.sqrt(1 + beta))
    assert jitter_budget.transfer_corner(beta, REFERENCE) == pytest.approx(expected, rel=0.01)


def test_stronger_injection_gives_less_jitter():
    weak = jitter_budget.budget(inputs(beta=0.2))["rj_ps"]
    strong = jitter_budget.budget(inputs(beta=0.8))["rj_ps"]
    assert strong < weak


def white_closed_form(frequency, beta):
    """Locked in-band density per unit white frequency noise, all aliases summed."""
    angle = 2 * np.pi * frequency / REFERENCE
    keep = 1 - beta
    restart = beta ** 2 * (1 - 2 * np.sin(angle) / angle) / (1 + keep ** 2 - 2 * keep * np.cos(angle))
    return (1 + restart) / (2 * np.pi * frequency) ** 2


@pytest.mark.parametrize("beta", [0.2, 0.5, 1.0, 1.5])
def test_white_frequency_noise_in_band(beta):
    result = jitter_budget.budget(inputs(beta=beta, white=1e-24, step=0))
    rate = 8 * 2e3 ** 2 * 1e-24
    power, _ = quad(lambda log: white_closed_form(math.exp(log), beta) * math.exp(log),
                    math.log(jitter_budget.BAND[0]), math.log(jitter_budget.BAND[1]), limit=500, epsrel=1e-10)
    assert result["parts_ps"]["ring_thermal"] == pytest.approx(math.sqrt(rate * power) * 1e12, rel=1e-4)


def test_white_frequency_noise_peak_of_full_correction():
    # every pulse restarts the error, so the error before it is one cycle's walk, white in the band
    result = jitter_budget.budget(inputs(beta=1.0, white=1e-24, step=0))
    rate = 8 * 2e3 ** 2 * 1e-24
    expected = math.sqrt(rate * (jitter_budget.BAND[1] - jitter_budget.BAND[0])) / REFERENCE
    assert result["peak_parts_ps"]["ring_thermal"] == pytest.approx(expected * 1e12, rel=1e-4)
    assert result["parts_ps"]["ring_thermal"] / result["peak_parts_ps"]["ring_thermal"] == pytest.approx(0.534, abs=1e-3)


def slow_rail(level, corner=50e3):
    """A rail noise flat up to corner and falling as f^-6 above, so the ring's
    frequency holds over each reference cycle."""
    frequency = np.logspace(3, 9, 1201)
    density = level * np.minimum(1.0, (corner / frequency) ** 6)
    return frequency, density


@pytest.mark.parametrize("beta", [0.3, 0.7, 1.0, 1.4])
def test_frequency_held_over_each_cycle(beta):
    # the error ramps from (1 - beta) e to e = y T / beta within each cycle, so the
    # output follows the cycle's mean y T (1 / beta - 1 / 2)
    frequency, density = slow_rail(1e-12)
    case = inputs(beta=beta, step=0)
    case["regulator"] = {"frequency": frequency.tolist(), "density": density.tolist(), "hz_per_unit": 1e9}
    result = jitter_budget.budget(case)
    deviation = 1e9 / CARRIER * math.sqrt(1e-12 * (50e3 - jitter_budget.BAND[0] + 50e3 / 5))
    period = 1 / REFERENCE
    assert result["parts_ps"]["regulator"] == pytest.approx(deviation * period * (1 / beta - 0.5) * 1e12, rel=1e-3)
    assert result["peak_parts_ps"]["regulator"] == pytest.approx(deviation * period / beta * 1e12, rel=1e-3)


def unequal(dac, regulator, step):
    case = inputs(beta=0.9, step=step)
    for name, (frequency, density) in (("dac", dac), ("regulator", regulator)):
        case[name] = {"frequency": frequency.tolist(), "density": density.tolist(), "hz_per_unit": 1e12}
    return jitter_budget.budget(case)


SLOW = (slow_rail(1.0)[0], 1e-22 * slow_rail(1.0)[1])
FLAT = (FREQUENCY, np.full(31, 3e-24))
NONE = (FREQUENCY, np.zeros(31))


@pytest.mark.parametrize("step", [0, 2 ** -5])
def test_two_sources_in_either_order(step):
    one = unequal(SLOW, FLAT, step)
    other = unequal(FLAT, SLOW, step)
    assert one["rj_ps"] == pytest.approx(other["rj_ps"], rel=1e-9)
    assert one["peak_ps"] == pytest.approx(other["peak_ps"], rel=1e-9)
    assert one["tracking_gain"] == pytest.approx(other["tracking_gain"], rel=1e-9)


def test_two_sources_add_as_powers():
    both = unequal(SLOW, FLAT, 0)["rj_ps"]
    alone = [unequal(SLOW, NONE, 0)["rj_ps"], unequal(NONE, FLAT, 0)["rj_ps"]]
    ring = jitter_budget.budget(inputs(beta=0.9, step=0))["rj_ps"]
    assert both ** 2 == pytest.approx(alone[0] ** 2 + alone[1] ** 2 - ring ** 2, rel=1e-9)


def simulated_phase(rate, beta, tracking, cycles, steps, seed):
    """Time error of the locked ring, averaged over each time step: a white frequency
    noise of one-sided density rate, each pulse keeping 1 - beta of the error and the
    tracker moving the next cycle's frequency by tracking times the error over T."""
    period = 1 / REFERENCE
    step = period / steps
    generator = np.random.default_rng(seed)
    frequency = generator.standard_normal((cycles, steps)) * math.sqrt(rate / 2 / step)
    walk = np.cumsum(frequency, axis=1) * step
    errors = np.zeros(cycles)
    corrections = np.zeros(cycles)
    error = correction = 0.0
    for cycle in range(cycles):
        errors[cycle], corrections[cycle] = error, correction
        error = (1 - beta) * error + walk[cycle, -1] - correction * period
        correction += tracking * errors[cycle] / period
    start = np.concatenate([np.zeros((cycles, 1)), walk[:, :-1]], axis=1)
    within = np.arange(steps) * step
    phase = (1 - beta) * errors[:, None] + start - corrections[:, None] * within
    phase += (frequency - corrections[:, None]) * step / 2
    return phase.ravel(), errors, step


def band_rms(values, step):
    spectrum = 2 * np.abs(np.fft.rfft(values)) ** 2 / values.size ** 2
    frequency = np.fft.rfftfreq(values.size, step)
    chosen = (frequency >= jitter_budget.BAND[0]) & (frequency <= jitter_budget.BAND[1])
    return math.sqrt(spectrum[chosen].sum())


def test_simulated_phase_matches_the_budget():
    # 2^15 cycles of 32 steps give 16000 periodogram bins in the band, so the
    # seeded estimate scatters by about 1% between seeds
    case = inputs(beta=0.8, white=1e-24)
    result = jitter_budget.budget(case)
    assert result["tracking_hz"] > 2 * jitter_budget.BAND[0]
    phase, errors, step = simulated_phase(8 * 2e3 ** 2 * 1e-24, 0.8, result["tracking_gain"], 2 ** 15, 32, 20261223)
    assert band_rms(phase, step) * 1e12 == pytest.approx(result["parts_ps"]["ring_thermal"], rel=0.03)
    assert band_rms(errors, 1 / REFERENCE) * 1e12 == pytest.approx(result["peak_parts_ps"]["ring_thermal"], rel=0.03)


def test_tracker_takes_off_slow_noise():
    free = jitter_budget.budget(inputs(beta=0.8, white=1e-24, flicker=1e-17, step=0))
    tracked = jitter_budget.budget(inputs(beta=0.8, white=1e-24, flicker=1e-17))
    assert tracked["tracking_gain"] > 0
    assert tracked["parts_ps"]["ring_flicker"] < free["parts_ps"]["ring_flicker"]


# garbled or missing inputs

@pytest.mark.parametrize("path", [("beta",), ("isf",), ("dac", "hz_per_unit"), ("ring_noise", "density"),
                                  ("tracking", "step_codes"), ("tracking", "fraction_per_code")])
def test_missing_input_fails(path):
    broken = inputs()
    target = broken
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_too_few_kicks_fail():
    broken = inputs()
    broken["isf"] = {"phase": [0.0, 0.5], "seconds_per_coulomb": [1e3, -1e3]}
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_nan_density_fails():
    broken = inputs()
    broken["regulator"]["density"][5] = float("nan")
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_negative_density_fails():
    broken = inputs()
    broken["dac"]["density"][3] = -1e-22
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_spectrum_short_of_the_band_fails():
    broken = inputs()
    short = FREQUENCY[FREQUENCY <= 1e7]
    broken["dac"]["frequency"] = short.tolist()
    broken["dac"]["density"] = np.full(short.size, 1e-22).tolist()
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_text_in_place_of_a_number_fails():
    broken = copy.deepcopy(inputs())
    broken["isf"]["seconds_per_coulomb"][0] = "fast"
    with pytest.raises(BudgetError):
        jitter_budget.budget(broken)


def test_unstable_injection_fails():
    with pytest.raises(BudgetError):
        jitter_budget.budget(inputs(beta=2.5))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(inputs())[:-40])
    result = subprocess.run([sys.executable, str(ROOT / "model" / "jitter_budget.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "rj_ps" not in result.stdout


def test_whole_file_prints_the_figure(tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(inputs()))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "jitter_budget.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.startswith("rj_ps = ")
