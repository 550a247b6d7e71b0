Ring regulator (regulator)
==========================

Design
------

The regulator is the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4. It supplies the ring's rail ``vreg`` from vdd through a PMOS pass device and sets it to

    vreg = (1 + R1/R2) Vs - R1 Intat

(equation 5 of that paper), where Vs follows the ring's transistors and Intat is the trimmed NTAT current of the bandgap. At a slow corner Vs rises and so does the rail, which speeds the ring up. As the temperature rises Vs falls and Intat falls too, and the two terms partly cancel.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replica sense, each on its own branch. One branch is a diode-connected NMOS (``vsn``) and the other a diode-connected PMOS (``vsp``), both with the width and length of the ring's main inverter devices. Each sits near 0.49 V at tt. A stacked pair of diodes is not used, because Vthn + |Vthp| reaches about 1.1 V at ss and -40 C.

The error amplifier is a single stage with two PMOS input pairs on separate tails. One pair compares the divider tap with ``vsn`` and the other with ``vsp``. Their drains are joined on both sides into one NMOS mirror load, so the loop settles where the two differences cancel and the tap sits at the average of the two replica voltages. The output drives the gate of the pass device, and a 0.86 pF MIM capacitor from that gate to ``vreg`` splits the poles of the gate and the output. The loop crosses unity gain near 24 MHz at tt, so a step of the ring's current is corrected within about 15 ns.

A 0.15 pF MIM capacitor across R1 cancels the pole that the divider forms with the input gates on the tap. It is sized to keep the divider ratio flat with frequency. A larger value raises the loop gain above a few MHz, but the charge it leaves on the tap decays through the divider in about 80 ns and appears as a tail of 1 mV on ``vreg`` at ss_hot. A 6.1 pF MIM capacitor on ``vreg`` is the decoupling. It is kept small so that the output pole stays above the crossover at 0.1 mA, where the pass device has its lowest transconductance.

The bandgap sinks Intat from the ``intat`` pin. A current drawn straight from the tap would add R1 Intat to the rail and turn the sign of equation 5 around, so the pin is a PMOS diode instead and a matched PMOS sources the same current into the tap.

``ready`` comes from a separate comparator. R1 is split so that a node ``mark`` sits 17 mV above the tap at the target, which is 5% of ``vreg`` referred to the tap. Two equal resistors between ``vsn`` and ``vsp`` form the replica average ``avg``. A PMOS pair compares ``mark`` with ``avg``, and its output goes through a NAND with ``en`` and an inverter to ``ready``. ``ready`` is therefore high while ``vreg`` is above about 95% of its target. With ``en`` low a PMOS holds the pass gate at vdd and ``ready`` is low.

Ports
-----

=======  =========  ============================================================================
Port     Direction  Description
=======  =========  ============================================================================
vdd      supply     1.2 V (1.14 to 1.26 V)
vss      supply     0 V
en       input      active high, vdd logic
ibias    input      PMOS diode from vdd, the bandgap sinks 10 uA (about 0.52 V at tt)
intat    input      PMOS diode from vdd, the bandgap sinks the NTAT current (about 0.55 V at tt)
vreg     output     ring rail, 0.90 V at tt and trim 1000, 0.4 to 2 mA
ready    output     vdd logic, high while vreg is within 5% of its target
=======  =========  ============================================================================

Note that ``intat`` is not the divider tap itself. The tap is internal and receives a mirrored copy of the pin current.

Sizing
------

