Real-number model (model)
=========================

Design
------

The model in ``model/`` describes every analog block of the ring multiplier in real-number SystemVerilog, one module a file, so that cold start, calibration and long tracking runs can be simulated in Verilator around the logic of ``rtl/``. The top level ``ring_multiplier_model`` has the pins of ``analog/ring_multiplier.spice``, with ``ref`` spelt ``ref_clk`` and the supply as a real in volts. Each block follows the equation of its design page, and its figures come from a parameter file that the block benches write at the corner, or else from the typed-in tt defaults below.

The ring is kept as a phase in cycles of stage 0 and a frequency that is constant between events. A rising crossing of stage 0 lies at every whole cycle and a falling crossing at every half cycle, so every crossing time is computed from the phase and no quantity is taken from a time grid. The time precision is 1 fs and all times are reals, which keeps picosecond phase errors exact to a few femtoseconds.

============== ====================== ===================================================
file           module                 block
============== ====================== ===================================================
bandgap.sv     bandgap_model          ready and the NTAT trim current
regulator.sv   regulator_model        rail after equation 5, first-order settling, ready
idac.sv        idac_model             thermometer cells and binary cells from the lines
ring.sv        ring_model             frequency after equation 2, phase, injection
injpulse.sv    injpulse_model         injection window and sampling instant
sampler.sv     sampler_model          decision at the sampling instant
divider.sv     divider_model          retimed load, count of N, highest clock
outbuf.sv      outbuf_model           stage 0 to ``clk_out0``
checks.sv      model_checks           sequence and code checks
============== ====================== ===================================================

