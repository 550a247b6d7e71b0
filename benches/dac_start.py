#!/usr/bin/env python3
"""The DAC's current after en, against the code search's first counted window, run by signoff as the bench `dac_start`."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import toplevel  # noqa: E402
from toplevel import REFERENCE, BenchError  # noqa: E402

CODE = 2048  # the logic drives it in BIAS and in the search's first trial
ENABLE = 20e-9
STOP = 16e-6
STEP = 2e-9
FINAL = (15e-6, 16e-6)

# sequencer and code search, in reference cycles: a ready counts once it has passed the
# two-flop synchroniser and stayed high for the hold, the regulator's only after the
# bandgap's, and both then stay high for the settling count. The search's first window
# is dropped (HOLD 2, COUNT 33, WAIT at least 1, DECIDE 1), then HOLD 2 opens the first
# counted one. These are the earliest the logic allows.
SYNC_CYCLES = 2
READY_HOLD = 16
BIAS_SETTLE = 256
FIRST_WINDOW_CYCLES = 39

# a quarter of the search's resolution at N = 9, 1 / (32 * 9)
LIMIT = 0.001


def deck(corner, name):
    """Bandgap, regulator and DAC at CODE from en on a settled supply, into the ring.

    The ring is the block itself with inj held high, so the switch across stage 0
    stops it: its diode and tails load the DAC and its stages draw their current
    from vreg, as when it runs. Gear integration keeps trapezoidal ringing off the
    sensed current.
    """
    return f"""* dac start at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option method=gear rshunt=1e9

* supply, enable and straps
vsup vdd 0 {{vdd}}
ven ensource 0 pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} {{vdd}})
ren ensource en 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* bias and rail
xbandgap vdd 0 en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bg_ready bandgap
xregulator vdd 0 en ibias_reg intat vreg reg_ready regulator
cbg_ready bg_ready 0 5f
creg_ready reg_ready 0 5f

* dac at code {CODE}
{toplevel.static_code(CODE)}xidac vdd 0 ibias_dac
+ {' '.join(toplevel.line_names())}
+ iosc_dac idac
vsense iosc_dac iosc 0

* ring, held by its injection switch
xring vreg 0 iosc vdd p0 p1 p2 p3 n0 n1 n2 n3 ring

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP:g} {STOP:g} 0 {STEP:g}
wrdata {name}.txt i(vsense) v(bg_ready) v(reg_ready) v(vreg)
.endc
.end
"""


def counted_from(time, ready, level, cycles):
    """The rise that starts the first high run of a ready lasting at least cycles."""
    high = ready > level
    rises = time[1:][np.diff(high.astype(int)) == 1]
    if high[0]:
        rises = np.concatenate(([time[0]], rises))
    falls = time[1:][np.diff(high.astype(int)) == -1]
    for rise in rises:
        after = falls[falls > rise]
        if (after[0] if len(after) else time[-1]) - rise >= cycles / REFERENCE:
            return float(rise)
    raise BenchError(f"no high run of {cycles} reference cycles")


def analyse(data, vdd):
    """Times after en of the counted readies, the first counted window and the DAC's settling,
    and the DAC's largest deviation from its settled value from that window on."""
    missing = [name for name in ("time", "i(vsense)", "v(bg_ready)", "v(reg_ready)") if name not in data]
    if missing:
        raise BenchError(f"the run wrote no {', '.join(missing)}")
    time = data["time"]
    current = data["i(vsense)"]
    inside = (time >= FINAL[0]) & (time <= FINAL[1])
    if not np.any(inside):
        raise BenchError("the run does not reach the settled window")
    final = float(np.mean(current[inside]))
    if final <= 0:
        raise BenchError(f"the settled DAC current is {final * 1e6:.3f} uA")
    error = np.abs(current / final - 1)

    held = SYNC_CYCLES + READY_HOLD
    bandgap = counted_from(time, data["v(bg_ready)"], vdd / 2, held)
    regulator = counted_from(time, data["v(reg_ready)"], vdd / 2, held + BIAS_SETTLE)
    counted = max(regulator, bandgap + held / REFERENCE)
    opening = counted + (held + BIAS_SETTLE + FIRST_WINDOW_CYCLES) / REFERENCE
    if opening >= FINAL[0]:
        raise BenchError(f"the first counted window opens at {opening * 1e6:.2f} us, inside the settled window")

    outside = np.nonzero(error > LIMIT)[0]
    settle = float(time[outside[-1]]) if len(outside) else float(time[0])
    half = np.nonzero((current >= final / 2) & (time > ENABLE))[0]
    if not len(half):
        raise BenchError("the DAC current never reaches half its settled value")

    return {"final": final, "bandgap": bandgap - ENABLE, "regulator": regulator - ENABLE,
            "opening": opening - ENABLE, "half": float(time[half[0]]) - ENABLE,
            "settle": settle - ENABLE, "error": float(np.max(error[time >= opening])),
            "at_opening": float(np.interp(opening, time, current) / final - 1)}


def fit(result):
    """Dead time and time constant of a first-order rise that first reaches half the settled
    current and last leaves 0.1% of it when the run does."""
    tau = (result["settle"] - result["half"]) / np.log(0.5 / LIMIT)
    if not tau > 0:
        raise BenchError("the DAC current is not within 0.1% after it first reaches half")
    delay = result["half"] - tau * np.log(2)
    if delay < 0:
        raise BenchError(f"the fit puts the rise {-delay * 1e9:.0f} ns before en")
    return delay, tau


def run(corner, name="dac_start"):
    toplevel.run_ngspice(corner, name, deck(corner, name))
    return analyse(measure.read_wrdata(corner.folder / f"{name}.txt"), corner.vdd)


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        result = run(corner)
        delay, tau = fit(result)
    except (BenchError, measure.MeasureError) as error:
        toplevel.fail("dac_start", error)
    print(f"dac at code {CODE}: {result['final'] * 1e6:.2f} uA settled; bandgap ready counted from "
          f"{result['bandgap'] * 1e6:.3f} us and regulator ready from {result['regulator'] * 1e6:.3f} us after en; "
          f"first counted window from {result['opening'] * 1e6:.3f} us, where the current is "
          f"{result['at_opening'] * 100:+.3f}% off; fitted rise {delay * 1e6:.3f} us dead, {tau * 1e6:.3f} us; "
          f"whole bench {clock.time() - started:.0f} s")
    print(f"opening_us = {result['opening'] * 1e6:.3f}")
    print(f"settle_us = {result['settle'] * 1e6:.3f}")
    print(f"error_pct = {result['error'] * 100:.4f}")


if __name__ == "__main__":
    main()
