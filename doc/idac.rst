Current DAC (idac)
==================

Design
------

The idac is the 12-bit segmented PMOS unit-cell current source that tunes the ring, after Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.2. It runs from vdd and sources its current into the ring's NMOS diode on iosc. The upper six bits select 63 thermometer cells of 64 units each, and the lower six bits select six binary cells of 1, 2, 4, 8, 16 and 32 units. Code c turns on the first floor(c/64) thermometer cells (therm0 first) and the binary cells of c mod 64.

Every cell is a current source, a cascode and one switch into iosc. The units of a cell are one kit device with ``m`` set to the cell weight, so a cell costs three devices whatever its weight. The current sources share the gate line ``ibias`` and the cascodes share ``pcas``.

Every therm and bin line is active low. A cell conducts into iosc while its line is at 0 V and is off at vdd. The logic drives the complement of the code, which saves an inverter per cell (138 devices in the loop deck).

The input branch is a diode of 48 units with its own cascode of 48 cascode units. The bandgap sinks 10 uA from ``ibias``, so the unit current is 10 uA / 48 = 0.2083 uA. The ring's frequency rises only slowly with its current above about 350 uA on its operating rail, so a full scale of 853 uA is needed for 470 MHz at ss_hot (failure note on the full scale). The input cascode carries the same current density as the cell cascodes, so the diode and the cell sources see the same source-drain voltage and the ratio holds without a channel-length error.

The cascode bias ``pcas`` comes from a weak PMOS diode from vdd. Its current is a copy of the unit current: 48 source units on ``ibias`` feed an NMOS diode, and an equal NMOS device sinks 10 uA from ``pcas``. The drop across the weak diode is one cascode gate-source voltage plus the headroom left to the sources. Because the bias current follows the unit current and the drop follows vdd, the sources keep their headroom over process, temperature and supply. The bias has no resistor.

The bias has no stable state without current. If ``pcas`` were at vdd, the input cascode would be off, the bandgap would pull ``ibias`` down, the copy would turn on and the NMOS sink would pull ``pcas`` down again.

Both gate lines are large. ``ibias`` carries the gates of 4,191 source units and ``pcas`` those of 4,143 cascode units. After ``en`` the bandgap's 10 uA pulls ``ibias`` down from near vdd, and the copy must then pull ``pcas`` down before the input cascode lets the diode conduct. The copy's 10 uA is chosen for this start, so that ``pcas`` follows ``ibias`` closely. The DAC is then within 0.1% of its settled current 3.6 to 5.2 us after ``en`` over the nine points (``dac_start`` bench below). A larger input current would settle ``ibias`` sooner but widen the band in which the bias's noise reaches the DAC current (failure note on the DAC's start), so the sequencer waits instead: it holds the code search back for 256 reference cycles after the readies (logic page), and the search's first counted window opens 6.6 to 7.8 us after ``en``.

Ports
-----

======================  =========  ===========================================================
Port                    Direction  Description
======================  =========  ===========================================================
vdd                     supply     1.2 V (1.14 to 1.26 V)
vss                     supply     0 V
ibias                   input      PMOS diode from vdd, the bandgap sinks 10 uA (0.58 to 0.87 V)
therm0 to therm62       input      thermometer cells of 64 units, active low
bin0 to bin5            input      binary cells of 1 to 32 units, active low
iosc                    output     DAC current, sourced into the ring's NMOS diode
======================  =========  ===========================================================

Sizing
------

The unit current and the code give the output directly. Code 1606 gives 334.6 uA (400 MHz in the ring at tt), code 2400 gives 500 uA and code 4095 gives 853 uA. One LSB at code 2400 is 1/2400 = 0.042% of the current, and the largest one-code step above code 1000 falls at code 1024, where it is 1/1024 = 0.098%.

The headroom budget is set by the ring's diode (w=14u l=2u m=4), which sits at 0.48 V at 400 uA and 0.57 V at full scale at tt, and at 0.50 to 0.66 V at full scale over the process corners from -40 to 125 C. That leaves at least 0.48 V at vdd = 1.14 V for a source, a cascode and a switch. It is split as follows:

* The source unit is w=0.5u l=4u. At 0.2083 uA it runs in moderate inversion with a source-gate voltage of about 0.5 V, and it leaves the triode region near 0.2 V of source-drain voltage. The long channel gives 2 um² of gate per unit for matching and flicker noise.
* The cascode unit is w=1u l=1u, in weak inversion at the unit current. It needs about 0.1 V (four thermal voltages) to stay saturated.
* The thermometer switch is w=2u l=0.13u. With its gate at 0 V and its body at vdd it drops about 0.06 V (125 C) to 0.17 V (-40 C) at 13.3 uA into the ring's diode. The 32-unit binary switch is w=1u and carries 6.7 uA, and the smaller binary switches are w=0.5u to keep the off leakage low.

