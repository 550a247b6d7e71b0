Tuning range and DAC step (tuning)
==================================

Method
------

The testbench ``tuning`` judges the ring's tuning range and the largest frequency step of one DAC code on the ring multiplier's own netlist at each corner. It is a Python script (``benches/tuning.py``) that signoff runs as a command bench with all eight cells. It combines a DC transfer of every code with transient runs of the free-running ring at a few codes.

The DC transfer is built from the DAC's two segments. One swept source carries the code, and behavioural sources split it into the 63 thermometer and 6 binary lines, which drive the idac through 1 kOhm like the logic. The idac takes its bias from the bandgap, whose other outputs feed the regulator. At each held output voltage one run sweeps the 64 binary codes with no thermometer cell on and the 64 thermometer levels with no binary cell on, and the current of code 64 t + b is the sum of the two, less the current of code 0. The cells share only their gate lines, which carry no DC current, and the held output, so at DC a cell's current does not depend on the others. The same run sweeps every 65th code whole (0, 65, ..., 4095, each stepping both segments). The transfer is solved with a relative tolerance of 1e-5, which leaves 0.04 of a code of scatter at code 4095 (1e-4, the tolerance of the earlier 4096-point sweeps, left 0.4). At tt the sum fell short of the whole solution by a smooth gain error that grows to 0.14 of a code at code 4095, with no 65-code step off by more than 0.044 of a code. The bench fails if the sum differs from a checked code by more than one code's current, or a 65-code step by more than 0.1 of it, and prints both largest differences. The transfer of 4096 codes thus takes 3 x 193 points in place of 3 x 4096, in one sweep a hold.

All three parts are one DC sweep of a counter, which a behavioural source turns into the code of each point, so that every point starts from the previous one's solution; the first point repeats code 0 and is dropped. The operating point that starts a DC sweep is solved afresh, and it can land on another solution of the bias: one-point sweeps for the check gave 3.8% more current at code 4095 at tt, three separate sweeps in one run moved vreg from 0.8029 to 0.8093 V with 5% more DAC current between them, and the first point of a sweep read 0.47 uA at code 0 where the next read 3.6 nA (failure note on the bias's second solution). The bench therefore also fails if vreg moves by more than 1 mV over the three held sweeps. On one solution the segment sums agree with the earlier sweep of all 4096 codes (853.55 uA at code 4095 in both at tt).

A sweep of the idac straight into the ring's tail diode stalls Newton above about code 2860, and so does a sweep into a fixed voltage above 0.5 V. The idac is therefore swept into three fixed output voltages (``vhold``) from the diode's voltage at a sixteenth of full scale up to 0.5 V, and the diode alone is swept on a current source with the ring held by its rail on vss. Each code's current is the point where its output curve, interpolated linearly between the three holds, meets the diode curve. Codes whose diode voltage lies above the highest hold are extrapolated, and the bench prints their number and the largest extrapolation. The sweep stall is described in ``doc/failures/tuning-dc-sweep-convergence.md``.

Once the codes are run on a drawn ring (one whose extracted devices carry ``pre_layout=0``), one more free run takes the code nearest 400 MHz with the ring's schematic and its former 5 fF wire estimate on each node in place of the extracted ring, and ``extracted_ratio`` is the extracted ring's frequency over that run's. Both runs have the same DAC current and the same regulated rail.

The transient runs use ``toplevel.free_running``, the deck shared with the injection and loop benches. It runs the whole netlist with its regulated rail, the samplers clocked by the reference, the divider on out[0], 50 fF on every output and injection off, and it measures the frequency over the reference cycle from 22 ns, the first reference edge after 20 ns of rail settling, and it fails if ``vreg`` moves more than 0.2 mV over that cycle. The codes are chosen from the DC transfer:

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
extracted_ratio                  free run of the drawn ring over the schematic ring at the same code
========================  =====  ==============================================================

The specification's rows range_low (fmin at most 240 MHz), range_high (fmax at least 470 MHz) and dac_step (step at most 2%) hold these figures at every corner. The bench also writes ``tuning_curve.csv`` with the current, the frequency estimate and the step bound of every code. ``make plots`` draws ``doc/tuning.png`` from the copies of those files kept in ``doc/plots/`` (``make plots RECORD=1`` refreshes the copies from the last runs under ``build/signoff``). The copies in this release come from the runs given under Results.

