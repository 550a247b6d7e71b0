# Eight-phase injection-locked ring multiplier on IHP SG13G2

This IP is an eight-phase clock source for the mixed-signal blocks of an SoC on IHP SG13G2 (datasheet: `doc/datasheet.rst`). It multiplies a 50 MHz reference by an integer N from 5 to 9 and delivers eight phases 45° apart, 400 MHz at N = 8, from a 1.2 V supply over -40 to 125 °C on the low-voltage devices.

The oscillator is the PVT-compensated ring of Kavala et al. ("A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3): four differential current-starved stages with cross-coupled latch inverters, tuned by a 12-bit segmented PMOS current DAC and run from a PT-counteracting regulator. The ring runs at about 335 uA on a 0.80 V rail at tt, where both its current and its rail set its speed, and the regulator moves the rail with process and temperature as the ring needs (Section II.4 of the same paper). Every rising reference edge fires a short pulse into an NMOS switch across stage 0, which pulls the ring's phase onto the reference. A frequency tracking loop keeps the free-running frequency at N times the reference, so that injection has nothing systematic to correct. Two sense-amplifier samplers, clocked at the instant where injection makes no correction, tell whether stage 0 arrived early or late and on which of its two crossings the ring is held. A digital integrator at the reference rate steps the DAC from that signed decision.

The ring with its injection switch is drawn by a KLayout script from the kit's PCells, passes DRC and LVS and is extracted in its own configuration. The extracted ring runs about 20% faster than its schematic, and in the loop with a regulator fitted to it three rows that the schematic meets were missed (range_high at ss_hot, the rail table at ff and 125 C, the model's agreement at tt), so the models configuration still simulates the schematic ring. On the schematic the frequency at a fixed code moves by at most 3.3% over -40 to 125 °C at every process corner, against the specification's 4%, and over 1.14 to 1.26 V by 0.4 to 0.5% at tt and ss_hot but 1.6% at ff_cold, against 1%. The loop holds lock at tt in the loop bench's settling run fitted to ten reference cycles on transistors (with the drawn ring also at ss_hot); at ff_cold the timing detector's offset walks the code off its target. The logic (APB registers, sequencer, code search, tracking and lock detection) is built in SystemVerilog and routed by the kit's stock OpenROAD flow with no violation and positive setup and hold slack at the slow and fast Liberty corners with a 5% derate, C bring-up code starts it and handles its failures on the model through DPI, and the real-number model of every analog block runs its cold start from reset to lock at every corner within the specification's 40 us, with its parameters taken from transistor runs at that corner. The random-jitter estimate, the locked output's phase noise integrated over the specification's band, comes within 0.3 ps of the specification's 8 ps at tt with a regulator whose upper divider resistor is bypassed by 10 pF, and the injection pulse's width follows a copy of the ring's tail current, so that it holds its window at the three corners. The phase spacing, the reference spur, the samplers' load step, the lock at ss_hot and ff_cold, the jitter, the range with fast transistors and worst-case passives and the drawn ring in the loop are still open; `signoff/pending` lists every one with its best figure.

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
| regulator | `analog/regulator.spice` | PT-counteracting ring rail after Kavala et al., equation 5, with 10 pF across its upper divider resistor for a quiet rail |
| idac | `analog/idac.spice` | 63 thermometer cells of 64 units and six binary cells, active-low lines |
| ring | `analog/ring.spice` | four differential starved stages, injection switch on stage 0 |
| injpulse | `analog/injpulse.spice` | injection pulse, whose width follows a copy of the ring's tail current at the fast corners, and the sampler clock sclk |
| sampler | `analog/sampler.spice` | StrongARM sense amplifier with a latch |
| divider | `analog/divider.spice` | loadable TSPC divide-by-N with retimed load |
| outbuf | `analog/outbuf.spice` | level shifter from the vreg swing to vdd and driver |
| level above | `analog/ring_multiplier.spice` | the blocks wired as in the loop, with equal ring loads |
| logic | `rtl/ring_multiplier_logic.sv` and one file a block in `rtl/` | APB registers, start-up sequencer, code search, tracking integrator, DAC decode, lock detector, reference watchdog, synchronisers |
| loop logic | `rtl/loop_logic.sv` | the tracking integrator and DAC decode alone, run in the loop deck through d_cosim |
| model | `model/` | real-number SystemVerilog model of every analog block, with assertions, and its bench executable |
| jitter budget | `model/jitter_budget.py` | the locked output's phase noise by source from the ring's impulse sensitivity and `.noise`, restarted by each injection pulse and followed by the tracker, integrated over 10 kHz to 25 MHz |
| flow | `flow/run.sh` | the logic through the kit's stock OpenROAD flow |
| bring-up code | `sw/ring_multiplier.c` | power-up, search and lock with bounded waits, status and error handling |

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
| reg_ready | output | vdd logic | rises once vreg is within about 5% of its target, and can pulse high earlier while the rail rises, so the logic counts it only after 16 reference cycles high |

