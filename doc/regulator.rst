Ring regulator (regulator)
==========================

Design
------

The regulator is the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4. It supplies the ring's rail ``vreg`` from vdd through a PMOS pass device and sets it to

    vreg = (1 + R1/R2) k Vs - R1 (1.04 Intat - Ioff)

which is equation 5 of that paper with two additions. Vs is the mean of the two replica voltages, k is the ratio of the divider that scales it down to the amplifier's input, and Ioff is a small fixed current drawn from the tap. Vs falls by about 0.5 mV/K and Intat falls with temperature too, so the NTAT term lifts the rail as it warms and the rail falls only as fast as the ring needs. At a slow corner Vs rises and so does the rail, which speeds the ring up.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replicas, each on its own branch: a diode-connected NMOS (``vsn``) and a diode-connected PMOS (``vsp``), both of the ring's main-device length at a quarter of its width. At four times the ring's current density their temperature coefficient is close to that of the rail that holds 400 MHz, so the NTAT term stays small. A stacked pair of diodes is not used, because Vthn + \|Vthp\| reaches about 1.1 V at ss and -40 C.

Three rhigh resistors form the scaled replica mean ``sense`` = 0.44 (vsn + vsp)/2, about 0.27 V at tt and 27 C and 0.31 V at ss and -40 C. A 1.5 pF MIM capacitor holds ``sense`` steady, because the input pair's tail would otherwise couple the tap's swing into this high-impedance node and slow the loop.

The error amplifier is a single-stage symmetrical OTA. A PMOS input pair on a 40 uA tail compares the tap with ``sense``. Its NMOS diode loads are each paralleled by a cross-coupled device of half their size, which doubles the load's differential resistance and so the gain. The tap-side load drives a cascoded NMOS sink onto the pass gate, and the other side drives a PMOS mirror whose output device sources into the pass gate. The pass gate therefore swings from a few hundred millivolts to within about 0.1 V of vdd, so the pass device turns off at ff and 125 C and conducts 2 mA at ss and -40 C. A 0.73 pF MIM capacitor from the pass gate to ``vreg`` is the Miller compensation. No capacitor is placed across R1, because any value that sped up the loop left a slow tail on the load step. A 3.75 pF MIM capacitor decouples ``vreg``.

The bandgap sinks Intat from the ``intat`` pin. The pin is the source of an NMOS cascode whose gate follows half the supply change, and a PMOS mirror of 5:5.2 sources 1.04 Intat into the tap. The cascode cancels the bandgap's supply dependence of Intat, which would otherwise move vreg by several millivolts over the supply range. Sourcing the current into the tap gives equation 5 its minus sign.

``ready`` comes from a separate comparator. R1 is split so that a node ``mark`` sits about 11 mV above the tap at the target, which corresponds to 5% of ``vreg``. A PMOS pair compares ``mark`` with ``sense``, a common-source stage and an inverter restore the swing, and a NAND with ``en`` and an inverter drive ``ready``. ``ready`` is therefore high while ``vreg`` is above about 95% of its target. With ``en`` low a PMOS holds the pass gate at vdd and ``ready`` is low.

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
ready    output     vdd logic, high while vreg is within 5% of its target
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
tail               40 uA                      sets the loop's speed with the 0.73 pF Miller capacitor
input pair         w=8u l=0.5u                small gate capacitance on the tap and on ``sense``
R1                 rppd 140.35u (72 kOhm)     sets the NTAT term, split 137.35u and 3u for ``mark``
R2                 rppd 55.3u (28.4 kOhm)     1 + R1/R2 = 3.54, so (1 + R1/R2) k sets b
NTAT mirror        5 x 2u : 5 x 2.08u, l=4u   1.04 Intat into the tap, sets c with R1
offset             about 0.92 uA from ibias   R1 Ioff lifts the rail by about 66 mV, the fit's offset
pass device        w=10u l=0.13u, 10 fingers  sized for the 80 mV dropout at 2 mA at ss_hot
output capacitor   3.75 pF                    6 pF and larger lowered the output pole and slowed the step
=================  =========================  ==================================================================

R2 carries about 10 uA, and the divider's impedance at the tap is about 20 kOhm, so the pole that the tap's gate load forms with it lies well above the crossover.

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

The drawn ring runs about 20% faster than its schematic on the same rail and current (ring page), so the table was made again on the extracted ring at 334.6 uA (``signoff sim -j 1 signoff/ring_multiplier.toml rail --corner CORNER --at temp=-40,27,125`` at each corner, extracted layout). The regulator of this release is fitted to it.

=========  ========  ========  ========  ==========================
Process    -40 C     27 C      125 C     Sensitivity (%/mV)
=========  ========  ========  ========  ==========================
tt 1.20 V  0.7700 V  0.7438 V  0.6873 V  0.407, 0.407, 0.398
ss 1.14 V  0.8494 V  0.8314 V  0.7860 V  0.368, 0.369, 0.368
ff 1.26 V  0.6889 V  0.6572 V  0.5918 V  0.455, 0.455, 0.436
=========  ========  ========  ========  ==========================