* Both replicas run at 10 uA. The NMOS is w=2u l=0.13u and the PMOS w=3u l=0.13u, the sizes of the ring's main devices, which places both near 0.49 V.
* Each tail is twelve fingers of the bias diode's device (w=2u l=2u), 60 uA if mirrored exactly. The tail drains sit 0.17 V below vdd at tt, so each tail is near triode and carries about 47 uA.
* The input pairs are w=16u l=1u, wide enough to stay in weak inversion at that current, and the loads are w=2u l=2u with two fingers. The amplifier gain is about 40. With ideal 10 uA and 3.9 uA sinks on the bias pins the line figure would be about 8 mV at tt. In the bench the supply dependence of the bandgap's currents partly cancels the amplifier's error, so the line figure depends on the bandgap as well.
* R1 is 192 um of rppd at w=0.5u (98.6 kOhm) in two parts of 183.8 um and 8.2 um, and R2 is 118.3 um (60.8 kOhm). With the tap at 0.496 V and Intat at 3.9 uA, equation 5 gives 2.62 x 0.496 V - 98.6 kOhm x 3.9 uA = 0.91 V. R2 was trimmed from this estimate to 0.90 V in the bench.
* The ``mark`` resistor follows from the current in R1 at the target, (0.90 - 0.496) V / 98.6 kOhm = 4.1 uA, and 17 mV / 4.1 uA = 4.2 kOhm.
* The pass device is w=10u l=0.13u with 20 fingers (200 um). An operating point at ss_hot with 1.14 V on the source and 2 mA gives a drop of 28 mV with the gate at 0 V and 38 mV with the gate at 0.2 V, within the 80 mV dropout budget.
* The Miller capacitor of 0.86 pF and the 6.1 pF output set the loop's crossover and phase margin together. The loop gain was found with the feedback broken at the top of the divider (1 TH series inductor, 1 TF injection capacitor), ideal 10 uA and 3.9 uA sinks on ``ibias`` and ``intat``, and an ideal current load.

The regulator draws 141 uA besides its load at tt, most of it in the two tails. The rest is 10 uA in the bias diode, 20 uA in the replicas, 5 uA in the comparator tail, 8 uA in the NTAT mirror and 4 uA through R1.

Results
-------

