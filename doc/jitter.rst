Random jitter estimate (jitter)
===============================

The ring's random jitter in lock is estimated from two kinds of simulation that ngspice can make: the ring's response to small charge kicks, which gives its impulse sensitivity function (ISF), and ``.noise`` at fixed bias points, which gives the device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no simulated waveform carries random jitter, and the jitter of a noiseless run is never read as random jitter. Every figure on this page is a model estimate built from simulated sensitivities and densities on the schematic netlists.

The ring's own noise and the noise on its current and rail modulate its phase, which accumulates without bound in the free-running ring. Each reference edge removes a fraction beta of the accumulated error, so in lock that noise is high-pass filtered, at a corner that grows with beta (5.8 MHz at tt, where beta is near 1). The reference is taken as ideal.

Method
------

The testbench ``jitter`` is a Python script (``benches/jitter.py``) that signoff runs as a command bench with all eight cells. It works on the whole ring multiplier netlist at the corner, with the deck of ``benches/toplevel.py`` (regulated rail, samplers on their sclk, divider, eight output buffers into 50 fF), and hands what it measures to ``model/jitter_budget.py``. The specification's rows random_jitter (at most 8 ps rms) and random_jitter_stretch (at most 6 ps, printed only) hold ``rj_ps`` at tt.

===================  =============================================================================================
Run                  What it gives
===================  =============================================================================================
start                operating point at code 1606 by gmin and source stepping, the nodesets of every later run
free_first, second   the 400 MHz code from a power-law secant over two free runs (``toplevel.target_code``)
kicks                the ISF, the bias points of one cycle, the frequency against the mirror current and the rail
noise                ``.noise`` at 12 bias points of the cycle, on the mirror gate and on the rail
injected             the injection strength beta
===================  =============================================================================================

Impulse sensitivity
~~~~~~~~~~~~~~~~~~~

The kick run is one transient at the rounded 400 MHz code, with the reference held low so that the samplers stay in reset and the ring runs exactly periodic between kicks. A current source puts 24 trapezoidal kicks of 0.5 fC (15 ps wide) into ``p0``, each two whole cycles and a twentieth of a cycle after the last, so that 20 positive kicks spread over one cycle. After every fifth positive kick a negative kick follows two whole cycles later, at the same phase. The kicks are timed from the free run's period in the cycles that hold no sampling edge, scaled to the code.

Every crossing of stage 0 over the kicks, rising and falling, is fitted at once by least squares, as a grid of half periods with an offset on the falling ones and a quadratic drift, plus one step at each kick. The first crossing after a kick is left out of the fit while the swing recovers. With the rising crossings alone only one crossing would remain between kicks, and the period would trade against a common part of every step. The ISF is minus the step over the charge (seconds a coulomb), against the kick's phase from the last rising crossing, so a positive value is a phase advance.

The bench checks that the charge stays linear: every negative kick must give its partner's sensitivity within 15% of the ISF's peak, or the bench fails. Note that two positive kicks at nearly the same phase, early and late in the run, already differ by up to 10% of the peak at tt (3.12 and 4.50 ps/fC at 0.065 and 0.055 of a cycle), and the limit is set above that spread. A trial at 0.5 fC gave the same spread in ps/fC, so it is not the crossings' numerical noise, which would double there. The fit's residual and the largest departure are printed.

Device noise
~~~~~~~~~~~~

The bias points are the eight ring node voltages at 12 evenly spaced phases of the last whole cycle before the first kick. The noise run holds the eight ring nodes at each point with voltage sources and reads the current into ``p0`` through a current-controlled source of 1 Ohm, which adds no noise of its own. ``.option sparse`` selects the Sparse solver because KLU breaks ``.noise``. ngspice gives every device's contribution (``pts_per_summary`` of 1), so the density into ``p0`` is the sum over the ring's own devices (``xring``, its mirror diode left out). The bench checks that the devices' powers add up to the output noise, within 1% above and 10% below, which catches a density read as power or as amplitude.

