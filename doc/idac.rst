Current DAC (idac)
==================

Design
------

The idac is the 12-bit segmented PMOS unit-cell current source that tunes the ring, after Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.2. It runs from vdd and sources its current into the ring's NMOS diode on iosc. The upper six bits select 63 thermometer cells of 64 units each, and the lower six bits select six binary cells of 1, 2, 4, 8, 16 and 32 units. Code c turns on the first floor(c/64) thermometer cells (therm0 first) and the binary cells of c mod 64.

Every cell is a current source, a cascode and one switch into iosc. The units of a cell are one kit device with ``m`` set to the cell weight, so a cell costs three devices whatever its weight. The current sources share the gate line ``ibias`` and the cascodes share ``pcas``.

Every therm and bin line is active low. A cell conducts into iosc while its line is at 0 V and is off at vdd. The logic drives the complement of the code, which saves an inverter per cell (138 devices in the loop deck).

The input branch is a diode of 60 units with its own cascode of 60 cascode units. The bandgap sinks 10 uA from ``ibias``, so the unit current is 10 uA / 60 = 0.1667 uA. The input cascode carries the same current density as the cell cascodes, so the diode and the cell sources see the same source-drain voltage and the ratio holds without a channel-length error.

The cascode bias ``pcas`` comes from a weak PMOS diode from vdd loaded by an rhigh resistor to vss. The drop across the weak diode is one cascode gate-source voltage plus the headroom left to the sources, and it follows vdd, so the sources keep their headroom over the supply range.

Ports
-----

======================  =========  ===========================================================
Port                    Direction  Description
======================  =========  ===========================================================
vdd                     supply     1.2 V (1.14 to 1.26 V)
vss                     supply     0 V
ibias                   input      PMOS diode from vdd, the bandgap sinks 10 uA (about 0.70 V)
therm0 to therm62       input      thermometer cells of 64 units, active low
bin0 to bin5            input      binary cells of 1 to 32 units, active low
iosc                    output     DAC current, sourced into the ring's NMOS diode
======================  =========  ===========================================================

Sizing
------

The unit current and the code give the output directly. Code 2400 gives 2400 x 0.1667 uA = 400 uA (400 MHz in the ring) and code 4095 gives 682.5 uA. One LSB at code 2400 is 1/2400 = 0.042% of the current, and the largest one-code step above code 1000 falls at code 1024, where it is 1/1024 = 0.098%.

The headroom budget is set by the ring's diode. The bench diode (w=8u l=0.5u) sits at 0.68 V at 400 uA and 0.80 V at full scale, which leaves 0.34 V at vdd = 1.14 V for a source, a cascode and a switch. It is split as follows:

* The source unit is w=0.5u l=4u. At 0.1667 uA it runs in moderate inversion with a source-gate voltage of about 0.49 V, and it leaves the triode region near 0.2 V of source-drain voltage. The long channel gives 2 um² of gate per unit for matching and flicker noise.
* The cascode unit is w=1u l=1u, in weak inversion at the unit current. It needs about 0.1 V (four thermal voltages) to stay saturated.
* The thermometer switch is w=2u l=0.13u and drops about 25 mV at 10.7 uA with its gate at 0 V. The 32-unit binary switch is w=1u, and the smaller binary switches are w=0.5u to keep the off leakage low.

The weak diode (w=0.75u l=2u) carries about 1.7 uA through 324 kOhm of rhigh (w=0.5u l=100u). It sits at about 0.65 V below vdd, which places ``pcas`` at 0.55 V and leaves 0.23 V across the sources. The three drops add up to about 0.40 V at full scale, but the sources and cascodes hold their current a little below that, and the full-scale current falls by 0.1% once iosc comes within about 0.30 V of vdd.

The ``ibias`` pin sits at vdd minus one source-gate voltage (0.70 V at tt), which gives the bandgap's NMOS mirror ample compliance.

The cell has 210 PMOS devices and one resistor: 189 in the thermometer cells, 18 in the binary cells and 3 in the bias.

