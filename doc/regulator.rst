Ring regulator (regulator)
==========================

Design
------

The regulator is the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4. It supplies the ring's rail ``vreg`` from vdd through a PMOS pass device and sets it to

    vreg = (1 + R1/R2) k Vs - R1 (1.2 Intat - Ioff)

which is equation 5 of that paper with two additions. Vs is the mean of the two replica voltages, k is the ratio of the divider that scales it down to the amplifier's input, and Ioff is a small fixed current drawn from the tap. Vs falls by about 0.5 mV/K and Intat falls with temperature too, so the NTAT term lifts the rail as it warms and the rail falls only as fast as the ring needs. At a slow corner Vs rises and so does the rail, which speeds the ring up.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replicas, each on its own branch: a diode-connected NMOS (``vsn``) and a diode-connected PMOS (``vsp``), both of the ring's main-device length at a quarter of its width. At four times the ring's current density their temperature coefficient is close to that of the rail that holds 400 MHz, so the NTAT term stays small. A stacked pair of diodes is not used, because Vthn + \|Vthp\| reaches about 1.1 V at ss and -40 C.

Three rhigh resistors form the scaled replica mean ``sense`` = 0.44 (vsn + vsp)/2, about 0.27 V at tt and 27 C and 0.31 V at ss and -40 C. A 1.5 pF MIM capacitor holds ``sense`` steady, because the input pair's tail would otherwise couple the tap's swing into this high-impedance node and slow the loop.

The error amplifier is a single-stage symmetrical OTA. A PMOS input pair of 16/1 um on a 40 uA tail compares the tap with ``sense``. Its NMOS diode loads are each paralleled by a cross-coupled device of half their size, which doubles the load's differential resistance and so the gain. The tap-side load drives a cascoded NMOS sink onto the pass gate, and the other side drives a PMOS mirror whose output device sources into the pass gate. The pass gate therefore swings from a few hundred millivolts to within about 0.1 V of vdd, so the pass device turns off at ff and 125 C and conducts 2 mA at ss and -40 C. A 2.5 pF MIM capacitor from the pass gate to ``vreg`` is the Miller compensation. A 3.75 pF MIM capacitor decouples ``vreg``.

