Ring regulator (regulator)
==========================

Design
------

The regulator is the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4. It supplies the ring's rail ``vreg`` from vdd through a PMOS pass device and sets it to

    vreg = (1 + R1/R2) k Vs - R1 (1.2 Intat - Ioff)

which is equation 5 of that paper with two additions. Vs is the mean of the two replica voltages, k is the ratio of the divider that scales it down to the amplifier's input, and Ioff is a small fixed current drawn from the tap. Vs falls by about 0.5 mV/K and Intat falls with temperature too, so the NTAT term lifts the rail as it warms and the rail falls only as fast as the ring needs. At a slow corner Vs rises and so does the rail, which speeds the ring up.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replicas, each on its own branch: a diode-connected NMOS (``vsn``) and a diode-connected PMOS (``vsp``), both of the ring's main-device length at a quarter of its width. At four times the ring's current density their temperature coefficient is close to that of the rail that holds 400 MHz, so the NTAT term stays small. A stacked pair of diodes is not used, because Vthn + \|Vthp\| reaches about 1.1 V at ss and -40 C.

Three rhigh resistors form the scaled replica mean ``sense`` = 0.44 (vsn + vsp)/2, about 0.27 V at tt and 27 C and 0.31 V at ss and -40 C. A 1.5 pF MIM capacitor holds ``sense`` steady, because the input pair's tail would otherwise couple the tap's swing into this high-impedance node and slow the loop.

The error amplifier is a single-stage symmetrical OTA. A PMOS input pair on a 40 uA tail compares the tap with ``sense``. Its NMOS diode loads are each paralleled by a cross-coupled device of half their size, which doubles the load's differential resistance and so the gain. The tap-side load drives a cascoded NMOS sink onto the pass gate, and the other side drives a PMOS mirror whose output device sources into the pass gate. The pass gate therefore swings from a few hundred millivolts to within about 0.1 V of vdd, so the pass device turns off at ff and 125 C and conducts 2 mA at ss and -40 C. A 0.73 pF MIM capacitor from the pass gate to ``vreg`` is the Miller compensation. No capacitor is placed across R1, because any value that sped up the loop left a slow tail on the load step. A 3.75 pF MIM capacitor decouples ``vreg``.

The bandgap sinks Intat from the ``intat`` pin. The pin is the source of an NMOS cascode whose gate follows half the supply change, and a PMOS mirror of 5:6 sources 1.2 Intat into the tap. The cascode cancels the bandgap's supply dependence of Intat, which would otherwise move vreg by several millivolts over the supply range. Sourcing the current into the tap gives equation 5 its minus sign.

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
R2                 rppd 45.83u (23.5 kOhm)    1 + R1/R2 = 4.06, so (1 + R1/R2) k sets b
NTAT mirror        5:6 (w=2u l=4u)            1.2 Intat into the tap, sets c with R1
offset             about 0.37 uA from ibias   R1 Ioff lifts the rail by about 27 mV, the fit's offset
pass device        w=10u l=0.13u, 10 fingers  sized for the 80 mV dropout at 2 mA at ss_hot
output capacitor   3.75 pF                    6 pF and larger lowered the output pole and slowed the step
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

