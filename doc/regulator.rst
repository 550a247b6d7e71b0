Ring regulator (regulator)
==========================

Design
------

The regulator supplies the ring's rail ``vreg`` from vdd through a PMOS pass device. It follows the PT-counteracting regulator of Kavala et al., "A PVT-compensated 2.2 to 3.0 GHz Digitally Controlled Oscillator for All-Digital PLL", Section II.4, and sets

    vreg = (1 + R1/R2) Vs + R1 (Ioffset - Intat/16)

where Vs is the mean of two replica halves, Ioffset is a fixed copy of the bandgap's bias current and Intat is the trimmed NTAT current. Vs rises at the slow corner and when cold, so the rail rises there too.

The bandgap sinks 10 uA from the PMOS diode on ``ibias``. Two mirrors of that diode feed the replica sense, each on its own branch: a diode-connected NMOS (``vsn``) and a diode-connected PMOS (``vsp``), both with the size of the ring's main devices. Each replica drives a divider of ``rhigh`` that takes 0.6 of its voltage (``hn``, ``hp``, about 0.29 V at tt and 0.35 V at ss and -40 C). A stacked pair of diodes is not used, because Vthn + \|Vthp\| reaches about 1.1 V at ss and -40 C.

The error amplifier is a symmetrical OTA with two PMOS input pairs on separate 10 uA tails. One pair compares the divider tap with ``hn`` and the other with ``hp``. Their drains are joined into two NMOS diodes, so the loop settles where the tap sits at the mean of the two halves. The sink of the output is a cascoded copy of one diode, and the source is a PMOS mirror of the other, so the pass gate can rise to within about 0.1 V of vdd and turn the pass device off at ff and 125 C. The branch that copies the second diode into the PMOS mirror has the same cascode, so the two mirrors carry the same error and the systematic offset cancels.

The tap is the junction of R1 (``vreg`` to ``tap``) and R2 (``tap`` to vss). A long PMOS copy of ``ibias`` and an NMOS mirror draw Ioffset (about 2 uA) from the tap. The ``intat`` pin is a PMOS diode, and a narrow long PMOS sources a sixteenth of the pin current into the tap, so one trim step of 0.5 uA moves vreg by about 5 mV. The Intat share is kept small because the NTAT current moves by 2 to 5% over the supply range.

A 1.35 pF MIM capacitor from the pass gate to ``vreg`` sets the dominant pole, a 0.6 pF MIM across R1 cancels the pole of the tap, and 6.1 pF of MIM on ``vreg`` is the decoupling.

``ready`` comes from a comparator with the same two-pair input. R1 is split so that ``mark`` sits above the tap, and ``mark`` is compared with ``hn`` and ``hp``. The comparator output goes through a NAND with ``en`` and an inverter. With ``en`` low a PMOS holds the pass gate at vdd and ``ready`` is low.

Ports
-----

=======  =========  ============================================================================
Port     Direction  Description
=======  =========  ============================================================================
vdd      supply     1.2 V (1.14 to 1.26 V)
vss      supply     0 V
en       input      active high, vdd logic
ibias    input      PMOS diode from vdd, the bandgap sinks 10 uA
intat    input      PMOS diode from vdd, the bandgap sinks the NTAT current
vreg     output     ring rail, 0.90 V at tt, 27 C and trim 1000, 0.4 to 2 mA
ready    output     vdd logic, high while vreg is near its target
=======  =========  ============================================================================

Sizing
------

* Each input device is w=16u l=1u at 5 uA. The NMOS diodes and mirrors are w=4u l=1u, and the cascodes are biased from a w=1u l=4u diode at 5 uA, which leaves about 0.2 V across the sink.
* R1 is 330 um of rppd at w=0.5u (172 kOhm) and R2 is 380 um (198 kOhm), so 1 + R1/R2 = 1.87.
* The pass device is w=10u l=0.13u with ten fingers (100 um).
* The loop gain is about 60 dB at tt, with a crossover near 9 MHz (AC runs with the loop broken at the top of the divider and the bandgap as bias, outside the bench).

Rail that holds 400 MHz
-----------------------

The ``rail`` bench runs the ring core of the top level (ring, injection pulse generator, both samplers with their dummies, eight output buffers with 50 fF each, the divider at ratio 1000) from an ideal rail and 0.25 mA into ``iosc``, with the reference and ``inj_en`` low. It steps the rail from 0.65 to 1.15 V in 50 mV and counts the ring's cycles after 12 ns. The figures below are from ``signoff sim signoff/ring_multiplier.toml rail --corner CORNER --at temp=-40,27,125`` on the schematic, about 3.7 minutes a point.

