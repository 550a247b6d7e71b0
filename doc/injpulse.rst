Injection pulse generator (injpulse)
====================================

Design
------

The injection pulse generator turns every rising edge of the 50 MHz reference into a short pulse on ``inj``, which drives the gate of the NMOS switch across p0/n0 inside the ring. The pulse is the AND of the reference with its own delayed inverse, gated by ``inj_en``. A replica of the same path makes ``sclk``, the clock of both samplers, and its rising edge is placed on the instant where the injection makes no correction.

Two inverters buffer ``ref`` into ``rb`` and ``r``. A delay line of four inverters from ``rb`` gives ``d``, the delayed inverse of the reference. A three-input NAND of ``r``, ``d`` and ``inj_en`` followed by an inverter drives ``inj``. At a rising reference edge ``d`` is still high, so ``inj`` rises with ``r`` and falls when ``d`` goes low. The width is therefore three inverter delays of the delay line plus the difference between the two NAND inputs. The ``r`` transistor is placed at the top of the NAND stack, where the two transistors below it are already on, so the start of the pulse does not wait for the stack to discharge. With ``inj_en`` low the NAND output is held at vdd and ``inj`` stays low.

The replica is a NAND of the same size whose ``d`` and ``inj_en`` inputs are tied to vdd, which is the state of the main NAND at every rising reference edge. The replica therefore falls at the same time as the main NAND. Its output inverter has the same NMOS as the ``inj`` driver and a PMOS narrowed to 0.8 um, and it drives the two sampler clocks directly. The heavier load and the weaker pull-up delay the ``sclk`` rise by about 45 ps after the start of the pulse, which is where the stage-0 crossing sits in lock. ``sclk`` stays high while the reference is high and runs whether or not ``inj_en`` is high.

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
sclk    output     sampler clock, rises on the no-correction instant, to both samplers
======  =========  ===================================================================

Sizing
------

The delay line uses minimum-length inverters of w=0.3u (NMOS) and w=0.6u (PMOS) for the first three stages and w=0.5u and 1u for the last, which gives a sharp end to the pulse. The width window of 80 to 150 ps spans a ratio of 1.9, and an inverter delay changes by 1.8 to 2.0 between the fast and slow corners, so the width is set near the geometric middle of the window (110 ps) at tt.

The NAND stacks use w=1.5u NMOS and w=1u PMOS. The ``inj`` driver is w=1u (NMOS) and w=2u (PMOS) into the ring's switch gate (w=1u l=0.13u) and a 3 fF wire. The input inverter is small (w=0.5u and 1u) to keep the load on the reference line low, and the second buffer (w=1u and 2u) drives both NAND inputs.

The ``sclk`` edge is placed by the width of the replica PMOS. At tt, 1 um, 0.8 um and 0.6 um of PMOS put ``sclk`` 186 ps, 196 ps and 216 ps after the reference in the ``injpulse`` bench, so a step of 0.1 um moves the edge by 5 to 10 ps.

The cell contains 28 devices: 4 in the input buffer, 8 in the delay line, 8 in the injection gate and driver, and 8 in the replica.

Results
-------

The figures below are on the schematic at tt (1.2 V, 27 C). The ``injpulse`` bench drives ``ref`` from a pulse source through a kit inverter and ``inj_en`` from a kit inverter, loads ``inj`` with the ring (rail 0.9 V, iosc 0.4 mA) and ``sclk`` with both samplers. It is run with ``signoff sim signoff/ring_multiplier.toml injpulse --corner tt`` and takes about 8 s. Times are taken at vdd/2 from the rising edge of ``ref``.

=============  ========  ==============================================
Figure         Value     Definition
=============  ========  ==============================================
``width_ps``   110 ps    width of the ``inj`` pulse
``delay_ps``   204.5 ps  ``ref`` to the centre of the ``inj`` pulse
``sclk_ps``    196 ps    ``ref`` to the rising ``sclk`` edge
=============  ========  ==============================================

Injection bench
---------------

The ``injection`` bench judges the placement of ``sclk`` on the ring it injects (the specification's injection_skew row, at most 15 ps). It contains the ring, injpulse and both samplers, with the ring rail at 0.9 V through 2 Ohm and iosc from a current source. Every ring node carries the load it has in the ring multiplier: the switch or its dummy inside the ring, a sampler input (the two live samplers on p0/n0 and p2/n2, a PMOS gate of the sampler input size on p1/n1 and p3/n3), two outbuf input gates (NMOS w=1u l=0.13u) and a 5 fF wire.

The bench first sets the free-running frequency with injection off. It measures the frequency from the rising stage-0 crossings between 12 and 36 ns and corrects iosc by secant steps until the ring runs at 400 MHz. The last free run also gives the stage-0 crossings against the first ``sclk`` edge, and the reference is delayed so that the first injection lands on the rising crossing, or in the second lock run on the falling one. Each lock run lasts seven reference cycles with injection enabled. The skew is ``sclk`` minus the stage-0 crossing (p0 - n0 = 0) within half a ring period of ``sclk``, in the last cycle. At zero frequency error in steady lock that crossing is the no-correction instant. Crossings are interpolated between time points, so none of the measures can fail.

It is run with ``signoff sim signoff/ring_multiplier.toml injection --corner tt`` and takes about 11 minutes.

=====================  ==========  ==========================================================
Figure                 Value       Definition
=====================  ==========  ==========================================================
``skew_rise_ps``       -3.30 ps    ``sclk`` minus the crossing, locked on the rising crossing of p0
``skew_fall_ps``       -3.32 ps    ``sclk`` minus the crossing, locked on the falling crossing of p0
``skew_ps``            3.32 ps     larger magnitude of the two (limit 15 ps)
``crossing_rise``      0           decision of the p2/n2 sampler when locked on the rising crossing
``crossing_fall``      1           decision of the p2/n2 sampler when locked on the falling crossing
``iosc_ma``            0.2593 mA   tuning current after the secant steps
``free_mhz``           400.0 MHz   free-running frequency at that current
``free_error_ppm``     -3.7 ppm    its error against 400 MHz
``settle_rise_ps``     0.047 ps    change of skew_rise_ps over the last reference cycle
``settle_fall_ps``     0.019 ps    change of skew_fall_ps over the last reference cycle
=====================  ==========  ==========================================================

In lock the crossing sits 3.3 ps after ``sclk`` on both crossings, which is about 5 ps ahead of the centre of the injection pulse. The lock error shrinks by a factor of 2 or more every reference cycle. The corners have not been run.

The skew is taken at the ``sclk`` edge itself. The samplers decide on the ring about 70 ps later (the ``aperture_ps`` figure of the sampler), which must be accounted for before the loop is closed.
