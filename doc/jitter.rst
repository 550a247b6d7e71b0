Random jitter estimate (jitter)
===============================

The ring's random jitter in lock is estimated from two kinds of simulation that ngspice can make: the ring's response to small charge kicks, which gives its impulse sensitivity function (ISF), and ``.noise`` at fixed bias points, which gives the device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no simulated waveform carries random jitter, and the jitter of a noiseless run is never read as random jitter. Every figure on this page is a model estimate built from simulated sensitivities and densities on the schematic netlists.

The ring's own noise and the noise on its current and rail modulate its frequency, so the free-running phase wanders without bound. Each reference edge removes a fraction beta of the error, and through the next 20 ns the error grows again from what the pulse left. The output therefore carries an error that restarts every reference cycle. The specification's figure, the output's phase noise integrated from 10 kHz to 25 MHz, follows that error's course through the cycle, not the error just before the next pulse, which is the largest of the cycle. The tracking loop takes off the slowest part through the DAC. The reference is taken as ideal.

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

The kick run is one transient at the rounded 400 MHz code, with the reference held low so that the samplers stay in reset and the ring runs exactly periodic between kicks. A current source puts 24 trapezoidal kicks of 0.5 fC (15 ps wide) into ``p0``, each two whole cycles and a twentieth of a cycle after the last, so that 20 positive kicks spread over one cycle. After every fifth positive kick a negative kick follows two whole cycles later, at the same phase. The kicks are timed from the free run's period in the cycles that hold no sampling edge, scaled to the code. The kick run takes a largest time step of 10 ps, about 250 steps a cycle, where every other run of the deck takes 50 ps. The ring's current puts a ripple of about 0.3 mV peak to peak on ``vreg`` at eight times its frequency, and at 50 ps that ripple got six points a cycle. The breakpoints of each kick then moved the time grid against the ripple, and the rail's numerical error moved the crossings enough that a negative kick read -0.03 ps/fC against its partner's -4.52 at tt. With an ideal source on ``vreg`` the same 50 ps step gave a clean fit.

Every crossing of stage 0 over the kicks, rising and falling, is fitted at once by least squares, as a grid of half periods with an offset on the falling ones and a quadratic drift, plus one step at each kick. The first crossing after a kick is left out of the fit while the swing recovers. With the rising crossings alone only one crossing would remain between kicks, and the period would trade against a common part of every step. The ISF is minus the step over the charge (seconds a coulomb), against the kick's phase from the last rising crossing, so a positive value is a phase advance.

The bench checks that the charge stays linear: every negative kick must give its partner's sensitivity within 15% of the ISF's peak, or the bench fails. The limit was set above the spread of two positive kicks at nearly the same phase, early and late in the run, which reached 10% of the peak at tt with the 50 ps step (3.12 and 4.50 ps/fC at 0.065 and 0.055 of a cycle). The fit's residual and the largest departure are printed. At the 10 ps step the negative kicks stay within 2.0% of the peak at tt and the residual is 0.051 ps rms (Results).

Device noise
~~~~~~~~~~~~

The bias points are the eight ring node voltages at 12 evenly spaced phases of the last whole cycle before the first kick. The noise run holds the eight ring nodes at each point with voltage sources and reads the current into ``p0`` through a current-controlled source of 1 Ohm, which adds no noise of its own. ``.option sparse`` selects the Sparse solver because KLU breaks ``.noise``. ngspice gives every device's contribution (``pts_per_summary`` of 1), so the density into ``p0`` is the sum over the ring's own devices (``xring``, its mirror diode left out). The bench checks that the devices' powers add up to the output noise, within 1% above and 10% below, which catches a density read as power or as amplitude.

At the first bias point two more ``.noise`` runs give the noise voltage on the mirror gate ``iosc`` and on the rail ``vreg``. The mirror gate's density from the DAC, its bandgap bias and the ring's mirror diode is divided by the gate's impedance, from a probe current source on ``iosc``, into a current density. The rail's density is the sum over the regulator and the bandgap. The bandgap therefore appears in both, as two parts whose correlation is left out.

