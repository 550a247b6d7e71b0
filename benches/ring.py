#!/usr/bin/env python3
"""Eight-phase spacing of the free-running ring on the top level's loads, run by signoff as the bench `ring`."""

import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import toplevel  # noqa: E402
from toplevel import ROOT, TARGET_HZ  # noqa: E402

FIRST_CURRENT = 0.30e-3  # 400 MHz on FIRST_RAIL at tt, schematic ring
FIRST_RAIL = 0.80
RAIL_SLOPE = 6.2  # ln(current) against the rail over mismatch samples, 1/V
FIRST_LOAD = 0.09e-3
EXPONENT_GUESS = 0.35
TOLERANCE = 5e-3  # 2 MHz moves a 15 ps spacing error by under 0.1 ps
RAIL_TOLERANCE = 0.3e-3
SEARCH_RUNS = 5
SETTLE = 8e-9
# the search reads only the frequency, on short runs with a coarse grid; the spacing comes
# from one last run at the found current
SEARCH_CYCLES = 3
SEARCH_STEP = 25e-12
CYCLES = 3
MAX_STEP = 15e-12
# the drawn ring's configuration holds no bias or regulator, so its rail is the regulator
# bench's vreg at 0.5 mA at the corner; mismatch then reaches the ring and its loads alone
FIXED_RAIL = {"tt": 0.8016, "ss_hot": 0.8461, "ff_cold": 0.7370}
KICK_MIDDLE = 0.45
KICK_SWING = 0.3


def rail(corner, load):
    """vreg from the bandgap and regulator at their operating point, loaded by the ring's mean current."""
    name = "rail"
    text = f"""* rail at {corner.name}
.include {corner.header}
.include {corner.netlist}
.option rshunt=1e9

* supply, enable and trim 1000
vsup vdd 0 {{vdd}}
ren en vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* bias and rail, the dac's bias input as a pmos diode, the ring as its mean current
xbandgap vdd 0 en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bandgap_ready bandgap
xdac_diode ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=4u m=60
xregulator vdd 0 en ibias_reg intat vreg ready regulator
iring vreg 0 dc {load:.6e}

.control
set num_threads=1
op
let vreg_v = v(vreg)
let ready_v = v(ready)
echo "rail: $&vreg_v"
echo "ready: $&ready_v"
.endc
.end
"""
    output = run(corner, name, text)
    values = {}
    for key in ("rail", "ready"):
        found = [line.split(":", 1)[1] for line in output.splitlines() if line.startswith(f"{key}:")]
        if not found:
            raise toplevel.BenchError(f"the rail run printed no {key}")
        values[key] = float(found[-1])
    if values["ready"] < corner.vdd / 2:
        raise toplevel.BenchError(f"the regulator is not ready at its operating point (vreg {values['rail']:.4f} V)")
    return values["rail"]


def run(corner, name, text):
    toplevel.run_ngspice(corner, name, text)
    return (corner.folder / f"{name}.log").read_text(errors="replace")


def deck(corner, vreg, current, cycles, step):
    loads = "".join(f"cload{index} clk_out{index} 0 50f\n" for index in range(8))
    outputs = " ".join(f"clk_out{index}" for index in range(8))
    kick = []
    for stage in range(4):
        swing = KICK_SWING * np.sin(np.radians(90 - 45 * stage))
        kick.append(f"v(xcore.p{stage})={KICK_MIDDLE + swing:.4f} v(xcore.n{stage})={KICK_MIDDLE - swing:.4f}")
    preset = "\n+ ".join(kick)
    stop = SETTLE + (cycles + 1.5) / TARGET_HZ
    vectors = [f"v(clk_out{index})" for index in range(8)] + ["i(vreg)"]
    return f"""* ring on its loads at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/analog/ring_multiplier.spice
.option method=trap rshunt=1e9

* supplies, regulated rail at its operating point
vsup vdd 0 {{vdd}}
vreg vreg 0 {vreg:.6f}
iosc vdd iosc dc {current:.6e}

* reference low, injection off, N = 8
rref ref 0 200
rinj inj_en 0 1k
rratio3 ratio3 vdd 1k
rratio2 ratio2 0 1k
rratio1 ratio1 0 1k
rratio0 ratio0 0 1k
rload load 0 1k

* ring core and the output loads
xcore vdd 0 vreg iosc ref inj_en ratio3 ratio2 ratio1 ratio0 load
+ {outputs} div early crossing ring_core
{loads}
* ring and latch preset
.ic {preset}
.ic v(early)=0 v(crossing)=0 v(xcore.spare1)=0 v(xcore.spare3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop} 0 {step}
wrdata ring.txt {' '.join(vectors)}
.endc
.end
"""