The figures below are from the ``regulator`` bench on the schematic, run with ``signoff sim signoff/ring_multiplier.toml regulator --corner CORNER`` in about 20 s a corner. The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap (the idac's diode loads ``ibias_dac``), and loads ``vreg`` with a 1:10 NMOS mirror. One transient covers start-up at 0.5 mA, vdd at 1.14 V and 1.26 V, loads of 0.40 mA and 2.00 mA, and steps between 0.40 and 0.60 mA in 100 ps.

========================  ==========  ==========  ==========  ==============================================================
Figure                    tt          ss_hot      ff_cold     Definition
========================  ==========  ==========  ==========  ==============================================================
``regulator.vreg_v``      0.9000 V    0.9257 V    0.8387 V    vreg at 0.5 mA and nominal vdd, 5 to 6 us
``regulator.ready_us``    0.821 us    0.891 us    0.715 us    last rising edge of ready in the first 5 us, from the ramp start
``regulator.line_mv``     1.32 mV     1.13 mV     4.20 mV     vreg change between vdd 1.14 V and 1.26 V at 0.5 mA
``regulator.load_mv``     10.2 mV     11.6 mV     15.3 mV     vreg at 0.40 mA less vreg at 2.00 mA
``regulator.settle_ns``   15 ns       27 ns       17 ns       time for vreg to stay within 1 mV of its final value after a 0.2 mA step, the longer of the up and down steps
========================  ==========  ==========  ==========  ==============================================================

``settle_ns`` is read from a 1 ns grid, and the final value is the mean over the last 100 ns of each 300 ns step. The requirement is 20 ns at tt.

The loop gain with the feedback broken at the divider gives the following phase margins. The gain margin is at least 16 dB in every case.

=======  ===============  ===============  ===============
Load     tt               ss_hot           ff_cold
=======  ===============  ===============  ===============
0.1 mA   22 MHz, 56 deg   15 MHz, 60 deg   28 MHz, 61 deg
0.4 mA   24 MHz, 70 deg   16 MHz, 74 deg   33 MHz, 69 deg
2 mA     24 MHz, 77 deg   16 MHz, 81 deg   34 MHz, 76 deg
=======  ===============  ===============  ===============

A transient at tt outside the bench, with ideal bias sinks, steps the load from 0.4 to 0.6 mA. ``vreg`` dips by 23 mV, is within 1 mV after 15 ns and overshoots its final value by 0.3 mV. With a 570 MHz ripple of about +-0.3 mA added by an NMOS switched through 1 kOhm, the ripple on ``vreg`` is 46 mV peak to peak, and the mean over each ripple cycle settles within 1 mV in 15 ns after a 0.2 mA step. The ring with its eight output buffers draws about 0.13 mA from an ideal 0.9 V rail at 400 MHz with a ripple of about +-20 uA, which puts about 3 mV peak to peak on 6.1 pF.

Corners
-------

The ``regulator`` bench judges the rail, line and load regulation and the ready time at every process corner at -40, 27 and 125 C (rows regulator_rail, regulator_line, regulator_load and regulator_ready), each at the corner's own vdd. The figures below are from ``signoff sim -j 1 signoff/ring_multiplier.toml regulator --corner CORNER --at temp=-40,27,125`` on the schematic of this regulator.

========  =======  ========  ========  ========  ========  ========
Corner    Temp     vreg_v    line_mv   load_mv   ready_us  settle_ns
========  =======  ========  ========  ========  ========  ========
tt        -40 C    0.966     5.14      7.91      0.871     14
tt        27 C     0.900     1.32      10.16     0.821     15
tt        125 C    0.812     85.08     65.47     0.716     45
ss_hot    -40 C    1.111     6.10      14.52     1.010     103
ss_hot    27 C     1.053     6.88      10.40     0.967     40
ss_hot    125 C    0.926     1.13      11.63     0.891     27
ff_cold   -40 C    0.839     4.20      15.27     0.715     17
ff_cold   27 C     0.823     52.80     72.58     0.672     36
ff_cold   125 C    0.995     198.20    249.53    0.588     44
========  =======  ========  ========  ========  ========  ========

Only the ready time meets its row at all nine points. The amplifier's tails run out of headroom at ss and -40 C, where the rail asks for 1.111 V, and when hot or fast the amplifier's output cannot rise far enough to turn the pass device off, so the rail follows the supply and the load (review findings R14 and R15). A redesign that meets most of these points is described in the failure note on the set-aside regulator and DAC.

Rail that holds 400 MHz
-----------------------

The ``rail`` bench runs the ring core of the top level (ring, injection pulse generator, both samplers with their dummies, eight output buffers with 50 fF each, the divider at ratio 1000) from an ideal rail and 0.25 mA into ``iosc``, with the reference and ``inj_en`` low. It steps the rail from 0.65 to 1.15 V in 50 mV and counts the ring's cycles after 12 ns. The figures below are from ``signoff sim signoff/ring_multiplier.toml rail --corner CORNER --at temp=-40,27,125`` on the schematic of the committed ring, about 3.7 minutes a point.

========  =======  =========================  =====================================
Corner    Temp     Rail for 400 MHz           Highest frequency (rail)
========  =======  =========================  =====================================
tt        -40 C    not reached                331 MHz (0.90 V)
tt        27 C     0.90 V                     409 MHz (1.00 V)
tt        125 C    0.77 V                     597 MHz (1.05 V)
ss        -40 C    not reached                290 MHz (0.95 V)
ss        27 C     not reached                345 MHz (1.00 V)
========  =======  =========================  =====================================

At 0.25 mA the ring is rail-limited below its peak, and above the peak its frequency falls slowly with the rail. At a fixed current it runs faster when hot, so the rail would have to fall with temperature. Cold and at ss the ring cannot reach 400 MHz at the tt current on any rail, so the temperature drift at fixed code cannot be held within 4% by the rail alone. The ss corner at 125 C and the ff corner were not run.

Limitations
-----------

At ss_hot and ff_cold only the bench, the loop gain and the dropout operating point have been run. Mismatch and the rail over temperature have not been run. The tails work with 0.17 V across them at tt and less at 1.14 V, so their current follows the supply. At ss and -40 C the replicas rise towards 0.6 V, which leaves even less for the tails.

The line figure at ff_cold is 4.2 mV, over the 3 mV budget. An amplifier with 5 uA tails gives 4.4 mV in the same bench at ff_cold, so the excess comes from the amplifier gain at that corner and not from the faster loop. The loop gain at ff_cold and 0.1 mA is only 29 dB. The pass gate then sits 0.14 V below the tails, which leaves the output-side input devices little drain voltage.

The ``ready`` threshold has not been measured by a load sweep on this version. The comparator and the divider tap are unchanged apart from R2.

The rail's temperature coefficient follows from the replica and NTAT slopes, roughly 2.6 x (-0.6 mV/K) + 98.6 kOhm x 5 nA/K = -1.1 mV/K at tt, so the rail falls with temperature. R1, R2 and the typical trim must be set again from the table of rails that hold 400 MHz at each corner and temperature.

Load regulation is 10 mV from 0.4 to 2 mA at tt, limited by the amplifier gain of about 40. The 6.1 pF output gives more ripple than a larger capacitor would, and a load that draws a large current at the ring's own frequency will need decoupling at the ring, outside this loop.