## Views

| view | state |
|---|---|
| schematic | every analog block, hand-written SPICE in `analog/` |
| tracking logic | integrator and DAC decode in `rtl/`, run in the loop deck through d_cosim |
| registers, sequencer, search, lock detector | SystemVerilog in `rtl/`, run around the model in Verilator (`doc/logic.rst`) |
| real-number model | SystemVerilog in `model/`, parameters from the model and loop benches' transistor runs at each corner (`doc/model.rst`) |
| jitter budget | `model/jitter_budget.py` with the jitter bench (`doc/jitter.rst`), an estimate at tt |
| behavioural ring of the loop's settling run | `benches/settling.py`, fitted at each corner to the loop bench's own transistor runs; not the real-number model |
| layout of the ring with its injection switch | `layout/ring.py`, drawn from the kit's PCells, DRC and LVS clean and extracted in `signoff/ring.toml` (`doc/ring.rst`); the models configuration still simulates the schematic |
| OpenROAD flow of the logic | `flow/`, the logic through the kit's stock OpenROAD flow, routed and timed at the slow and fast Liberty corners (`doc/flow.rst`) |
| bring-up code | C99 in `sw/` with a register header generated from `sw/ring_multiplier_regs.toml`, run against the logic and the model through DPI (`doc/bringup.rst`) |
| datasheet | `doc/datasheet.rst`, its parameter tables written by `doc/plots/datasheet.py` from recorded sign-off runs |

## Results

Every figure below comes from ngspice or from the real-number model, and each names its run. "schematic" is the sign-off run of the release before (`.ci/run` on a clean clone of 98c83c6, ring on its schematic with 5 fF of estimated wire on each node): SIGNOFF OPEN in 58 minutes. The spec check on a clean clone of 1fc8706 (`signoff run -j 5 --only spec signoff/ring_multiplier.toml`) and `.ci/run` on a clean clone of 502f12e (run A of the datasheet, SIGNOFF OPEN in 49 minutes) gave every schematic figure of the table again, value for value between the two, with random_jitter at 50.64 ps from that release's jitter bench and phase_spacing again without a figure for three of its 30 samples. This release keeps those netlists in the models configuration, and its changed benches (tuning, model, jitter, ring, ring_start) are named where their figures differ. "extracted" is a run of the bench at one corner with `signoff sim -j 1 signoff/ring_multiplier.toml BENCH --corner CORNER` on the netlists of 558ca68, where the models configuration held the ring's layout (capacitance only, no wire estimates on the ring nodes) and a regulator fitted to the extracted ring, with up to nine benches side by side; `git checkout 558ca68` repeats them. Rows that are not met, or not built yet, are listed with their best figure and their attempts in `signoff/pending`.

