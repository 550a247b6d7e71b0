Bias generator (bandgap)
========================

Design
------

The bandgap is a sub-1-V current-mode reference in the style of Banba et al., "A CMOS Bandgap Reference Circuit with Sub-1-V Operation" (IEEE Journal of Solid-State Circuits, 1999), and it plays the part of the bias current generator in Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.1. It delivers two zero-TC currents of 10 uA and one NTAT current that trims the regulator.

Two equal PMOS branches feed a unit pnpMPA emitter (node ``a``) and an eight-unit emitter through R0 (node ``b``). Each node also carries a CTAT resistor R2 to vss. The amplifier holds ``a`` and ``b`` at the same voltage, so R0 carries the PTAT current dVbe/R0 and each R2 carries the CTAT current Veb/R2. The branch current is their sum. The amplifier senses taps at 45% of each R2 (``tapa``, ``tapb``, about 0.34 V), so its PMOS input pair keeps its tail in saturation at 1.14 V and -40 C, where the emitters rise to 0.86 V.

The amplifier is a five-transistor PMOS stage whose tail is biased from the core itself. Its output ``out`` does not drive the mirror gates directly. It drives an NMOS (``xdrv``) into a PMOS diode that sets the mirror gate ``pg``. The amplifier output then sits at one NMOS gate-source voltage, matched to its own load diode, instead of following vdd, which removes the systematic offset that otherwise moved the core current by 3.5% over the supply range. A 2.4 pF MIM capacitor on ``out`` is the dominant pole of the core loop.

A third PMOS branch at 1.5 times the branch current feeds an NMOS diode, and two NMOS mirrors sink 10 uA each from ``ibias_dac`` and ``ibias_reg``. Every NMOS in this mirror, the diode included, has a cascode whose gate is the emitter node ``a``, so all three mirror drains sit at the same voltage whatever the load pin does.

The NTAT loop is a second small amplifier that forces node ``c`` to ``tapa`` across the resistor Rc. Its current, tapa/Rc, falls with temperature like Veb. The loop's own NMOS diode (``n2``) sets the gates of four binary trim cells of 1, 2, 4 and 8 units of 0.52 uA, and each cell reaches ``intat`` through a switch driven by its trim bit.

Start-up and ready share one current comparator. A PMOS copy of half the branch current (``sense``) is compared with a weak NMOS sink of about 1 uA. While the core is off, ``kick`` is high and an NMOS follower lifts ``out``, which turns the driver and then the core on. Once the copy exceeds the sink, ``kick`` falls and ``ready`` rises. The threshold sits near a third of the full current, above the current of the state in which both emitters are off and the amplifier sees no difference.

With ``en`` low, a PMOS holds ``pg`` at vdd and an NMOS foot opens the amplifier and driver, so no current flows and ``ready`` stays low. The disabled supply current is 8 nA at tt.

Ports
-----

============  =========  ========================================================================
Port          Direction  Description
============  =========  ========================================================================
vdd           supply     1.2 V (1.14 to 1.26 V)
vss           supply     0 V
en            input      active high, vdd logic
trim3..trim0  input      binary NTAT trim, vdd logic, typical setting 1000
ibias_dac     output     sinks 10 uA from the idac's PMOS diode
ibias_reg     output     sinks 10 uA from the regulator's PMOS diode
intat         output     sinks the trimmed NTAT current from the regulator's intat diode
ready         output     vdd logic, high once the core current is up
============  =========  ========================================================================

Sizing
------

The sizes below come from hand calculation, with R0 and the overall resistor scale set afterwards by operating-point sweeps at tt.