Sensitivities and injection strength
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the kicks and four quiet cycles, the kick run adds 3 uA to the mirror current for 20 ns, then removes it and draws 2 mA from ``vreg``. The frequency over the last 8 ns of each step, against the quiet cycles, gives the sensitivity to the mirror current (Hz/A) and, with the rail's mean over the same window, to the rail (Hz/V). The load ramps in over 10 ns and the rail window starts 30 ns after the ramp begins, because a 50 ps step pulled the rail of the regulator of this release 180 mV down and 12 ns later it still rang 1 mV above its level. With the ramp the rail settles 4.5 mV down at tt.

The injected run is the free run at the code nearest the target with injection on from the reference edge at 22 ns, the free-running crossing of stage 0 placed 320 ps after that edge (about 100 ps late of the lock point at tt). The error is read on the crossing one ring cycle ahead of each of the next pulses, after a free reference cycle, so the lock point and the samplers' load, which repeat every cycle, drop out of the differences. Beta is one less the ratio of the second correction to the first. The bench fails if the first pulse moves the ring by less than 20 ps, or if beta lies outside 0 to 2.

Budget
~~~~~~

``model/jitter_budget.py`` works on the one-sided density of the free-running ring's fractional frequency, S_y(f) in 1/Hz, by source:

- ring thermal: 8 nodes times the cycle mean of h(t)^2 S_w(t), where h is the ISF and S_w the white part of the density into ``p0`` at the instant t, both interpolated periodically between their samples;
- ring flicker: 8 nodes times the square of the cycle mean of h(t) sqrt(K(t)), over f, where K/f is the flicker part;
- DAC and regulator: (k / f0)^2 S(f), with k the sensitivity to the mirror current or the rail and S its density, held at its last value above the sweep's 1 GHz.

The white and flicker parts are a non-negative least-squares fit of S_w + K/f to each bias point's density up to the carrier. The eight ring nodes are taken to carry the same ISF and noise, shifted in phase, and their devices to be independent. The free-running time error has the density S_x = S_y / w^2, with w = 2 pi f.

Transfer in lock
~~~~~~~~~~~~~~~~

With T = 20 ns and e[k] the error just before pulse k, the error in cycle k is::

  x(kT + t) = (1 - beta) e[k] + (integral of y from kT to kT + t) - u[k] t,   0 <= t < T
  u[k+1]    = u[k] + a e[k] / T

where u is the tracker's frequency correction, held by the DAC over the cycle, and a its gain. A frequency noise at f therefore reaches the output at f and, through the restart, at every f + n fref. The Fourier series of one cycle gives, with s = j 2 pi f / fref and z = exp(s)::

  Q(f)     = (z - 1)^2 (beta z s + a) / (z s^2 ((z - 1 + beta)(z - 1) + a))
  S_out(f) = S_x(f) |1 - Q(f)|^2 + |Q(f)|^2 (sum over n != 0 of S_x(|f - n fref|))
  S_e(f)   = |z - 1|^4 / |(z - 1 + beta)(z - 1) + a|^2 (sum over all n of S_x(|f - n fref|))

S_out is the output's phase noise as a time density, and S_e that of the error before each pulse, folded into 0 to fref/2. With a = 0 the factor of S_e is the transfer 4 sin^2(pi f / fref) / (1 + (1 - beta)^2 - 2 (1 - beta) cos(2 pi f / fref)) of the previous budget, which left out the aliases. The alias sums run over 200 harmonics and the rest is summed in closed form with the trigamma function.

``rj_ps`` is the root sum of squares of the parts, each the root of the integral of its S_out over exactly 10 kHz to 25 MHz. ``peak_ps`` is the same for S_e. L(f) for the plot is (2 pi 400 MHz)^2 S_out / 2.

The tracker moves the code by g = 1/32 LSB a cycle in lock, on the sign of the error before the pulse (register gains 0 to 2 all give this step). The sign of a Gaussian error of rms sigma passes sqrt(2/pi)/sigma of it, so::

  a = sqrt(2/pi) g kappa T / sigma

