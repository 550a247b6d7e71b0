import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring_headroom  # noqa: E402
from ring_headroom import HeadroomError  # noqa: E402


# secant on the rail

def test_secant_lands_on_a_linear_ring():
    # 4 MHz a millivolt through 400 MHz at 0.7 V
    ring = lambda rail: 400e6 + 4e9 * (rail - 0.7)  # noqa: E731
    rails = [0.68, 0.69]
    assert ring_headroom.next_rail(rails, [ring(rail) for rail in rails]) == pytest.approx(0.7)


def test_secant_takes_the_runs_in_either_order():
    ring = lambda rail: 400e6 + 4e9 * (rail - 0.7)  # noqa: E731
    rails = [0.71, 0.69]
    assert ring_headroom.next_rail(rails, [ring(rail) for rail in rails]) == pytest.approx(0.7)


def test_secant_step_is_held_to_fifty_millivolts():
    rails = [0.60, 0.61]
    assert ring_headroom.next_rail(rails, [200e6, 201e6]) == pytest.approx(0.66)
    assert ring_headroom.next_rail([0.91, 0.90], [601e6, 600e6]) == pytest.approx(0.85)


def test_secant_refuses_a_ring_that_slows_with_its_rail():
    with pytest.raises(HeadroomError):
        ring_headroom.next_rail([0.90, 0.92], [402e6, 401e6])


def test_secant_refuses_one_run_or_unequal_lists():
    with pytest.raises(HeadroomError):
        ring_headroom.next_rail([0.9], [400e6])
    with pytest.raises(HeadroomError):
        ring_headroom.next_rail([0.9, 0.92], [400e6])


# table

def test_row_of_a_ring_at_its_ceiling():
    result = {"condition": ("ss", "wcs", 1.14, -40, 1.1), "rail": None, "best_rail": 1.06, "best": 398.2e6,
              "top_current": 778e-6, "top": 640.0e6, "runs": 9}
    line = ring_headroom.row(result)
    assert "none, 398.2 MHz at most" in line
    assert "640.0 MHz at 1.06 V" in line
    assert "| 1.600 |" in line


def test_row_of_a_found_rail():
    result = {"condition": ("ff", "wcs", 1.26, 125, 1.1), "rail": 0.64353, "best_rail": 0.64353, "best": 400.1e6,
              "top_current": 778e-6, "top": 463.1e6, "runs": 5}
    assert ring_headroom.row(result) == "| ff | wcs | 1.26 | 125 | 0.6435 V | 778 | 463.1 MHz | 1.158 | 5 |"