At the first bias point two more ``.noise`` runs give the noise voltage on the mirror gate ``iosc`` and on the rail ``vreg``. The mirror gate's density from the DAC, its bandgap bias and the ring's mirror diode is divided by the gate's impedance, from a probe current source on ``iosc``, into a current density. The rail's density is the sum over the regulator and the bandgap. The bandgap therefore appears in both, as two parts whose correlation is left out.

Sensitivities and injection strength
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the kicks and four quiet cycles, the kick run adds 3 uA to the mirror current for 20 ns, then removes it and draws 2 mA from ``vreg``. The frequency over the last 8 ns of each step, against the quiet cycles, gives the sensitivity to the mirror current (Hz/A) and, with the rail's mean over the same window, to the rail (Hz/V). The load ramps in over 10 ns and the rail window starts 30 ns after the ramp begins, because a 50 ps step pulled the rail of the regulator of this release 180 mV down and 12 ns later it still rang 1 mV above its level. With the ramp the rail settles 3.0 mV down at tt, close to its DC load regulation.

The injected run is the free run at the code nearest the target with injection on from the reference edge at 22 ns, the free-running crossing of stage 0 placed 320 ps after that edge (about 100 ps late of the lock point at tt). The error is read on the crossing one ring cycle ahead of each of the next pulses, after a free reference cycle, so the lock point and the samplers' load, which repeat every cycle, drop out of the differences. Beta is one less the ratio of the second correction to the first. The bench fails if the first pulse moves the ring by less than 20 ps, or if beta lies outside 0 to 2.

Budget
~~~~~~

``model/jitter_budget.py`` works on the one-sided density of the free-running ring's time error, S_x(f) in s^2/Hz, with w = 2 pi f:

- ring thermal: 8 nodes times the cycle mean of h(t)^2 S_w(t), over w^2, where h is the ISF and S_w the white part of the density into ``p0`` at the instant t, both interpolated periodically between their samples;
- ring flicker: 8 nodes times the square of the cycle mean of h(t) sqrt(K(t)), over f w^2, where K/f is the flicker part;
- DAC and regulator: (k / f0)^2 S(f) / w^2, with k the sensitivity to the mirror current or the rail and S its density.

The white and flicker parts are a non-negative least-squares fit of S_w + K/f to each bias point's density up to the carrier. The eight ring nodes are taken to carry the same ISF and noise, shifted in phase, and their devices to be independent. The injection is a first-order sampled correction, ``e[k+1] = (1 - beta) e[k] + n[k]``, where n[k] is the error that the free-running ring adds in reference cycle k. Its squared transfer to the locked ring, with fref = 50 MHz, is::

  H2(f) = 4 sin^2(pi f / fref) / (1 + (1 - beta)^2 - 2 (1 - beta) cos(2 pi f / fref))

The rms jitter of each source is the square root of the integral of S_x H2 from 10 kHz to 25 MHz, and ``rj_ps`` is their root sum of squares. L(f) for the plot is (2 pi 400 MHz)^2 S_x / 2.

Figures
-------

=====================  =======  ==================================================================
Figure                 Unit     Definition
=====================  =======  ==================================================================
rj_ps                  ps       random jitter in lock, 10 kHz to 25 MHz, all sources, model estimate
ring_thermal_ps        ps       part of the ring's own devices through the ISF's rms
ring_flicker_ps        ps       part of the ring's own devices through the ISF's mean
dac_ps                 ps       part of the DAC, its bias and the mirror diode through the current
regulator_ps           ps       part of the regulator and its bias through the rail
free_rj_ps             ps       the same band without injection, for comparison
beta                            fraction of a phase error that one pulse removes
corner_mhz             MHz      offset at which the injection's high-pass passes half the power
isf_rms_ps_per_fc      ps/fC    rms of the ISF over the cycle
isf_dc_ps_per_fc       ps/fC    mean of the ISF over the cycle
rail_pct_per_mv        %/mV     frequency change with the rail
current_pct_per_ua     %/uA     frequency change with the mirror current
bench_minutes          min      the bench's wall time
=====================  =======  ==================================================================

