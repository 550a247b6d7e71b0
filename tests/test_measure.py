import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

REFERENCE = 50e6
RATIO = 8


def modulated_square(beta, cycles=20, step=2e-12):
    time = np.arange(0, cycles / REFERENCE + step / 2, step)
    phase = 2 * np.pi * RATIO * REFERENCE * time + beta * np.sin(2 * np.pi * REFERENCE * time)
    return time, 0.6 + 0.6 * np.tanh(4 * np.sin(phase))


# spur

@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_spur_of_phase_modulation(beta):
    time, value = modulated_square(beta)
    spur = measure.spur_dbc(time, value, 0.0, 20, REFERENCE, RATIO)
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.3)


def test_spur_takes_the_larger_side_in_both_orders():
    time = np.arange(0, 20 / REFERENCE + 2.5e-12, 5e-12)
    carrier = 2 * np.pi * RATIO * REFERENCE * time
    offset = 2 * np.pi * REFERENCE * time
    for upper, lower in [(0.01, 0.003), (0.003, 0.01)]:
        value = np.sin(carrier) + upper * np.sin(carrier + offset) + lower * np.sin(carrier - offset)
        spur = measure.spur_dbc(time, value, 0.0, 20, REFERENCE, RATIO)
        assert spur == pytest.approx(-40.0, abs=0.1)


def test_spur_window_outside_fails():
    time, value = modulated_square(0.02, cycles=5)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, value, 0.0, 10, REFERENCE, RATIO)


# edges and phase

def test_crossings_directions():
    time = np.linspace(0, 10e-9, 10001)
    value = np.cos(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, value, 0.0, 1)
    falling = measure.crossings(time, value, 0.0, -1)
    assert rising[0] == pytest.approx(0.75e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.25e-9, abs=1e-13)
    assert len(measure.crossings(time, value, 0.0)) == len(rising) + len(falling)


def test_counts_and_offsets():
    ref_edges = np.array([0.0, 20e-9, 40e-9])
    edges = np.concatenate([np.arange(8) * 2.5e-9 + 1e-10, 20e-9 + np.arange(9) * 2.2e-9])
    assert list(measure.counts_per_cycle(ref_edges, edges)) == [8, 9]
    offsets = measure.nearest_offsets(np.array([1.0e-9, 5.0e-9]), np.array([0.8e-9, 5.3e-9, 9e-9]))
    assert offsets == pytest.approx([-0.2e-9, 0.3e-9])


def test_codes_from_bits():
    bits = [np.array([0.0, 1.2]), np.array([1.2, 0.0]), np.array([1.2, 1.2])]
    assert list(measure.codes_from_bits(bits, 0.6)) == [6, 5]


# lock count

def lock_case(codes, decisions, errors=None, counts=None):
    cycles = len(codes)
    errors = np.zeros(cycles) if errors is None else np.asarray(errors)
    counts = np.full(cycles, RATIO) if counts is None else np.asarray(counts)
    return measure.lock_cycles(counts, errors, np.asarray(codes), np.asarray(decisions),
                               RATIO, target=2400.2, start_code=2402)


def test_lock_counts_back_from_the_end():
    codes = [2402] * 5 + [2401] * 5 + [2400, 2401] * 10
    decisions = [1] * 10 + [0, 1] * 10
    errors = [300e-12] * 3 + [10e-12] * 27
    held, reason = lock_case(codes, decisions, errors)
    assert (held, reason) == (27, "")


def test_lock_breaks_on_a_wrong_count_or_error():
    codes = [2401] * 30
    decisions = [0, 1] * 15
    counts = [RATIO] * 30
    counts[24] = RATIO + 1
    assert lock_case(codes, decisions, counts=counts)[0] == 5
    errors = [0.0] * 30
    errors[20] = -60e-12
    assert lock_case(codes, decisions, errors=errors)[0] == 9


def test_lock_refuses_dead_or_reversed_tracking():
    assert lock_case([2402] * 30, [1] * 30)[0] == 0
    assert lock_case([2402] * 30, [0, 1] * 15)[0] == 0
    assert lock_case([2403] * 5 + [2402] * 25, [0, 1] * 15)[0] == 0
    assert lock_case([2401] * 30, [1] * 30)[0] == 0