``model_parameters.sv`` holds the parameters, their defaults and the file reader. The reals ``frequency_hz`` (the ring's free-running frequency), ``vreg``, ``dac_current_a`` and ``phase_error_s`` (the stage-0 crossing nearest the sampling instant less that instant, positive late, taken at every rising reference edge) can be read by hierarchy from a testbench.

Bandgap and regulator
~~~~~~~~~~~~~~~~~~~~~

``bg_ready`` rises ``bg_ready_s`` after ``en`` is high with vdd above 1.10 V, and falls at once when either goes away. While vdd ramps between 0.85 and 1.10 V with ``en`` high, ``bg_ready`` pulses high for ``bg_ready_glitch_s``, because the transistor core can pass through its state with both emitters off there (bandgap page). The NTAT current at trim t is ``intat_a + (t - 8) intat_step_a``.

The regulator sets its target by equation 5 of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4:

    vreg_target = reg_gain reg_vs_v - reg_r1_ohm Intat

with ``reg_gain`` = 1 + R1/R2, ``reg_vs_v`` the voltage that the amplifier holds the divider tap at (``sense``, 0.44 of the replica mean in this regulator) and Intat the net current that the NTAT mirror sources into the tap (1.2 Intat less Ioff on the regulator page). Once ``en`` and ``bg_ready`` are high, ``vreg`` settles to the target with the time constant ``reg_tau_s``, updated at least every tenth of it. ``reg_ready`` rises ``reg_ready_s`` after ``bg_ready`` while ``vreg`` is within 5% of its target. Load regulation is not modelled. At time 0 the model stops if equation 5 at trim 1000 lies more than 5% from ``vreg_v``, which catches a parameter file with a wrong sign or unit.

DAC
~~~

The current is ``dac_offset_a`` plus ``dac_therm_cell_a`` for every thermometer line that is low and 2^j ``dac_binary_lsb_a`` for every binary line j that is low, times the share of its bias that has come up. After ``en`` rises that share is 0 for ``dac_start_delay_s`` and then 1 - exp(-(t - ``dac_start_delay_s``)/``dac_start_tau_s``), with t from the rise of ``en``, updated at least every tenth of the time constant; it returns to 0 when ``en`` falls. The two parameters fit the DAC current's start on transistors (idac page, ``dac_start`` bench): the model's DAC first reaches half its current and last leaves 0.1% of it when the transistors' does, so the model's cold start covers the bias start. Between those instants the transistor current can overshoot, which the model leaves out, and the sequencer holds the search until after both.

Ring
~~~~

The free-running frequency follows equation 2 of the same paper (Section II.3), f = I / (2 N C V) with N = 4 stages. The effective capacitance of each characterised point k is C_k = I_k / (8 f_k vreg_v), and between two points log C is interpolated linearly in log I, which is exact where the ring follows a power law of its current between the points. A rail that departs from ``vreg_v`` scales the frequency by ``1 + ring_rail_pct_per_mv / 100 x (vreg - vreg_v) / 1 mV``, because the ring runs where its rail speeds it up, and equation 2's 1/V does not describe that. The ring stops below ``ring_min_current_a``, below a rail of 0.62 V (the lowest rail at which its start-up was shown), with ``en`` low, or when ``ring_dead`` is set.

Injection and samplers
~~~~~~~~~~~~~~~~~~~~~~

Every rising edge of ``ref_clk`` opens a sampling instant ``inj_delay_s`` later, which stands for the falling ``sclk`` edge plus the sampler's aperture. At that instant the ring:

#. records the phase and ``phase_error_s`` of the nearer of the two stage-0 crossings, rising or falling, since the symmetric switch can hold either (design review R1);
#. lets both samplers decide on that phase;
#. if ``inj_en`` was high at the reference edge and the ring's frequency lies within ``inj_lock_range`` of N times the reference (the reference period is taken from the last two sampling instants), moves the crossing by ``inj_beta`` of its distance from the no-correction instant, which lies ``skew_rising_s`` or ``skew_falling_s`` after the sampling instant on the crossing held.

The ``early`` sampler reads p0 against n0 at the sampling instant plus ``sampler_offset_s`` and gives 1 when p0 is the higher. The ``crossing`` sampler reads p2 against n2, a quarter cycle behind stage 0. On a rising crossing that came early ``early`` is 1 and ``crossing`` is 0, and on a falling crossing ``crossing`` is 1, so fast = ``early`` XOR ``crossing`` as the tracking page defines it. Because a decision is taken on the crossing before the pulse corrects it, the loop settles where the ring's drift a cycle is ``inj_beta`` times the skew. Both decisions hold until the next sampling instant, and ``early_stuck`` and ``crossing_stuck`` can hold either at 0 or 1.

Divider
~~~~~~~

The divider counts falling edges of ``clk_out0``, as the TSPC flops do. ``load`` is sampled by a flop on the falling clock edge and retimed by a second on the rising edge, and while the retimed ``clear`` is high the count is held and ``div`` is low. After the first falling edge that sees ``load`` low, ``div`` rises after falling edge 3 and then every N edges, high for one clock, ``divider_delay_s`` after the edge. An edge that follows the last counted one by less than 1/``divider_max_hz`` is lost, so a ring above the divider's highest clock gives a wrong count. The output buffer has no delay of its own, because ``divider_delay_s`` is measured through the out[0] path.

Checks
------

The sequence and code checks are immediate SystemVerilog assertions in ``model_checks``, and every Verilator build of ``model/``, ``rtl/`` and ``sw/`` passes ``--assert``. A failed assertion prints ``result = fail`` with the reason and then calls ``$fatal``, so Verilator prints a ``%Fatal`` line ("Assertion failed") and the executable exits non-zero. The ring current and the parameter checks sit in the ring and the file reader and stop the run the same way. At time 0 ``model_checks`` asserts a constant, and a build with assertions compiled out (``--no-assert``) stops there with "model checks built without assertions" rather than running unchecked.

The model bench reads every ``%Error`` or ``%Fatal`` line of a model run as a failed check, except the bench's own end on a failed result, so a failed assertion ends the bench with the check's message even in a run whose result it would otherwise accept, such as a cold start without lock.

============================================= =====================================================
check                                         rule
============================================= =====================================================
bias before the search                        with ``en`` high and ``reg_ready`` low, no DAC line
                                              changes and ``load`` does not rise
no injection during the search                ``load`` does not rise twice within 40 reference
                                              cycles while ``inj_en`` is high, since every search
                                              window starts with a reload
valid code                                    the low thermometer lines are exactly therm_n0 up to
                                              one below the code's segment, and the code lies in
                                              0 to 4095
ratio                                         5 to 9 while ``en`` is high
ring current                                  with ``en`` high and the rail up, a current at or
                                              above ``ring_min_current_a`` lies inside the
                                              characterised points
parameters                                    every name known, every value a number, the table
                                              whole and rising, equation 5 within 5% of ``vreg_v``,
                                              ``inj_beta`` above 0 and below 2
============================================= =====================================================

Note that a manual code written while injection is on is not flagged, because it comes without a divider reload.

Parameter file
--------------

The file given by ``+params=FILE`` is read at time 0. It holds one ``name value`` a line in SI units, and ``#`` starts a comment. A name that the model does not know, a value that is not a number, a line with more or fewer fields, or a file that cannot be opened stops the run. Names that the file leaves out keep their defaults. A file that gives any ring point must give ``ring_points`` and every point up to it, and the currents and frequencies must rise.

``inj_beta`` is accepted above 0 and below 2. A pulse leaves 1 - ``inj_beta`` of the error, so the error still shrinks every cycle when a pulse overcorrects. The loop bench's pulse runs have measured a strength slightly above 1 at ff_cold (failure note on the injection strength's range).

