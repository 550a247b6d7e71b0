# Eight-phase injection-locked ring multiplier on IHP SG13G2

This IP is an eight-phase clock source for the mixed-signal blocks of an SoC on IHP SG13G2. It multiplies a 50 MHz reference by an integer N from 5 to 9 and delivers eight phases 45° apart, 400 MHz at N = 8, from a 1.2 V supply over -40 to 125 °C on the low-voltage devices.

The oscillator is the PVT-compensated ring of Kavala et al. ("A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3): four differential current-starved stages with cross-coupled latch inverters, tuned by a 12-bit segmented PMOS current DAC and run from a PT-counteracting regulator. The ring runs at about 335 uA on a 0.80 V rail at tt, where both its current and its rail set its speed, and the regulator moves the rail with process and temperature as the ring needs (Section II.4 of the same paper). Every rising reference edge fires a short pulse into an NMOS switch across stage 0, which pulls the ring's phase onto the reference. A frequency tracking loop keeps the free-running frequency at N times the reference, so that injection has nothing systematic to correct. Two sense-amplifier samplers, clocked at the instant where injection makes no correction, tell whether stage 0 arrived early or late and on which of its two crossings the ring is held. A digital integrator at the reference rate steps the DAC from that signed decision.

The ring's speed now follows its rail and current. Over -40 to 125 °C the frequency at a fixed code moves by at most 3.3% at every process corner, against the specification's 4%, and over 1.14 to 1.26 V by 0.4 to 0.5% at tt and ss_hot but 1.6% at ff_cold, against 1%. The loop holds lock at tt, in the loop bench's settling run fitted to ten reference cycles on transistors; at ss_hot and ff_cold the timing detector's offset walks the code off its target. The logic (APB registers, sequencer, code search, tracking and lock detection) is built in SystemVerilog, and the real-number model of every analog block runs its cold start from reset to lock at every corner within the specification's 40 us, with its parameters taken from transistor runs at that corner. The random-jitter estimate misses the specification by six times, because of the regulator's rail noise. The phase spacing, the reference spur, the samplers' load step, the lock at ss_hot and ff_cold, the jitter and the layout are still open; `signoff/pending` lists every one with its best figure.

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
| logic | `rtl/ring_multiplier_logic.sv` and one file a block in `rtl/` | APB registers, start-up sequencer, code search, tracking integrator, DAC decode, lock detector, reference watchdog, synchronisers |
| loop logic | `rtl/loop_logic.sv` | the tracking integrator and DAC decode alone, run in the loop deck through d_cosim |
| model | `model/` | real-number SystemVerilog model of every analog block, with assertions, and its bench executable |
| jitter budget | `model/jitter_budget.py` | random jitter from the ring's impulse sensitivity and `.noise`, with injection's high-pass |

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
| registers, sequencer, search, lock detector | SystemVerilog in `rtl/`, run around the model in Verilator (`doc/logic.rst`) |
| real-number model | SystemVerilog in `model/`, parameters from the model and loop benches' transistor runs at each corner (`doc/model.rst`) |
| jitter budget | `model/jitter_budget.py` with the jitter bench (`doc/jitter.rst`), an estimate at tt |
| behavioural ring of the loop's settling run | `benches/settling.py`, fitted at each corner to the loop bench's own transistor runs; not the real-number model |
| layout of the ring | not drawn |
| OpenROAD flow of the logic | not built |
| bring-up code, datasheet | not built |

## Results

Every figure below comes from ngspice on the schematic netlists (kit devices, estimated wire loads, no layout yet) or from the real-number model with its parameters from those netlists, and each names its run. "sim" is a run of this release's bench at one corner with `signoff sim -j 1 signoff/ring_multiplier.toml BENCH --corner CORNER`, with up to seven other benches side by side. "sign-off run" is the run of `.ci/run` on a clean clone of the release before (457cacb), with an empty HOME: SIGNOFF OPEN, with every failure on the pending list, in 37 minutes on eight cores. It gives the rows whose benches and netlists this release leaves unchanged; the loop bench's rows come from sim runs, because the tracking step changed. The sign-off run of this release (`.ci/run` on a clean clone of e5518a4, whose benches and netlists are those of this release, with an empty HOME) ended SIGNOFF OPEN, with every failure on the pending list and the three faults caught, in 56 minutes (the spec check 41 minutes, the faults 12), and gave every figure below value for value. Rows that are not met, or not built yet, are listed with their best figure and their attempts in `signoff/pending`.

| row | figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|---|
| temperature_drift | tempco.drift_pct | at most 4% | 1.52 | 3.28 | 1.51 | sign-off run |
| supply_drift | supply.drift_pct | at most 1% | 0.42 | 0.52 | 1.60 | sign-off run |
| lock_typical | loop.lock_cycles | at least 20 | 33 | | | sim; settling run |
| lock_corners | loop.lock_cycles | at least 20 | 33 | 0 | 0 | sim; settling run |
| code_offset | loop.code_offset_lsb | -1 to 1 LSB | 0.73 | -2.18 | 3.50 | sim; settling run |
| reference_spur | loop.spur_dbc | at most -35 dBc | -27.39 | -26.10 | -31.29 | sim; transistor run |
| power | loop.power_mw | at most 10 mW | 1.84 | | | sim; transistor run |
| model_agreement | loop.agree_pct | at most 20% | 7.3 | 9.7 | 3.2 | sim; model against the transistor run |
| lock_time | model.lock_us | at most 40 us | 20.57 | 22.27 | 20.49 | sim; model |
| tracking_bandwidth | model.track_bw_mhz | at most 1 MHz | 0.684 | 0.684 | 0.684 | sim; model |
| random_jitter | jitter.rj_ps | at most 8 ps | 47.75 | | | sim; model estimate |
| logic_bench | logic.failures | 0 | 0 | | | sim; Verilator around the model |
| logic_reset | logic.unknown_outputs | 0 | 0 | | | sim; Icarus |
| range_low | tuning.fmin_mhz | at most 240 MHz | 218.1 | 154.8 | 221.3 | sign-off run |
| range_high | tuning.fmax_mhz | at least 470 MHz | 506.3 | 472.7 | 520.4 | sign-off run |
| dac_step | tuning.step_pct | at most 2% | 0.109 | 0.156 | 0.119 | sign-off run |
| injection_skew | injection.skew_ps | at most 15 ps | 0.83 | 2.84 | 6.08 | sign-off run |
| sampler_load_step | injection.load_step_pct | at most 0.12% | 1.37 | 1.68 | 0.94 | sign-off run |
| divider_speed | divider.speed_margin_pct | at least 20% | 105.1 | 50.0 | 171.0 | sign-off run |
| divider_load_release | divider.load_errors | 0 | 0 | 0 | 0 | sign-off run |
| ring_startup | ring_start.cycles | at least 100 | 149 | 128 | 195 | sign-off run |
| pulse_width | injpulse.width_ps | 80 to 150 ps | 100 | 144 | 68 | sign-off run |
| sampler_offset | sampler.offset_ps | -5 to 5 ps | -0.008 | -0.007 | -0.009 | sign-off run |
| phase_spacing | ring.spacing_err_ps, mean plus 3 sigma of 30 samples | at most 15 ps | 42.4 (27 of 30) | | | sign-off run |

Bench minutes a corner in the sign-off run of the release before, with eight benches side by side, at tt, ss_hot and ff_cold: injection 13.2, 11.4 and 17.9; tuning 7.6, 6.5 and 8.1; tempco 3.4, 5.6 and 5.6; supply 3.4, 4.5 and 5.6; every other bench at most 5 minutes a corner or point. In the sim runs of this release, with up to six benches side by side: loop 13.5, 12.8 and 16.0; model 5.8, 4.3 and 6.1; jitter 8.6 and 10.2 in two runs at tt; the logic bench under a minute.

The rows judged at every process corner at -40, 27 and 125 C, at the corner's own vdd, from the sign-off run (the same as runs "sim" with `--corner tt,ss_hot,ff_cold --at temp=-40,27,125`, except the rail table, which the sign-off run gives at the committed 334.6 uA):

| row | figure | limit | tt -40 / 27 / 125 C | ss -40 / 27 / 125 C | ff -40 / 27 / 125 C |
|---|---|---|---|---|---|
| regulator_rail | regulator.vreg_v | 0.75 to 1.0 V | 0.834 / 0.802 / 0.738 | 0.933 / 0.906 / 0.846 | 0.737 / 0.702 / 0.636 |
| regulator_line | regulator.line_mv | at most 3 mV | 1.26 / 0.37 / 1.12 | 1.71 / 0.69 / 1.70 | 1.56 / 0.40 / 0.68 |
| regulator_load | regulator.load_mv | at most 3 mV | 1.91 / 2.31 / 3.14 | 1.99 / 2.42 / 3.34 | 1.99 / 2.42 / 3.55 |
| regulator_ready | regulator.ready_us | at most 3 us | 1.11 / 0.91 / 0.84 | 1.32 / 1.24 / 1.15 | 0.81 / 0.78 / 0.48 |
| regulator_settle | regulator.settle_ns | at most 20 ns | 11 / 13 / 15 | 16 / 18 / 20 | 9 / 10 / 12 |
| dac_corners | idac.worst_step_pct | at most 0.2% | 0.101 / 0.101 / 0.102 | 0.101 / 0.101 / 0.101 | 0.101 / 0.102 / 0.111 |
| bandgap_ready | bandgap.ready_us | at most 5 us | 0.70 to 1.02 at the nine points | | |
| bandgap_supply | bandgap.supply_ua | at most 80 uA | 46.3 to 60.3 at the nine points | | |
| rail_table | rail.rail_v | 0.62 to 1.06 V | 0.838 / 0.801 / 0.739 | 0.990 / 0.909 / 0.852 | 0.737 / 0.701 / 0.633 |
| rail_sensitivity | rail.pct_per_mv | at least 0.15%/mV | 0.237 / 0.303 / 0.340 | 0.036 / 0.227 / 0.283 | 0.321 / 0.359 / 0.378 |

The regulator's rail is the one at 0.5 mA in the regulator bench.

The loop bench has the specification's two runs (loop page). At tt its ten reference cycles on transistors, started 2.4 LSB above the free-running target with a 200 ps phase error, hold exactly 8 ring cycles in every reference cycle, take the phase error from 32.9 ps in the first sampled cycle to within 8 ps, and move the code once towards the target; the settling run, whose behavioural ring was fitted to them with an rms difference of 15 ps, then holds the last 33 of 40 cycles in lock, 0.73 LSB above the target, with both decision signs. At ss_hot the transistor run holds the count and corrects the phase, but its lock point lies 15.9 ps early at 0.7 LSB above the target, and the settling run walks the code down to 3.3 LSB below it. At ff_cold the transistor run sits 10 to 11 ps late at 2 LSB above the target, so its first code change goes up, away from the target, and the bench counts no lock. The reference spur, which the transistor run gives over its last eight cycles, misses by 4 to 9 dB at every corner: the samplers still change the ring's period by 0.9 to 1.7% in the cycle that holds the sampling edge. The real-number model, run from the same preset and error with its ring from the bench's free runs and its injection from two pulse runs at the preset, follows the transistor run within 7.3, 9.7 and 3.2% of the 200 ps step over eight cycles, and at ff_cold it too moves the code away from the target first, in the same cycle.

The model bench (model page) runs the model's cold start from reset, with bias start-up, search, injection and tracking, at N = 5, 8 and 9 from four fixed-seed ring phases, and locks in 14.1 to 22.3 us at the three corners. A frequency step of 1 or 2 LSB in lock gives a tracking bandwidth of 0.684 and 0.342 MHz, because the tracking step is held to 1/32 LSB a cycle (design review C5). The jitter bench (jitter page) estimates 47.75 ps of random jitter at tt against 8 ps: the regulator's rail noise, 0.90 mV rms from 10 kHz to 25 MHz at 0.284%/mV, gives 47.10 ps of it, because each injection pulse removes the whole phase error and leaves the error that one reference cycle gathers. The logic bench (logic page) closes the logic around the model in Verilator over 34 cases, all passing, and the Icarus reset test finds no unknown output.

Three of the specification's four faults are built, each a deliberate test bug in a patch applied to a copy. `tests/faults/dac_binary_lines_swapped.patch` crosses the gate lines of the DAC's two largest binary switches, so the step from code 2399 to 2400 goes 31 units down instead of one up; the sign-off's faults check runs the dac_corners row on that copy at every process corner at -40, 27 and 125 C, and it passed in the sign-off run of the release before. `tests/faults/dac_bias_mirror_short.patch` gives the DAC's bias mirror in the bandgap two fingers where its reference has three, which drops the DAC's full scale to two thirds; at ss_hot the model bench then measures 441.6 MHz at code 4095, every cold start at N = 9 ends in cal_fail, and lock_time fails. `tests/faults/lock_ignores_div_count.patch` stops the lock detector from checking one div edge a reference cycle once locked, and the logic bench's case of a ring stepped 2% off its frequency then fails. The layout fault is not built yet.

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest (matplotlib for `make plots`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of `signoff/ring_multiplier.toml` at the corners tt, ss_hot and ff_cold. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

## Use

The quick check, the unit tests of the measurements and the jitter budget, the tracking logic's testbench, the model's tests and the behavioural loop (about 4 minutes), which first installs the Python packages of `requirements.txt`:

```
make unit
```

One bench at one corner, while designing (`-j 1` keeps it on one core; the bench names are those of `signoff/ring_multiplier.toml`):

```
signoff sim -j 1 signoff/ring_multiplier.toml tempco --corner tt
```

The loop bench at the typical corner, its ten reference cycles on transistors and its settling run with the behavioural ring fitted to them (about 15 minutes on one thread):

```
make loop
```

The tests and the whole sign-off, which `.ci/run` calls after installing the Debian packages:

```
make test
```

`make plots` draws the tuning curves and the lock transient from the recorded data in `doc/plots/`, and `make plots RECORD=1` first records them from the last sign-off run in `build/signoff`.
