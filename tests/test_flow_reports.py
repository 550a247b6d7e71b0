import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402


def timing_text(corner, setup, hold, slew=0, cells=2397):
    return (
        f"corner {corner} sg13g2_stdcell_{corner}.lib\n"
        "Startpoint: paddr[2] (input port clocked by pclk)\n"
        "                                     1.556   slack (MET)\n"
        f"worst slack max {setup}\n"
        f"worst slack min {hold}\n"
        "tns max 0.000\n"
        f"max_slew_violations {slew}\n"
        "max_capacitance_violations 0\n"
        "max_fanout_violations 0\n"
        f"cells {cells}\n"
        "Design area 40073 um^2 40% utilization.\n"
    )


ROUTE_LOG = (
    "[INFO DRT-0199]   Number of violations = 650.\n"
    "[INFO DRT-0199]   Number of violations = 174.\n"
    "[INFO DRT-0199]   Number of violations = {final}.\n"
    "[INFO ANT-0002] Found 3 net violations.\n"
    "[INFO ANT-0001] Found 4 pin violations.\n"
    "[INFO ANT-0002] Found {antenna} net violations.\n"
    "[INFO ANT-0001] Found 0 pin violations.\n"
)

DRC_ENTRY = (
    "violation type: Short\n"
    "\tsrcs: net:_0412_ net:_0413_\n"
    "\tbbox = ( 101.2, 40.3 ) - ( 101.4, 40.5 ) on Layer Metal2\n"
)


def work_tree(tmp_path, slow=(1.323, 0.254), fast=(2.919, 0.096), final=0, antenna=0, entries=0):
    reports = tmp_path / "reports" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (tmp_path / "timing_slow.rpt").write_text(timing_text("slow", *slow))
    (tmp_path / "timing_fast.rpt").write_text(timing_text("fast", *fast))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(final=final, antenna=antenna))
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * entries)
    (reports / "drt_antennas.log").write_text("")
    (tmp_path / "run_time.txt").write_text("run_minutes 7.5\n")
    return tmp_path


# timing

def test_known_answers(tmp_path):
    values = flow.figures(work_tree(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(1.323)
    assert values["hold_slack_ns"] == pytest.approx(0.096)
    assert values["setup_slack_fast_ns"] == pytest.approx(2.919)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.254)
    assert values["violations"] == 0
    assert values["cells"] == 2397
    assert values["area_um2"] == pytest.approx(40073)
    assert values["utilisation_pct"] == pytest.approx(40)
    assert values["run_minutes"] == pytest.approx(7.5)


@pytest.mark.parametrize("slow, fast", [((0.8, 0.30), (2.1, 0.05)), ((2.1, 0.05), (0.8, 0.30))])
def test_worst_of_both_corners_in_both_orders(tmp_path, slow, fast):
    values = flow.figures(work_tree(tmp_path, slow=slow, fast=fast))
    assert values["setup_slack_ns"] == pytest.approx(0.8)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


def test_negative_slack_stays_negative(tmp_path):
    values = flow.figures(work_tree(tmp_path, slow=(-0.412, 0.2), fast=(1.5, -0.031)))
    assert values["setup_slack_ns"] == pytest.approx(-0.412)
    assert values["hold_slack_ns"] == pytest.approx(-0.031)


def test_electrical_counts_add_over_corners():
    timing = flow.corner_timing(timing_text("slow", 1.0, 0.1, slew=2), "slow")
    assert timing["electrical"] == 2


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack max 1.0", "worst slack max INF"),
    lambda text: text.replace("worst slack min 0.1\n", ""),
    lambda text: text + "worst slack max 0.5\n",
    lambda text: text.replace("corner slow", "corner fast"),
    lambda text: text.replace("max_fanout_violations 0\n", ""),
    lambda text: "",
])
def test_garbled_timing_fails(garble):
    with pytest.raises(flow.ReportError):
        flow.corner_timing(garble(timing_text("slow", 1.0, 0.1)), "slow")


def test_missing_timing_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "timing_fast.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(work)


# routing

def test_route_and_antenna_violations_add(tmp_path):
    values = flow.figures(work_tree(tmp_path, final=2, entries=2, antenna=1))
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 3


def test_route_count_disagreeing_with_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.figures(work_tree(tmp_path, final=2, entries=1))


def test_route_log_without_counts_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n", "")
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_drc_report_fails(tmp_path):
    work = work_tree(tmp_path)
    (work / "reports" / flow.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(work)


def test_missing_report_prints_no_figure(tmp_path, capsys):
    work = work_tree(tmp_path)
    (work / "logs" / flow.STAGE / "5_2_route.log").unlink()
    assert flow.report(work) == 1
    assert " = " not in capsys.readouterr().out