A 10 pF MIM capacitor (``xff``) is placed across R1, from ``vreg`` to the tap, to quiet the rail. Below its zero, 1/(2 pi R1 C) = 221 kHz, the noise of the NTAT current into the tap, of the divider and of the amplifier's input reaches ``vreg`` with the divider's gain of 4.06. Above the zero the capacitor shorts R1, so the tap follows ``vreg`` and that noise reaches the rail with a gain near 1. The same lead raises the loop gain above a few hundred kHz, which the larger Miller capacitor takes back, and the crossover lies at 20 to 42 MHz. The input pair has four times the gate area of the earlier 8/0.5 um pair, for its flicker noise. Small capacitors across R1 (0.1 to 0.6 pF) were tried earlier and left a 1 mV tail on the load step (failure notes on the feed-forward tail and on the divider's lead). With 10 pF the 0.2 mA load step still settles within 15 ns, because the loop holds the tap and the capacitor's charge hardly moves. Only the DC part of a change settles through R1, with the time constant R1 C of 0.72 us. The rail's start-up and its line and load shifts therefore take several microseconds to reach their last 0.1 mV, and the benches read the rail at least 4 us after each change.

The bandgap sinks Intat from the ``intat`` pin. The pin is the source of an NMOS cascode whose gate follows half the supply change, and a PMOS mirror of 5:6 sources 1.2 Intat into the tap. The cascode cancels the bandgap's supply dependence of Intat, which would otherwise move vreg by several millivolts over the supply range. Sourcing the current into the tap gives equation 5 its minus sign.

``ready`` comes from a separate comparator on a copy of the divider at ten times its resistance, with a tenth of the NTAT and offset currents and no capacitor. Its tap sits 0.9 mV below ``sense``, at which the loop holds the main tap, at the target (tt, 27 C), and its upper resistor is split so that a node ``mark`` sits about 11 mV above the copy's tap, which corresponds to 5% of ``vreg``. The copy is needed because the main tap follows ``vreg`` at once through ``xff`` while the capacitor's charge still lags, so a mark on the main divider rose with the tap while ``vreg`` was at 42% of its target (failure note on ready with the feed-forward capacitor). A PMOS pair compares ``mark`` with ``sense``, a common-source stage and an inverter restore the swing, and a NAND with ``en`` and an inverter drive ``ready``. ``ready`` therefore rises once ``vreg`` is within about 5% of its target. While the rail rises it can pulse high earlier, so the logic counts it only after 16 reference cycles high. With ``en`` low a PMOS holds the pass gate at vdd and ``ready`` is low.

At start-up R1 alone would take 2 to 3 us to charge ``xff``. Until ``ready`` rises, an NMOS switch driven by the NAND's output (``readyb``) therefore draws 10 uA, a mirror of the cascode bias, from the tap. The loop holds the tap, so the current charges ``xff`` and ``vreg`` rises at about 1 V/us. The switch opens when ``ready`` rises, and R1 settles the last 5% without overshoot. The switch's gate is driven from the full-swing ``readyb``, because a gate on the comparator's common-source output let it lift ``vreg`` by 3 mV at ff and 125 C.

Ports
-----

=======  =========  ============================================================================
Port     Direction  Description
=======  =========  ============================================================================
vdd      supply     1.2 V (1.14 to 1.26 V)
vss      supply     0 V
en       input      active high, vdd logic
ibias    input      PMOS diode from vdd, the bandgap sinks 10 uA
intat    input      NMOS cascode source, the bandgap sinks the NTAT current (trim 1000 typical)
vreg     output     ring rail, 0.64 to 0.93 V over process and temperature, 0.1 to 2 mA
ready    output     vdd logic, rises once vreg is within about 5% of its target, can pulse high earlier while the rail rises
=======  =========  ============================================================================

Sizing
------

=================  =========================  ==================================================================
Element            Size                       Reason
=================  =========================  ==================================================================
replicas           NMOS w=0.5u, PMOS w=0.75u  ring device length at a quarter of the width, 10 uA each
                   l=0.13u
sense divider      rhigh 260u, 260u, 104u     k = 0.44, inputs low enough for 0.25 V across the tail at ss,
                   (w=0.5u)                   -40 C and 1.14 V
tail               40 uA                      sets the loop's speed with the 2.5 pF Miller capacitor
input pair         w=16u l=1u                 four times the area of the first pair, for its flicker noise
R1                 rppd 140.62u (72 kOhm)     sets the NTAT term (the former 137.35u and 3u with their contacts)
feed-forward       10 pF MIM, 81.6u square    zero at 221 kHz, shorts the noise of R1 and the NTAT current
R2                 rppd 45.83u (23.5 kOhm)    1 + R1/R2 = 4.06, so (1 + R1/R2) k sets b
NTAT mirror        5:6 (w=2u l=4u)            1.2 Intat into the tap, sets c with R1
offset             about 0.37 uA from ibias   R1 Ioff lifts the rail by about 27 mV, the fit's offset
pass device        w=10u l=0.13u, 10 fingers  sized for the 80 mV dropout at 2 mA at ss_hot
Miller capacitor   2.5 pF MIM, 40.8u square   keeps the phase margin with the feed-forward lead
output capacitor   3.75 pF                    6 pF and larger lowered the output pole and slowed the step
ready divider      rppd 1373.5u, 30u, 458.3u  ten times R1 and R2, so it draws 0.8 uA and follows ``vreg`` at once
start-up boost     10 uA, twice the cascode   charges the 10 pF at about 1 V/us until ``ready`` rises
                   bias
=================  =========================  ==================================================================

R2 carries about 12 uA, and the divider's impedance at the tap is about 18 kOhm, so the pole that the tap's gate load forms with it lies well above the crossover.

Rail that holds 400 MHz
-----------------------

The ``rail`` bench finds the rail that holds 400 MHz at a fixed ring current on the whole ring core with all its loads, with ideal rail and current. The sensitivity is the ring's change in frequency for a millivolt of rail at that point. The regulator was fitted to a first table at 355.6 uA, on the ring whose stages 1 and 3 still carried PMOS gates in place of samplers (``signoff sim -j 6 signoff/ring_multiplier.toml rail --corner tt,ss_hot,ff_cold --at temp=-40,27,125``, schematic).

=========  ========  ========  ========  ==========================
Process    -40 C     27 C      125 C     Sensitivity (%/mV)
=========  ========  ========  ========  ==========================
tt 1.20 V  0.8342 V  0.8009 V  0.7414 V  0.265, 0.302, 0.321
ss 1.14 V  0.9480 V  0.9048 V  0.8525 V  0.108, 0.237, 0.283
ff 1.26 V  0.7375 V  0.7025 V  0.6361 V  0.340, 0.359, 0.369
=========  ========  ========  ========  ==========================

With the same sampler on every stage the ring runs faster on the same current, and the tt code on the regulator's rail is now 1606 (334.6 uA). The bench now runs at that current, and the rows rail_table (0.62 to 1.06 V) and rail_sensitivity (at least 0.15%/mV) judge it at the nine points. The README gives the table of the sign-off run. At ss and -40 C the ring reaches 400 MHz on that current only at its ceiling, near 0.99 V, where a millivolt moves it by 0.036% (failure note on the cold ceiling).

Fit
---

A least-squares fit of the table as vreg = a + b Vs + c (T - 27 C), with each point weighted by its sensitivity and Vs the ``regulator.vs_v`` figure of the run below, gives

=====  ===============
a      -0.3613 V
b      1.914
c      +0.361 mV/K
=====  ===============

R1, R2, the NTAT mirror and Ioff were set so that the regulator's own rail follows this fit. The same form fitted to the regulator's ``vreg_v`` gives a = -0.3447 V, b = 1.886 and c = +0.342 mV/K, within 1.2 mV of its nine points. The fit alone misses the table by at most 1.46% of frequency, and the temperature drift within a process corner, measured from the corner's 27 C point, by at most 1.83%.

Results
-------

The figures below are from the ``regulator`` bench on the schematic, run with ``signoff sim -j 1 signoff/ring_multiplier.toml regulator --corner tt,ss_hot,ff_cold`` (the rows' own temperatures give -40, 27 and 125 C at each corner). The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap (the idac's diode loads ``ibias_dac``), and loads ``vreg`` with a 1:10 NMOS mirror. One transient covers start-up at 0.5 mA held for 15 us, vdd at 1.14 V and 1.26 V for 4 us each, loads of 0.40 mA and 2.00 mA for 4 us each, and steps between 0.40 and 0.60 mA in 100 ps. Each level is read over its last microsecond, because the DC part of every change settles through R1 and ``xff`` with a time constant of 0.72 us. ``vs_v`` and ``vreg_v`` are read at 0.5 mA and the corner's own vdd. The table column is the first rail table (355.6 uA, ring loads before the samplers were made equal), to which the regulator was fitted.

=========  ======  ======  ========  ========  =======  =======  ========  ======
Process    Temp    vs_v    vreg_v    Table     line_mv  load_mv  ready_us  settle
                   (V)     (V)       (V)                                   (ns)
=========  ======  ======  ========  ========  =======  =======  ========  ======
tt         -40 C   0.6382  0.8338    0.8342    1.36     1.86     1.770     9
tt         27 C    0.6086  0.8016    0.8009    0.44     2.26     1.699     10
tt         125 C   0.5574  0.7386    0.7414    1.00     3.10     1.631     12
ss_hot     -40 C   0.6897  0.9327    0.9480    1.80     1.92     2.343     12
ss_hot     27 C    0.6633  0.9062    0.9048    0.78     2.36     2.372     14
ss_hot     125 C   0.6145  0.8463    0.8525    1.54     3.31     1.951     15
ff_cold    -40 C   0.5862  0.7368    0.7375    1.60     1.93     1.311     11
ff_cold    27 C    0.5552  0.7019    0.7025    0.43     2.37     1.344     12
ff_cold    125 C   0.5031  0.6364    0.6361    0.62     3.50     1.628     15
=========  ======  ======  ========  ========  =======  =======  ========  ======

``settle_ns`` is the time for ``vreg`` to stay within 1 mV of its final value after a 0.2 mA step, the longer of the up and down steps, read from a 1 ns grid. The final value is the mean over the last 100 ns of each 300 ns step.

Line regulation (0.43 to 1.80 mV), the ready time (1.31 to 2.37 us) and the load step (9 to 15 ns) meet their rows at all nine points. The rail follows the table within 3 mV at every point but ss at -40 C and 125 C, where it sits 15.3 and 6.2 mV low. What the fit achieves on the ring itself is in the temperature and supply drift page.

Against the regulator without ``xff`` (0.73 pF Miller capacitor, 8/0.5 um pair, read 1 to 2 us after each change), the rail moved by at most 0.2 mV, the load step settles 2 to 5 ns faster at tt and ss_hot and 2 to 3 ns slower at ff_cold, and load regulation improved by 0.03 to 0.07 mV. ``ready`` rises 0.5 to 1.2 us later, because it now waits for the rail itself and not only for the tap. At tt and 27 C it rises at 91% of the rail's final value, which the rail reaches within 5% at 2.16 us, while the bias is still settling.

The bleed keeps the loop damped when the ring draws almost nothing. Without it the rail rang between 0.772 and 0.851 V with a period of about 55 ns at code 107 at tt (failure note on the light load). It draws 0.27 to 0.39 mA.

Loop gain and rail noise
------------------------

The ``regulator_loop`` bench measures the loop gain by Middlebrook's double injection at one break point. The loop has no node outside the cell, so the cell holds a 0 V source ``vloop`` between the divider tap and the gate of the tap-side input device. An AC run with ``vloop`` as the voltage source gives Tv = -v(tap)/v(loop), a second with a 1 A AC current injected into the gate's side gives Ti = -i(vloop)/(i(vloop) + 1), and T = (Tv Ti - 1)/(Tv + Ti + 2) holds for any impedances on either side. The runs are made at 0.5 mA and 2 mA of ideal load current, with the bandgap biasing the regulator at trim 1000, from 10 Hz to 10 GHz at 50 points a decade. The unity-gain frequency is the first falling crossing of 0 dB, and the phase margin is read from the gain's real and imaginary parts there. ``phase_margin_deg`` is the smaller of the two loads' margins, judged by the row ``regulator_phase_margin`` (at least 45 degrees). ``unity_mhz`` and ``unity_heavy_mhz`` are the crossovers at 0.5 and 2 mA.

A ``.noise`` run of ``vreg`` into a noiseless 2.4 kOhm load (the cell's own 2.4 kOhm bleed besides) gives ``rail_noise_uv``, integrated by ngspice over exactly 10 kHz to 25 MHz, and ``rail_low_uv`` and ``rail_high_uv``, its parts below and above 1 MHz, each from its own sweep at 100 points a decade. The noise run comes first, because its operating point failed to converge after the AC runs at tt and 27 C. Every figure is printed only if ``ready`` is high at all three operating points, because the bias has a second DC solution (failure note on the bias's second solution).

The figures below are from ``signoff sim -j 1 signoff/ring_multiplier.toml regulator_loop --corner tt,ss_hot,ff_cold`` on the schematic. The columns under "no xff" come from the same bench on the regulator of the release before with ``vloop`` added to a scratch copy (0.73 pF Miller capacitor, 8/0.5 um pair, no capacitor across R1).

=========  ======  ======  =========  =========  ========  ========  ========  ======  ========
Process    Temp    Margin  Unity at   Unity at   Rail      Below     Above     Margin  Rail
                   (deg)   0.5 mA     2 mA       (uV)      1 MHz     1 MHz     no xff  no xff
                           (MHz)      (MHz)                (uV)      (uV)      (deg)   (uV)
=========  ======  ======  =========  =========  ========  ========  ========  ======  ========
tt         -40 C   66.3    33.7       33.4       277.0     255.6     106.6     65.2    881.4
tt         27 C    66.3    30.4       30.3       308.9     282.5     125.0     65.7    941.3
tt         125 C   66.1    26.6       26.8       351.2     317.4     150.3     66.1    1021.1
ss_hot     -40 C   70.1    26.3       22.8       273.3     253.0     103.5     68.9    882.6
ss_hot     27 C    70.0    23.9       21.2       304.1     278.7     121.7     69.2    938.4
ss_hot     125 C   69.4    21.4       19.9       343.4     310.5     146.7     69.1    1014.9
ff_cold    -40 C   63.0    41.5       42.0       281.2     258.5     110.5     62.1    862.8
ff_cold    27 C    63.1    37.4       38.0       313.2     285.4     128.9     62.7    926.0
ff_cold    125 C   63.1    32.4       33.1       356.9     321.7     154.6     63.2    1010.4
=========  ======  ======  =========  =========  ========  ========  ========  ======  ========

The margin is 63.0 to 70.1 degrees at the nine points, and the lighter load sets it at every point (66.4 to 75.5 degrees at 2 mA). The rail's noise in band falls from 0.86 to 1.02 mV without ``xff`` to 0.27 to 0.36 mV, three times less. Without ``xff`` most of it lay above 1 MHz (0.84 mV of 0.94 mV at tt and 27 C). With it the part above 1 MHz falls to 0.125 mV, and the flicker noise below 1 MHz (0.28 mV) now sets the total. At tt and -40 C the loop's phase stays between -67 and -114 degrees from 100 kHz to the crossover. The regulator without ``xff`` has a phase lead of about 190 degrees near 150 kHz at that point, and its margin there is read at the crossover all the same.

The jitter bench at tt (``signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt``, model estimate on the schematic) reads the rail's density on ``vreg`` with the ring as its load. On the regulator as it stands it gave 6.97 ps of random jitter in band, 6.19 ps of it from the rail, in a run at commit 62ed25e with the earlier injection pulse, and it gives 8.27 ps, 7.42 ps of it from the rail, with the pulse of this release (jitter page). The rail's density integrates to 0.305 mV from 10 kHz to 25 MHz, against 0.90 mV before, and the ring moves 0.303%/mV. The first build (``xff``, Miller capacitor and pair as above, with the ready copy and a 5 uA boost switched from the comparator's common-source output) gave 21.30 ps, 19.63 ps of it from the rail, on the jitter budget before its transfer in lock was added, which gave 50.64 ps on the regulator before. Its density integrated to 0.305 mV as well (0.279 mV below 1 MHz). On the regulator as it stands the bench's kick run first stopped at its linearity check, with a negative kick 34.6% of the ISF's peak off its positive partner. The cause was the kick run's 50 ps time step and not the regulator (failure note on the kick run's time step).

Limitations
-----------

Load regulation misses the 3 mV of ``regulator_load`` at 125 C at every process corner (3.10 to 3.50 mV). The bench's load spans 1.6 mA, while the ring's DAC current spans about 0.85 mA. A stronger cross-coupled load raised the gain but slowed the load step.

``regulator_rail`` keeps the first plan's window of 0.75 to 1.0 V, which the rail that holds 400 MHz leaves at ff at every temperature and at tt and 125 C. The ring's blocks are shown to work down to 0.62 V (ring start-up page).

Under mismatch the rail spreads by about 28 mV of standard deviation at tt, because the replicas are small minimum-length devices (failure note on the rail spread). The fit's worst point is ss and 125 C, where the replicas fall faster with temperature than the ring's rail. The ready threshold has not been measured by a load sweep.

The rail still carries about 0.3 mV rms in band, which the jitter bench turns into 6.19 ps at tt against the rail's share of 5 ps in the jitter budget. Below 1 MHz the flicker noise of the PMOS replica (20% of the power from 10 kHz to 1 MHz in a probe of the noise run at tt and 27 C), the ``sense`` divider (16%), the amplifier's loads (20%) and the NMOS replica (5%) remains. The replicas' size is set by the fit, so a quieter rail needs larger amplifier loads and a filter on ``sense``. A 15 pF capacitor on ``sense`` in place of 1.5 pF gave 274 uV at tt and 27 C in a probe of the noise run, and was not adopted because it slows the rail's start by the sense node's time constant of about 2.4 us.

Fit to the drawn ring
---------------------

The extracted ring runs about 20% faster than its schematic on the same rail and current (ring page). A regulator fitted to the extracted ring's rail table at 334.6 uA (R2 55.3u, NTAT mirror 5.2:5, offset current about 0.92 uA; a = -0.2559 V, b = 1.640, c = +0.292 mV/K) was built and run on the netlists of 558ca68 (``signoff sim -j 6 signoff/ring_multiplier.toml regulator --corner tt,ss_hot,ff_cold --at temp=-40,27,125`` there). It followed that table within 7.5 mV, met line, ready and settling at the nine points and missed load regulation only at ff and 125 C (3.22 mV). On the extracted ring it lowered the rail at ss_hot to 0.783 V, where code 4095 reached only 452.2 MHz against range_high's 470 MHz, and the extracted ring needed 0.592 V at ff and 125 C, below the rail table's floor of 0.62 V (failure note on the extracted ring's rail table). This release therefore keeps the regulator above, fitted to the schematic ring, and the models configuration keeps the schematic ring.
