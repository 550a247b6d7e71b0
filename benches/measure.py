"""Measurements of the closed loop, from ngspice waveforms."""

import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no vector names in the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_sweep(path):
    """Columns of an ngspice wrdata file of a DC sweep, its scale (v-sweep or i-sweep) first and rising."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or not header[0].endswith("-sweep"):
            raise MeasureError(f"{path}: no sweep scale in the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two sweep points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def read_operating_point(path):
    """Node voltages at the first point of an ascii rawfile, internal device nodes left out."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        variables = [line.split() for line in lines[first:first + count]]
        start = lines.index("Values:") + 1
        values = [float(lines[start].split()[1])] + [float(line) for line in lines[start + 1:start + count]]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ascii rawfile ({error})") from None
    if len(values) != count or len(variables) != count or any(len(fields) < 3 for fields in variables):
        raise MeasureError(f"{path}: ends inside its first point")
    voltages = {}
    for (_, name, kind, *_), value in zip(variables, values):
        if kind == "voltage" and "#" not in name:
            voltages[re.sub(r"^v\((.*)\)$", r"\1", name).lower()] = value
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def crossings(time, value, level, direction=0):
    """Interpolated times at which value crosses level (1 rising, -1 falling, 0 both)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def counts_per_cycle(ref_edges, edges):
    """Edges that fall in each reference cycle [ref_k, ref_k+1)."""
    return np.diff(np.searchsorted(edges, ref_edges, side="left"))


def nearest_offsets(strobes, events):
    """For each strobe, the nearest event's time minus the strobe's (positive: event late)."""
    if len(events) == 0:
        raise MeasureError("no events to compare with the strobes")
    index = np.clip(np.searchsorted(events, strobes), 1, len(events) - 1)
    before, after = events[index - 1], events[index]
    nearest = np.where(strobes - before <= after - strobes, before, after)
    return nearest - strobes


def sample(time, value, instants):
    return np.interp(instants, time, value)


def codes_from_bits(bits, threshold):
    """Integer code from analog bit waveforms sampled at the same instants, bit 0 first."""
    code = np.zeros(len(bits[0]), dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.asarray(bit) > threshold).astype(int) << weight
    return code


def lock_cycles(counts, errors, codes, decisions, ratio, target, start_code,
                error_limit=50e-12, code_limit=2.0):
    """Reference cycles held in lock, counted back from the last one.

    A cycle is held when the ring makes exactly `ratio` cycles in it, the sampled
    phase error is within error_limit and the code within code_limit of target.
    The count is zero unless the code first moved towards the target and both
    decision signs occur among the held cycles, because a preset near the target
    would otherwise pass with the tracking dead or reversed.
    Returns the count and the reason for a zero.
    """
    lengths = {len(counts), len(errors), len(codes), len(decisions)}
    if len(lengths) != 1:
        raise MeasureError(f"per-cycle arrays differ in length: {sorted(lengths)}")
    held = 0
    for count, error, code in zip(counts[::-1], errors[::-1], codes[::-1]):
        if count != ratio or abs(error) > error_limit or abs(code - target) > code_limit:
            break
        held += 1
    if held == 0:
        return 0, "the last cycle is not in lock"

    moved = np.nonzero(np.asarray(codes) != start_code)[0]
    if len(moved) == 0:
        return 0, "the code never moved"
    first = codes[moved[0]]
    if abs(first - target) >= abs(start_code - target):
        return 0, f"the code first moved away from the target ({start_code} to {first})"

    signs = set(np.asarray(decisions)[len(decisions) - held:].tolist())
    if signs != {0, 1}:
        return 0, "the decisions are one-sided in the held cycles"
    return held, ""


OFFSET_CYCLES = 20


def code_offset(codes, target, held, fallback=OFFSET_CYCLES):
    """Mean integer code over the held cycles at the end, less the free-running target.

    With no cycle held, the last `fallback` cycles are taken instead.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.dtype.kind not in "iu":
        raise MeasureError("the codes must be a non-empty sequence of integers")
    if not np.isfinite(target):
        raise MeasureError(f"the target code {target} is not finite")
    if int(held) != held or not 0 <= held <= len(codes):
        raise MeasureError(f"{held} held cycles out of {len(codes)}")
    window = int(held) if held > 0 else fallback
    if window > len(codes):
        raise MeasureError(f"the offset needs {window} cycles, the run has {len(codes)}")
    return float(np.mean(codes[-window:]) - target)


