import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ring_mismatch  # noqa: E402
from ring_mismatch import MismatchError  # noqa: E402


# statistics

def test_edge_sigma_of_known_spread():
    signs = np.array([1, -1, 1, -1, 1, -1, 1, -1])
    deviations = np.array([signs * 2e-12, -signs * 2e-12, signs * 4e-12, -signs * 4e-12])
    # each output takes +-2 and +-4 ps over four samples: variance (4 + 4 + 16 + 16) / 3 ps^2
    assert ring_mismatch.edge_sigma(deviations) == pytest.approx(np.sqrt(40 / 3) * 1e-12)


def test_edge_sigma_ignores_a_fixed_offset_of_one_output():
    rng = np.random.default_rng(3)
    deviations = rng.normal(0, 5e-12, (12, 8))
    shifted = deviations.copy()
    shifted[:, 2] += 20e-12
    assert ring_mismatch.edge_sigma(shifted) == pytest.approx(ring_mismatch.edge_sigma(deviations))


def test_edge_sigma_doubles_with_the_deviations():
    rng = np.random.default_rng(5)
    deviations = rng.normal(0, 5e-12, (12, 8))
    assert ring_mismatch.edge_sigma(2 * deviations) == pytest.approx(2 * ring_mismatch.edge_sigma(deviations))


def test_worst_takes_the_largest_magnitude_in_both_orders():
    row = [1e-12, -7e-12, 3e-12, 0, 0, 2e-12, 0, 1e-12]
    assert ring_mismatch.worst([row, row[::-1]]) == pytest.approx([7e-12, 7e-12])
    assert ring_mismatch.worst([[5e-12, -2e-12, 0, 0, 0, 0, 0, 0], [-2e-12, 5e-12, 0, 0, 0, 0, 0, 0]]) \
        == pytest.approx([5e-12, 5e-12])


def test_three_sigma_of_known_values():
    # mean 20 ps and sample standard deviation 10 ps
    assert ring_mismatch.three_sigma([10e-12, 30e-12, 20e-12]) == pytest.approx(50e-12)


def test_summary_of_samples():
    deviations = [[4e-12, -4e-12, 0, 0, 0, 0, 0, 0], [-2e-12, 2e-12, 0, 0, 0, 0, 0, 0]]
    figures = ring_mismatch.summary(deviations)
    assert figures["samples"] == 2
    assert figures["worst_mean"] == pytest.approx(3e-12)
    assert figures["worst_sigma"] == pytest.approx(np.sqrt(2) * 1e-12)


@pytest.mark.parametrize("deviations", [
    [[1e-12] * 8],
    [[1e-12] * 7, [2e-12] * 7],
    [[1e-12] * 8, [np.nan] + [0.0] * 7],
    [],
])
def test_missing_or_garbled_samples_fail(deviations):
    with pytest.raises(MismatchError):
        ring_mismatch.edge_sigma(deviations)


def test_samples_that_never_differ_fail():
    row = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]
    with pytest.raises(MismatchError):
        ring_mismatch.summary([row, row, row])


def test_three_sigma_of_one_value_fails():
    with pytest.raises(MismatchError):
        ring_mismatch.three_sigma([5e-12])


# device groups

RING = """.subckt ring vreg vss iosc inj p0 n0
xmainp_p0 p0 p3 vreg vreg sg13_lv_pmos w=3u l=0.13u $ sets the rising edge
xswitch0 p0 inj n0 vss sg13_lv_nmos w=2u l=0.13u
cw p0 vss 5f
.ends ring
.subckt ring_core vdd vss
xring vreg vss iosc inj p0 n0 ring
xclockp_1 vdd clk_out1 vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends
.subckt injpulse vdd vss
xm1 rb ref vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_devices_get_their_group_switch():
    counts = {}
    text = ring_mismatch.mark_devices(RING, counts).splitlines()
    assert text[1] == "xmainp_p0 p0 p3 vreg vreg sg13_lv_pmos w=3u l=0.13u mm_ok={mm_ring} $ sets the rising edge"
    assert text[2].endswith("mm_ok={mm_switch}")
    assert text[3] == "cw p0 vss 5f"
    assert text[6] == "xring vreg vss iosc inj p0 n0 ring"
    assert text[7].endswith("mm_ok={mm_dummy}")
    assert text[10].endswith("mm_ok=0")
    assert counts == {"ring": 1, "switch": 1, "dummy": 1, None: 1}


def test_device_that_sets_mm_ok_fails():
    with pytest.raises(MismatchError):
        ring_mismatch.mark_devices(".subckt ring a\nxm a a 0 0 sg13_lv_nmos w=1u l=0.13u mm_ok=1\n.ends\n", {})


def test_model_on_a_continuation_line_fails():
    with pytest.raises(MismatchError):
        ring_mismatch.mark_devices(".subckt ring a\nxm a a 0 0\n+ sg13_lv_nmos w=1u l=0.13u\n.ends\n", {})


def test_device_outside_a_subcircuit_fails():
    with pytest.raises(MismatchError):
        ring_mismatch.mark_devices("xm a a 0 0 sg13_lv_nmos w=1u l=0.13u\n", {})


def test_shipped_netlists_fill_every_group(tmp_path):
    path, counts = ring_mismatch.netlist(tmp_path)
    assert {group: counts[group] for group in ring_mismatch.GROUPS} == {
        "ring": 41, "outbuf": 12, "sampler": 17, "switch": 4, "dummy": 16}
    assert path.read_text().count("mm_ok=") == sum(counts.values())


def test_netlist_without_a_group_fails(tmp_path):
    with pytest.raises(MismatchError):
        ring_mismatch.netlist(tmp_path, cells=["ring", "outbuf"])
