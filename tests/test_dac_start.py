import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dac_start  # noqa: E402
from toplevel import REFERENCE, BenchError  # noqa: E402

VDD = 1.2
FINAL_UA = 400.0
DELAY = 0.9e-6
TAU = 0.2e-6
REG_RISE = 0.7e-6


def run(delay=DELAY, tau=TAU, reg_rise=REG_RISE, bump=None, step=2e-9):
    """A first-order rise after en with readies at known times, sampled like the bench."""
    time = np.arange(0, dac_start.STOP + step / 2, step)
    after = np.clip(time - dac_start.ENABLE - delay, 0, None)
    current = FINAL_UA * 1e-6 * np.where(time > dac_start.ENABLE + delay, 1 - np.exp(-after / tau), 0.0)
    if bump is not None:
        at, size = bump
        current = current * (1 + size * np.exp(-((time - at) / 20e-9) ** 2))
    bandgap = np.where(time > dac_start.ENABLE + 0.05e-6, VDD, 0.0)
    regulator = np.where(time > dac_start.ENABLE + reg_rise, VDD, 0.0)
    return {"time": time, "i(vsense)": current, "v(bg_ready)": bandgap, "v(reg_ready)": regulator}


def opening_after_enable(reg_rise=REG_RISE):
    cycles = dac_start.SYNC_CYCLES + dac_start.READY_HOLD + dac_start.BIAS_SETTLE + dac_start.FIRST_WINDOW_CYCLES
    return reg_rise + cycles / REFERENCE


def test_known_rise():
    result = dac_start.analyse(run(), VDD)
    assert result["final"] == pytest.approx(FINAL_UA * 1e-6, rel=1e-9)
    assert result["opening"] == pytest.approx(opening_after_enable(), abs=4e-9)
    assert result["half"] == pytest.approx(DELAY + TAU * np.log(2), abs=4e-9)
    assert result["settle"] == pytest.approx(DELAY + TAU * np.log(1000), abs=4e-9)
    delay, tau = dac_start.fit(result)
    assert delay == pytest.approx(DELAY, rel=0.02)
    assert tau == pytest.approx(TAU, rel=0.02)


def test_late_rise_is_caught_at_the_opening():
    # a dead time of 3.9 us leaves the current 1 - exp(-(opening - 3.9 us) / tau) short at the opening
    delay = 3.9e-6
    result = dac_start.analyse(run(delay=delay, tau=0.5e-6), VDD)
    expected = np.exp(-(result["opening"] - delay) / 0.5e-6)
    assert result["error"] == pytest.approx(expected, rel=0.02)
    assert result["error"] > dac_start.LIMIT


@pytest.mark.parametrize("first,second", [(0.004, -0.002), (-0.002, 0.004)])
def test_largest_deviation_after_the_opening_in_both_orders(first, second):
    data = run()
    opening = dac_start.ENABLE + opening_after_enable()
    for at, size in ((opening + 1e-6, first), (opening + 3e-6, second)):
        data["i(vsense)"] = data["i(vsense)"] * (1 + size * np.exp(-((data["time"] - at) / 20e-9) ** 2))
    result = dac_start.analyse(data, VDD)
    assert result["error"] == pytest.approx(0.004, rel=0.01)


def test_deviation_before_the_opening_is_left_out():
    opening = dac_start.ENABLE + opening_after_enable()
    result = dac_start.analyse(run(bump=(opening - 0.5e-6, 0.05)), VDD)
    assert result["error"] < 1e-6


def test_ready_pulse_shorter_than_the_count_is_passed_over():
    data = run()
    time = data["time"]
    pulse = (time > 0.3e-6) & (time < 0.3e-6 + 10 / REFERENCE)
    data["v(reg_ready)"] = np.where(pulse, VDD, data["v(reg_ready)"])
    assert dac_start.analyse(data, VDD)["regulator"] == pytest.approx(REG_RISE, abs=4e-9)


def test_ready_that_never_holds_fails():
    data = run()
    data["v(reg_ready)"] = np.zeros_like(data["time"])
    with pytest.raises(BenchError):
        dac_start.analyse(data, VDD)


def test_missing_current_fails():
    data = run()
    del data["i(vsense)"]
    with pytest.raises(BenchError):
        dac_start.analyse(data, VDD)


def test_short_run_fails():
    data = {name: values[: len(values) // 2] for name, values in run().items()}
    with pytest.raises(BenchError):
        dac_start.analyse(data, VDD)


def test_rise_before_en_fails_the_fit():
    result = dac_start.analyse(run(), VDD)
    result["half"] = 0.01e-6
    with pytest.raises(BenchError):
        dac_start.fit(result)


def test_rise_that_never_settles_fails_the_fit():
    result = dac_start.analyse(run(), VDD)
    result["half"] = result["settle"]
    with pytest.raises(BenchError):
        dac_start.fit(result)


def test_opening_is_no_later_than_the_logic_opens_it(tmp_path):
    """The bench's cycle counts against the logic in Icarus: its opening is the earliest,
    within ten reference cycles of the logic's own."""
    sources = re.search(r"LOGIC_FILES := (.*?)(?:\n\S|\Z)", (ROOT / "rtl" / "sources.mk").read_text(), re.S)
    files = [str(ROOT / "rtl" / name) for name in sources.group(1).replace("\\", " ").split()]
    executable = tmp_path / "first_window.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), "-s", "first_window_tb",
                    str(ROOT / "tests" / "rtl" / "first_window_tb.sv"), *files], check=True)
    output = subprocess.run(["vvp", "-n", str(executable)], check=True, capture_output=True, text=True).stdout
    logic = float(re.search(r"^first_window_cycles = (\S+)$", output, re.M).group(1))
    bench = dac_start.SYNC_CYCLES + dac_start.READY_HOLD + dac_start.BIAS_SETTLE + dac_start.FIRST_WINDOW_CYCLES
    assert bench <= logic < bench + 10