The weak diode is eight fingers of w=0.75u l=2u at 1.25 uA each (10 uA), the density of the single finger of the earlier sizing. That finger, at 1.33 uA, sat 0.55 V (ff) to 0.67 V (ss) below vdd, which left 0.18 V (-40 C) to 0.25 V (125 C) across the sources and the input diode at full scale, and 0.17 to 0.46 V across the cascodes. The copy and its NMOS diode (eight fingers of w=1u l=4u) kept at least 0.69 V across the copy at vdd = 1.14 V in that sizing. The input diode and the cell sources see the same source-drain voltage through their cascodes, so the ratio holds even where that voltage is small. An ideal ``pcas`` swept at full scale moves the current by less than 0.1% between 0.2 V and 0.53 V at ss, -40 C and 1.14 V, and the bias sits at 0.47 V there.

The ``ibias`` pin sits at vdd minus one source-gate voltage (0.70 V at tt), which gives the bandgap's NMOS mirror ample compliance.

The cell has 211 PMOS and 2 NMOS devices: 189 in the thermometer cells, 18 in the binary cells and 6 in the input branch and the bias.

Results
-------

The figures below are from the ``idac`` bench on the schematic, run with ``signoff sim -j 1 signoff/ring_multiplier.toml idac --corner CORNER --at temp=-40,27,125`` for each of tt, ss_hot and ff_cold (92, 93 and 113 s for three points). Each corner keeps its own supply (1.2, 1.14 and 1.26 V) and passives. The bench sinks 10 uA from ``ibias`` with an ideal source, loads iosc with a kit NMOS diode of the ring's size (w=14u l=2u m=4), ties every code line through 1 kOhm to vdd or vss, and finds each code by a DC operating point started from scratch. It covers codes 0, 1, 63, 64, 2399, 2400, 2431, 2432 and 4095, and both sides of every thermometer carry from 1023/1024 to 4031/4032. A point takes about 30 s on one core.

=========================  =============================================================
Figure                     Definition
=========================  =============================================================
``idac.iosc_ua``           iosc at code 2400
``idac.fullscale_ua``      iosc at code 4095
``idac.lsb_pct``           mean step from 2399 to 2432 over iosc at 2400
``idac.worst_step_pct``    largest one-code step over the carries and at 2400 and 2432
``idac.supply_pct``        iosc change at code 2400 from 1.14 to 1.26 V
=========================  =============================================================

=======  ======  =======  ==============  =================  ============  ============  ============
Process  Supply  Temp     ``iosc_ua``     ``fullscale_ua``   ``lsb_pct``   worst step    supply
=======  ======  =======  ==============  =================  ============  ============  ============
tt       1.20 V  -40 C    501.89          856.55             0.04173       0.1014 %      0.115 %
tt       1.20 V  27 C     501.80          856.46             0.04173       0.1012 %      0.109 %
tt       1.20 V  125 C    501.95          856.52             0.04173       0.1023 %      0.113 %
ss       1.14 V  -40 C    501.44          855.64             0.04171       0.1013 %      0.126 %
ss       1.14 V  27 C     501.49          855.72             0.04171       0.1011 %      0.119 %
ss       1.14 V  125 C    501.66          855.47             0.04170       0.1009 %      0.121 %
ff       1.26 V  -40 C    502.24          857.28             0.04174       0.1015 %      0.107 %
ff       1.26 V  27 C     501.86          856.82             0.04175       0.1016 %      0.104 %
ff       1.26 V  125 C    502.11          856.61             0.04177       0.1107 %      0.115 %
=======  ======  =======  ==============  =================  ============  ============  ============

The nine points come from ``signoff sim -j 3 signoff/ring_multiplier.toml idac --corner CORNER`` for each of tt, ss_hot and ff_cold on the schematic, with the 10 uA cascode bias copy; the earlier 1.25 uA copy read within 0.01 uA and 0.01% of these. The bench gives every node a 1 GOhm path to ground (``.option rshunt=1e9``), because with the larger unit current one thermometer carry near code 3648 at ff and -40 C found no operating point with a cascode node behind an off switch left floating (failure note on the singular cascode node). The shunts add about 0.5% to the output current and about 0.1% to its supply figure at every point, which no row judges. Without them the eight other points read 851.5 to 852.5 uA at full scale and 0.0976 to 0.1075% of worst step.

The bench sets ngspice's transient operating point to a length of 1 fs, so a code that Newton, gmin stepping and source stepping cannot solve ends the run with an error in place of an unsettled figure. The row ``dac_corners`` holds the worst step to at most 0.2%, which is two LSB at code 1000. The nominal step at code 1024 is 0.098%, so the row fails on any code that lands more than about one LSB away from its neighbours.

The worst step is not taken over every code. The listed codes are the thermometer carries, where the most cells change, and two binary steps. A DC sweep of the code over every value from 1000 to 4095 was tried at tt. It took about 6 minutes for one point, because 560 of the 3096 codes needed gmin stepping from the previous code, and over the full range it differed from the fresh operating points by up to 0.033%, which is at the level of the solver tolerance. It was left out of the bench.

