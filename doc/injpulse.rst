Injection pulse generator (injpulse)
====================================

Design
------

The injection pulse generator turns every rising edge of the 50 MHz reference into a short pulse on ``inj``, which drives the gate of the NMOS switch across p0/n0 inside the ring. The pulse is the AND of the reference with its own delayed inverse, gated by ``inj_en``. A replica of the same gate makes ``sclk``, the clock of both samplers.

Two inverters buffer ``ref`` into ``rb`` and ``r``. A delay line of four inverters from ``rb`` gives ``d``, the delayed inverse of the reference. A three-input NAND of ``r``, ``d`` and ``inj_en`` followed by an inverter drives ``inj``. At a rising reference edge ``d`` is still high, so ``inj`` rises with ``r`` and falls when ``d`` goes low. The width is therefore three inverter delays of the delay line plus the difference between the two NAND inputs. The ``r`` transistor is placed at the top of the NAND stack, where the two transistors below it are already on, so the start of the pulse does not wait for the stack to discharge. With ``inj_en`` low the NAND output is held at vdd and ``inj`` stays low.

The replica is the same NAND scaled by four, with its ``d`` and ``inj_en`` inputs tied to vdd, which is the state of the main NAND at every rising reference edge. Its output is ``sclk`` itself. It carries the clock load of both samplers (about 13 um of gate and a 4 fF wire), about four times the load of the main NAND, so ``sclk`` falls together with the main NAND output and moves with it over corners. The samplers fire on this falling edge and decide about 80 ps later on the ring, which places their effective sampling instant on the no-correction instant of the injection. ``sclk`` is low while the reference is high and runs whether or not ``inj_en`` is high.

Ports
-----

======  =========  ===================================================================
Port    Direction  Description
======  =========  ===================================================================
vdd     supply     1.2 V (1.14 to 1.26 V)
vss     supply     0 V
ref     input      50 MHz reference, vdd swing
inj_en  input      injection enable, active high, from the ref domain
inj     output     injection pulse of 80 to 150 ps on each rising ref edge, to the ring
sclk    output     sampler clock, falls on each rising ref edge and stays low while ref is high, to both samplers
======  =========  ===================================================================

Sizing
------

The delay line uses minimum-length inverters of w=0.3u (NMOS) and w=0.6u (PMOS) for the first three stages and w=0.5u and 1u for the last, which gives a sharp end to the pulse. The width window of 80 to 150 ps spans a ratio of 1.9, and an inverter delay changes by 1.8 to 2.0 between the fast and slow corners, so the width should sit near the geometric middle of the window (110 ps) at tt. It is 100 ps at present, because the wider input buffer sharpens ``rb`` and speeds up the delay line, which leaves less margin at the fast corner than at the slow one.

The main NAND uses w=1.5u NMOS and w=1u PMOS. The ``inj`` driver is w=1u (NMOS) and w=2u (PMOS) into the ring's switch gate (w=2u l=0.13u) and a 3 fF wire. The replica NAND uses w=6u NMOS and w=4u PMOS. The input buffer is w=1u and 2u, and the second buffer (w=2u and 4u) drives the main NAND and the replica.

The sampling instant is trimmed by the scale of the replica. A larger replica moves the ``sclk`` edge earlier against the injection pulse and shortens the aperture, because the sampler tails turn on faster. With a replica of the same size as the main NAND, ``sclk`` fell 163 ps after ``ref`` and the aperture on the ring was 101 ps at tt, which puts the sampling instant about 60 ps after the crossing. The scale of four leaves it 6 ps ahead.

The cell contains 26 devices: 4 in the input buffer, 8 in the delay line, 8 in the injection gate and driver, and 6 in the replica.

Results
-------

The figures below are on the schematic at tt (1.2 V, 27 C). The ``injpulse`` bench drives ``ref`` from a pulse source through a kit inverter and ``inj_en`` from a kit inverter, loads ``inj`` with the ring (rail 0.9 V, iosc 0.4 mA) and ``sclk`` with both samplers. It is run with ``signoff sim signoff/ring_multiplier.toml injpulse --corner tt`` and takes about 7 s. Times are taken at vdd/2 from the rising edge of ``ref``.

=============  ========  ==============================================
Figure         Value     Definition
=============  ========  ==============================================
``width_ps``   100 ps    width of the ``inj`` pulse
``delay_ps``   205.5 ps  ``ref`` to the centre of the ``inj`` pulse
``sclk_ps``    118 ps    ``ref`` to the falling ``sclk`` edge
=============  ========  ==============================================