Results
-------

The figures below are schematic results of the tuning bench of this release, run one corner at a time with ``signoff sim -j 1 signoff/ring_multiplier.toml tuning --corner CORNER`` with up to seven other benches side by side (run "sim").

================================  ========  ========  ========
Figure                            tt        ss_hot    ff_cold
================================  ========  ========  ========
fmin_mhz (at fmin_code)           218.1     154.8     221.3
fmin_code                         666       481       630
fmax_mhz = f4095_mhz              506.3     472.7     520.4
step_pct                          0.109     0.156     0.119
code_400mhz                       1615.7    1919.1    1473.6
iosc4095_ua                       853.4     778.2     954.3
vreg in the DC sweep (V)          0.803     0.848     0.738
segment sum against whole (code)  0.144     0.068     0.129
largest 65-code step difference   0.065     0.004     0.011
codes run in transient            6         8         6
bench time (s)                    589       482       616
================================  ========  ========  ========

The DC transfer took 104, 36 and 48 s, against 856, 705 and 926 s for the three sweeps of all 4096 codes in the sign-off run of the release before, whose figures agree within 0.6 MHz and 0.002% of step (217.9, 155.3 and 223.3 MHz; 506.4, 472.3 and 519.3 MHz; 0.109, 0.155 and 0.117%). At tt the transfer reports three codes, the first at 3775, where the current falls by less than a code: there the diode's voltage lies above the highest hold, and the extrapolation from the 392 and 500 mV sweeps, whose thermometer steps differ by 0.88 of a unit at that level, takes a thermometer step below the 62.9 units of the binary cells together. The transient runs and fmax do not depend on it. The sign-off run of that release (``.ci/run`` on a clean clone) gave the same figures value for value, with bench times of 457, 391 and 485 s. ``doc/tuning.png`` and the copies in ``doc/plots/`` come from the spec run of 1fc8706 (``signoff run -j 5 --only spec signoff/ring_multiplier.toml`` on a clean clone), whose tuning bench gave fmin, fmax and step at each corner as in the table above.

The DAC current at code 4095 reads 778 uA at ss_hot and 954 uA at ff_cold here, against 852 to 857 uA in the idac bench, because above 0.5 V the ring's diode voltage is extrapolated from the held sweeps (2398 codes at ss_hot, by up to 192 mV). The frequency at code 4095 is a transient run on the whole netlist and does not depend on it.

Drawn ring
----------

The figures above are those of the schematic ring. With the drawn ring extracted and a regulator fitted again to it, the same bench gave the figures below on the netlists of 558ca68, where the models configuration held the ring's layout (``signoff sim -j 1 signoff/ring_multiplier.toml tuning --corner CORNER`` there, with up to nine other benches side by side). This release keeps the schematic ring in the models configuration, for the misses below.

================================  ========  ========  ========
Figure                            tt        ss_hot    ff_cold
================================  ========  ========  ========
fmin_mhz (at fmin_code)           215.2     179.4     214.4
fmin_code                         440       347       407
fmax_mhz = f4095_mhz              476.1     452.2     487.9
step_pct                          0.132     0.050     0.146
code_400mhz                       1622.7    2952.0    1413.6
iosc4095_ua                       853.6     778.2     954.3
extracted_ratio                   1.202     1.217     1.204
vreg in the DC sweep (V)          0.746     0.783     0.693
codes run in transient            7         2         7
bench time (s)                    809       424       824
================================  ========  ========  ========

The extracted ring runs about 20% faster than the schematic ring at the same code and rail. That regulator's rail, fitted again so that 400 MHz still takes 334.6 uA at tt, is 63 mV lower at ss_hot, and there code 4095 reaches only 452.2 MHz, so range_high misses at ss_hot. With fmax below 470 MHz the bench runs only the bottom and top codes, so ``code_400mhz`` and ``step_pct`` at ss_hot come from those two runs; the loop bench's own free runs put 400 MHz at code 1987. The DAC's full scale at ss_hot is 778 uA, flat in its output voltage to well above the ring diode's, so more rail or a stronger ring at the top of its current, not the DAC, would lift fmax there. Neither has been made yet.