The defaults are the tt corner at 27 C, typed in from the schematic runs named in each row. The model bench (``benches/model.py``, command bench ``model``) measures most of them at each corner from transistor runs of its own and writes the file that the model runs read; the last column gives its run. The bias run is the bandgap and the regulator from a supply ramp with a 0.4 mA load, the trim stepped from 1000 to 1001 at 6 us and a 0.2 mA load step at 8 us. The DAC start run is the ``dac_start`` bench's own deck at the corner: the bandgap, the regulator and the DAC at code 2048 into the ring held by its switch, from ``en`` on a settled supply. The loop bench writes a file of its own with the ring from its two free runs and the injection from two pulse runs at its preset (loop page), and leaves the rest at the defaults.

===================================== ========== ======================================================================================== ===========================================================================================================================================================
name                                  default    source of the default (schematic, tt)                                                    model bench at the corner
===================================== ========== ======================================================================================== ===========================================================================================================================================================
bg_ready_s                            0.889 us   bandgap bench, ready_us (from the start of the ramp)                                     bias run: last rise of bg_ready after the 1 us supply ramp
reg_ready_s                           0.905 us   regulator bench, ready_us, counted here after bg_ready, so start-up is overstated        bias run: last rise of reg_ready, less bg_ready's
reg_tau_s                             4.3 ns     a third of the regulator bench's settle_ns (13 ns)                                       bias run: time to 1/e of the largest deviation after a 0.2 mA load step
vreg_v                                0.803 V    tuning bench, vreg in the DC sweep                                                       bias run: vreg at 0.4 mA and trim 1000
reg_vs_v                              0.2678 V   0.44 x the regulator bench's vs_v (0.6086 V)                                             bias run: the ``sense`` node
reg_gain                              4.064      1 + R1/R2 with 72 and 23.5 kOhm (regulator page)                                         bias run: (vreg + R1 Intat) / Vs at trim 1000, which holds the tap's fixed current too
reg_r1_ohm                            72 kOhm    R1 (regulator page)                                                                      bias run: the change of vreg over that of Intat for one trim step
intat_a                               3.9615 uA  equation 5 solved for vreg_v at trim 1000                                                bias run: current into the bandgap's intat pin
intat_step_a                          0.624 uA   1.2 x the bandgap's 0.52 uA trim step                                                    bias run: the same current at trim 1001 less that at 1000
dac_therm_cell_a                      13.3376 uA 64 units of the tuning bench's DC transfer (853.4 uA at code 4095)                       DAC sweep into 0.5 V: codes 4032 and 0, over 63
dac_binary_lsb_a                      0.20840 uA one unit of the same transfer                                                            DAC sweep: codes 63 and 0, over 63
dac_offset_a                          5 nA       idac page, code 0 at tt and 27 C                                                         DAC sweep: code 0
dac_start_delay_s                     0.386 us   ``dac_start`` bench at tt and 27 C                                                       DAC start run: dead time of the first-order fit after ``en``
dac_start_tau_s                       0.581 us   ``dac_start`` bench at tt and 27 C                                                       DAC start run: time constant of the same fit
ring_points                           12         codes 480 to 4095                                                                        4
ring_current_a_K, ring_frequency_hz_K see below  tuning bench's curve (run "sim"), current of the code from the same DC transfer          free runs of the top level at codes 480, 1606 and 4095 and at the 400 MHz estimate, 10 to 22 ns, scaled for the samplers' kick; currents from the DAC cells
ring_min_current_a                    100 uA     ring_start bench, the lower of its two currents                                          the table's lowest current
ring_rail_pct_per_mv                  0.303 %/mV rail bench, tt at 27 C (sign-off run)                                                    not measured, default
inj_beta                              0.84       loop bench transistor run, 200 ps to 32.9 ps in the first sampled cycle, drift neglected two pulse runs at +-100 ps on the rising crossing at the 400 MHz estimate
inj_lock_range                        0.007      ring page, largest correction of one pulse                                               two pulse runs at +-300 ps: the smaller correction over the reference period
inj_delay_s                           225.5 ps   injpulse bench, delay_ps                                                                 not measured, default
skew_rising_s                         -0.52 ps   injection bench, less skew_rise_ps                                                       the same two pulse runs: the error at which a pulse corrects nothing, against sclk plus the aperture (four bisection runs)
skew_falling_s                        -0.83 ps   injection bench, less skew_fall_ps                                                       taken equal to skew_rising_s (failure note on the falling crossing)
sampler_offset_s                      -0.008 ps  sampler bench, offset_ps                                                                 0, because the aperture on the top level holds it
divider_max_hz                        1.038 GHz  divider_speed 105.1% (sign-off run) over the tuning bench's 506.3 MHz at code 4095       not measured, default
divider_delay_s                       0.2 ns     divider page, clock to div at tt                                                         free run at the 400 MHz estimate: div's rise after the falling clk_out0 edge
===================================== ========== ======================================================================================== ===========================================================================================================================================================

