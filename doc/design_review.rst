Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the requirements and the plan alone. A second reading of the plan raised cases C1 to C5. Each finding is kept here with the case that fails, its severity, the fix, and the test or run that covers it. Where the covering part is not built yet the row says so, and the item stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The symmetric injection switch holds either crossing of stage 0, and the early/late sign is opposite on the two. From a random injection phase half of all starts track the wrong way and slip a half period after lock is declared.
     - serious
     - A second sampler on p2/n2 tells the crossings apart, and the integrator signs the early decision with it.
     - Injection bench on both crossings (row injection_skew), the model bench's cold starts from four fixed-seed ring phases at N = 5, 8 and 9 (row lock_time), and the logic bench's case on the other crossing.
   * - R2
     - A sampler fired at the leading edge of the injection pulse sees a correction in every cycle, because the no-correction instant lies between the pulse centre and its trailing edge. The spur reaches -24 to -34 dBc.
     - serious
     - sclk comes from a replica of the pulse path, placed at the measured no-correction instant within 12 ps.
     - Injection bench (row injection_skew, with the sampler's own aperture counted) and the loop bench (row reference_spur).
   * - R3
     - Search trials run the ring up to 1.5 times the target, above the divider's rating, so counts are dropped and the search ends far off or flags a false failure.
     - serious
     - The divider and the out[0] path are rated to 1.2 times the ring at code 4095 at every corner.
     - Divider bench (row divider_speed). Its code-4095 frequency is an estimate until the tuning bench exists.
   * - R4
     - A 0.95 V rail ceiling cannot hold the rail that the regulator equation asks for at the slow corner, so the regulator drops out and frequency follows the supply.
     - serious
     - Pass device dropout at most 80 mV at ss_hot and the DAC on vdd. The rail table came first and the regulator was fitted to it (R17). The 400 MHz rail now spans 0.64 to 0.95 V.
     - Rail bench (row rail_table) and regulator bench at every process corner at -40, 27 and 125 C; supply and tempco benches at the three corners.
   * - R5
     - Lock detection never compared the ring with N times the reference, so a ratio change or a ring beating outside the lock range stayed locked.
     - serious
     - The divider runs in lock, and locked requires exactly one div edge per reference cycle. A ratio write clears locked and restarts the search.
     - Logic bench cases: a ratio change in lock, and a ring stepped 2% off its frequency in lock, which sets lost_lock. The loop bench counts exactly N ring cycles per held cycle.
   * - R6
     - The search waited for ever when div stopped, because the count handshake had no timeout.
     - serious
     - The window is timed in the ref domain and a missing count reads as zero, so a dead ring runs the search to code 4095 and sets cal_fail.
     - Logic bench cases with a dead ring and with a ring too slow for any code, both of which end in cal_fail at code 4095.
   * - R7
     - No gain setting both tracked quietly and acquired in time.
     - serious
     - Gain g adds 2^-(g+3) LSB a cycle, at most 1/32 LSB (C5), acquisition runs at gain 0 until the second sign change, locked needs a sign change.
     - Integrator testbench (step per gain, switch at the second sign change) and the model bench (rows tracking_bandwidth and lock_time).
   * - R8
     - The loop bench could not finish a corner within 30 minutes.
     - serious
     - The loop deck runs 1 us, characterisation is held to 5 minutes, and the bench prints its device and point counts.
     - Loop bench counts and run time at each corner, read from the sign-off log.
   * - R9
     - Each output buffer enters a phase spacing twice, so the spacing budget summed to 15.1 ps.
     - moderate
     - Each buffer budgeted at 5 ps 3 sigma, 13 ps in all.
     - Ring bench under mismatch (row phase_spacing).
   * - C1
     - The loop run starts near the target with a phase error that injection removes alone, so lock_cycles and the spur pass with the tracking dead or reversed.
     - serious
     - The preset is 2 LSB off the target at gain 0. A held cycle counts only if the code first moved towards the target and both decision signs occur among the held cycles.
     - Loop bench (row lock_typical) and the tests of the lock count, which include dead and reversed tracking.
   * - C2
     - A four-stage ring can stay latched with p = n at power-up, and no bench starts it from there.
     - serious
     - Start-up bench ramps vreg from zero with a millivolt imbalance. The latch and start-up sizing follows its result.
     - Ring start-up bench (row ring_startup): the ring started at tt, ss_hot and ff_cold with no start-up device.
   * - C3
     - load is asynchronous to the ring clock, so a release at a clock edge can corrupt the first count and a search decision.
     - serious
     - load is retimed through two flops clocked by the ring inside the divider, with a fixed latency.
     - Divider bench (row divider_load_release), which sweeps the release of load over one clock period: no wrong first edge at tt, ss_hot and ff_cold.
   * - C4
     - When the div edge drifts across the capturing reference edge with temperature, the lock detector sees 0 and 2 edges in a cycle and reports lost lock.
     - serious
     - Once injection has settled, the divider is reloaded on the falling reference edge, so div edges sit half a reference cycle from the capture edge.
     - Logic bench, whose lock detector samples div on the falling reference edge, with the div delay swept from 0 to 8 ns at N = 8 and 0, 2 and 4 ns at N = 5: no false lost_lock.
   * - C5
     - A sign-only detector slews the code at a fixed rate, so the bandwidth measured with a 0.4% step reads low while a 2 LSB step gives 1.4 MHz.
     - serious
     - The model bench measures the bandwidth with steps of 1 and 2 LSB at the highest tracking gain. At 1/8 LSB a cycle a 1 LSB step is followed in 6.4 cycles from 10 to 90%, which is 2.7 MHz, so tracking steps are limited to 1/32 LSB a cycle (register gains 0 and 1 track as gain 2) and 1/8 LSB is kept for acquisition, which ends at the second sign change.
     - Model bench (row tracking_bandwidth) at the three corners.

Review of the first transistor loop
-----------------------------------

The first closed loop on transistors was reviewed by reading its netlists, benches and waveforms, and by short runs of single blocks at tt and at the crossings that the three sign-off corners leave out. Each finding has its failing case and the run that must show it gone.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The samplers evaluate for half of every reference cycle and load the ring 2.6% more than while they reset, a triangle of about 65 ps at the reference rate and a spur of -22.7 dBc in the loop at tt.
     - serious
     - Open. A detector with two sampling switches and hold nodes a ring node, used in turn, removed the load step (0.08% at ss_hot) and gave -36.2 dBc in the loop at tt, but it missed injection_skew at ss_hot and lock_typical at tt, and was not adopted (failure note on the switched-hold detector). The samplers of the earlier release stay, with the 1.2 ns window.
     - Injection bench, figure load_step_pct (row sampler_load_step, open); loop bench, row reference_spur (open).
   * - R11
     - The injection bench measured the skew on a lighter ring than the loop's, with stand-in loads and an ideal rail and current, and the loop bench used a third definition of the sampler's delay. The loop's code settled 2.4 to 2.9 LSB from its target.
     - serious
     - Fixed in the benches, open in the design. The injection and loop benches share one deck of the ring multiplier's own netlist and one aperture search, the injection bench interpolates the lock crossing to the exact target, and the loop prints its code offset (row code_offset). The skew holds within 15 ps at the three corners, but the lock crossing moves only a few picoseconds a code, so the code offset at ss_hot and ff_cold stays over 1 LSB. The divider bench now runs its ring on the whole netlist at code 4095 (failure note on the fixed rail).
     - Injection bench at tt, ss_hot and ff_cold (row injection_skew); loop bench (rows code_offset, lock_typical, lock_corners).
   * - R12
     - Phase spacing is set by single-ended edges and an output buffer that trips on one input's threshold, and the ring bench runs on stand-in loads at 0.40 mA. 33.4 ps at 3 sigma against 15 ps.
     - serious
     - Open. The ring bench now runs ``ring_core``, the ring with every load it has in the loop, at the regulated rail and at the current for 400 MHz. A wider ring with a crossing-sensing buffer reached 19.2 ps but needed 0.40 mA, lost lock at ss_hot and moved the range, and was not adopted (failure note on the wider ring).
     - Ring bench under mismatch (row phase_spacing, open).
   * - R13
     - The loop bench's operating point was left to gmin stepping with the latches and dynamic nodes free, it never converged at ff_cold in 60 minutes, and the bench took 32 minutes at tt.
     - serious
     - Fixed. One start run holds the ring, the latches and the DAC lines and may step gmin and sources. Every later run takes its node voltages as nodesets and must converge by Newton within counted iterations, and the transient operating point is off. Every deck integrates with trtol 7 whether or not the logic is in it. The bench's device count, time points and minutes are printed and given in the README.
     - Loop bench at tt, ss_hot and ff_cold, with its printed counts and minutes.
   * - R14
     - At ss, -40 C and 1.14 V the regulator's amplifier tails kept about 0.11 V, and the rail it asked for was 29 mV from dropout, with 6.1 mV of line and 14.5 mV of load regulation.
     - serious
     - Fixed. The amplifier's input is the replica mean scaled by 0.44, about 0.31 V at ss and -40 C, so its tail keeps 0.25 V at 1.14 V, and the rail it asks for there is 0.93 V. Line regulation is 1.7 mV at that point.
     - Regulator bench at each process corner at -40, 27 and 125 C (rows regulator_line, regulator_load, regulator_ready, regulator_settle); tempco bench at the ss corner.
   * - R15
     - When hot or fast the regulator's output could not rise above its tail node and the pass device still conducted, so vreg followed the supply and the load (line 53 to 198 mV).
     - serious
     - Fixed for line regulation, open for load. A symmetrical OTA with a PMOS output mirror drives the pass gate to within about 0.1 V of vdd, and the pass device is 100 um. Line regulation is at most 1.7 mV at the nine points. Load regulation over 0.4 to 2 mA is 3.1 to 3.6 mV at 125 C at every process corner against the project's own 3 mV.
     - Regulator bench at each process corner at -40, 27 and 125 C (rows regulator_line, regulator_load, open); supply and tempco benches.
   * - R16
     - At ss and -40 C some DAC codes read about 200 units high, a worst step of 13.1% against 2%, and the cascode bias resistor runs past its model's voltage range.
     - serious
     - Fixed. The idac bench now loads the DAC with the ring's own bias diode, which sits about 0.27 V below the earlier stand-in at full scale, and fails a run that needs the transient fallback. The cascode bias now comes from a copy of the unit current (eight source units into an NMOS mirror that sinks 1.33 uA from the weak PMOS diode), with no resistor, so it has one operating point that follows the unit current at every corner. On it the DAC meets dac_corners at every process corner at -40, 27 and 125 C (worst step 0.098 to 0.110%, full scale 681.6 to 682.1 uA with the bench's ideal 10 uA), and the transistor loop at tt held 42 cycles in lock, as with the resistor bias.
     - idac bench at each process corner at -40, 27 and 125 C (row dac_corners); tuning bench (row dac_step).