Off switches leak into iosc when hot. Code 0 leaves 5 nA at tt and 27 C, 0.32 uA at tt and 125 C, and 1.66 uA (10 LSB) at ff and 125 C. Each cell that turns on removes its own leakage, so the worst step at ff and 125 C is 0.110% against 0.098% nominal. The iosc node sits at 0.48 V at code 2400 and 0.57 V at code 4095 at tt.

One LSB is 1/code of the current. At code 1606, the loop's 400 MHz code at tt, it is 0.062% of the current, and because the ring's frequency follows its current with an exponent of about 0.37 there, about 0.023% of frequency, well inside the 0.056% budget of the Blocks table.

Start-up
--------

The ``dac_start`` bench (``benches/dac_start.py``) starts the bandgap, the regulator and the DAC at code 2048, the code that the logic drives in BIAS and in the search's first trial, from ``en`` rising 20 ns into the run on a settled supply and the typical trim. The DAC drives the ring itself, held still by its injection switch (``inj`` at vdd), so the ring's diode and tails load the DAC and its stages load the rail as when it runs. The bench finds the earliest instant at which the logic can open the search's first counted window: the rise of the regulator's ready that the sequencer counts (after the bandgap's), plus 2 cycles of synchroniser, the 16-cycle hold, the 256-cycle settling count, and the 39 cycles of the dropped first window and the hold before the counted one. ``tests/test_dac_start.py`` checks that sum against the logic in Icarus. The row ``dac_start`` holds the largest deviation of the DAC current from its settled value (the mean over 15 to 16 us) from that instant on to at most 0.1%, a quarter of the search's resolution at N = 9. The bench also fits a dead time and a first-order rise that reaches half the settled current and last leaves 0.1% of it when the run does, which the model bench uses.

=======  ======  ========  ================  =====================  ==============
Process  Supply  Temp      ``opening_us``    ``settle_us`` (0.1%)   ``error_pct``
=======  ======  ========  ================  =====================  ==============
tt       1.20 V  -40 C     7.318             4.168                  0.0006
tt       1.20 V  27 C      7.089             4.400                  0.0023
tt       1.20 V  125 C     6.833             3.661                  0.0016
ss       1.14 V  -40 C     7.818             4.272                  0.0004
ss       1.14 V  27 C      7.290             4.688                  0.0030
ss       1.14 V  125 C     7.052             5.191                  0.0130
ff       1.26 V  -40 C     6.830             3.812                  0.0006
ff       1.26 V  27 C      6.625             3.570                  0.0014
ff       1.26 V  125 C     6.667             4.680                  0.0073
=======  ======  ========  ================  =====================  ==============

Times are after ``en``, from ``signoff sim -j 3 signoff/ring_multiplier.toml dac_start --corner CORNER`` for each of tt, ss_hot and ff_cold on the schematic (32 to 34 s a point). At tt the fit gives 0.227, 0.386 and 0.751 us of dead time and 0.570, 0.581 and 0.421 us at -40, 27 and 125 C. With the earlier copy of 1.25 uA the DAC took 9.1 to 12.3 us to come within 0.1% at tt, and the same bench read 27 to 52% at the window, which then opened 1.7 to 2.2 us after ``en`` (failure note on the DAC's start).

Planted fault
-------------

``tests/faults/dac_binary_lines_swapped.patch`` is a deliberate test bug, applied by the sign-off to a copy of the project and never to the product. It crosses the gate lines of the two largest binary switches: bin4 drives the 32-unit cell and bin5 the 16-unit cell. A code whose binary part is 16 to 31 then gives 16 units too many, and one of 32 to 47 gives 16 too few; codes with both bits or neither are right, so every thermometer carry from 1023 to 4032 still steps by one unit. The bench's step from 2399 to 2400 (binary 31 to 32) falls by 31 units instead of rising by one. On the earlier resistor bias, the run ``signoff run signoff/ring_multiplier.toml --only faults`` (schematic) read a worst step of 1.293 to 1.301% on the copy at every process corner at -40, 27 and 125 C, against the row's 0.2%; the faults check counts it as caught because the clean project passes the same row.

Limitations
-----------

Mismatch has not been run, so the worst step and the transfer hold for matched cells only.

A cell that is off lets its source and cascode nodes rise to vdd. When the cell is turned on, the charge on those nodes flows into iosc as a short current glitch. The glitch has not been simulated in the ring. The same nodes make the operating point harder to find, and every code needs gmin stepping.

The bench load is a kit device of the ring's diode size, not the ring itself. If the ring's diode changes, the bench must follow it. With the earlier stand-in diode (w=8u l=0.5u ng=4), which sits at 0.92 V at full scale at ss and 125 C, the full scale falls to about 663 uA even with an ideal cascode bias, because the sources and cascodes run out of headroom within about 0.22 V of vdd.