The figures below are from the ``regulator`` bench on the schematic, with the 2.4 kOhm bleed in place, run with ``signoff sim -j 3 signoff/ring_multiplier.toml regulator --corner tt,ss_hot,ff_cold --at temp=-40,27,125``. The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap (the idac's diode loads ``ibias_dac``), and loads ``vreg`` with a 1:10 NMOS mirror. One transient covers start-up at 0.5 mA, vdd at 1.14 V and 1.26 V, loads of 0.40 mA and 2.00 mA, and steps between 0.40 and 0.60 mA in 100 ps. ``vs_v`` and ``vreg_v`` are read at 0.5 mA and the corner's own vdd. The table column is the first rail table (355.6 uA, ring loads before the samplers were made equal), to which the regulator was fitted.

=========  ======  ======  ========  ========  =======  =======  ========  ======
Process    Temp    vs_v    vreg_v    Table     line_mv  load_mv  ready_us  settle
                   (V)     (V)       (V)                                   (ns)
=========  ======  ======  ========  ========  =======  =======  ========  ======
tt         -40 C   0.6382  0.8339    0.8342    1.26     1.91     1.105     11
tt         27 C    0.6086  0.8016    0.8009    0.37     2.31     0.905     13
tt         125 C   0.5574  0.7385    0.7414    1.12     3.14     0.836     15
ss_hot     -40 C   0.6897  0.9325    0.9480    1.71     1.99     1.319     16
ss_hot     27 C    0.6633  0.9060    0.9048    0.69     2.42     1.235     18
ss_hot     125 C   0.6145  0.8461    0.8525    1.70     3.34     1.153     20
ff_cold    -40 C   0.5862  0.7370    0.7375    1.56     1.99     0.805     9
ff_cold    27 C    0.5552  0.7020    0.7025    0.40     2.42     0.777     10
ff_cold    125 C   0.5031  0.6363    0.6361    0.68     3.55     0.476     12
=========  ======  ======  ========  ========  =======  =======  ========  ======

``settle_ns`` is the time for ``vreg`` to stay within 1 mV of its final value after a 0.2 mA step, the longer of the up and down steps, read from a 1 ns grid. The final value is the mean over the last 100 ns of each 300 ns step.

Line regulation (0.37 to 1.71 mV), the ready time (0.48 to 1.32 us) and the load step (9 to 20 ns) meet their rows at all nine points. The rail follows the table within 3 mV at every point but ss at -40 C and 125 C, where it sits 15.5 and 6.4 mV low. What the fit achieves on the ring itself is in the temperature and supply drift page.

The bleed keeps the loop damped when the ring draws almost nothing. Without it the rail rang between 0.772 and 0.851 V with a period of about 55 ns at code 107 at tt (failure note on the light load). It draws 0.27 to 0.39 mA.

Limitations
-----------

Load regulation misses the 3 mV of ``regulator_load`` at 125 C at every process corner (3.14 to 3.55 mV). The bench's load spans 1.6 mA, while the ring's DAC current spans about 0.85 mA. A stronger cross-coupled load raised the gain but slowed the load step.

``regulator_rail`` keeps the first plan's window of 0.75 to 1.0 V, which the rail that holds 400 MHz leaves at ff at every temperature and at tt and 125 C. The ring's blocks are shown to work down to 0.62 V (ring start-up page).

Under mismatch the rail spreads by about 28 mV of standard deviation at tt, because the replicas are small minimum-length devices (failure note on the rail spread). The fit's worst point is ss and 125 C, where the replicas fall faster with temperature than the ring's rail. The ready threshold has not been measured by a load sweep, and the loop gain has not been run as a bench.

Fit to the drawn ring
---------------------

The extracted ring runs about 20% faster than its schematic on the same rail and current (ring page). A regulator fitted to the extracted ring's rail table at 334.6 uA (R2 55.3u, NTAT mirror 5.2:5, offset current about 0.92 uA; a = -0.2559 V, b = 1.640, c = +0.292 mV/K) was built and run on the netlists of 558ca68 (``signoff sim -j 6 signoff/ring_multiplier.toml regulator --corner tt,ss_hot,ff_cold --at temp=-40,27,125`` there). It followed that table within 7.5 mV, met line, ready and settling at the nine points and missed load regulation only at ff and 125 C (3.22 mV). On the extracted ring it lowered the rail at ss_hot to 0.783 V, where code 4095 reached only 452.2 MHz against range_high's 470 MHz, and the extracted ring needed 0.592 V at ff and 125 C, below the rail table's floor of 0.62 V (failure note on the extracted ring's rail table). This release therefore keeps the regulator above, fitted to the schematic ring, and the models configuration keeps the schematic ring.