def test_lock_arrays_of_unequal_length_fail():
    with pytest.raises(measure.MeasureError):
        measure.lock_cycles(np.full(3, RATIO), np.zeros(2), np.zeros(3), np.zeros(3), RATIO, 0, 0)


# code offset

def test_code_offset_over_the_held_cycles():
    codes = [2402] * 5 + [2400, 2401] * 10
    assert measure.code_offset(codes, 2400.2, 20) == pytest.approx(0.3)
    assert measure.code_offset(codes, 2400.2, 5) == pytest.approx(0.4)


def test_code_offset_without_held_cycles_takes_the_last_twenty():
    codes = np.array([2403] * 10 + [2402] * 20)
    assert measure.code_offset(codes, 2400.2, 0) == pytest.approx(1.8)


@pytest.mark.parametrize("codes, target, held", [
    ([], 2400.2, 0),
    ([2400] * 10, 2400.2, 0),
    ([2400] * 30, float("nan"), 5),
    ([2400] * 30, 2400.2, 31),
    ([2400] * 30, 2400.2, -1),
    ([2400.0] * 29 + [float("nan")], 2400.2, 5),
    ([[2400, 2401]] * 20, 2400.2, 5),
])
def test_code_offset_refuses_missing_or_garbled_input(codes, target, held):
    with pytest.raises(measure.MeasureError):
        measure.code_offset(codes, target, held)


# power and files

def test_mean_power():
    time = np.linspace(0, 1e-6, 1001)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 10e6 * time))
    assert measure.mean_power(time, current, 1.2, 0, 1e-6) == pytest.approx(1.2e-3, rel=1e-3)


def test_wrdata_reads_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    data = measure.read_wrdata(good)
    assert list(data["v(b)"]) == [2.0, 4.0]
    for text in ["", "time v(a)\n0 1\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9\n",
                 "time v(a)\n1e-9 1\n0 2\n"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(measure.MeasureError):
            measure.read_wrdata(bad)
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "missing.txt")


RAW = """Title: * loop
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vdd)\tvoltage
\t2\tv(xdut.vreg)\tvoltage
\t3\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
\t4\ti(vsup)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.2
\t9.04e-01
\t0.5
\t-7.6e-04
 1\t1.0e-12
\t1.2
\t9.05e-01
\t0.5
\t-7.6e-04
"""


def test_operating_point_reads_the_first_point(tmp_path):
    raw = tmp_path / "start.raw"
    raw.write_text(RAW)
    assert measure.read_operating_point(raw) == {"vdd": 1.2, "xdut.vreg": 0.904}


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("No. Variables: 5", "No. Variables: five"),
    RAW.split("Values:")[0],
    RAW.split("\t0.5")[0],
    RAW.replace("9.04e-01", "nine"),
])
def test_operating_point_refuses_garbage(tmp_path, text):
    raw = tmp_path / "start.raw"
    raw.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_operating_point(raw)
    with pytest.raises(OSError):
        measure.read_operating_point(tmp_path / "missing.raw")


def test_mean_frequency_over_a_window():
    edges = np.arange(40) * 2.5e-9 + 0.3e-9
    assert measure.mean_frequency(edges, 10e-9, 30e-9) == pytest.approx(400e6)
    modulated = np.cumsum(np.where(np.arange(60) % 8 < 4, 2.4e-9, 2.6e-9))
    assert measure.mean_frequency(modulated, modulated[8], modulated[24]) == pytest.approx(400e6)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(edges, 10e-9, 200e-9)


# sampler load on the ring

def stretched_edges(evaluate, reset, cycles=24, strobe_every=8):
    """Ring edges whose period is `evaluate` for each cycle that holds a strobe."""
    edges, strobes, now = [0.0], [], 0.0
    for index in range(cycles):
        if index % strobe_every == 3:
            strobes.append(now + 0.4 * evaluate)
            now += evaluate
        else:
            now += reset
        edges.append(now)
    return np.array(edges), np.array(strobes)