Passives against transistors
----------------------------

The bench ``tuning_crossed`` is the same script with ``--crossed``. It swaps the corner's resistor, capacitor and bipolar sections for the opposite extreme's, and its wire scale with them, so it runs ff transistors with the wcs sections and 1.1 times the wire estimates, and ss transistors with the bcs sections and 0.9 times. It runs at -40 and 125 C at each of the two process corners, at the corner's own supply. The rows range_low_crossed, range_high_crossed and dac_step_crossed hold its figures to the limits of range_low, range_high and dac_step.

Two things differ from the bench at the corners. The frequency is taken over the reference cycle from 42 ns, because at ff, wcs and 125 C the rail dips 27 mV as the ring starts at code 4095 and comes back within 0.2 mV only about 26 ns later. At ss, bcs and -40 C gmin and source stepping find no operating point of the whole deck at -40 or at 27 C, so a crossing whose start point fails is reached from its process corner's own temperature (125 C at ss, -40 C at ff) in the tempco bench's steps of at most 25 K. Where no code reaches 400 MHz the bench prints no ``code_400mhz``.

The figures below are schematic results of ``signoff sim -j 4 signoff/ring_multiplier.toml tuning_crossed --corner ss_hot,ff_cold --at temp=-40,125`` on this release (run "sim"), with the two points marked by an asterisk run again alone, with ``--corner ff_cold --at temp=125`` and ``--corner ss_hot --at temp=-40``, after the bench's last change. The bench took 7 and 9 minutes at ff and 14 and 12 minutes at ss, at -40 and 125 C, with up to five other runs side by side.

================================  ==========  ==========  ==========  ==========
Figure                            ff, -40 C   ff, 125 C*  ss, -40 C*  ss, 125 C
================================  ==========  ==========  ==========  ==========
passives                          wcs         wcs         bcs         bcs
fmin_mhz (at fmin_code)           166.3       219.4       78.0        163.2
fmin_code                         619         469         405         404
fmax_mhz = f4095_mhz              **432.3**   **396.7**   648.8       555.4
step_pct                          0.041       0.046       0.163       0.243
code_400mhz                       3512.5      none        1399.9      1093.8
iosc4095_ua                       782.5       789.0       948.3       942.7
vreg in the DC sweep (V)          0.712       0.606       0.964       0.879
================================  ==========  ==========  ==========  ==========

With fast transistors and worst-case passives the top code misses 470 MHz at both temperatures, so a ratio of 9 cannot be reached, and at 125 C no code reaches 400 MHz, so the search at N = 8 ends at code 4095 with cal_fail. The row range_high_crossed stands in ``signoff/pending``. The rail is 26 mV lower at -40 C and 30 mV lower at 125 C than with the best-case passives (0.738 V in the tuning bench at ff_cold, 0.636 V in the regulator bench at ff and 125 C), because the regulator's replicas run on mirrors of the bandgap's current, which the rppd resistors set, and at ff and 125 C the ring on that rail is bound by the rail rather than its current: 3.8 times the current of code 1080 gives 1.29 times its frequency. The attempts and what a mend needs are in the failure note on the passive crossing. ``make ring-headroom`` gives the top of the range on an ideal rail that holds 400 MHz at the design current, at every process corner and crossing (README).

Limitations
-----------

* Codes whose diode voltage lies above 0.5 V take their current from a linear extrapolation of the held sweeps. This covers codes from 2766 at tt, 2120 at ss_hot (136 mV at code 4095) and 3699 at ff_cold, above the band's top at codes 1838, 2055 and 1654. The transient runs and fmax do not depend on it.
* The frequency between transient runs follows a power law of current, and the step bound takes the steepest neighbouring segment. A kink in the ring's curve narrower than one segment (at most a factor of 2 in current) is not seen.
* The DC sweep runs at each corner's own temperature and 1.2 V, so the DAC cold at ss is not covered here.
