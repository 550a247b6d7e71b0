# Eight-phase injection-locked ring multiplier on IHP SG13G2

This IP is an eight-phase clock source for the mixed-signal blocks of an SoC on IHP SG13G2. It multiplies a 50 MHz reference by an integer N from 5 to 9 and delivers eight phases 45° apart, 400 MHz at N = 8, from a 1.2 V supply over -40 to 125 °C on the low-voltage devices.

The oscillator is the PVT-compensated ring of Kavala et al. ("A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.3): four differential current-starved stages with cross-coupled latch inverters, run from a PT-counteracting regulator and tuned by a 12-bit segmented PMOS current DAC. Every rising reference edge fires a short pulse into an NMOS switch across stage 0, which pulls the ring's phase onto the reference. A frequency tracking loop keeps the free-running frequency at N times the reference, so that injection has nothing systematic to correct. Two sense-amplifier samplers, clocked at the instant where injection makes no correction, tell whether stage 0 arrived early or late and on which of its two crossings the ring is held. A digital integrator at the reference rate steps the DAC from that signed decision.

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

## Results

All figures below come from ngspice on the schematic netlists (kit devices, estimated wire loads, no layout yet), at the corner named, each from one `signoff sim signoff/ring_multiplier.toml BENCH --corner CORNER` run of the committed netlists. The loop figures come from the bench `loop` (`benches/loop.py`), the sampling instant from `injection` (`benches/injection.py`), both on the ring multiplier's own netlist, and the others from the block benches in `benches/`. Rows that are not met, or not built yet, are listed with their best figure in `signoff/pending`.

| row | figure | limit | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| lock_typical | loop.lock_cycles | at least 20 | 42 | | | schematic, bench loop |
| lock_corners | loop.lock_cycles | at least 20 | 42 | 0 | 47 | schematic, bench loop |
| code_offset | loop.code_offset_lsb | -1 to 1 LSB | -0.05 | -2.05 | 1.39 | schematic, bench loop |
| reference_spur | loop.spur_dbc | at most -35 dBc | -31.91 | -34.16 | -29.49 | schematic, bench loop |
| power | loop.power_mw | at most 10 mW | 1.33 | | | schematic, bench loop |
| injection_skew | injection.skew_ps | at most 15 ps | 1.86 | 7.62 | 10.86 | schematic, bench injection |
| sampler_load_step | injection.load_step_pct | at most 0.12% | 2.25 | 1.57 | 1.90 | schematic, bench injection |
| divider_speed | divider.speed_margin_pct | at least 20% | 59.4 | 35.0 | 78.1 | schematic, bench divider (previous netlists, unchanged blocks) |
| divider_load_release | divider.load_errors | 0 | 0 | 0 | 0 | schematic, bench divider (previous netlists, unchanged blocks) |
| ring_startup | ring_start.cycles | at least 100 | 365 | 330 | 378 | schematic, bench ring_start (previous netlists, unchanged blocks) |
| phase_spacing | ring.spacing_err_ps, 3 sigma of 30 samples | at most 15 ps | 33.4 | | | schematic, bench ring (previous netlists, unchanged blocks) |

At tt the transistor loop starts 2 LSB above its free-running target with the sampling instant 200 ps before a rising crossing, moves the code towards the target, holds exactly 8 ring cycles in every reference cycle and settles with a mean code 0.05 LSB below the target, with both decision signs in the last 42 cycles. At ff_cold it holds lock 1.4 LSB above its target, which is the code that a sampling skew of about -10 ps asks for. At ss_hot the skew of +7.6 ps puts the code 2.1 LSB below the target, outside the ±2 LSB window, so no cycle is counted: the lock crossing moves by only about 3.4 ps a code, so the sampling instant must sit within a few picoseconds of the no-correction instant. The loop deck holds 629 transistors. Its 1 us run took 30,013, 25,781 and 32,554 time points and 14.1, 10.0 and 16.2 minutes at tt, ss_hot and ff_cold, and the whole bench 18.0, 13.2 and 20.6 minutes, with the three corners and other simulations side by side on one machine. The tuning, tempco, supply, jitter, model, logic and flow rows have no bench yet. Block figures at tt that no row judges:

| block | figures at tt (schematic) |
|---|---|
| bandgap | ready 0.89 us, ibias_dac 10.0 uA, intat 4.03 uA at trim 1000, supply 52.7 uA |
| regulator | vreg 0.900 V, ready 0.82 us, line 1.3 mV over 1.14 to 1.26 V, load 10.2 mV over 0.4 to 2 mA, settling 15 ns after a 0.2 mA step |
| idac | 399.6 uA at code 2400, 681.9 uA at code 4095, LSB 0.042%, worst step 0.098%, supply 0.013% |
| ring | 400.8 MHz at 0.40 mA with a 0.90 V rail, 182 MHz at 0.167 mA, 484 MHz at 0.65 mA |
| injpulse | pulse 100 ps, its centre 217.5 ps after ref, sclk falls 155 ps after ref and stays low 1.23 ns |
| sampler | offset -0.14 mV, aperture 53 ps on a ramp (66 ps on the ring, injection bench) |

## Tools

The project needs ngspice 45 with XSPICE and `d_cosim`, Verilator, Icarus Verilog, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of `signoff/ring_multiplier.toml` at the corners tt, ss_hot and ff_cold. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which the test command prints.

## Use

The closed loop on transistors at the typical corner (about 16 minutes on one thread), which first installs the Python packages of `requirements.txt`:

```
make loop
```

The tests and the whole sign-off, which install the same packages first:

```
make test
```

`.ci/run` installs the Debian packages as well and then calls `make test`. The whole sign-off took 20 minutes on eight cores in a clean clone, most of it in the loop and injection benches.