======= ============== ==============
point   current (uA)   frequency (MHz)
======= ============== ==============
0       100.00         167.05
1       138.79         218.06
2       187.56         278.56
3       250.08         352.00
4       296.76         378.87
5       343.86         403.59
6       395.96         421.57
7       450.15         438.53
8       541.84         457.51
9       646.04         476.25
10      811.93         501.72
11      853.50         506.30
======= ============== ==============

The points lie at codes 480, 666, 900, 1200, 1424, 1650, 1900, 2160, 2600, 3100, 3896 and 4095 of the tuning bench's curve at tt. Point 0 lies below the bench's bottom run (code 666) on the power law of its lowest segment, and point 11 is rounded up so that the DAC's full scale with its offset stays inside the table.

The scenarios of the logic testbench are parameters of the same file and are off by default:

==================== ======= ==========================================================
name                 default effect
==================== ======= ==========================================================
ring_dead            0       1 stops the ring at every current
ring_frequency_scale 1       scales the free-running frequency (0.5 gives a ring too
                             slow for any code)
ring_initial_phase   0       phase of stage 0, in cycles, when the ring starts
early_stuck          -1      0 or 1 holds ``early`` there
crossing_stuck       -1      0 or 1 holds ``crossing`` there
bg_ready_glitch_s    0.15 us width of the false ready during a ramp with ``en`` high, 0
                             for none
==================== ======= ==========================================================

A delayed ``div`` is set with ``divider_delay_s`` itself.

Model bench
-----------

``make -C model`` builds ``build/model/model_bench`` with Verilator (``--binary --timing``). It closes the logic of ``rtl/`` around the model with an APB driver (pclk 100 MHz, no wait states), a 50 MHz reference and vdd ramped from 0 to 1.2 V in 1 us. The test is chosen with ``+test=NAME``, and ``+params=FILE`` and ``+ratio=N`` (default 8) apply to every test. ``+trace`` prints the sequence as the model sees it.