Results
-------

The figures below are from the ``idac`` bench at tt (1.2 V, 27 C) on the schematic, run with ``signoff sim signoff/ring_multiplier.toml idac --corner tt``. The bench sinks 10 uA from ``ibias`` with an ideal source, loads iosc with a kit NMOS diode (w=8u l=0.5u ng=4), ties every code line through 1 kOhm to vdd or vss, and finds each code by a DC operating point. It covers codes 0, 1, 63, 64, 2399, 2400, 2431, 2432 and 4095, and both sides of every major carry from 1024 to 4032. It takes about 13 s.

=========================  ===========  ===========  =============================================
Figure                     Value        Hand value   Definition
=========================  ===========  ===========  =============================================
``idac.iosc_ua``           399.57 uA    400.0 uA     iosc at code 2400
``idac.fullscale_ua``      681.87 uA    682.5 uA     iosc at code 4095
``idac.lsb_pct``           0.0417 %     0.0417 %     mean step from 2399 to 2432 over iosc at 2400
``idac.worst_step_pct``    0.0977 %     0.098 %      largest one-code step over 1000 to 4095
``idac.supply_pct``        0.013 %                   iosc change at code 2400 from 1.14 to 1.26 V
=========================  ===========  ===========  =============================================

At code 0 the off switches leak 5 nA (0.03 LSB). The iosc node is at 0.681 V at code 2400 and 0.804 V at code 4095. A separate DC sweep of the supply at full scale, outside the bench, gives a drop of 0.11% at vdd = 1.10 V and 0.03% at 1.14 V, with 0.23 V across the sources, 0.14 V across the cascodes and 24 mV across the switches at 1.2 V. The largest step is the plain LSB at code 1024, because the cells match exactly without mismatch.

Corners
-------

The bench now loads ``iosc`` with the ring's own bias diode (w=14u l=2u, four in parallel), which sits about 0.27 V lower at full scale than the earlier stand-in, and voids any run in which a code needs ngspice's transient operating point, because that fallback stops after a fixed time and can leave a code unsettled. The row dac_corners judges the worst step at every process corner at -40, 27 and 125 C. On the schematic (``signoff sim -j 1 signoff/ring_multiplier.toml idac --corner CORNER --at temp=-40,27,125``) the worst step is 0.0976 to 0.0994% at tt, 0.0975 to 0.0977% at ss_hot and 0.0977 to 0.1101% at ff_cold, and the full scale is 681.7 to 682.3 uA at every point (the bench sinks an ideal 10 uA from ibias), against the limit of 0.2%, two LSB at code 1000. The cascode bias resistor still warns past its model's voltage range while Newton searches at ss and -40 C.

Planted fault
-------------

``tests/faults/dac_binary_lines_swapped.patch`` is a deliberate test bug, applied by the sign-off to a copy of the project and never to the product. It crosses the gate lines of the two largest binary switches: bin4 drives the 32-unit cell and bin5 the 16-unit cell. A code whose binary part is 16 to 31 then gives 16 units too many, and one of 32 to 47 gives 16 too few; codes with both bits or neither are right, so every thermometer carry from 1023 to 4032 still steps by one unit. The bench's step from 2399 to 2400 (binary 31 to 32) falls by 31 units instead of rising by one. In the run ``signoff run signoff/ring_multiplier.toml --only faults`` (schematic), the copy read a worst step of 1.293 to 1.301% at every process corner at -40, 27 and 125 C against the row's 0.2%, and the faults check counts it as caught because the clean project passes the same row. A single ``signoff sim`` of the copy at tt took about 1.6 minutes for the three temperatures.

Limitations
-----------

The bench runs no mismatch samples, so every worst step above is that of exactly matched cells.

A cell that is off lets its source and cascode nodes rise to vdd. When the cell is turned on, the charge on those nodes flows into iosc as a short current glitch. The glitch has not been simulated in the ring.