The bench writes ``jitter_inputs.json`` with everything the budget takes. ``make plots`` draws ``doc/phase_noise.png`` from the copy kept in ``doc/plots/phase_noise_tt.json``, and ``make plots RECORD=1`` first refreshes that copy from the last sign-off run under ``build/signoff``.

Results
-------

The figures below are model estimates from this release's bench at tt (``signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt``). The extracted column comes from the netlists of 558ca68, with the drawn ring and a regulator fitted to it; the schematic column from the release before's bench (kicks of 1 fC, a 50 ps load step) on the netlists that this release keeps. This release's bench on those netlists gave 50.64 ps (rail 50.04, DAC 6.61, ring thermal 3.62 and flicker 1.96 ps, beta 1.016, 0.301%/mV). ``doc/phase_noise.png`` shows this release's bench on the schematic, recorded from the spec run of 1fc8706 (``signoff run -j 5 --only spec signoff/ring_multiplier.toml`` on a clean clone), which gave the same 50.64 ps.

=====================  ==============  ==============  =====================
Source                 extracted (ps)  schematic (ps)  architecture budget
=====================  ==============  ==============  =====================
ring thermal           4.20            3.73            2
ring flicker           2.54            2.08            1
DAC and mirror         5.00            6.59            1 with the regulator
regulator rail         67.56           47.10
total (rj_ps)          67.92           47.75           2.6
=====================  ==============  ==============  =====================

The specification's row random_jitter (at most 8 ps) is missed by a factor of eight, and so is the stretch row (6 ps). The rail's noise sets the figure.

=======================================  =================  ================
Quantity                                 extracted          schematic
=======================================  =================  ================
400 MHz code (secant), code run          1613.63, 1614      1606.60, 1607
ring period, reference held              2481.99 ps         2483.17 ps
ISF rms, mean                            6.72, -1.06 ps/fC  6.33, -1.58 ps/fC
largest negative-kick departure          3.7% of the peak   9.1% of the peak
kick charge                              0.5 fC             1 fC
kick fit residual                        0.103 ps rms       0.127 ps rms
frequency against the rail               0.400 %/mV         0.284 %/mV
frequency against the mirror current     0.0688 %/uA        0.1063 %/uA
beta (first and second correction)       0.868              1.016
high-pass corner                         5.14 MHz           5.82 MHz
free-running jitter in the band          6394 ps            5149 ps
=======================================  =================  ================

Every pulse removes most of the error, so the locked ring carries about the error that one reference cycle of 20 ns accumulates, and the injection passes the noise of the ring's frequency above about 5 MHz unchanged. A rail noise of v rms then gives about the rail sensitivity times v times 20 ns of jitter. The extracted ring follows its rail more closely and its current less closely than the schematic did, so the rail's share grew and the DAC's fell. For 8 ps the rail's noise in the band has to come down by about eight times at the same sensitivity. Each source comes from one run, and the parts are added as independent.

What is estimated and what is not
---------------------------------

- The device noise is taken at bias points with the ring nodes held. The density at each instant of the cycle is the one of a held circuit at that instant's voltages, interpolated between 12 points, which is the usual cyclostationary approximation and not a periodic noise analysis.
- The ISF is measured on ``p0`` only, and the other seven nodes are taken to be the same, shifted. The noise into ``p0`` includes the switch of stage 0, and the samplers and buffers on the node are left out of the ring's part.
- Noise above 25 MHz that aliases into the band at the reference rate is left out, and the jitter is the error just ahead of a pulse, the largest of the cycle.
- The injection pulse generator's own timing noise, which the locked ring follows below the corner, is not estimated. The reference is ideal.
- The bandgap's share in the DAC and in the regulator is counted twice as independent.
- The estimate is made at tt only, because the specification's row is at tt.