@pytest.mark.parametrize("evaluate, reset", [(2.52e-9, 2.46e-9), (2.46e-9, 2.52e-9)])
def test_sampler_phase_periods_in_both_orders(evaluate, reset):
    edges, strobes = stretched_edges(evaluate, reset)
    found = measure.sampler_phase_periods(edges, strobes, 0.0, edges[-1])
    assert found == pytest.approx((evaluate, reset), rel=1e-9)


def test_sampler_phase_periods_needs_both_kinds_of_cycle():
    edges, _ = stretched_edges(2.5e-9, 2.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.sampler_phase_periods(edges, np.array([]), 0.0, edges[-1])
    with pytest.raises(measure.MeasureError):
        measure.sampler_phase_periods(edges[:3], np.array([1e-9]), 0.0, edges[-1])


def test_sampler_phase_periods_cancel_a_drift():
    edges, strobes = stretched_edges(2.5e-9, 2.5e-9)
    drifting = edges * (1 + 0.01 * edges / edges[-1])
    held, around = measure.sampler_phase_periods(drifting, strobes, 0.0, drifting[-1])
    assert held / around - 1 == pytest.approx(0.0, abs=1e-5)


# drift over temperature and supply

@pytest.mark.parametrize("values, expected", [
    ([392e6, 410e6], 2.5),
    ([410e6, 392e6], 2.5),
    ([388e6, 404e6], 3.0),
    ([404e6, 388e6], 3.0),
])
def test_largest_deviation_in_both_orders(values, expected):
    assert measure.largest_deviation_pct(400e6, values) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [[398e6, 400e6, 402.4e6], [402.4e6, 398e6, 400e6]])
def test_spread_in_both_orders(values):
    assert measure.spread_pct(400e6, values) == pytest.approx(1.1, abs=1e-9)


def test_spread_is_relative_to_the_reference():
    assert measure.spread_pct(200e6, [198e6, 202e6]) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("function", [measure.largest_deviation_pct, measure.spread_pct])
@pytest.mark.parametrize("reference, values", [
    (400e6, []),
    (400e6, [float("nan"), 401e6]),
    (400e6, [0.0, 401e6]),
    (0.0, [399e6, 401e6]),
    (float("inf"), [399e6, 401e6]),
    (400e6, [[399e6, 401e6]]),
])
def test_drift_refuses_missing_or_garbled_input(function, reference, values):
    with pytest.raises(measure.MeasureError):
        function(reference, values)


def test_spread_needs_two_values():
    with pytest.raises(measure.MeasureError):
        measure.spread_pct(400e6, [401e6])


# tuning

def power_law(codes, exponent, scale=400e6, at=2000):
    return scale * (np.asarray(codes, dtype=float) / at) ** exponent


def test_tuning_steps_follow_a_power_law():
    currents = np.arange(4096) * 0.1e-6
    runs = np.array([500, 1000, 2000, 4095])
    frequency, steps = measure.tuning_steps(currents, runs, power_law(runs, 0.8))
    assert frequency[1500] == pytest.approx(power_law(1500, 0.8), rel=1e-9)
    assert frequency[0] == 0
    assert steps[999] == pytest.approx(100 * ((1000 / 999) ** 0.8 - 1), rel=1e-9)
    assert steps[0] == np.inf


def test_tuning_steps_take_the_steeper_neighbour():
    currents = np.arange(1, 4097) * 0.1e-6
    runs = np.array([99, 399, 1599, 4095])
    frequency = np.array([100e6, 200e6, 600e6, 800e6])
    _, steps = measure.tuning_steps(currents, runs, frequency)
    steepest = np.log(3) / np.log(4)
    # a code of the first segment and one of the last both border the steepest one
    assert steps[200] == pytest.approx(100 * ((202 / 201) ** steepest - 1), rel=1e-9)
    assert steps[3000] == pytest.approx(100 * ((3002 / 3001) ** steepest - 1), rel=1e-9)