| row | figure | limit | schematic tt / ss_hot / ff_cold | extracted tt / ss_hot / ff_cold | run of the extracted figure |
|---|---|---|---|---|---|
| range_low | tuning.fmin_mhz | at most 240 MHz | 218.1 / 154.8 / 221.3 | 215.2 / 179.4 / 214.4 | tuning |
| range_high | tuning.fmax_mhz | at least 470 MHz | 506.3 / 472.7 / 520.4 | 476.1 / **452.2** / 487.9 | tuning |
| dac_step | tuning.step_pct | at most 2% | 0.109 / 0.156 / 0.119 | 0.132 / 0.050 / 0.146 | tuning |
| (400 MHz code) | tuning.code_400mhz | | 1615.7 / 1919.1 / 1473.6 | 1622.7 / 2952.0 / 1413.6 | tuning, interpolated between runs |
| (extracted over schematic) | tuning.extracted_ratio | | | 1.202 / 1.217 / 1.204 | tuning |
| temperature_drift | tempco.drift_pct | at most 4% | 1.52 / 3.28 / 1.51 | 0.61 / 2.34 / 2.80 | tempco |
| supply_drift | supply.drift_pct | at most 1% | 0.42 / 0.52 / 1.60 | 0.29 / 0.74 / **1.93** | supply |
| injection_skew | injection.skew_ps | at most 15 ps | 0.83 / 2.84 / 6.08 | 8.85 / 2.41 / 5.28 | injection |
| sampler_load_step | injection.load_step_pct | at most 0.12% | 1.37 / 1.68 / 0.94 | **1.45 / 1.90 / 1.20** | injection |
| ring_startup | ring_start.cycles | at least 100 | 149 / 128 / 195 (0.62 V rail) | 137 / 120 / 181 (0.59 V rail) | ring_start |
| divider_speed | divider.speed_margin_pct | at least 20% | 105.1 / 50.0 / 171.0 | 116.8 / 54.7 / 149.0 | divider |
| divider_load_release | divider.load_errors | 0 | 0 / 0 / 0 | 0 / 0 / 0 | divider |
| lock_typical | loop.lock_cycles | at least 20 | 33 | 29 | loop, settling run |
| lock_corners | loop.lock_cycles | at least 20 | 33 / 0 / 0 | 29 / 39 / **0** | loop, settling run |
| code_offset | loop.code_offset_lsb | -1 to 1 LSB | 0.73 / -2.18 / 3.50 | 0.88 / 0.03 / **2.79** | loop, settling run |
| reference_spur | loop.spur_dbc | at most -35 dBc | -27.39 / -26.10 / -31.29 | **-26.88 / -25.70 / -30.06** | loop, transistor run |
| power | loop.power_mw | at most 10 mW | 1.84 | 1.79 | loop, transistor run |
| model_agreement | loop.agree_pct | at most 20% | 7.3 / 9.7 / 3.2 | **27.2** / 10.3 / 6.9 | loop, model against the transistor run |
| lock_time | model.lock_us | at most 40 us | 25.35 / 28.05 / 26.89 with the DAC's start and the settling count, model sim runs of this release (20.57 / 22.27 / 20.49 before) | 25.41 / 29.43 / 22.85 without them | model |
| tracking_bandwidth | model.track_bw_mhz | at most 1 MHz | 0.684 / 0.684 / 0.684 | 0.684 / 0.684 / 0.684 | model |
| random_jitter | jitter.rj_ps | at most 8 ps | **8.27** in band (16.38 before the pulse) with this release's budget and bench, sim run at tt | **67.92** before the pulse, previous budget | jitter, model estimate |
| phase_spacing | ring.spacing_err_ps, mean plus 3 sigma of 30 samples | at most 15 ps | 42.4 (27 of 30) | **52.1** (27 of 30) | ring, `--samples 30` |
| phase_spacing_drawn | the same, in `signoff/ring.toml` | at most 15 ps | **44.73 (30 of 30)**, extracted ring on this release's 0.8016 V rail with ring_core's wire estimates | **52.58 (30 of 30)** | `signoff sim -j 3 signoff/ring.toml ring --corner tt --samples 30` |