=========== ===================================== ==========================================================
test        plusargs                              run
=========== ===================================== ==========================================================
cold_start  ``+ratio +seed``                      ring phase at start from the seed, supply ramp, presetn
                                                  released 200 ns after it, RATIO written if N is not 8,
                                                  CTRL.enable written; prints ``lock_us`` from the release
                                                  to ``locked``, within 5000 reference cycles, and
                                                  ``div_after_ref_ns``, where ``div`` rises in the
                                                  reference cycle once locked
bandwidth   ``+step_lsb +gain``                   cold start with TRACK.gain written, 256 cycles in lock,
                                                  then the free-running frequency is stepped up by
                                                  step_lsb times the frequency of one code at the locked
                                                  code; prints ``track_bw_mhz``
phase_step  ``+preset +phase_error_ps +cycles``   tracker and decode alone as ``rtl/loop_logic.sv``, preset
            ``+gain``                             loaded (default: the target rounded, plus 2), ring free-
                                                  running with its rising crossing the given time after the
                                                  sampling instant of the first injecting edge, injection on
                                                  from that edge, tracker released 5 ns after it; prints
                                                  ``target_code`` and one line a cycle
=========== ===================================== ==========================================================

``track_bw_mhz`` is 0.35 over the 10 to 90% time of the tracker's code with its fraction, between the mean over the 64 cycles before the step and the mean over the last 64 cycles of the run, with the crossings interpolated between cycles. The bandwidth test runs on ``ring_multiplier_logic`` when it is built, and fails if ``locked`` falls during the step. ``+tracker_only`` runs it on the tracker and decode alone. ``target_code`` is the real code at which the model's free-running ring runs at N x 50 MHz on its settled rail. The phase step fails unless the first code change goes towards the target and the mean phase error over the last five cycles is smaller than the first.

``+test=parameters +write=FILE`` writes the values in use as a parameter file, which serves as a template for the benches.

Every test prints ``result = ok`` or ``result = fail`` with the reason, and the executable exits non-zero on a failed check, a time-out or a failed result.

Tests
-----

``make -C model test`` runs three sets, and ``make unit`` includes it.

* ``tests/model/model_unit_tb.sv`` (43 comparisons): the ring at every point's current gives the point's frequency, the crossings give its period, one millivolt of rail gives the sensitivity, the ring stops below its lowest current, no DAC current in its dead time after ``en``, the first-order rise after one time constant, the settled current and none once ``en`` falls, the DAC at codes 0, 1606 and 4095, a thermometer with a gap is flagged, one pulse removes ``inj_beta`` of the error on the rising and the falling crossing, no correction outside the lock range, the divider's first edge and period after a release, lost edges above its highest clock, equation 5 and one trim step, the regulator's settling after one time constant and its ready time.
* ``tests/model/run_parameter_tests.sh`` (14 cases): a missing file, a value that is not a number, a missing value, an extra field, an unknown name, an incomplete table, a falling table, a rail that contradicts equation 5 and an ``inj_beta`` of 0 or 2 must fail; a file of comments only and files with an ``inj_beta`` of 0.5 and of 1.011 must run; the defaults written out and read back must give the same phase step as the built-in ones.
* ``tests/model/run_check_tests.sh`` (9 cases): a legal sequence runs, and DAC activity before ``reg_ready``, a reload before ``reg_ready``, a ratio of 4, a broken thermometer code, a code of 4096 (forced, because legal lines cannot give it), a search reload with injection on and a current above a shortened table must each stop the run with their message and a ``%Fatal`` line. The same testbench built with ``--no-assert`` must stop at time 0. A passing case must print no ``%Error`` or ``%Fatal`` line.

``tests/model/test_model_runs.py``, run by ``python3 -m pytest -q tests``, feeds the model bench's run reader the output of a failed check, of the bench's own end without lock and of a clean run, and requires a failed check to stop the bench also where the result line is ``result = ok`` or an accepted one.

Results
-------