Review of the repaired loop at three corners
--------------------------------------------

The release with the repaired loop was reviewed by reading its netlists and benches, by short runs of the ring core at a fixed rail and current, by a probe of the rail that holds 400 MHz at a fixed current at the nine process and temperature points, by the regulator bench at tt over temperature, by the loop bench at tt, and by the injection bench at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - At 250 uA and a 0.91 V rail the tails fell into triode during the fall and the period was read near the bottom of a starved ramp, so the ring ran 331, 402 and 541 MHz at -40, 27 and 125 C at tt with the rail and current held, and the rail moved it by only 0.032%/mV. temperature_drift read 34.56%.
     - serious
     - Fixed. The ring keeps its devices and runs at 334.6 uA (code 1606 at tt) on a 0.80 V rail, where the rail moves it by 0.11 to 0.37%/mV. The DAC's unit current was raised by a quarter (853 uA at code 4095), because the ring's frequency rises only slowly with current above this point. The regulator was redesigned and fitted to the rail table (regulator page). temperature_drift now reads 1.46, 3.16 and 1.38% at tt, ss_hot and ff_cold, and supply_drift 0.42, 0.53 and 1.60% (the last open, failure note on the supply drift at ff_cold). At ss and -40 C the ring on the tt code's current sits at its ceiling, 0.036%/mV (row rail_sensitivity, open). The drawn ring runs about 20% faster than its schematic on the same rail and current. A regulator fitted again to its rail table (netlists of 558ca68) kept 400 MHz at 334.6 uA at tt on a 0.745 V rail, and temperature_drift read 0.61, 2.34 and 2.80%, but range_high fell to 452.2 MHz at ss_hot and the rail table's floor of 0.62 V was missed at ff and 125 C (0.592 V), so the models configuration keeps the schematic ring until the drawn ring gets an operating point of its own (failure note on the extracted ring's rail table).
     - Rail bench at every process corner at -40, 27 and 125 C (rows rail_table and rail_sensitivity); tempco and supply benches at tt, ss_hot and ff_cold (rows temperature_drift, supply_drift); tuning bench (rows range_low, range_high, dac_step).
   * - R18
     - Stages 0 and 2 carried the live samplers and stages 1 and 3 PMOS gates as stand-ins, which gave adjacent spacings alternating 293.5 and 328.5 ps with no mismatch. phase_spacing read 43.8 ps.
     - serious
     - Fixed for the systematic part. Every stage carries the same sampler cell on ``sclk``, and a nominal ring bench run at tt gives at most 0.21 ps of phase error. The random part is open: 27 of 30 samples give 42.4 ps at mean plus 3 sigma, three fail because the regulator's rail spreads by about 28 mV under mismatch (failure note on the rail spread), and the crossing-sensing buffers that were tried matched worse than the committed one (failure notes on the output buffer). On the extracted ring the layout adds 3.2 ps of systematic error with no mismatch, from couplings between node pairs that do not repeat with the phase order, and 30 samples give 44.7 ps in the drawn ring's configuration (row phase_spacing_drawn, open).
     - Ring bench without mismatch and with 30 samples (row phase_spacing, open).
   * - R19
     - The sampling instant is placed open-loop by a replica against a detector gain of a few picoseconds a code, so the replica's skew becomes a code offset of several LSB.
     - serious
     - Open, for the next repair of the timing detector. The sampler clock was moved to the new operating point and the four sampler loads (injection page), and the injection bench now interpolates between codes 8 apart and prints the gain in ps a code, about 2 ps at tt. In the two-run loop bench of this release the code settles 0.82 LSB above its target at tt (33 cycles held), walks to 3.3 LSB below it at ss_hot and first moves away from it at ff_cold, and the injection bench reads 46.6 ps of skew at ss, -40 C and 14.3 ps at ff, 125 C (injection page, crossings); the spur reads -26.1 to -31.3 dBc.
     - Injection bench (rows injection_skew, sampler_load_step); loop bench (rows code_offset, lock_corners, reference_spur).
   * - R20
     - The set-aside regulator settled over about 150 ns after the ring started, because a 0.6 pF capacitor across R1 made a pole-zero doublet near 2 MHz, and the loop bench's free runs measured the ring on a moving rail.
     - serious
     - Fixed. The regulator has no capacitor across R1, a divider of 95 kOhm, and a 2.4 kOhm bleed that keeps the pass device conducting at the lowest codes. A 0.2 mA load step settles within 1 mV in 9 to 20 ns at the nine points (row regulator_settle), and every free run now fails if ``vreg`` moves more than 0.2 mV over its window.
     - Regulator bench at every process corner at -40, 27 and 125 C (row regulator_settle); the free runs of the tuning, tempco, supply, injection and loop benches.
   * - R21
     - The loop bench finds its target only at N = 8 and sits at its time limit.
     - serious
     - Partly fixed. The whole loop on transistors did not finish within 30 minutes at tt and ff_cold in a sign-off run, even at 0.7 us, so the bench now has the specification's two runs: ten reference cycles on transistors from the preset, which give the count, the sign of the corrections, the spur and the power, and a settling run with a behavioural ring fitted at the same corner to the bench's own transistor runs, which gives the lock and the code offset (loop page, failure note on the loop bench's time). The characterisation still takes one power-law secant and does not close on the measured frequency, and the ratio is not yet a parameter of the bench.
     - Loop bench minutes at three corners in CI.

Review of the logic, the model and the drawn ring
-------------------------------------------------

The releases that built the logic, the model and the jitter budget and drew the ring were reviewed by reading the jitter budget and bench, the regulator, ring, outbuf and injpulse netlists and the loop bench, by a ``.noise`` run of the bandgap and regulator at tt, by mismatch runs of the ring core at tt with one device group varied at a time, by the drawn ring's own sign-off run, and by the loop bench at tt. Rows R22 to R25 were worked on in this release. R26 belongs to the timing detector and R27 to the drawn ring, and both stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The rail carried 0.93 mV rms from 10 kHz to 25 MHz, 0.84 mV of it above 1 MHz, from the NTAT current into the divider tap through R1, the divider and the amplifier's input pair. A capacitor on the rail alone changed nothing.
     - serious
     - Partly fixed. A 10 pF MIM capacitor across R1 shorts R1 and the NTAT current above 221 kHz, the Miller capacitor is 2.5 pF and the input pair 16/1 um. ``ready`` comes from a comparator on a copy of the divider without the capacitor, and a 10 uA switch charges the capacitor until ``ready`` rises (regulator page, failure note on ready with the feed-forward capacitor). The new ``regulator_loop`` bench gives 273 to 357 uV in band and a phase margin of 63.0 to 70.1 degrees at the nine points (row regulator_phase_margin). Line, ready and settling hold at the nine points, and load regulation improved by only 0.03 to 0.07 mV and still misses 3 mV at 125 C (row regulator_load, open). With this rail and the earlier pulse the jitter bench at tt gave 6.97 ps in band (run at 62ed25e), and with the ring-following pulse of R25, which injects with a strength of 1.00 against 1.11, it gives 8.27 ps, 7.42 ps of it from the rail (jitter page), so random_jitter stays open by 0.27 ps.
     - regulator and regulator_loop benches at every process corner at -40, 27 and 125 C; jitter bench at tt (rows random_jitter, random_jitter_stretch).
   * - R23
     - The jitter budget gave the error gathered just before each pulse (47.75 ps), not the output's phase noise in the specification's band.
     - serious
     - Fixed. The budget restarts the error each reference cycle from (1 - beta) of its value before the pulse, follows its ramp through the cycle with the tracker's correction, and integrates the output's phase noise with its aliases over exactly 10 kHz to 25 MHz. It prints the peak before the pulse and each source's part beside it. Known-answer tests (white frequency noise at four strengths, a frequency held over each cycle, two sources in both orders, a seeded time-domain phase) run in ``make unit``, and each group of them failed on at least one deliberately broken copy of the budget. On the regulator before R22 the bench gave 25.85 ps in band against 51.34 ps before the pulse. On the quieted rail the DAC and its bias give 2.20 ps in band, inside their 3 ps, so the DAC keeps its unfiltered gate line (failure note on the DAC gate-line filter, which was tried). The kick run of the jitter bench now takes a 10 ps largest step, because the rail's ripple at eight times the ring frequency made the 50 ps grid move crossings after some kicks (failure note on the kick run's time step).
     - Unit tests of the budget; jitter bench at tt.
   * - R24
     - The ring's and the buffers' minimum-length devices set the phase spacing, because the kit draws 2 nm of length sigma on every device whatever its area.
     - serious
     - Open. ``make ring-mismatch`` (ring page) gives 10.23 ps of edge sigma from the ring's own devices, 5.01 ps from the outbufs, 0.08, 0.02 and 0.05 ps from the samplers, switches and dummies, and 11.73 ps (44.65 ps at mean plus 3 sigma of the worst phase) with every group, at tt on a fixed 0.8016 V rail. Even the outbufs alone miss 15 ps. The ring is not resized in this release, because its drawing must be redrawn with the same sizes before its LVS passes again, which the drawn ring's next release does. The output buffers are unchanged. Six buffer variants tried on the outbuf bench with four seeds spread 3.5 to 6.6 ps against 4.21 ps for the committed one, and a buffer with a guard device between the ring node's pull-down and the shifter gave 39.76 ps on 27 of 30 samples of the ring bench but lost the operating point of the supply and tuning benches at tt and ss_hot (failure notes on the outbuf guard devices and its matching floor). supply_drift at ff_cold comes from the bandgap's DAC bias and not from the buffers (failure note on the supply drift at ff_cold), so it stays open at 1.60%.
     - Ring bench with 30 samples (row phase_spacing, open); ``make ring-mismatch``.
   * - R25
     - An inverter chain spread 2.12 times in width over the corners against a window of 1.875 (68 ps at ff_cold).
     - moderate
     - Fixed at the three corners, open at one crossing. The pulse now ends with the later of the inverter path and a path whose capacitor charges from a copy of half a ring tail, so its width follows the ring at the fast corners: 108, 138 and 88 ps at tt, ss_hot and ff_cold, 148 ps at ss and -40 C, and 78 ps at ff and 125 C (injpulse page, failure note on the width over corners). injection_skew at ss_hot rose from 2.84 to 14.56 ps, and the loop at tt held 39 cycles 0.11 LSB below its target.
     - injpulse bench at the three corners and both crossings (row pulse_width); injection and loop benches.
   * - R26
     - The two-run loop bench counts no lock when its preset lies close to the target, and the detector's offset reaches the lock point at the slow, cold crossing.
     - serious
     - Open, for the timing detector's repair (rows lock_corners and code_offset, open).
     - Loop bench at the three corners and at the slow, cold crossing.
   * - R27
     - The drawn ring is judged on the wire estimate in its own configuration and without it in the loop, and its drawing adds 3.16 ps of spacing error with no mismatch.
     - moderate
     - Open, for the drawn ring's next release (row phase_spacing_drawn and key drawn_ring, open).
     - Drawn ring's configuration; a nominal run of the extracted ring in the ring page.
   * - R28
     - Cold start: the search decided while the DAC's gate lines were still rising, so no lock from reset.
     - serious
     - Fixed: 10 uA cascode-bias copy, 256-cycle settling count before the search.
     - dac_start row, nine points; lock_time with the fitted start.
   * - R29
     - ff transistors, wcs passives: code 4095 gives 432 MHz at -40 C, 397 MHz at 125 C.
     - serious
     - Open: replicas follow rppd; on an ideal rail the ring tops at 1.155 times 400 MHz.
     - tuning_crossed rows; ``make ring-headroom``.