Figures in bold miss their limit. The schematic column's misses stand in `signoff/pending`; the extracted column's misses of range_high, rail_table and model_agreement keep the drawn ring out of the loop (pending row drawn_ring). The tuning bench's 400 MHz code at ss_hot is interpolated between codes 1848 and 4095, because with fmax under 470 MHz the bench runs only the bottom and top codes besides; the loop bench's own free runs put it at 1987.

The range with the kit's passives against the transistors, from the bench `tuning_crossed` (tuning page), which runs the tuning bench with the opposite extreme's resistor, capacitor and bipolar sections and wire scale at -40 and 125 C: ff with wcs passives at 1.26 V and ss with bcs passives at 1.14 V. Schematic, sim runs of this release (`signoff sim -j 4 signoff/ring_multiplier.toml tuning_crossed --corner ss_hot,ff_cold --at temp=-40,125`, with ff at 125 C and ss at -40 C run again alone after the bench's last change). With fast transistors and worst-case passives a ratio of 9 cannot be reached, and at 125 C no code reaches 400 MHz (failure note on the passive crossing).

| row | figure | limit | ff, wcs, -40 / 125 C | ss, bcs, -40 / 125 C |
|---|---|---|---|---|
| range_low_crossed | tuning_crossed.fmin_mhz | at most 240 MHz | 166.3 / 219.4 | 78.0 / 163.2 |
| range_high_crossed | tuning_crossed.fmax_mhz | at least 470 MHz | **432.3 / 396.7** | 648.8 / 555.4 |
| dac_step_crossed | tuning_crossed.step_pct | at most 2% | 0.041 / 0.046 | 0.163 / 0.243 |

The top of the range on an ideal rail, from `make ring-headroom` (`benches/ring_headroom.py`): the ring core with all its loads on a fixed rail and a fixed current, at each process corner's own supply and passives and at the crossings. A secant finds the rail that holds 400 MHz at the design current of 334.6 uA, and the ring then runs on that rail at the DAC's code 4095 current for its resistor section (the lowest iosc4095_ua of the tuning benches with that section). Schematic, `make ring-headroom` on this release (270 s on four threads):

| Process | Passives | vdd (V) | Temp (C) | Rail of 400 MHz at 334.6 uA | Top current (uA) | Top frequency on that rail | Top over 400 MHz | Runs |
|---|---|---|---|---|---|---|---|---|
| tt | typ | 1.20 | -40 | 0.8357 V | 853 | 538.6 MHz | 1.346 | 5 |
| tt | typ | 1.20 | 27 | 0.7999 V | 853 | 506.8 MHz | 1.267 | 4 |
| tt | typ | 1.20 | 125 | 0.7388 V | 853 | 477.0 MHz | 1.193 | 6 |
| ss | wcs | 1.14 | -40 | 0.9804 V | 778 | 628.7 MHz | 1.572 | 6 |
| ss | wcs | 1.14 | 125 | 0.8519 V | 778 | 483.5 MHz | 1.209 | 5 |
| ff | bcs | 1.26 | -40 | 0.7360 V | 943 | 519.6 MHz | 1.299 | 5 |
| ff | bcs | 1.26 | 125 | 0.6331 V | 943 | 472.6 MHz | 1.181 | 4 |
| ff | wcs | 1.26 | -40 | 0.7480 V | 778 | 508.3 MHz | 1.271 | 6 |
| ff | wcs | 1.26 | 125 | 0.6435 V | 778 | 462.1 MHz | 1.155 | 4 |
| ss | bcs | 1.14 | -40 | 0.9325 V | 943 | 596.0 MHz | 1.490 | 5 |
| ss | bcs | 1.14 | 125 | 0.8376 V | 943 | 495.6 MHz | 1.239 | 6 |

At ff and 125 C the top is only 1.18 (bcs) and 1.155 (wcs) times 400 MHz even on the rail that holds 400 MHz exactly, because there the ring follows its rail and hardly its current. The temperature drift row allows the ring at most 4% above 400 MHz at the 27 C code, which caps the top at ff, wcs and 125 C near 1.16 times 416 MHz, about 480 MHz, on a rail held within about 10 mV of the one that holds 400 MHz. The regulator's rail there is 37 mV below it (0.6064 V in the tuning_crossed bench), so no change of the regulator or the DAC alone reaches 470 MHz at that crossing (failure note on the passive crossing).

Rows that do not hold the ring, from the sign-off run of the release before unless named: pulse_width 108 / 138 / 88 ps (80 to 150 ps, injpulse bench, sign-off run of 81bb2d0), sampler_offset -0.008 / -0.007 / -0.009 ps (-5 to 5 ps), logic_bench 0 failures and logic_reset 0 unknown outputs (logic bench), flow_setup 1.323 ns, flow_hold 0.096 ns and flow_violations 0 (flow bench, routed logic with its OpenRCX extraction, `.ci/run` of 502f12e), and the bandgap and DAC rows below.

The rows judged at every process corner at -40, 27 and 125 C, at the corner's own vdd: the regulator rows from the sign-off run of 81bb2d0 (`.ci/run` on a clean clone, whose regulator is the one of this release), the rail rows from the rail bench on the extracted ring at 334.6 uA on the netlists of 558ca68, the bandgap rows from the sign-off run of the release before, whose bandgap is unchanged, and the DAC and DAC start rows from sim runs of this release (`signoff sim -j 3 signoff/ring_multiplier.toml BENCH --corner CORNER` for each corner):

| row | figure | limit | tt -40 / 27 / 125 C | ss -40 / 27 / 125 C | ff -40 / 27 / 125 C |
|---|---|---|---|---|---|
| regulator_rail | regulator.vreg_v | 0.75 to 1.0 V | 0.834 / 0.802 / **0.739** | 0.933 / 0.906 / 0.846 | **0.737 / 0.702 / 0.636** |
| regulator_line | regulator.line_mv | at most 3 mV | 1.36 / 0.44 / 1.00 | 1.80 / 0.78 / 1.54 | 1.60 / 0.43 / 0.62 |
| regulator_load | regulator.load_mv | at most 3 mV | 1.86 / 2.26 / **3.10** | 1.92 / 2.36 / **3.31** | 1.93 / 2.37 / **3.50** |
| regulator_ready | regulator.ready_us | at most 3 us | 1.77 / 1.70 / 1.63 | 2.34 / 2.37 / 1.95 | 1.31 / 1.34 / 1.63 |
| regulator_settle | regulator.settle_ns | at most 20 ns | 9 / 10 / 12 | 12 / 14 / 15 | 11 / 12 / 15 |
| regulator_phase_margin | regulator_loop.phase_margin_deg | at least 45 degrees | 66.3 / 66.3 / 66.1 | 70.1 / 70.0 / 69.4 | 63.0 / 63.1 / 63.1 |
| (rail noise, 10 kHz to 25 MHz) | regulator_loop.rail_noise_uv | | 277 / 309 / 351 uV | 273 / 304 / 343 uV | 281 / 313 / 357 uV |
| rail_table | rail.rail_v | 0.62 to 1.06 V | 0.770 / 0.744 / 0.687 | 0.849 / 0.831 / 0.786 | 0.689 / 0.657 / **0.592** |
| rail_sensitivity | rail.pct_per_mv | at least 0.15%/mV | 0.407 / 0.407 / 0.398 | 0.368 / 0.369 / 0.368 | 0.455 / 0.455 / 0.436 |
| dac_corners | idac.worst_step_pct | at most 0.2% | 0.101 / 0.101 / 0.102 | 0.101 / 0.101 / 0.101 | 0.102 / 0.102 / 0.111 |
| dac_start | dac_start.error_pct | at most 0.1% | 0.0006 / 0.0023 / 0.0016 | 0.0004 / 0.0030 / 0.0130 | 0.0006 / 0.0014 / 0.0073 |
| bandgap_ready | bandgap.ready_us | at most 5 us | 0.70 to 1.02 at the nine points | | |
| bandgap_supply | bandgap.supply_ua | at most 80 uA | 46.3 to 60.3 at the nine points | | |

The dac_start row is the DAC current's largest deviation from its settled value from the opening of the code search's first counted window, after `en` on a settled supply (dac_start bench, sim runs of this release); the DAC comes within 0.1% 3.6 to 5.2 us after `en` and the window opens 6.6 to 7.8 us after it, because the sequencer holds the search for 256 reference cycles after the readies (idac and logic pages). The regulator's rail is the one at 0.5 mA in the regulator bench. On the schematic ring the rail table read 0.838 / 0.801 / 0.739, 0.990 / 0.909 / 0.852 and 0.737 / 0.701 / 0.633 V, and the sensitivity at ss and -40 C was only 0.036%/mV, at the cold ring's ceiling.

## Drawn ring

`layout/ring.py` draws the ring with its injection switch from the kit's PCells (`make layout` writes `build/gds/ring.gds`); the ring page has its floorplan. `signoff/ring.toml` judges it alone: DRC with the kit's KLayout deck, LVS, extraction, and the row phase_spacing_drawn on the extracted ring with the schematic loads of the level above.

| figure | value | run |
|---|---|---|
| area | 31.02 x 30.45 um (944.6 um2) | `signoff run signoff/ring.toml --only drc,lvs,pex` |
| DRC, LVS | no violation; 45 devices and 12 ports match | the same |
| wiring capacitance a node | 5.01 to 5.11 fF (93.4 fF in all) | `signoff extract signoff/ring.toml ring` |
| systematic spacing error, no mismatch | 3.16 ps at 399.6 MHz (0.21 ps on the schematic) | `signoff sim -j 1 signoff/ring.toml ring --corner tt --samples 0` on the netlists of 558ca68 |

The extracted ring runs about 20% faster than its schematic on the same code and rail, because the kit simulates extracted devices without the overlap and fringe allowance that its schematic devices carry. A regulator fitted again to the extracted ring's rail table kept 400 MHz at 334.6 uA at tt, but left the rows named above missed, so this release keeps the schematic ring and the regulator fitted to it in the models configuration (regulator page and failure note on the extracted ring's rail table). The paragraphs below describe the extracted runs.

