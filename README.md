# Eight-phase injection-locked ring multiplier on IHP SG13G2

This IP is an eight-phase clock source for the mixed-signal blocks of an SoC on IHP SG13G2. It multiplies a 50 MHz reference by an integer N from 5 to 9 and delivers eight phases 45° apart, 400 MHz at N = 8, from a 1.2 V supply over -40 to 125 °C on the low-voltage devices.

The oscillator is the PVT-compensated ring of Kavala et al. ("A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3): four differential current-starved stages with cross-coupled latch inverters, tuned by a 12-bit segmented PMOS current DAC and run from a PT-counteracting regulator. The ring runs at about 335 uA on a 0.80 V rail at tt, where both its current and its rail set its speed, and the regulator moves the rail with process and temperature as the ring needs (Section II.4 of the same paper). Every rising reference edge fires a short pulse into an NMOS switch across stage 0, which pulls the ring's phase onto the reference. A frequency tracking loop keeps the free-running frequency at N times the reference, so that injection has nothing systematic to correct. Two sense-amplifier samplers, clocked at the instant where injection makes no correction, tell whether stage 0 arrived early or late and on which of its two crossings the ring is held. A digital integrator at the reference rate steps the DAC from that signed decision.

STATUS_PARAGRAPH

## Block diagram

```
                 vdd 1.2 V
                    │
  en ──▶ bandgap ──▶ regulator ── vreg ──────────────┐
            │ ibias_dac                              ▼
            ▼                                 ┌────────────┐ p[3:0] n[3:0] ┌──────────┐
  logic ─ therm_n, bin_n ─▶ idac ── iosc ───▶ │    ring    │──────────────▶│ outbuf×8 │──▶ clk_out[7:0]
    ▲                                         └────────────┘               └──────────┘
    │                                       inj ▲       │ p0/n0, p2/n2          │ clk_out0
    │                             ┌─────────┐   │       ▼                       ▼
    │              ref ──────────▶│injpulse │───┘  ┌──────────┐           ┌─────────┐
    │                             └─────────┘─sclk▶│sampler×2 │           │ divider │──▶ div
    │                                              └──────────┘           └─────────┘
    └──────────────────────────────── early, crossing ◀┘
```

| block | file | function |
|---|---|---|
| bandgap | `analog/bandgap.spice` | current-mode bandgap, DAC and regulator bias, NTAT trim current, ready |
| regulator | `analog/regulator.spice` | PT-counteracting ring rail after Kavala et al., equation 5 |
| idac | `analog/idac.spice` | 63 thermometer cells of 64 units and six binary cells, active-low lines |
| ring | `analog/ring.spice` | four differential starved stages, injection switch on stage 0 |
| injpulse | `analog/injpulse.spice` | injection pulse and the sampler clock sclk |
| sampler | `analog/sampler.spice` | StrongARM sense amplifier with a latch |
| divider | `analog/divider.spice` | loadable TSPC divide-by-N with retimed load |
| outbuf | `analog/outbuf.spice` | level shifter from the vreg swing to vdd and driver |
| level above | `analog/ring_multiplier.spice` | the blocks wired as in the loop, with equal ring loads |
| tracking logic | `rtl/tracker.sv`, `rtl/dac_decode.sv`, `rtl/loop_logic.sv` | integrator and DAC decode, run in the loop deck through d_cosim |

Each block has a design page under `doc/`, and each design failure met on the way has a note under `doc/failures/`.

## Pins of ring_multiplier

| pin | direction | domain | description |
|---|---|---|---|
| vdd, vss | supply | | 1.2 V (1.14 to 1.26 V) and ground |
| en | input | vdd logic | enables the bandgap and the regulator |
| trim3 to trim0 | input | vdd logic, static | NTAT trim, set at test, 1000 typical |
| ref | input | 50 MHz, vdd | reference clock, injected once a cycle |
| inj_en | input | ref | injection enable |
| ratio3 to ratio0 | input | static | divide ratio N, 5 to 9 |
| load | input | ref | restarts the divider count at a reference edge |
| therm_n0 to therm_n62 | input | ref, active low | DAC thermometer lines, 64 units each |
| bin_n0 to bin_n5 | input | ref, active low | DAC binary lines, 1 to 32 units |
| clk_out0 to clk_out7 | output | ring, vdd | eight phases 45° apart, 50 fF each |
| div | output | ring, vdd | clk_out0 divided by N |
| early | output | ref, vdd | stage 0 crossed before the sampling instant |
| crossing | output | ref, vdd | which crossing of stage 0 injection holds |
| bg_ready | output | vdd logic | bandgap current is up |
| reg_ready | output | vdd logic | vreg within 5% of its target |

## Views

| view | state |
|---|---|
| schematic | every analog block, hand-written SPICE in `analog/` |
| tracking logic | integrator and DAC decode in `rtl/`, run in the loop deck through d_cosim |
| registers, sequencer, search, lock detector | not built |
| real-number model, jitter budget | not built |
| layout of the ring | not drawn |
| OpenROAD flow of the logic | not built |
| bring-up code, datasheet | not built |

## Results

All figures below come from one run of the test command (`make test`, which `.ci/run` calls, and so `signoff run signoff/ring_multiplier.toml`) on a clean clone of this release's netlists: ngspice on the schematic netlists (kit devices, estimated wire loads, no layout yet). The loop figures come from the bench `loop` (`benches/loop.py`) and the sampling instant from `injection` (`benches/injection.py`), both on the ring multiplier's own netlist. Rows that are not met, or not built yet, are listed with their best figure and their attempts in `signoff/pending`.

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lock_typical | loop.lock_cycles | at least 20 | 42 | | |
| lock_corners | loop.lock_cycles | at least 20 | 42 | 0 | 47 |
| code_offset | loop.code_offset_lsb | -1 to 1 LSB | 0.05 | -2.08 | 1.28 |
| reference_spur | loop.spur_dbc | at most -35 dBc | -31.74 | -34.25 | -29.42 |
| power | loop.power_mw | at most 10 mW | 1.33 | | |
| injection_skew | injection.skew_ps | at most 15 ps | 1.70 | 7.41 | 11.23 |
| sampler_load_step | injection.load_step_pct | at most 0.12% | 1.18 | 1.15 | 0.90 |
| range_low | tuning.fmin_mhz | at most 240 MHz | 85.8 | 33.5 | 108.9 |
| range_high | tuning.fmax_mhz | at least 470 MHz | 653.4 | 569.3 | 721.6 |
| dac_step | tuning.step_pct | at most 2% | 0.167 | 0.165 | 0.168 |
| temperature_drift | tempco.drift_pct | at most 4% | 34.56 | 21.52 | 22.88 |
| supply_drift | supply.drift_pct | at most 1% | 0.51 | 2.77 | 2.71 |
| divider_speed | divider.speed_margin_pct | at least 20% | 54.7 | 23.8 | 93.4 |
| divider_load_release | divider.load_errors | 0 | 0 | 0 | 0 |
| ring_startup | ring_start.cycles | at least 100 | 365 | 330 | 378 |
| phase_spacing | ring.spacing_err_ps, mean plus 3 sigma of 30 samples | at most 15 ps | 43.8 | | |

The regulator and DAC rows are judged at every process corner at -40, 27 and 125 C, at the corner's own vdd:

| row | figure | limit | tt -40 / 27 / 125 C | ss -40 / 27 / 125 C | ff -40 / 27 / 125 C |
|---|---|---|---|---|---|
| regulator_rail | regulator.vreg_v | 0.75 to 1.0 V | 0.966 / 0.900 / 0.812 | 1.111 / 1.053 / 0.926 | 0.839 / 0.823 / 0.995 |
| regulator_line | regulator.line_mv | at most 3 mV | 5.1 / 1.3 / 85.1 | 6.1 / 6.9 / 1.1 | 4.2 / 52.8 / 198.2 |
| regulator_load | regulator.load_mv | at most 3 mV | 7.9 / 10.2 / 65.5 | 14.5 / 10.4 / 11.6 | 15.3 / 72.6 / 249.5 |
| regulator_ready | regulator.ready_us | at most 3 us | 0.87 / 0.82 / 0.72 | 1.01 / 0.97 / 0.89 | 0.72 / 0.67 / 0.59 |
| dac_corners | idac.worst_step_pct | at most 0.2% | 0.098 / 0.098 / 0.099 | 0.098 / 0.098 / 0.098 | 0.098 / 0.098 / 0.110 |

At tt the transistor loop starts 2 LSB above its free-running target, moves the code towards it, holds exactly 8 ring cycles in every reference cycle and settles 0.05 LSB above the target, with both decision signs in the last 42 cycles (`doc/lock_tt.png`). At ff_cold it holds lock 1.3 LSB above its target. At ss_hot the skew of +7.4 ps puts the code 2.1 LSB below the target, outside the ±2 LSB window, because the lock crossing moves by only about 3.4 ps a code. The loop deck holds 632 transistors, and the loop bench took 21.4, 14.7 and 23.8 minutes at tt, ss_hot and ff_cold, side by side with the other benches. The random jitter, model, logic and flow rows have no bench yet.

Redesigns of the timing detector, the ring and its output buffer, the regulator and the DAC's reference current each met their own bench but are not in this release; they are kept on the branch `detector-wip`, and their figures are given in the failure notes on the set-aside designs and in `signoff/pending`. The loop at tt held no cycle with the redesigned regulator alone in place, whose rail is still settling when the bench's free runs measure the ring, and held lock with the DAC's new cascode bias (adopted) or the new reference current alone; the new reference current fails the tempco bench at ff_cold on the committed regulator (failure note on the set-aside regulator and DAC).

One of the specification's circuit faults is built. `tests/faults/dac_binary_lines_swapped.patch`, a deliberate test bug applied to a copy, crosses the gate lines of the DAC's two largest binary switches, so the step from code 2399 to 2400 goes 31 units down instead of one up. The sign-off's faults check runs the dac_corners row on that copy at every process corner at -40, 27 and 125 C. In `signoff run signoff/ring_multiplier.toml --only faults` (schematic) the copy read a worst step of 1.293 to 1.301% at all nine points against 0.2%, without a crash. The circuit fault that moves a row of the model, the logic fault and the layout fault are not built yet.

Block figures at tt that no row judges:

| block | figures at tt (schematic) |
|---|---|
| bandgap | ready 0.89 us, ibias_dac 10.0 uA, intat 4.03 uA at trim 1000, supply 52.7 uA |
| idac | 399.6 uA at code 2400, 682.0 uA at code 4095, LSB 0.042%, supply 0.010% (idac bench, sign-off run) |
| ring | 400.8 MHz at 0.40 mA with a 0.90 V rail, 182 MHz at 0.167 mA, 484 MHz at 0.65 mA (earlier stand-in bench) |
| injpulse | pulse 100 ps, its centre 217.5 ps after ref, sclk falls 155 ps after ref and stays low 1.23 ns |
| sampler | offset -0.14 mV, aperture 53 ps on a ramp (65 ps on the ring, loop bench) |

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest (matplotlib for `make plots`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of `signoff/ring_multiplier.toml` at the corners tt, ss_hot and ff_cold. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

## Use

The quick check, the unit tests of the measurements, the tracking logic's testbench and the behavioural loop (about 3 minutes), which first installs the Python packages of `requirements.txt`:

```
make unit
```

One bench at one corner, while designing (`-j 1` keeps it on one core; the bench names are those of `signoff/ring_multiplier.toml`):

```
signoff sim -j 1 signoff/ring_multiplier.toml tempco --corner tt
```

The closed loop on transistors at the typical corner (about 25 minutes on one thread):

```
make loop
```

The tests and the whole sign-off, which `.ci/run` calls after installing the Debian packages:

```
make test
```

`make plots` draws the tuning curves and the lock transient from the recorded data in `doc/plots/`, and `make plots RECORD=1` first records them from the last sign-off run in `build/signoff`.