The extracted ring no longer meets a ceiling at ss and -40 C, but at ff and 125 C it needs 0.592 V, below the 0.62 V floor of the row rail_table. A lower current hardly lifts that rail (0.600 V at 270 uA and 0.609 V at 220 uA, the same bench with ``--at iosc_ma=0.27`` and ``--at iosc_ma=0.22`` at ff_cold and 125 C), so the row stays open there (failure note on the extracted ring's rail table).

Fit
---

A least-squares fit of the schematic ring's first table as vreg = a + b Vs + c (T - 27 C), with each point weighted by its sensitivity and Vs the ``regulator.vs_v`` figure of the regulator bench, gives

=====  ===============
a      -0.3613 V
b      1.914
c      +0.361 mV/K
=====  ===============

The same fit of the extracted ring's table gives a = -0.2559 V, b = 1.640 and c = +0.292 mV/K, within 6.3 mV of its nine points. The gain was lowered from 4.06 to 3.54 for b, the NTAT mirror from 1.2 to 1.04 for c, and the offset current raised to about 0.92 uA for a. The regulator's own rail fits a = -0.2371 V, b = 1.613 and c = +0.267 mV/K within 1.5 mV, and follows the extracted ring's table within 3.1 mV at tt and at ff below 125 C, 7.4 mV high at ff and 125 C, 7.5 mV high at ss and -40 C and 4.7 mV low at ss and 125 C (Results).

The first regulator's R1, R2, NTAT mirror and Ioff were set so that its own rail followed the first fit. The same form fitted to the regulator's ``vreg_v`` gives a = -0.3447 V, b = 1.886 and c = +0.342 mV/K, within 1.2 mV of its nine points. The fit alone misses the table by at most 1.46% of frequency, and the temperature drift within a process corner, measured from the corner's 27 C point, by at most 1.83%.

Results
-------

The figures below are from the ``regulator`` bench on the schematic of this release, fitted to the extracted ring, run with ``signoff sim -j 6 signoff/ring_multiplier.toml regulator --corner tt,ss_hot,ff_cold --at temp=-40,27,125``. The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap (the idac's diode loads ``ibias_dac``), and loads ``vreg`` with a 1:10 NMOS mirror. One transient covers start-up at 0.5 mA, vdd at 1.14 V and 1.26 V, loads of 0.40 mA and 2.00 mA, and steps between 0.40 and 0.60 mA in 100 ps. ``vs_v`` and ``vreg_v`` are read at 0.5 mA and the corner's own vdd. The table column is the extracted ring's rail table at 334.6 uA, to which the regulator was fitted.

=========  ======  ======  ========  ========  =======  =======  ========  ======
Process    Temp    vs_v    vreg_v    Table     line_mv  load_mv  ready_us  settle
                   (V)     (V)       (V)                                   (ns)
=========  ======  ======  ========  ========  =======  =======  ========  ======
tt         -40 C   0.6382  0.7731    0.7700    1.56     1.67     1.099     15
tt         27 C    0.6086  0.7446    0.7438    0.28     2.02     0.905     16
tt         125 C   0.5574  0.6884    0.6873    1.36     2.79     0.833     19
ss_hot     -40 C   0.6897  0.8569    0.8494    1.67     1.64     1.318     12
ss_hot     27 C    0.6633  0.8337    0.8314    0.44     2.01     1.240     13
ss_hot     125 C   0.6144  0.7812    0.7860    2.02     2.80     1.168     16
ff_cold    -40 C   0.5862  0.6915    0.6889    2.21     1.76     0.804     14
ff_cold    27 C    0.5552  0.6601    0.6572    0.45     2.15     0.775     16
ff_cold    125 C   0.5031  0.5992    0.5918    0.87     3.22     0.476     18
=========  ======  ======  ========  ========  =======  =======  ========  ======

``settle_ns`` is the time for ``vreg`` to stay within 1 mV of its final value after a 0.2 mA step, the longer of the up and down steps, read from a 1 ns grid. The final value is the mean over the last 100 ns of each 300 ns step.

Line regulation (0.28 to 2.21 mV), the ready time (0.48 to 1.32 us) and the load step (12 to 19 ns) meet their rows at all nine points. The rail follows the table within 3.1 mV at six points, and sits 7.5 mV high at ss and -40 C, 4.7 mV low at ss and 125 C and 7.4 mV high at ff and 125 C. What the fit achieves on the ring itself is in the temperature and supply drift page.

The bleed keeps the loop damped when the ring draws almost nothing. Without it the rail rang between 0.772 and 0.851 V with a period of about 55 ns at code 107 at tt (failure note on the light load). It draws 0.27 to 0.39 mA.

Limitations
-----------

Load regulation misses the 3 mV of ``regulator_load`` at ff and 125 C (3.22 mV); the first regulator missed it at 125 C at every process corner (3.14 to 3.55 mV). The bench's load spans 1.6 mA, while the ring's DAC current spans about 0.85 mA. A stronger cross-coupled load raised the gain but slowed the load step.

``regulator_rail`` keeps the first plan's window of 0.75 to 1.0 V, which the rail that holds 400 MHz leaves at ff at every temperature and at tt and 125 C. The ring starts on a 0.59 V rail at every corner (ring start-up page), and the regulator's lowest rail is 0.599 V at ff and 125 C.

Under mismatch the rail spreads by about 28 mV of standard deviation at tt, because the replicas are small minimum-length devices (failure note on the rail spread). The fit's worst point is ss and 125 C, where the replicas fall faster with temperature than the ring's rail. The ready threshold has not been measured by a load sweep, and the loop gain has not been run as a bench.
