Ring regulator (regulator)
==========================

Design
------

The regulator is the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4. It supplies the ring's rail ``vreg`` from vdd through a PMOS pass device and sets it to

    vreg = (1 + R1/R2) Vs - R1 Intat

(equation 5 of that paper), where Vs follows the ring's transistors and Intat is the trimmed NTAT current of the bandgap. At a slow corner Vs rises and so does the rail, which speeds the ring up. As the temperature rises Vs falls and Intat falls too, and the two terms partly cancel.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replica sense, each on its own branch. One branch is a diode-connected NMOS (``vsn``) and the other a diode-connected PMOS (``vsp``), both with the width and length of the ring's main inverter devices. Each sits near 0.49 V at tt. A stacked pair of diodes is not used, because Vthn + |Vthp| reaches about 1.1 V at ss and -40 C.

The error amplifier is a single stage with two PMOS input pairs on separate 5 uA tails. One pair compares the divider tap with ``vsn`` and the other with ``vsp``. Their drains are joined on both sides into one NMOS mirror load, so the loop settles where the two differences cancel and the tap sits at the average of the two replica voltages. The output drives the gate of the pass device, and a 1 pF MIM capacitor from that gate to ``vreg`` splits the poles of the gate and the output. A 38 pF MIM capacitor on ``vreg`` holds the rail through the ring's switching current.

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
* The input pairs are w=4u l=2u and the loads w=1u l=4u with two fingers. The long channels raise the gain to about 40, so the amplifier output can move by 120 mV with the supply while the tap moves by about 3 mV.
* R1 is 192 um of rppd at w=0.5u (98.6 kOhm) in two parts of 183.8 um and 8.2 um, and R2 is 119.3 um (61.3 kOhm). With the tap at 0.496 V and Intat at 3.9 uA, equation 5 gives 2.61 x 0.496 V - 98.6 kOhm x 3.9 uA = 0.91 V, against 0.90 V simulated. R2 was trimmed from this estimate by one operating point.
* The ``mark`` resistor follows from the current in R1 at the target, (0.90 - 0.496) V / 98.6 kOhm = 4.1 uA, and 17 mV / 4.1 uA = 4.2 kOhm.
* The pass device is w=10u l=0.13u with 20 fingers (200 um). Fully on at tt it reaches about 20 Ohm, estimated from the load at which ``vreg`` starts to fall (about 15 mA). Lower mobility at 125 C and a 1.14 V drive raise that to an estimated 40 Ohm at ss_hot, which is 80 mV at 2 mA. This has not been simulated.
* The Miller capacitor of 1 pF puts the loop's unity gain near Gm x 0.38 / (2 pi x 1 pF), about 7 MHz with the two tap-side devices' 120 uS and the divider ratio of 0.38. That is below the output pole of the pass device and 38 pF, which is about 20 MHz at 0.4 mA by hand estimate.

The regulator draws 55 uA besides its load at tt: 10 uA in the bias diode, 20 uA in the replicas, 15 uA in the three tails, 4 uA in the NTAT mirror and 4 uA through R1.

Results
-------

The figures below are from the ``regulator`` bench at tt (1.2 V, 27 C) on the schematic, run with ``signoff sim signoff/ring_multiplier.toml regulator --corner tt`` in about 8 s. The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap (the idac's diode loads ``ibias_dac``), and loads ``vreg`` with a 1:10 NMOS mirror. One transient covers start-up at 0.5 mA, vdd at 1.14 V and 1.26 V, and loads of 0.40 mA and 2.00 mA.

========================  ==========  ==============================================================
Figure                    Value       Definition
========================  ==========  ==============================================================
``regulator.vreg_v``      0.9008 V    vreg at 0.5 mA and 1.2 V, 5 to 6 us
``regulator.ready_us``    0.923 us    last rising edge of ready in the first 5 us, from the ramp start
``regulator.line_mv``     1.06 mV     vreg change between vdd 1.14 V and 1.26 V at 0.5 mA
``regulator.load_mv``     8.0 mV      vreg at 0.40 mA less vreg at 2.00 mA
========================  ==========  ==============================================================

A separate transient at tt, outside the bench, steps the load from 0.5 to 2 mA in 10 ns. ``vreg`` dips by 108 mV and returns within 0.3 us without ringing. A DC sweep of the load in steps of 1 mA, also outside the bench, shows ``ready`` falling once ``vreg`` is 4.7% to 5.8% below its value at 2 mA.

Limitations
-----------

Only the tt corner has been simulated. Dropout at ss_hot, the replica and input-pair headroom at ss and -40 C, mismatch, and the rail over temperature have not been run. At ss and -40 C the replicas rise towards 0.6 V and the input pairs' sources towards 1.1 V, which leaves little for the tails at vdd = 1.14 V.

The rail's temperature coefficient follows from the replica and NTAT slopes, roughly 2.6 x (-0.6 mV/K) + 98.6 kOhm x 5 nA/K = -1.1 mV/K at tt, so the rail falls with temperature. R1, R2 and the typical trim must be set again from the table of rails that hold 400 MHz at each corner and temperature.

Load regulation is 8 mV from 0.4 to 2 mA, limited by the amplifier gain of about 40.