========  =======  =========================  =====================================
Corner    Temp     Rail for 400 MHz           Highest frequency (rail)
========  =======  =========================  =====================================
tt        -40 C    not reached                331 MHz (0.90 V)
tt        27 C     0.90 V                     409 MHz (1.00 V)
tt        125 C    0.77 V                     597 MHz (1.05 V)
ss        -40 C    not reached                290 MHz (0.95 V)
ss        27 C     not reached                345 MHz (1.00 V)
========  =======  =========================  =====================================

At 0.25 mA the ring is rail-limited below its peak, and above the peak its frequency falls slowly with the rail. At a fixed current it runs faster when hot, so the rail must fall with temperature, which is why the sign of the NTAT term is of little use here and its weight is small. Cold and at ss the ring cannot reach 400 MHz at the tt current on any rail, so the temperature drift at fixed code cannot be held within 4% by the rail alone. The regulator places the rail near the peak in those cases. The ss corner at 125 C and the ff corner were not finished in this run.

The bandgap that biases the regulator gives the following at the same nine points (``bandgap`` bench on the schematic, ``signoff sim -j 1 signoff/ring_multiplier.toml bandgap --corner tt,ss_hot,ff_cold --at temp=-40,27,125``, trim 1000, currents at the corner's own vdd).

=========  =======  ==========  ==========  ==========
Corner     Temp     ready_us    ibias_ua    intat_ua
=========  =======  ==========  ==========  ==========
tt         -40 C    0.914       9.98        4.39
tt         27 C     0.889       10.02       4.03
tt         125 C    0.829       10.12       3.57
ss_hot     -40 C    0.921       9.04        3.86
ss_hot     27 C     1.024       9.04        3.55
ss_hot     125 C    0.968       9.14        3.15
ff_cold    -40 C    0.791       11.20       4.98
ff_cold    27 C     0.775       11.22       4.58
ff_cold    125 C    0.701       11.31       4.07
=========  =======  ==========  ==========  ==========

Results
-------

The figures below are from the ``regulator`` bench on the schematic, run with ``signoff sim -j 1 signoff/ring_multiplier.toml regulator --corner CORNER --at temp=-40,27,125`` in about 30 s a point. The bench ramps vdd from 0 V in 1 us with ``en`` and trim 1000 tied through 1 kOhm, biases the regulator from the bandgap, and loads ``vreg`` with a 1:10 NMOS mirror.

=========  =======  ==========  ==========  ==========  ==========  ===========
Corner     Temp     vreg_v      line_mv     load_mv     ready_us    settle_ns
=========  =======  ==========  ==========  ==========  ==========  ===========
tt         -40 C    0.929 V     6.39        1.11        0.954       138
tt         27 C     0.896 V     1.18        1.46        0.913       138
tt         125 C    0.838 V     2.95        2.74        1.586       127
ss_hot     -40 C    0.990 V     3.69        1.25        1.125       176
ss_hot     27 C     0.960 V     0.15        1.55        1.106       173
ss_hot     125 C    0.903 V     4.76        2.26        1.152       164
ff_cold    -40 C    0.869 V     9.94        1.17        0.825       112
ff_cold    27 C     0.836 V     2.60        1.70        1.305       113
ff_cold    125 C    0.775 V     2.07        5.90        5 (none)    67
=========  =======  ==========  ==========  ==========  ==========  ===========

``line_mv`` is the vreg change between 1.14 and 1.26 V at 0.5 mA, ``load_mv`` is vreg at 0.4 mA less vreg at 2 mA, ``ready_us`` is the last rising edge of ready in the first 5 us, and ``settle_ns`` is the time to stay within 1 mV after a 0.2 mA step.

Limitations
-----------

The rail stays inside 0.75 to 1.0 V at all nine points. The line figure misses 3 mV at -40 C at every process corner and at 125 C at ss, because the bandgap's ``ibias_reg`` output moves by 1 to 2% over the supply range when cold and the fixed offset current is a copy of it. At ff and 125 C the load figure is 5.9 mV and ``ready`` does not rise within 5 us, which has not been traced yet. The phase margin is 35 to 55 degrees, so a load step settles in 70 to 180 ns. Mismatch has not been run.

The ``replica_half_ratio`` fault gives both replica halves 0.5 in place of 0.6 of the replica voltages. With it, the regulator bench at ff_cold gives vreg 0.774, 0.748 and 0.688 V at -40, 27 and 125 C, so ``regulator_rail`` fails at 27 and 125 C.
