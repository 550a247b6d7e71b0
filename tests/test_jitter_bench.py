import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import jitter  # noqa: E402
from toplevel import BenchError  # noqa: E402

PERIOD = 2.5e-9


def isf(phase):
    return 6e3 * np.cos(2 * np.pi * phase) - 2e3


def kicked_ring(times, charges, sign=1, period=PERIOD, step=2e-12):
    """Ring nodes whose phase each kick advances by sign * isf(phase) * charge."""
    time = np.arange(0, times[-1] + 4 * period, step)
    advance = np.zeros_like(time)
    for start, charge in zip(times, charges):
        centre = start + (jitter.KICK_WIDTH + jitter.KICK_EDGE) / 2
        phase = (centre + advance[np.searchsorted(time, centre)]) / period % 1
        advance += np.where(time > centre, sign * isf(phase) * charge, 0.0)
    data = {"time": time}
    for stage in range(4):
        angle = 2 * np.pi * (time + advance) / period - np.pi * stage / 4
        data[f"v(xdut.xcore.p{stage})"] = 0.45 + 0.3 * np.sin(angle)
        data[f"v(xdut.xcore.n{stage})"] = 0.45 - 0.3 * np.sin(angle)
    return data


def test_kick_fit_returns_the_isf():
    times, charges = jitter.kick_times(PERIOD)
    data = kicked_ring(times, charges)
    found = jitter.fit_kicks(data, times, charges, times[-1] + 3 * PERIOD)
    assert len(found["phase"]) == jitter.KICK_PHASES
    assert found["seconds_per_coulomb"] == pytest.approx(isf(np.array(found["phase"])), abs=0.01 * 8e3)
    assert found["linearity"] < 0.01
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_kick_fit_with_the_sign_of_the_isf_reversed():
    times, charges = jitter.kick_times(PERIOD)
    data = kicked_ring(times, charges, sign=-1)
    found = jitter.fit_kicks(data, times, charges, times[-1] + 3 * PERIOD)
    assert np.max(found["seconds_per_coulomb"]) == pytest.approx(8e3, rel=0.02)
    assert np.min(found["seconds_per_coulomb"]) == pytest.approx(-4e3, rel=0.02)


def test_kick_fit_catches_a_nonlinear_kick():
    times, charges = jitter.kick_times(PERIOD)
    data = kicked_ring(times, np.where(charges < 0, 0.5 * charges, charges))
    with pytest.raises(BenchError):
        jitter.fit_kicks(data, times, charges, times[-1] + 3 * PERIOD)


def test_kick_fit_without_free_cycles_fails():
    times, charges = jitter.kick_times(PERIOD)
    data = kicked_ring(times, charges)
    with pytest.raises(BenchError):
        jitter.fit_kicks(data, times + jitter.RAIL_SETTLE - jitter.KICK_START, charges, times[-1] + 3 * PERIOD)