where kappa is the fractional frequency of one LSB (the search's power-law exponent over the code) and sigma the rms of e[k] from 1 kHz to fref/2 with the same a in the loop. The budget solves this for a. The tracker's bandwidth on noise, a fref / (2 pi beta), is printed as ``tracking_khz``. It lies far below the 0.7 MHz that the model gives for a frequency step, where the tracker slews at its step.

Closed forms
~~~~~~~~~~~~

With the tracker left out (a = 0), a white frequency noise of density h0 gives, with theta = 2 pi f / fref::

  S_out(f) = h0 / w^2 (1 + beta^2 (1 - 2 sin(theta) / theta) / (1 + (1 - beta)^2 - 2 (1 - beta) cos(theta)))

At beta = 1 the error before the pulse is white at h0 T^2, and over the band the output's figure is 0.534 of it. The cycle's mean alone would give 0.577, but part of its spectrum lies above 25 MHz.

A frequency error y of rms sigma_y whose spectrum lies far below fref holds over each cycle. The error then ramps from (1 - beta) e to e = y T / beta, and the output follows the cycle's mean::

  in band   sigma_y T (1/beta - 1/2)
  peak      sigma_y T / beta

so the ratio is 1 - beta/2, 0.5 at beta = 1, with corrections of order (2 pi f T)^2.

The unit tests in ``tests/test_jitter_budget.py`` hold the budget to these forms:

=========================================  ==================================================================  ==========
Test                                       Known answer                                                        Tolerance
=========================================  ==================================================================  ==========
white frequency noise, beta 0.2 to 1.5     S_out above, integrated by quadrature                               1e-4
white frequency noise, peak at beta 1      sqrt(h0 (25 MHz - 10 kHz)) T, and 0.534 in band                     1e-4
frequency held over each cycle             sigma_y T (1/beta - 1/2) and sigma_y T / beta, beta 0.3 to 1.4      1e-3
two unequal sources in either order        the same total, peak and tracker gain, with and without tracker     1e-9
two sources alone and together             powers add                                                          1e-9
simulated phase                            seeded walk of 2^15 cycles at 32 steps, tracker in the loop         3%
=========================================  ==================================================================  ==========

The simulated phase is a white frequency noise integrated step by step through the pulses and the tracker, averaged over each step, and its periodogram over the band. It gives 1.0035 of the budget in band and 1.0026 before the pulse with its fixed seed, and other seeds scatter by about 1%.

Budget allocation
~~~~~~~~~~~~~~~~~

=====================  ===============
Source                 in band, at most
=====================  ===============
regulator rail         5 ps
DAC and its bias       3 ps
ring, both parts       3 ps
total                  6.6 ps
=====================  ===============

Figures
-------

=====================  =======  ===================================================================
Figure                 Unit     Definition
=====================  =======  ===================================================================
rj_ps                  ps       output's random jitter in lock, 10 kHz to 25 MHz, all sources
ring_thermal_ps        ps       in-band part of the ring's own devices through the ISF's rms
ring_flicker_ps        ps       in-band part of the ring's own devices through the ISF's mean
dac_ps                 ps       in-band part of the DAC, its bias and the mirror diode
regulator_ps           ps       in-band part of the regulator and its bias through the rail
peak_ps                ps       error just before each pulse over the same band, all sources
NAME_peak_ps           ps       each source's part of peak_ps
rail_mv                mV       rms of the rail's noise from 10 kHz to 25 MHz
tracking_khz           kHz      tracker's bandwidth on noise
free_rj_ps             ps       the same band without injection, for comparison
beta                            fraction of a phase error that one pulse removes
corner_mhz             MHz      offset at which the previous budget's high-pass passes half the power
isf_rms_ps_per_fc      ps/fC    rms of the ISF over the cycle
isf_dc_ps_per_fc       ps/fC    mean of the ISF over the cycle
rail_pct_per_mv        %/mV     frequency change with the rail
current_pct_per_ua     %/uA     frequency change with the mirror current
bench_minutes          min      the bench's wall time
=====================  =======  ===================================================================

Every figure is a model estimate. The bench writes ``jitter_inputs.json`` with everything the budget takes. ``make plots`` draws ``doc/phase_noise.png`` from the copy kept in ``doc/plots/phase_noise_tt.json``, and ``make plots RECORD=1`` first refreshes that copy from the last sign-off run under ``build/signoff``. The copy kept now is the one of the run in the results below.

Results
-------

The figures below come from one run of this bench on the schematic netlists at tt, ``signoff sim -j 1 signoff/ring_multiplier.toml jitter --corner tt`` on the netlists of this release (10.8 minutes), with the regulator's feed-forward capacitor, ready copy divider and start-up switch and the ring-following injection pulse.

=====================  ==============  ===================  ============
Source                 in band (ps)    before pulse (ps)    allocation
=====================  ==============  ===================  ============
ring thermal           2.27            4.25                 3 (ring)
ring flicker           0.98            1.95
DAC and mirror         2.68            5.35                 3
regulator rail         7.42            14.76                5
total                  8.27            16.38                6.6
=====================  ==============  ===================  ============

The specification's row random_jitter (at most 8 ps) is missed by 0.27 ps, and the stretch row (6 ps) by 38%. The rail's noise, 0.305 mV rms over the band, sets the figure and is 2.4 ps above its allocation. The DAC's part and the ring's two parts together (2.47 ps) lie within theirs. With the earlier injection pulse, whose strength was 1.11 against 1.00 now, the same bench gave 6.97 ps (rail 6.19, DAC 2.20 ps; run at 62ed25e), because a stronger pulse leaves less of the cycle's error.

=======================================  =================  ================
Quantity                                 extracted          schematic
=======================================  =================  ================
400 MHz code (secant), code run          1613.63, 1614      1608.79, 1609
power-law exponent                                          0.356
ring period, reference held              2481.99 ps         2482.44 ps
ISF rms, mean                            6.72, -1.06 ps/fC  6.19, -1.33 ps/fC
largest negative-kick departure          3.7% of the peak   2.1% of the peak
kick charge                              0.5 fC             0.5 fC
kick fit residual                        0.103 ps rms       0.051 ps rms
frequency against the rail               0.400 %/mV         0.303 %/mV
frequency against the mirror current     0.0688 %/uA        0.1062 %/uA
beta                                     0.868              1.000
tracker's bandwidth on noise                                53.5 kHz
free-running jitter in the band          6394 ps            4954 ps
=======================================  =================  ================

The extracted column comes from the netlists of 558ca68, with the drawn ring and a regulator fitted to it, and was estimated with the previous budget only, which gave 67.92 ps before the pulse without aliases (rail 67.56, DAC 5.00, ring thermal 4.20 and flicker 2.54 ps). It has not been run with this budget, nor with the 10 ps step of the kick run.

Every pulse removes nearly all of the error, so the output carries about the error that one reference cycle of 20 ns accumulates, and about half of it in band, because the error restarts from near zero at each pulse. A rail noise of v rms then gives about the rail sensitivity times v times 10 ns in band. Each source comes from one run, and the parts are added as independent.

What is estimated and what is not
---------------------------------

- The device noise is taken at bias points with the ring nodes held. The density at each instant of the cycle is the one of a held circuit at that instant's voltages, interpolated between 12 points, which is the usual cyclostationary approximation and not a periodic noise analysis.
- The ISF is measured on ``p0`` only, and the other seven nodes are taken to be the same, shifted. The noise into ``p0`` includes the switch of stage 0, and the samplers and buffers on the node are left out of the ring's part.
- The tracker is taken as linear, with the gain of its sign on a Gaussian error. Only the integer part of its code reaches the DAC, and the dither between integer codes that this gives is not estimated, nor is the sampler's noise in its decisions.
- The error before the pulse that sets the tracker's gain is taken from 1 kHz up, where the noise sweep begins.
- The output's phase is taken as a continuous process. Sampling it at the eight edges of each 400 MHz cycle adds aliases from 400 MHz up, which are left out.
- The injection pulse generator's own timing noise, which the locked ring follows below the corner, is not estimated. The reference is ideal.
- The bandgap's share in the DAC and in the regulator is counted twice as independent.
- The estimate is made at tt only, because the specification's row is at tt.
