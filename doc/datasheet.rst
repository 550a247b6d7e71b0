Eight-phase ring multiplier on IHP SG13G2
=========================================

Datasheet of the ``ring_multiplier`` IP: the analog macro ``ring_multiplier`` (``analog/ring_multiplier.spice``) and its control logic ``ring_multiplier_logic`` (``rtl/``).

Description
-----------

The IP is an eight-phase clock source for the mixed-signal blocks of an SoC. It multiplies a 50 MHz reference by an integer N from 5 to 9 and delivers eight phases 45 degrees apart, 250 to 450 MHz, with 400 MHz at N = 8. It runs from one 1.2 V supply (1.14 to 1.26 V) over -40 to 125 C on the kit's low-voltage devices. Where fast transistors meet the kit's worst-case resistors and capacitors the range falls short: the DAC's top code reaches 432.3 MHz at -40 C and 396.7 MHz at 125 C on the schematic, so N = 9 cannot be reached there, and at 125 C neither can N = 8 (tuning_crossed bench, sim runs of this release, tuning page).

The oscillator is the PVT-compensated ring of Kavala et al. ("A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Sections II.2 to II.4): four differential current-starved stages with cross-coupled latch inverters, tuned by a 12-bit segmented PMOS current DAC and run from a PT-counteracting regulator whose rail follows process and temperature as the ring needs. A current-mode bandgap biases the DAC and the regulator and provides the regulator's NTAT trim current.

Every rising reference edge fires a short pulse into an NMOS switch across the outputs of stage 0, which pulls the ring's phase onto the reference. Injection only corrects phase, so a frequency tracking loop keeps the ring's free-running frequency at N times the reference. Two sense-amplifier samplers tell whether stage 0 arrived early or late at the sampling instant and on which of its two crossings the ring is held, and a digital integrator at the reference rate steps the DAC from their signed decision. Before injection is enabled, a binary code search with injection off sets the DAC near N times the reference by counting ring cycles over a reference window. The logic holds the APB registers, the start-up sequencer, the search, the tracking integrator and lock and loss-of-lock detection.

Operating conditions
--------------------

===================== ======= ======= ======= =====
condition             min     typ     max     unit
===================== ======= ======= ======= =====
supply vdd            1.14    1.20    1.26    V
junction temperature  -40     27      125     C
reference frequency           50              MHz
ratio N               5       8       9
output frequency      250     400     450     MHz
load on each clk_out          50              fF
APB clock pclk                        100     MHz
===================== ======= ======= ======= =====

Block diagram
-------------

::

                   vdd 1.2 V
                      |
   en ----> bandgap ----> regulator --- vreg ---------------+
              | ibias_dac                                   v
              v                                      +------------+ p[3:0] n[3:0] +----------+
   logic -- therm_n, bin_n --> idac ---- iosc -----> |    ring    |-------------->| outbuf x8|--> clk_out[7:0]
     ^                                               +------------+               +----------+
     |                                          inj ^       | p0/n0, p2/n2               | clk_out0
     |                               +----------+   |       v                            v
     |              ref ------------>| injpulse |---+  +-----------+               +---------+
     |                               +----------+-sclk>| sampler x2|               | divider |--> div
     |                                                 +-----------+               +---------+
     +---------------------------------- early, crossing <-+

   APB (pclk) <--> logic: registers, sequencer, search, tracking, lock detector <-- ref, div

Signal interface
----------------

The SoC connects to the two parts as below. The logic and the analog macro are wired to each other pin for pin by the names of the second table.

=================== ========= ============ ==============================================================
signal              direction domain       description
=================== ========= ============ ==============================================================
vdd, vss            supply                 1.2 V (1.14 to 1.26 V) and ground, analog macro and logic
ref                 input     50 MHz       reference clock, to the macro's ``ref`` and the logic's ``ref_clk``
pclk                input     100 MHz max  APB clock
presetn             input     async        active-low reset of the logic, released in each clock domain
psel, penable       input     pclk         APB select and enable
pwrite              input     pclk         APB write
paddr[7:0]          input     pclk         APB byte address, registers below
pwdata[31:0]        input     pclk         APB write data
prdata[31:0]        output    pclk         APB read data
pready              output    pclk         tied high, no wait states
pslverr             output    pclk         unmapped address or refused ratio
clk_out0..clk_out7  output    ring         eight phases 45 degrees apart, vdd swing, 50 fF each
locked              output    ref          the loop holds lock
lost_lock           output    ref          lock was lost, sticky until cleared in STATUS
cal_fail            output    ref          the code search could not reach N times the reference
=================== ========= ============ ==============================================================

=================== =============== ============ ========================================================
signal              driven by       domain       description
=================== =============== ============ ========================================================
en                  logic           ref          enables the bandgap, regulator, DAC and ring
trim[3:0]           logic           static       NTAT trim of the bandgap, from the TRIM register
ratio[3:0]          logic           static       divide ratio N of the divider
load                logic           ref, falling restarts the divider count at a reference edge
inj_en              logic           ref          enables the injection pulse
therm_n[62:0]       logic           ref          DAC thermometer lines, 64 units each, active low
bin_n[5:0]          logic           ref          DAC binary lines, 1 to 32 units, active low
div                 macro           ring / N     clk_out0 divided by N
early               macro           ref          stage 0 crossed before the sampling instant
crossing            macro           ref          which crossing of stage 0 injection holds
bg_ready            macro           async        bandgap current is up
reg_ready           macro           async        rises once vreg is within about 5% of its target, can pulse high earlier while the rail rises, counted after 16 reference cycles high
=================== =============== ============ ========================================================

Registers
---------

The registers are 32 bits wide at the offsets below. The APB slave has no wait states, and an access to an offset that is not listed answers ``pslverr`` and reads 0. The logic page has the states and the rules of the sequencer, the search and the lock detector.

====== ======== ====== ====== =============================================================
offset register bits   reset  description
====== ======== ====== ====== =============================================================
0x00   CTRL     0      0      enable, starts the sequence
0x00   CTRL     1      0      restart, writing 1 restarts the sequence, reads 0
0x00   CTRL     2      0      manual_code, the DAC takes CODE and the loop is off
0x04   RATIO    3:0    8      N, 5 to 9; any other word answers ``pslverr`` and changes nothing
0x08   TRIM     3:0    1000   NTAT trim
0x0C   TRACK    2:0    0      tracking gain
0x0C   TRACK    4      0      freeze, holds the tracked code
0x10   CODE     11:0   0      reads the DAC code now, a write sets the manual code
0x14   STATUS   2:0    0      state: 0 OFF, 1 BIAS, 2 SEARCH, 3 INJECT, 4 TRACK, 5 MANUAL, 6 FAIL
0x14   STATUS   3      0      locked
0x14   STATUS   4      0      lost_lock, sticky, cleared by writing 1
0x14   STATUS   5      0      cal_fail
0x14   STATUS   6      0      bias_timeout
0x18   ID       31:0          0x524D0100
====== ======== ====== ====== =============================================================

Operation
---------

After reset the IP is off. Software writes the NTAT trim found at test into TRIM, the ratio into RATIO, and sets CTRL.enable. The sequencer raises ``en``, waits for the bandgap's and the regulator's ready (bias_timeout after 20 us), holds both readies high for another 256 reference cycles (5.12 us) while the DAC's gate lines settle, runs the 12-bit code search with injection off (about 11 us), enables injection, waits 8 reference cycles and starts tracking. ``locked`` rises after 64 reference cycles with exactly one ``div`` edge each, a change of the early/late decision and a steady code. From the release of reset to ``locked`` the model takes 19.6 to 28.1 us at the three corners over N = 5, 8 and 9, with the DAC's start fitted to its transistor run at the corner (model bench, sim runs of this release; the table below quotes an earlier run without the start and the settling count). An accepted RATIO write clears ``locked`` and runs the search again without the settling count. lost_lock is set once locked when the ``div`` count per reference cycle differs from one, the code reaches a rail, the decision stays one-sided, or the reference stops.

The C bring-up code in ``sw/`` performs this sequence with a bounded wait at each step and returns a distinct code for a refused ratio, bias_timeout, cal_fail and lost_lock (bring-up page).

.. datasheet tables begin

.. generated by python3 doc/plots/datasheet.py from doc/plots/signoff_models.json, doc/plots/signoff_drawn.json; do not edit by hand

Corners
-------

Every row is judged at the three corners below unless its table entry names fewer. The rows on bias, rail and DAC are also judged at each process corner at -40, 27 and 125 C at the corner's own supply. Process corners are those of the kit's models, and passives take the kit's best- or worst-case sections.

=======  =======  =======  ===============  =========  ==========
corner   process  vdd (V)  temperature (C)  resistors  capacitors
=======  =======  =======  ===============  =========  ==========
tt       tt       1.20     27               typ        typ
ss_hot   ss       1.14     125              wcs        wcs
ff_cold  ff       1.26     -40              bcs        bcs
=======  =======  =======  ===============  =========  ==========

Key parameters
--------------

Typ is the figure at tt (at 27 C for rows judged at three temperatures), min and max are the least and greatest over every corner and point at which the row is judged, and worst at names where the row comes closest to its limit or misses it. For a row over mismatch samples typ is the mean, and min and max are the mean less and plus three standard deviations. The last column names the run below that gave the figure, and whether it came from the schematic or the extracted layout. Only a run whose last line reads SIGNOFF PASS is signed off, and none of these does. The tables of this page from here to the plots are generated by ``doc/plots/datasheet.py`` from the recorded runs in ``doc/plots/``.

=====================  =========  =========  =========  ==========  ===========================  ========================  ======================================================
row                    min        typ        max        unit        limit                        worst at                  status (run)
=====================  =========  =========  =========  ==========  ===========================  ========================  ======================================================
range_low              154.8      218.1      221.3      MHz         at most 240                  ff_cold                   met on the schematic (A)
range_high             472.6      506.3      520.4      MHz         at least 470                 ss_hot                    met on the schematic (A), missed by the drawn ring (C)
dac_step               0.1085     0.1085     0.1558     %           at most 2                    ss_hot                    met on the schematic (A)
temperature_drift      1.51       1.516      3.282      %           at most 4                    ss_hot                    met on the schematic (A)
supply_drift           0.415      0.415      1.6        %           at most 1                    ff_cold                   missed on the schematic (A)
random_jitter          50.64      50.64      50.64      ps          at most 8                    tt                        missed on the schematic (A)
random_jitter_stretch  50.64      50.64      50.64      ps          at most 6                    tt                        missed on the schematic (stretch) (A)
reference_spur         -31.29     -27.39     -26.1      dBc         at most -35                  ss_hot                    missed on the schematic (A)
injection_skew         0.83       0.83       6.08       ps          at most 15                   ff_cold                   met on the schematic (A)
lock_typical           33         33         33         cycles      at least 20                  tt                        met on the schematic (A)
lock_corners           0          33         33         cycles      at least 20                  ss_hot                    missed on the schematic (A)
divider_speed          50         105.1      171        %           at least 20                  ss_hot                    met on the schematic (A)
lock_time              20.48      20.57      22.27      us          at most 40                   ss_hot                    met on the schematic (A)
tracking_bandwidth     0.6836     0.6843     0.6843     MHz         at most 1                    tt                        met on the schematic (A)
model_agreement        3.16       7.32       9.67       %           at most 20                   ss_hot                    met on the schematic (A)
phase_spacing          -          -          -          ps          at most 15                   -                         not measured (A)
power                  1.837      1.837      1.837      mW          at most 10                   tt                        met on the schematic (A)
logic_bench            0          0          0          failures    at most 0                    tt                        met (A)
logic_reset            0          0          0          outputs     at most 0                    tt                        met (A)
flow_setup             1.323      1.323      1.323      ns          at least 0                   tt                        met (A)
flow_hold              0.096      0.096      0.096      ns          at least 0                   tt                        met (A)
flow_violations        0          0          0          violations  at most 0                    tt                        met (A)
bandgap_ready          0.701      0.889      1.024      us          at most 5                    ss_hot temp=27            met on the schematic (A)
bandgap_supply         46.25      52.73      60.27      uA          at most 80                   ff_cold temp=-40          met on the schematic (A)
rail_table             0.633      0.8005     0.9898     V           at least 0.62, at most 1.06  ff_cold temp=125          met on the schematic (A)
rail_sensitivity       0.03568    0.3025     0.3782     %/mV        at least 0.15                ss_hot temp=-40           missed on the schematic (A)
pulse_width            68         100        144        ps          at least 80, at most 150     ff_cold                   missed on the schematic (A)
sampler_offset         -0.008748  -0.007663  -0.007121  ps          at least -5, at most 5       ff_cold                   met on the schematic (A)
ring_startup           128        149        195        cycles      at least 100                 ss_hot                    met on the schematic (A)
divider_load_release   0          0          0          runs        at most 0                    tt                        met on the schematic (A)
sampler_load_step      0.9447     1.374      1.68       %           at most 0.12                 ss_hot                    missed on the schematic (A)
code_offset            -2.18      0.73       3.5        LSB         at least -1, at most 1       ff_cold                   missed on the schematic (A)
regulator_rail         0.6363     0.8016     0.9325     V           at least 0.75, at most 1     ff_cold temp=125          missed on the schematic (A)
regulator_line         0.3702     0.3702     1.71       mV          at most 3                    ss_hot temp=-40           met on the schematic (A)
regulator_load         1.911      2.306      3.554      mV          at most 3                    ff_cold temp=125          missed on the schematic (A)
regulator_ready        0.476      0.905      1.319      us          at most 3                    ss_hot temp=-40           met on the schematic (A)
regulator_settle       9          13         20         ns          at most 20                   ss_hot temp=125           met on the schematic (A)
dac_corners            0.1009     0.1012     0.1107     %           at most 0.2                  ff_cold temp=125          met on the schematic (A)
phase_spacing_drawn    -4.144     20.29      44.73      ps          at most 15                   tt, 3sigma of 30 samples  missed (B)
=====================  =========  =========  =========  ==========  ===========================  ========================  ======================================================

* A: .ci/run on a clean clone of 502f12e (empty HOME, CI=true), signoff run signoff/ring_multiplier.toml: SIGNOFF OPEN, spec 26 of 37 items passed, faults 3 of 3; schematic netlists, the flow rows on the routed logic with its OpenRCX extraction
* B: the same .ci/run, signoff run -j 2 signoff/ring.toml: SIGNOFF OPEN, DRC, LVS, extraction and the layout fault passed; extracted ring
* C: the drawn ring in the loop misses range_high at ss_hot (452.2 MHz), signoff sim -j 1 signoff/ring_multiplier.toml tuning --corner ss_hot on the netlists of 558ca68, where the models configuration held the extracted ring and a regulator fitted to it. At ff and 125 C the same netlists gave 473.0 MHz at 1.14 V and 476.4 MHz at 1.26 V (--corner ff_cold --at temp=125, and --at vdd=1.14), 0.6% and 1.4% above the limit

Not met
-------

The rows below miss their limit or have no figure in the named run. Each stands in ``signoff/pending`` with its best figure and the attempts made.

=====================  =======  ======  ========================  ========================
row                    worst    unit    limit                     worst at
=====================  =======  ======  ========================  ========================
supply_drift           1.6      %       at most 1                 ff_cold
random_jitter          50.64    ps      at most 8                 tt
random_jitter_stretch  50.64    ps      at most 6                 tt
reference_spur         -26.1    dBc     at most -35               ss_hot
lock_corners           0        cycles  at least 20               ss_hot
phase_spacing          -        ps      at most 15                no figure
rail_sensitivity       0.03568  %/mV    at least 0.15             ss_hot temp=-40
pulse_width            68       ps      at least 80, at most 150  ff_cold
sampler_load_step      1.68     %       at most 0.12              ss_hot
code_offset            3.5      LSB     at least -1, at most 1    ff_cold
regulator_rail         0.6363   V       at least 0.75, at most 1  ff_cold temp=125
regulator_load         3.554    mV      at most 3                 ff_cold temp=125
phase_spacing_drawn    44.73    ps      at most 15                tt, 3sigma of 30 samples
range_high             452.2    MHz     at least 470              drawn ring, ss_hot (C)
=====================  =======  ======  ========================  ========================

Parts of the specification not finished: ``drawn_ring`` (reasons in ``signoff/pending``).

Views
-----

=============  ====================================================================================================================================  ====================================================================
view           state                                                                                                                                 figures
=============  ====================================================================================================================================  ====================================================================
schematic      every analog block, hand-written SPICE in ``analog/``                                                                                 21 of 32 rows judged on the schematic met in run A
layout         the ring with its injection switch, ``layout/ring.py``; no other block is drawn                                                       DRC pass, LVS pass (45 devices and 12 ports match), 944.6 um2, run B
extraction     the drawn ring, capacitance only, judged alone in ``signoff/ring.toml``; the models configuration still simulates the schematic ring  93.36 fF of wiring, run B
model          real-number SystemVerilog of every analog block in ``model/``, fitted at each corner                                                  lock_time and model_agreement in run A
logic          synthesisable SystemVerilog in ``rtl/``                                                                                               logic_bench and logic_reset in run A
flow           the logic through the kit's stock OpenROAD flow, ``flow/``                                                                            flow rows in run A
bring-up code  C99 in ``sw/``, tested on the model through DPI                                                                                       ``make sw-test`` (bring-up page)
=============  ====================================================================================================================================  ====================================================================

.. datasheet tables end

Plots
-----

.. figure:: tuning.png

   Free-running frequency against DAC code and the largest one-code step at the three corners (tuning bench, schematic, ``make plots``).

.. figure:: lock_tt.png

   Lock transient at tt: ring cycles, phase error and code over the loop bench's ten transistor cycles and its settling run (loop bench, schematic).

.. figure:: phase_noise.png

   Phase noise by source at 400 MHz, tt (jitter bench, model estimate from the schematic's impulse sensitivity and ``.noise``).

.. figure:: ring_layout.png

   Layout of the ring with its injection switch (``make layout-plot``).