The loop bench has the specification's two runs (loop page). At tt its ten reference cycles on transistors, started 2.4 LSB above the free-running target with a 200 ps phase error, hold 8 ring cycles in every reference cycle and bring the phase error from 40.4 ps to about 8 to 12 ps. The settling run then holds the last 29 of 40 cycles in lock, 0.88 LSB above the target. At ss_hot the transistor run settles 5 ps early and the settling run locks for 39 cycles 0.03 LSB from the target, the first lock at that corner. At ff_cold the code settles 2.79 LSB above the target and no lock is counted (design review R19). The reference spur misses by 5 to 9 dB at every corner, because the samplers still change the ring's period by 1.2 to 1.9% in the cycle that holds the sampling edge. The real-number model follows the transistor run within 10.3% at ss_hot and 6.9% at ff_cold, but at tt the transistor run's first code change (1616 to 1615) turns four binary cells on and one off, and the charge that the turning-on cells' internal nodes hold advances the ring by 48 ps in the next cycle, which the model does not have (failure note on the DAC's carry). 

The model bench (model page) runs the model's cold start from reset at N = 5, 8 and 9 from four fixed-seed ring phases, with the DAC's start after `en` fitted to the dac_start bench's transistor run at the corner, and locks in 19.6 to 28.1 us at the three corners on the schematic (sim runs of this release). The tracking bandwidth is 0.684 MHz after a 1 LSB step, because the tracking step is held to 1/32 LSB a cycle (design review C5). The jitter bench (jitter page) estimated 67.92 ps of random jitter at tt on the extracted ring with the previous budget, which took the error just before each pulse: the regulator's rail noise gave 67.56 ps of it, because the extracted ring moves 0.40% a millivolt of rail (0.30% on the schematic). The budget of this release integrates the locked output's phase noise over 10 kHz to 25 MHz. On the schematic with the regulator and injection pulse of this release it gives 8.27 ps in band, 7.42 ps of it from the rail, 0.27 ps over the specification's 8 ps. The logic bench (logic page) closes the logic around the model in Verilator over 34 cases, all passing, and the Icarus reset test finds no unknown output.

All four of the specification's faults are built, each a deliberate test bug in a patch applied to a copy. `tests/faults/dac_binary_lines_swapped.patch` crosses the gate lines of the DAC's two largest binary switches, so the step from code 2399 to 2400 goes 31 units down instead of one up, and the dac_corners row fails at every process corner. `tests/faults/dac_bias_mirror_short.patch` gives the DAC's bias mirror in the bandgap two fingers where its reference has three, which drops the DAC's full scale to two thirds, so the model's cold start at N = 9 ends in cal_fail at ss_hot and lock_time fails. `tests/faults/lock_ignores_div_count.patch` stops the lock detector from checking one div edge a reference cycle once locked, and the logic bench's case of a ring stepped 2% off its frequency then fails. `tests/faults/ring_dummy_left_out.patch` leaves the dummy switch of stage 2 out of the drawing, so node p2 and n2 lose a source and drain, and LVS of the drawn ring fails while DRC still passes.

Bench minutes a corner in the extracted sim runs, with eight to ten benches side by side, at tt, ss_hot and ff_cold: loop 21.2, 16.6 and 23.0; injection 21.3, 13.1 and 23.5; tuning 13.6, 7.1 and 13.8; tuning_crossed (schematic, with up to five other runs) 7 and 9 at ff and 14 and 12 at ss, at -40 and 125 C; model 9.6, 7.7 and 10.1; tempco 5.0, 7.5 and 9.8; supply 5.5, 7.9 and 9.5; divider 7.7, 6.8 and 7.6; rail 8.9, 6.5 and 10.1 for its three temperatures; jitter 10.4 at tt; the ring bench 0.8 to 1.2 minutes a mismatch sample.

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, KLayout with the kit's PCells, Python 3 (3.11 or later) with numpy, scipy and pytest (matplotlib for `make plots`), a C compiler for the bring-up code, Yosys with its built-in `read_slang` and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of `signoff/ring_multiplier.toml` at the corners tt, ss_hot and ff_cold, and the drawn ring in `signoff/ring.toml` (DRC, LVS, extraction and the row phase_spacing_drawn); the test command runs the second beside the first on two cores. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

## Use

The quick check, the unit tests of the measurements, the flow's reports, the datasheet's tables and the jitter budget, the tracking logic's testbench, the model's tests, the behavioural loop and the bring-up code's test on the model (about 5 minutes), which first installs the Python packages of `requirements.txt`:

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

The bring-up code against the logic and the model through DPI, with the check of its generated register header (about half a minute):

```
make sw-test
```

The logic through the kit's stock OpenROAD flow into `build/flow` (about 8 minutes on two threads); the sign-off bench `flow` runs the same script and reads its reports:

```
make flow
```

The ring core at tt with mismatch on one device group at a time (ring, outbufs, samplers, switches, dummies), 12 seeds a group, two ngspice runs at a time (about 6 minutes; ring page):

```
make ring-mismatch
```

The top of the ring's range on an ideal rail at every process corner and crossing, four ngspice runs at a time (about 5 minutes; results under the range with the passives against the transistors):

```
make ring-headroom
```

The layout of the ring, and its picture in `doc/ring_layout.png`:

```
make layout
make layout-plot
```

`make plots` draws the tuning curves, the lock transient and the phase noise from the recorded data in `doc/plots/` and writes the datasheet's tables from the recorded sign-off runs `doc/plots/signoff_*.json`; `make plots RECORD=1` first records the plots' data from the last sign-off run in `build/signoff`. `python3 doc/plots/datasheet.py --record NAME=FOLDER --source NAME=TEXT` records a sign-off run for the datasheet.