def test_tuning_steps_catch_a_dac_glitch():
    currents = np.arange(4096) * 0.1e-6
    currents[1344:] += 3e-6
    runs = np.array([500, 1000, 2000, 4095])
    _, steps = measure.tuning_steps(currents, runs, 3e12 * currents[runs])
    assert steps[1343] == pytest.approx(100 * (137.4 / 134.3 - 1), rel=1e-6)
    assert steps[1344] == pytest.approx(100 * (137.5 / 137.4 - 1), rel=1e-6)


def test_tuning_steps_refuse_bad_runs():
    currents = np.arange(4096) * 0.1e-6
    with pytest.raises(measure.MeasureError):
        measure.tuning_steps(currents, np.array([2000, 1000]), np.array([400e6, 300e6]))
    with pytest.raises(measure.MeasureError):
        measure.tuning_steps(currents, np.array([1000, 2000]), np.array([400e6, 300e6]))
    with pytest.raises(measure.MeasureError):
        measure.tuning_steps(currents, np.array([1000, 5000]), np.array([300e6, 400e6]))
    with pytest.raises(measure.MeasureError):
        measure.tuning_steps(currents[:1], np.array([0]), np.array([300e6]))
    with pytest.raises(measure.MeasureError):
        measure.tuning_steps(np.full(4096, np.nan), np.array([1000, 2000]), np.array([300e6, 400e6]))


def test_worst_step_in_both_orders():
    frequency = np.array([100e6, 200e6, 250e6, 300e6, 400e6, 480e6, 600e6])
    for first, second in [(1.5, 0.5), (0.5, 1.5)]:
        steps = np.array([9.0, first, 0.2, second, 0.1, 9.0])
        worst, code = measure.worst_step(frequency, steps, 240e6, 470e6)
        assert worst == max(first, second)
        assert code == (1 if first > second else 3)


def test_worst_step_counts_steps_that_cross_the_band_edge():
    frequency = np.array([230e6, 245e6, 300e6])
    assert measure.worst_step(frequency, np.array([3.0, 1.0]), 240e6, 470e6) == (3.0, 0)


def test_worst_step_refuses_an_empty_band_and_bad_lengths():
    with pytest.raises(measure.MeasureError):
        measure.worst_step(np.array([100e6, 200e6]), np.array([1.0]), 240e6, 470e6)
    with pytest.raises(measure.MeasureError):
        measure.worst_step(np.array([300e6, 400e6]), np.array([1.0, 2.0]), 240e6, 470e6)


def test_code_at_interpolates():
    frequency = np.array([0.0, 100e6, 300e6, 500e6])
    assert measure.code_at(frequency, 400e6) == pytest.approx(2.5)
    assert measure.code_at(frequency, 100e6) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.code_at(frequency, 600e6)


# dc sweeps

def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep  i(vsense)  v(vreg)\n 0 1e-9 0.9\n 1 2e-7 0.9\n 2 4e-7 0.91\n")
    data = measure.read_sweep(path)
    assert list(data) == ["v-sweep", "i(vsense)", "v(vreg)"]
    assert data["i(vsense)"][2] == pytest.approx(4e-7)


@pytest.mark.parametrize("text", [
    " time  v(a)\n 0 1\n 1 2\n",
    " v-sweep  v(a)\n 0 1\n 1\n",
    " v-sweep  v(a)\n 0 1\n 1 x\n",
    " v-sweep  v(a)\n 1 1\n 0 2\n",
    " v-sweep  v(a)\n 0 1\n",
])
def test_read_sweep_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(path)


# rail drift

@pytest.mark.parametrize("slope", [2e3, -5e3])
def test_rail_drift_of_a_ramp(slope):
    time = np.linspace(0, 30e-9, 3001)
    value = 0.8 + slope * time
    drift = measure.rail_drift(time, value, 5e-9, 25e-9)
    assert drift == pytest.approx(slope * 10e-9, rel=1e-3)


def test_rail_drift_ignores_ripple():
    time = np.linspace(0, 30e-9, 30001)
    value = 0.8 + 5e-3 * np.sin(2 * np.pi * 400e6 * time)
    assert abs(measure.rail_drift(time, value, 5e-9, 25e-9)) < 2e-6


def test_rail_drift_window_outside_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.rail_drift(time, np.full_like(time, 0.8), 5e-9, 25e-9)