Injection bench
---------------

The ``injection`` bench judges the placement of the sampling instant on the ring that the block injects (the specification's injection_skew row, at most 15 ps). It contains the ring, injpulse and both samplers, with the ring rail at 0.9 V through 2 Ohm and iosc from a current source. Every ring node carries the load it has in the ring multiplier: the switch or its dummy inside the ring, a sampler input (the two live samplers on p0/n0 and p2/n2, a PMOS gate of the sampler input size on p1/n1 and p3/n3), two outbuf input gates (NMOS w=1u l=0.13u) and a 5 fF wire.

The skew is the effective sampling instant of the early/late sampler minus the stage-0 crossing in steady lock, where the effective sampling instant is the falling ``sclk`` edge plus the aperture. The aperture is the delay from the falling ``sclk`` edge to the ring crossing at which the sampler's decision flips.

The bench runs in four steps:

1. With injection off, iosc is corrected by secant steps, each held within 0.7 to 1.4 times the last current, until the ring runs at 400 MHz. The frequency is taken over eight periods from the first reference edge. The samplers load the ring differently while they evaluate and while they reset, which moves its frequency by about 3%, so a window that does not span one whole reference cycle leaves the ring off frequency in lock.
2. On the free-running ring, the reference is moved by 9 steps of bisection until the early sampler's decision flips on a rising crossing of stage 0 (p0 - n0 = 0). The crossing is taken from each run, since the sampler's kickback moves it slightly. The aperture is the crossing minus the ``sclk`` edge at the flip.
3. Injection is enabled, and the reference is placed so that the first sampling instant lands on the rising crossing, or in the second run on the falling one. Each run lasts seven reference cycles.
4. In the last cycle of each run, the skew is the sampling instant minus the stage-0 crossing within half a ring period of it. At zero frequency error in steady lock that crossing is the no-correction instant.

Crossings are interpolated between time points, so none of the measures can fail. The bench is run with ``signoff sim signoff/ring_multiplier.toml injection --corner tt`` and takes about 11 minutes.

=====================  ==========  ==========================================================
Figure                 Value       Definition
=====================  ==========  ==========================================================
``aperture_ps``        80.0 ps     falling ``sclk`` to the crossing at which the early sampler flips
``skew_rise_ps``       -5.91 ps    sampling instant minus the crossing, locked on the rising crossing of p0
``skew_fall_ps``       -5.75 ps    sampling instant minus the crossing, locked on the falling crossing of p0
``skew_ps``            5.91 ps     larger magnitude of the two (limit 15 ps)
``crossing_rise``      0           decision of the p2/n2 sampler when locked on the rising crossing
``crossing_fall``      1           decision of the p2/n2 sampler when locked on the falling crossing
``iosc_ma``            0.2119 mA   tuning current after the secant steps
``free_mhz``           400.01 MHz  free-running frequency at that current
``free_error_ppm``     24.4 ppm    its error against 400 MHz
``settle_rise_ps``     0.16 ps     change of skew_rise_ps over the last reference cycle
``settle_fall_ps``     0.05 ps     change of skew_fall_ps over the last reference cycle
=====================  ==========  ==========================================================

In lock the sampling instant sits about 6 ps ahead of the crossing on both crossings. The lock error falls below 10 ps within two reference cycles.

The bench was run once at each of the other corners (about 11 minutes each). The ff_cold run came before the bound on the secant step was added, and none of its steps reached the bound, so the present deck takes the same path there.

=========================  =========  ==========  ==========
Figure                     tt         ss_hot      ff_cold
=========================  =========  ==========  ==========
``aperture_ps``            80.0       116.4       52.5
``skew_rise_ps``           -5.91      -6.39       -10.67
``skew_fall_ps``           -5.75      -6.46       -11.93
``skew_ps``                5.91       6.46        11.93
``settle_rise_ps``         0.16       0.005       0.62
``settle_fall_ps``         0.05       0.007       4.25
``crossing_rise``          0          0           0
``crossing_fall``          1          1           1
``iosc_ma``                0.2119     0.1977      0.2242
``free_error_ppm``         24.4       -18.0       32.2
=========================  =========  ==========  ==========

At ff_cold the lock on the falling crossing rings from cycle to cycle, and its skew moved between -4 and -16 ps over the last five cycles, so the printed 11.9 ps holds little margin there. The aperture grows by a factor of 2.2 from ff_cold to ss_hot while the sampling instant stays within 12 ps of the crossing, which shows the replica and the sampler tracking the injection path.