Runs of the model bench of this release at one corner each (``signoff sim -j 1 signoff/ring_multiplier.toml model --corner CORNER``, with up to five other runs side by side), with the parameters measured on the schematic netlists at the corner and the model runs of ``build/model/model_bench``. The figures are model results, and every cold start includes the DAC's start fitted at the corner and the sequencer's 256-cycle settling count.

=============================== ================ ================ ================
quantity                        tt               ss_hot           ff_cold
=============================== ================ ================ ================
bandgap ready                   0.89 us          0.97 us          0.79 us
regulator ready after it        0.80 us          0.97 us          0.82 us
vreg                            0.8018 V         0.8466 V         0.7370 V
DAC within 0.1% after ``en``    4.400 us         5.191 us         3.812 us
DAC start fit (dead, tau)       0.386, 0.581 us  0.722, 0.647 us  0.203, 0.522 us
thermometer cell                13.340 uA        12.163 uA        14.915 uA
400 MHz estimate (table run)    code 1598        code 1944        code 1530
inj_beta                        0.983            0.741            0.954
no-correction point             -4.19 ps         -8.32 ps         +14.33 ps
inj_lock_range                  0.71%            0.61%            0.72%
samplers' kick                  87.7 ps          88.4 ps          64.4 ps
lock_us, N = 5 (seeds 1 to 4)   19.77 to 20.55   19.98 to 20.02   19.64 to 19.68
lock_us, N = 8                  20.52 to 21.36   20.02 to 22.41   20.48
lock_us, N = 9                  22.14 to 25.34   26.43 to 28.05   23.66 to 26.89
lock_us (worst)                 25.35            28.05            26.89
track_bw_mhz, 1 and 2 LSB       0.684, 0.342     0.684, 0.342     0.684, 0.342
whole bench                     4.7 min          3.6 min          4.8 min
=============================== ================ ================ ================

The release before, with the DAC settled at ``en`` in the model and no settling count, read 20.57, 22.27 and 20.49 us. On the earlier DAC bias (10 uA into 48 units), with the model's DAC fitted to its start, no cold start at tt locked within the model run's 100 us bound at N = 8 or 9 (sim run of ebe2c91, failure note on the DAC's start).

On the extracted ring, with a regulator fitted to it and the DAC settled at ``en`` (netlists of 558ca68, the same command there), the bench measured a thermometer cell of 13.340, 12.163 and 14.915 uA and lock_us of 25.41, 29.43 and 22.85 us at tt, ss_hot and ff_cold.

Every cold start locks within the specification's 40 us. The bench prints the worse of the two bandwidths, 0.684 MHz at every corner, because the code slews at the 1/32 LSB a cycle of the tracking step at gains 0 to 2 whatever the corner (0.35 over 25.6 cycles). The no-correction point comes from a four-step bisection of the sampling instant, so it is known to within about 8 ps; the loop bench measures it with five steps and the injection bench locks on it. The bench took 3.6 to 4.8 minutes, of which the characterisation took 3.6 to 4.7 minutes against the 5 minutes that the plan set, most of it in the top level's ten transient runs and about 55 s in the DAC start run.

With the fault ``tests/faults/dac_bias_mirror_short.patch`` applied to a copy, the bench at ss_hot (run of the same kind on that copy, with this release's logic before the search fix of the failure note on the first search window) measured a thermometer cell of 8.274 uA and 441.6 MHz at code 4095, and every cold start at N = 9 ended in cal_fail, so lock_us printed the model run's bound of 100 us and the row fails.

Limitations
-----------

* The defaults are typed in from the tt runs named above. The model bench's table has four points, so between them the model follows a power law of the current, and its windows of 10 to 22 ns leave the samplers' kick to one scale factor measured at the 400 MHz estimate.
* Load regulation of the rail, the samplers' load step on the ring, the injection pulse's width and the DAC's switching glitches are not modelled, so the model gives no reference spur.
* Injection acts at the sampling instant as a fraction of the error, with a hard lock range. Outside that range the ring beats freely, without the partial pull of the transistor ring.
* The sampling instant and the injection are one instant, so the model does not describe a timing detector that sees part of the correction (design review R19).
