Tuning range and DAC step (tuning)
==================================

Method
------

The testbench ``tuning`` judges the ring's tuning range and the largest frequency step of one DAC code on the ring multiplier's own netlist at each corner. It is a Python script (``benches/tuning.py``) that signoff runs as a command bench with all eight cells. It combines a DC transfer of every code with transient runs of the free-running ring at a few codes.

Every DC sweep of the transfer covers all 4096 codes in one run. A single swept source carries the code, and behavioural sources split it into the 63 thermometer and 6 binary lines, which drive the idac through 1 kOhm like the logic. The idac takes its bias from the bandgap, whose other outputs feed the regulator. Each point starts from the previous one's solution, so a sweep takes about two minutes at tt, and the transfer with its three sweeps and the diode about seven.

A sweep of the idac straight into the ring's tail diode stalls Newton above about code 2860, and so does a sweep into a fixed voltage above 0.5 V. The idac is therefore swept into three fixed output voltages (``vhold``) from the diode's voltage at a sixteenth of full scale up to 0.5 V, and the diode alone is swept on a current source with the ring held by its rail on vss. Each code's current is the point where its output curve, interpolated linearly between the three holds, meets the diode curve. Codes whose diode voltage lies above the highest hold are extrapolated, and the bench prints their number and the largest extrapolation. The sweep stall is described in ``doc/failures/tuning-dc-sweep-convergence.md``.

The transient runs use ``toplevel.free_running``, the deck shared with the injection and loop benches. It runs the whole netlist with its regulated rail, the samplers clocked by the reference, the divider on out[0], 50 fF on every output and injection off, and it measures the frequency over one reference cycle after 40 ns of rail settling, and it fails if ``vreg`` moves more than 0.2 mV over that cycle. The codes are chosen from the DC transfer:

#. code 4095, which gives fmax;
#. a bottom code aimed at 0.85 times 240 MHz, first by a frequency proportional to current, then by the exponent of the runs so far, held to at least 0.5, until it runs below 240 MHz (at most three tries); near the top code the ring follows its current with an exponent of about 0.2, which would aim at a ring too slow to measure (failure note on the bottom aim);
#. a ceiling code aimed at 1.05 times 470 MHz in the same way, until it runs above 470 MHz;
#. codes between bottom and ceiling, evenly spaced in the logarithm of current, with at most a factor of 2 between neighbours.

Between two runs the frequency is taken to follow a power law of the DC current. The step from code k to k + 1 is bounded by (I(k+1)/I(k))^e - 1, where e is the largest exponent of the segment that holds k and of its two neighbours. ``step_pct`` is the largest such bound over the steps that touch the band from 240 to 470 MHz, so a non-monotonic or glitching code in the DAC shows up through I(k) even though it was never run in transient.

Figures
-------

========================  =====  ==============================================================
Figure                    Unit   Definition
========================  =====  ==============================================================
fmin_mhz                  MHz    frequency at the bottom code, below which every code runs slower
fmin_code                        the bottom code
fmax_mhz                  MHz    highest frequency of the runs (code 4095)
f4095_mhz                 MHz    frequency at code 4095
step_pct                  %      largest one-code step bound between 240 and 470 MHz
code_400mhz                      code of 400 MHz from the power law, fractional
iosc4095_ua               uA     DC current at code 4095
f4095_extracted_low_mhz   MHz    0.45 x f4095, the slowest extracted ring expected
f4095_extracted_high_mhz  MHz    0.8 x f4095, the fastest extracted ring expected
========================  =====  ==============================================================

The specification's rows range_low (fmin at most 240 MHz), range_high (fmax at least 470 MHz) and dac_step (step at most 2%) hold these figures at every corner. The bench also writes ``tuning_curve.csv`` with the current, the frequency estimate and the step bound of every code. ``make plots`` draws ``doc/tuning.png`` from the copies of those files kept in ``doc/plots/`` (``make plots RECORD=1`` refreshes the copies from the last runs under ``build/signoff``). The copies in this release come from the tuning bench of the sign-off run given under Results.

Results
-------

The figures below are schematic results of the tuning bench. The ss_hot column comes from a sign-off run of this release's netlists (``.ci/run`` on a clean clone), whose free runs still started from nothing; its tt run hung there in ngspice's transient operating point (failure note on the transient operating point). The tt and ff_cold columns come from ``signoff sim -j 1 signoff/ring_multiplier.toml tuning --corner CORNER`` with the committed bench, whose free runs start from the shared start point, run side by side with four other benches.

================================  ========  ========  ========
Figure                            tt        ss_hot    ff_cold
================================  ========  ========  ========
fmin_mhz (at fmin_code)           217.9     155.3     223.3
fmin_code                         665       481       633
fmax_mhz = f4095_mhz              506.4     472.3     519.3
step_pct                          0.109     0.155     0.117
code_400mhz                       1615.0    1919.3    1467.8
iosc4095_ua                       853.6     778.2     954.3
vreg in the DC sweep (V)          0.803     0.848     0.738
codes run in transient            6         8         6
bench time (s)                    1382      1612      1498
================================  ========  ========  ========

The DAC current at code 4095 reads 778 uA at ss_hot and 954 uA at ff_cold here, against 852 to 857 uA in the idac bench, because above 0.5 V the ring's diode voltage is extrapolated from the held sweeps (2398 codes at ss_hot, by up to 192 mV). The frequency at code 4095 is a transient run on the whole netlist and does not depend on it.

Room for the drawn ring
-----------------------

An extracted ring is expected to run at 0.45 to 0.8 of its schematic frequency. On the new operating point the ring is limited by its rail at the top of the range, and at ss_hot code 4095 reaches only 472.3 MHz, 0.5% above the 470 MHz of range_high, so an extracted ring will need a rail table and a DAC range of its own.

Limitations
-----------

* Codes whose diode voltage lies above 0.5 V take their current from a linear extrapolation of the held sweeps. This covers codes from 2766 at tt, 2120 at ss_hot (136 mV at code 4095) and 3699 at ff_cold, above the band's top at codes 1838, 2055 and 1654. The transient runs and fmax do not depend on it.
* The frequency between transient runs follows a power law of current, and the step bound takes the steepest neighbouring segment. A kink in the ring's curve narrower than one segment (at most a factor of 2 in current) is not seen.
* The DC sweep runs at each corner's own temperature and 1.2 V, so the DAC cold at ss is not covered here.
