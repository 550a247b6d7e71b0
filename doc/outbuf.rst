Output buffer (outbuf)
======================

Design
------

The output buffer moves one ring phase from the ``vreg`` swing to a full ``vdd`` swing and drives an external 50 fF load. Eight identical instances are placed, one on each phase, and each ring node carries the ``inp`` of one instance and the ``inn`` of another, so every node sees the same buffer load.

The input stage is a cross-coupled level shifter. Two NMOS pull-downs take ``inp`` and ``inn`` and pull ``shift_x`` and ``shift_y`` down, and two cross-coupled PMOS keepers on ``vdd`` restore the high side. The keepers are long and narrow, so a pull-down at a ring level of about 0.53 V is enough to flip the stage. When ``inp`` rises, ``shift_x`` falls under its pull-down, and three inverters carry that edge to ``out``. Every rising edge of ``out`` is thus started by a pull-down rather than by a keeper, and ``out`` is in phase with ``inp``. A dummy inverter of the same size on ``shift_y`` keeps the two shifter nodes equally loaded.

The falling edge of ``out`` waits for ``shift_x`` to be restored by its keeper, which makes the high time longer than the low time (duty cycle 62%). Only the rising edges carry the phase information.

``vreg`` is not used inside the cell. The port is kept because the interface is fixed for all instances.

Ports
-----

======  =========  ===============================================================
Port    Direction  Description
======  =========  ===============================================================
vdd     supply     1.2 V (1.14 to 1.26 V)
vreg    supply     ring rail, not connected inside
vss     supply     0 V
inp     input      ring phase, 0 to vreg swing
inn     input      complementary ring phase
out     output     vdd swing, in phase with inp, into 50 fF
======  =========  ===============================================================

Sizing
------

The cell has 12 devices: four in the level shifter, a first inverter and its dummy, and two inverters of the output chain.

* The pull-downs are w=1u l=0.26u. In this kit a 0.26 um NMOS conducts more than a 0.13 um one at the low gate voltages of the ring (24 against 10 uA per um at 0.55 V), and it loads each ring node with about 2.5 fF.
* The keepers are w=0.3u l=0.5u and carry 18 uA at full gate drive. A pull-down passes this current at a gate voltage of 0.53 V, just above the middle of a 0.9 V swing.
* The output chain steps up by about three per stage (w=0.8u/0.4u, 2u/1u, 6u/3u for PMOS/NMOS). By hand estimate the last stage delivers about 0.8 mA and charges 50 fF to mid-swing in about 40 ps.

Results
-------

The buffer is judged in the ``ring`` bench, whose setup is described in the ring documentation. Its phase spacing figures are given there.

The ``outbuf`` bench drives eight pairs of buffers with ring-like edges (0.35 ns rise and 1.1 ns fall, 0.9 V swing, through 2 kOhm). Each node carries the ``inp`` of one instance and the ``inn`` of the other, and each output drives 50 fF and a copy of the divider's clock input. The delay is taken from the input crossing to ``out`` at vdd/2, on the rising crossing for the first buffer of each pair and on the falling crossing for its neighbour. With ``--samples`` every instance draws its own mismatch, and ``delay_sigma_ps`` is the standard deviation over the 16 instances of one sample. ``node_cap_ff`` is the charge drawn from one ring node over its rising edge and high level, divided by the swing.

=================  ========  ===========================================================
Figure             tt        Note
=================  ========  ===========================================================
delay_ps           282.3 ps  rising crossing to rising ``out``
delay_fall_ps      584.4 ps  falling crossing to falling ``out``
slew_mv_ps         3.24      mV/ps, slope of the input difference at the crossing
supply_ua          56.0 uA   vdd current of one instance with its load
node_cap_ff        6.75 fF   ``inp`` of one instance and ``inn`` of another
delay_sigma_ps     4.21 ps   RMS of 4.06, 3.74, 4.29 and 4.70 ps over four samples
=================  ========  ===========================================================

The figures are schematic results of ``signoff sim -j 1 signoff/ring_multiplier.toml outbuf --corner tt``, and the last row of the same command with ``--samples 4``. The spread splits into 2.85 ps from the pull-downs, 1.93 ps from the second and output inverters, 1.69 ps from the first inverter and 0.45 ps from the keepers (failure note on the matching floor).

On the ring bench at ff, 1.26 V and 125 C with the rail held at 0.636 V (see the ring documentation), all eight buffers switched on every cycle and the largest phase error was 0.11 ps without mismatch.

At ff and -40 C with a 0.74 V swing, ``node_cap_ff`` reads 6.98 fF at a vdd of 1.14 V and 7.16 fF at 1.26 V (the bench with the swing set to 0.74 V, run by ngspice on the kit's ff models, schematic). That part of the load follows vdd through the pull-down's drain, which swings to vdd. Tying the eight buffers to a fixed 1.20 V lowers the supply bench's drift at ff_cold from 1.60% to 1.37%, while the bias and the rail carry the rest (failure note on the supply drift).

Limitations
-----------

The buffer switches on the single-ended level of ``inp`` rather than on the crossing of ``inp`` and ``inn``, so the shape of each ring edge enters its delay. Crossing detectors built on a PMOS pair were tried at the 0.80 V operating point and not adopted. Their input pair cannot have more gate area than the level shifter's pull-downs without moving the ring's current, and their slower internal nodes spread the delay by 12 to 17 ps (sigma, 20 seeds of an earlier probe deck) against 3.8 ps. On the ring bench one of them raised the spacing error in five of six mismatch samples. The failure notes on the mirror-loaded detector, the input pair's ring load and the crossing-detector mismatch give the figures.

Guard devices between the pull-downs and the shifter nodes hold the ring's load flat over vdd, but they cost the divider about half of its speed margin at ss_hot and broke the operating point of the supply bench (failure note on the outbuf guard devices). The spread cannot be halved without about four times the pull-down gate area on each ring node (failure note on the matching floor).