* The emitter ratio of 8 gives dVbe = VT ln 8 = 54 mV at 27 C. R0 is 74 um of rppd at w=1u (19.1 kOhm), so the PTAT part is 2.8 uA.
* R2 is 409 um of rppd at w=0.5u (210 kOhm), split 225 um over 184 um at the tap. With Veb = 0.765 V the CTAT part is 3.6 uA, and the branch current is 6.5 uA.
* dVeb/dT of about -1.6 mV/K over 210 kOhm and 0.18 mV/K over 19.1 kOhm give a current that rises by about 280 ppm/K for fixed resistors. This leaves the voltage slightly PTAT, which offsets the +170 ppm/K of rppd and gives a flat current.
* The mirror PMOS are w=1u l=2u, two fingers a branch, so ``pg`` sits near 0.47 V and the input pair keeps about 0.35 V across it at 125 C. The pair is w=4u l=2u and its NMOS load w=1.6u l=4u. The driver is two load units at twice the load current, so ``out`` and the load diode sit at the same voltage.
* The output mirror is w=2u l=6u with three fingers, and its cascodes w=2u l=1u. The cascodes leave about 0.37 V across the mirror at 27 C and 0.29 V at 125 C.
* Rc is 160 um of rppd at w=0.5u (82 kOhm). At tapa = 0.344 V it carries 4.2 uA, which the eight-finger loop diode copies, so one trim unit is 0.52 uA and code 1000 gives 4.2 uA.
* The ``sense`` copy is one mirror finger (3.2 uA at full current) against a w=0.25u l=20u NMOS with its gate at vdd (about 1 uA).

The supply current is the sum of two core branches, the amplifier tail, the driver, the 10 uA output branch, the NTAT loop and the sense copy, about 53 uA against a budget of 80 uA.

Results
-------

The figures below are from the ``bandgap`` bench at tt (1.2 V, 27 C) on the schematic, run with ``signoff sim signoff/ring_multiplier.toml bandgap --corner tt`` in about 4 s. The bench ramps vdd from 0 to 1.2 V in 1 us with ``en`` and the trim tied through 1 kOhm, and loads the outputs with the idac's input diode (w=0.5u l=4u m=60) and the regulator's ``ibias`` and ``intat`` diodes.

=======================  ===========  ============================================================
Figure                   Value        Definition
=======================  ===========  ============================================================
``bandgap.ready_us``     0.889 us     last rising edge of ready, from the start of the ramp
``bandgap.ibias_ua``     10.02 uA     ibias_dac current into the idac diode, 9 to 10 us
``bandgap.intat_ua``     4.03 uA      intat current at trim 1000, 9 to 10 us
``bandgap.supply_ua``    52.7 uA      bandgap supply current, 9 to 10 us
=======================  ===========  ============================================================

Operating-point sweeps at tt outside the bench, with ``intat`` held at 0.5 V, give the following. ``ibias_dac`` is 9.97, 10.00 and 10.07 uA at -40, 27 and 125 C (1.1% span), and it moves by 0.08% between 1.14 and 1.26 V. ``intat`` at trim 1000 is 4.29, 3.94 and 3.44 uA at -40, 27 and 125 C (about -1300 ppm/K). The trim is monotonic from 0 to 7.56 uA in steps of 0.51 to 0.53 uA. A transient with vdd already up and ``en`` rising shows ``ready`` 40 ns after ``en`` and the outputs within 5% after 0.8 us, with an overshoot to about 2.6 times the final current while the kick releases.

Limitations
-----------

Only the tt corner has been simulated. The other corners, the crossings and mismatch have not been run, and the loop has had no AC stability check beyond transients.

During a supply ramp the core can pass through the state in which both emitters are off, at vdd between about 0.85 and 1.05 V. ``ready`` then pulses high for about 0.15 us before the kick returns and the core settles. The logic must not act on ``ready`` before its own reset is released. The bench reports the last rising edge.

The NTAT current falls by about -1300 ppm/K, well short of the -2300 ppm/K of Veb over rppd, because the NTAT loop has a loop gain of only about 5 and its tail follows the zero-TC core current.

The cell has 49 devices and three wire capacitors, above the 20 to 30 devices planned. The cascodes, the driver stage and the foot switch were added to fix the supply sensitivity and the disabled current.