def oscillate(corner, vreg, current, cycles=SEARCH_CYCLES, step=SEARCH_STEP):
    """Rising edges of the eight outputs and the mean vreg current after SETTLE."""
    toplevel.run_ngspice(corner, "ring", deck(corner, vreg, current, cycles, step))
    data = measure.read_wrdata(corner.folder / "ring.txt")
    time = data["time"]
    edges = [measure.crossings(time, data[f"v(clk_out{index})"], corner.vdd / 2, 1) for index in range(8)]
    edges = [found[found > SETTLE] for found in edges]
    first = edges[0]
    if len(first) < 3:
        raise toplevel.BenchError(f"clk_out0 made {len(first)} rising edges after {SETTLE * 1e9:.0f} ns at "
                                  f"{current * 1e3:.4f} mA")
    period = (first[-1] - first[0]) / (len(first) - 1)
    inside = (time >= first[0]) & (time <= first[-1])
    supply = -np.trapezoid(data["i(vreg)"][inside], time[inside]) / (first[-1] - first[0])
    return {"edges": edges, "period": period, "frequency": 1 / period, "supply": supply}


def spacing(edges, period):
    """Deviation of each output's rising edge from a grid of period/8 steps whose offset is their
    mean, averaged over every whole cycle of clk_out0 in the run."""
    first = edges[0]
    deviations = []
    for start in first[:-1]:
        row = []
        for index, found in enumerate(edges):
            # the edge of output k lies k/8 of a period after out0's, so look for it around there
            expected = start + index * period / 8
            near = found[np.abs(found - expected) < period / 4]
            if len(near) != 1:
                raise toplevel.BenchError(f"clk_out{index} has {len(near)} rising edges near "
                                          f"{expected * 1e9:.3f} ns")
            row.append(near[0] - expected)
        deviations.append(row)
    deviations = np.mean(np.array(deviations), axis=0)
    return deviations - np.mean(deviations)


def search(corner, current, exponent=EXPONENT_GUESS):
    """Secant on log current against log frequency until the ring runs within TOLERANCE of the target.

    The rail is set again from the ring's own current after the first run, because the regulator's
    load regulation moves it by a few millivolts and the ring moves 0.16% a millivolt. The first run
    only counts if the rail moved by less than RAIL_TOLERANCE.
    """
    runs = []
    vreg = FIXED_RAIL[corner.name] if corner.drawn_only else rail(corner, FIRST_LOAD)
    current = current * np.exp(-RAIL_SLOPE * (vreg - FIRST_RAIL))
    for attempt in range(SEARCH_RUNS):
        found = oscillate(corner, vreg, current)
        found["rail"] = vreg
        runs.append((current, found))
        moved = False
        print(f"run {attempt + 1}: {current * 1e3:.5f} mA on {vreg:.5f} V, {found['frequency'] / 1e6:.3f} MHz")
        if attempt == 0 and not corner.drawn_only:
            loaded = rail(corner, found["supply"])
            moved = abs(loaded - vreg) > RAIL_TOLERANCE
            vreg = loaded
        if not moved and abs(found["frequency"] / TARGET_HZ - 1) < TOLERANCE:
            return current, found, runs, found["rail"]
        if len(runs) > 1:
            (low_current, low), (high_current, high) = runs[-2], runs[-1]
            exponent = np.log(high["frequency"] / low["frequency"]) / np.log(high_current / low_current)
            if not 0.1 < exponent < 3:
                raise toplevel.BenchError(f"frequency against current has an exponent of {exponent:.2f}")
        current = current * (TARGET_HZ / found["frequency"]) ** (1 / exponent)
        if not 0.05e-3 < current < 0.85e-3:
            raise toplevel.BenchError(f"the search left the DAC's range at {current * 1e3:.3f} mA")
    raise toplevel.BenchError(f"no current within {TOLERANCE * 100:.1f}% of the target after {SEARCH_RUNS} runs")


def main():
    started = clock.time()
    try:
        corner = toplevel.Corner()
        current, found, runs, vreg = search(corner, FIRST_CURRENT)
        found = oscillate(corner, vreg, current, CYCLES, MAX_STEP)
        print(f"last run: {current * 1e3:.5f} mA on {vreg:.5f} V, {found['frequency'] / 1e6:.3f} MHz")
        deviation = spacing(found["edges"], found["period"])
    except (toplevel.BenchError, measure.MeasureError) as error:
        toplevel.fail("ring", error)

    print("edge deviations in ps: " + " ".join(f"{value * 1e12:.2f}" for value in deviation))
    print(f"{len(runs)} search runs and the last run, whole bench {clock.time() - started:.0f} s")
    print(f"vreg_v = {vreg:.5f}")
    print(f"iosc_ma = {current * 1e3:.5f}")
    print(f"freq_mhz = {found['frequency'] / 1e6:.3f}")
    print(f"supply_ua = {found['supply'] * 1e6:.2f}")
    print(f"spacing_err_ps = {np.max(np.abs(deviation)) * 1e12:.3f}")


if __name__ == "__main__":
    main()