def spur_dbc(time, value, start, cycles, reference, ratio, points_per_cycle=4096):
    """Larger reference spur of one output phase, in dB against the carrier.

    The window is a whole number of reference cycles, so carrier and spurs fall
    on exact bins and no window function is needed.
    """
    if cycles < 2:
        raise MeasureError("the spectrum needs at least two reference cycles")
    period = 1.0 / reference
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("the spectrum window lies outside the waveform")
    grid = start + np.arange(cycles * points_per_cycle) * (period / points_per_cycle)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    carrier = spectrum[ratio * cycles]
    spur = max(spectrum[(ratio - 1) * cycles], spectrum[(ratio + 1) * cycles])
    if carrier <= 0:
        raise MeasureError("no carrier in the spectrum")
    return 20 * np.log10(max(spur, 1e-300) / carrier)


def mean_power(time, current, supply, start, stop):
    """Mean power delivered by a supply whose branch current is `current`."""
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise MeasureError("the power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return -supply * np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)


def mean_frequency(edges, start, stop):
    """Cycles per second between two instants, from edge times interpolated in phase."""
    if len(edges) < 2 or edges[0] > start or edges[-1] < stop or stop <= start:
        raise MeasureError("the edges do not span the window")
    phase = np.interp([start, stop], edges, np.arange(len(edges)))
    return (phase[1] - phase[0]) / (stop - start)


def rail_drift(time, value, start, stop):
    """Mean of a rail over the second half of a window less its mean over the first half.

    The ring's supply current ripples at its own frequency, so the halves are
    averaged rather than sampled, which leaves a rail that still settles.
    """
    if stop <= start or time[0] > start or time[-1] < stop:
        raise MeasureError("the rail samples do not span the window")
    middle = (start + stop) / 2
    grid = np.linspace(start, stop, 2001)
    level = np.interp(grid, time, value)
    return float(np.mean(level[grid >= middle]) - np.mean(level[grid < middle]))


def sampler_phase_periods(edges, strobes, start, stop):
    """Mean ring period of the cycles that hold a sampling edge, and of the cycles
    just before and after each of them.

    Only cycles that lie wholly inside [start, stop] count, and a strobed cycle
    counts only with both neighbours, so a slow drift of the rail cancels. A
    cycle holds a sampling edge when a strobe falls between its two edges.
    """
    edges = np.asarray(edges)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise MeasureError("fewer than three whole cycles in the window")
    periods = np.diff(edges)
    strobed = np.array([np.any((strobes >= first) & (strobes < second))
                        for first, second in zip(edges[:-1], edges[1:])])
    inner = [index for index in range(1, len(periods) - 1)
             if strobed[index] and not strobed[index - 1] and not strobed[index + 1]]
    if not inner:
        raise MeasureError("the window needs a cycle with a sampling edge between two without")
    held = np.mean([periods[index] for index in inner])
    around = np.mean([(periods[index - 1] + periods[index + 1]) / 2 for index in inner])
    return held, around


def checked_frequencies(reference, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise MeasureError(f"at least {least} frequencies are needed, got {values.size}")
    if not np.isfinite(reference) or reference <= 0:
        raise MeasureError(f"the reference frequency {reference} is not a positive number")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"a frequency is not a positive number: {values.tolist()}")
    return values


def largest_deviation_pct(reference, values):
    """Largest departure of any value from the reference, in percent of the reference."""
    values = checked_frequencies(reference, values, 1)
    return float(np.max(np.abs(values / reference - 1)) * 100)


def spread_pct(reference, values):
    """Highest less lowest value, in percent of the reference."""
    values = checked_frequencies(reference, values, 2)
    return float((values.max() - values.min()) / reference * 100)


def tuning_steps(currents, codes, frequencies):
    """Frequency of every code and a bound on every one-code step, in percent.

    currents holds the DC output of every code, code 0 first, and the ring ran
    at frequencies at the given codes. Between two runs the frequency follows a
    power law of the current. The step from code k to k + 1 takes the largest
    exponent of the segment that holds k and of its two neighbours, because the
    exponent is only known as a mean over each segment.
    """
    currents = np.asarray(currents, dtype=float)
    codes = np.asarray(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.ndim != 1 or len(currents) < 2 or not np.all(np.isfinite(currents)):
        raise MeasureError("the currents must be a finite sequence over at least two codes")
    if codes.shape != frequencies.shape or codes.ndim != 1 or len(codes) < 2:
        raise MeasureError("the runs need a frequency at each of at least two codes")
    if codes.dtype.kind not in "iu" or np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] >= len(currents):
        raise MeasureError(f"the run codes {codes.tolist()} must rise and lie inside the code range")
    if not np.all(frequencies > 0) or not np.all(currents[codes] > 0):
        raise MeasureError("every run needs a positive frequency and current")
    if np.any(np.diff(currents[codes]) <= 0):
        raise MeasureError("the current does not rise between the run codes")

    logs = np.log(currents[codes])
    exponents = np.diff(np.log(frequencies)) / np.diff(logs)
    if np.any(exponents <= 0):
        raise MeasureError(f"the ring slows as the current rises (exponents {np.round(exponents, 3).tolist()})")

    positive = currents > 0
    level = np.log(np.where(positive, currents, 1.0))
    segment = np.clip(np.searchsorted(logs, level, side="right") - 1, 0, len(exponents) - 1)
    estimate = np.where(positive, frequencies[segment] * np.exp(exponents[segment] * (level - logs[segment])), 0.0)

    padded = np.concatenate([exponents[:1], exponents, exponents[-1:]])
    bound = np.maximum(np.maximum(padded[:-2], padded[1:-1]), padded[2:])
    ratio = np.divide(currents[1:], currents[:-1], out=np.full(len(currents) - 1, np.inf), where=positive[:-1])
    steps = 100 * np.abs(np.power(ratio, bound[segment[:-1]]) - 1)
    return estimate, steps


def worst_step(frequencies, steps, low, high):
    """Largest step among the codes whose step touches the band [low, high].

    Returns the step and the code it starts from.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if len(steps) != len(frequencies) - 1 or len(steps) == 0:
        raise MeasureError(f"{len(steps)} steps for {len(frequencies)} codes")
    lower = np.minimum(frequencies[:-1], frequencies[1:])
    upper = np.maximum(frequencies[:-1], frequencies[1:])
    inside = np.nonzero((lower <= high) & (upper >= low))[0]
    if len(inside) == 0:
        raise MeasureError(f"no code runs between {low / 1e6:.0f} and {high / 1e6:.0f} MHz")
    if not np.all(np.isfinite(steps[inside])):
        raise MeasureError("a step in the band has no finite bound")
    worst = inside[np.argmax(steps[inside])]
    return float(steps[worst]), int(worst)


def code_at(frequencies, target):
    """Fractional code at which the frequency first reaches target."""
    frequencies = np.asarray(frequencies, dtype=float)
    reached = np.nonzero(frequencies >= target)[0]
    if len(reached) == 0 or reached[0] == 0:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the codes' range")
    code = reached[0] - 1
    return code + (target - frequencies[code]) / (frequencies[code + 1] - frequencies[code])
