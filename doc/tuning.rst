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

TUNING_SECTION

Limitations
-----------

* Codes whose diode voltage lies above 0.5 V take their current from a linear extrapolation of the held sweeps. This covers codes from 2766 at tt, 2120 at ss_hot (136 mV at code 4095) and 3699 at ff_cold, above the band's top at codes 1838, 2055 and 1654. The transient runs and fmax do not depend on it.
* The frequency between transient runs follows a power law of current, and the step bound takes the steepest neighbouring segment. A kink in the ring's curve narrower than one segment (at most a factor of 2 in current) is not seen.
* The DC sweep runs at each corner's own temperature and 1.2 V, so the DAC cold at ss is not covered here.
