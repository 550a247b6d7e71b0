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
     - Injection bench on both crossings (row injection_skew). Model cold start from random phases and the logic bench case on the other crossing are not built yet.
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
     - Pass device dropout at most 80 mV at ss_hot, the DAC on vdd, a ring starved so that the rail spans 0.75 to 1.0 V, and a rail table per corner before R1, R2 and Intat are sized.
     - Regulator bench at tt. The supply and temperature drift rows and the rail table are not built yet.
   * - R5
     - Lock detection never compared the ring with N times the reference, so a ratio change or a ring beating outside the lock range stayed locked.
     - serious
     - The divider runs in lock, and locked requires exactly one div edge per reference cycle. A ratio write clears locked and restarts the search.
     - Logic bench cases (not built yet). The loop bench counts exactly N ring cycles per held cycle.
   * - R6
     - The search waited for ever when div stopped, because the count handshake had no timeout.
     - serious
     - The window is timed in the ref domain and a missing count reads as zero, so a dead ring runs the search to code 4095 and sets cal_fail.
     - Logic bench case where calibration cannot succeed (not built yet).
   * - R7
     - No gain setting both tracked quietly and acquired in time.
     - serious
     - Gain g adds 2^-(g+3) LSB a cycle, acquisition runs at gain 0 until the first sign change, locked needs a sign change.
     - Integrator testbench (step per gain, switch at the first sign change). Rows tracking_bandwidth and lock_time need the model (not built yet).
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
     - Logic bench with a swept div delay (not built yet).
   * - C5
     - A sign-only detector slews the code at a fixed rate, so the bandwidth measured with a 0.4% step reads low while a 2 LSB step gives 1.4 MHz.
     - serious
     - The model bench must measure the bandwidth with a step of 1 to 2 LSB at the highest tracking gain. Where that exceeds 1 MHz, tracking steps are limited to 1/32 LSB a cycle or less and 1/8 LSB is kept for acquisition. The integrator still follows 2^-(g+3) LSB until that bench exists.
     - Model bench (row tracking_bandwidth, not built yet).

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
     - Part fixed. sclk is low for about 1 ns a cycle and the latch holds the decision, so the heavier load lasts one ring cycle in eight. Isolation inverters removed the load step (0.08%) but moved the sampling instant by the ring's slow edges, over 70 ps apart between corners, and were taken back.
     - Injection bench, figure load_step_pct (row sampler_load_step, open); loop bench, row reference_spur (open).
   * - R11
     - The injection bench measured the skew on a lighter ring than the loop's, with stand-in loads and an ideal rail and current, and the loop bench used a third definition of the sampler's delay. The loop's code settled 2.4 to 2.9 LSB from its target.
     - serious
     - Fixed in the benches. The injection and loop benches share one deck of the ring multiplier's own netlist and one aperture search, and the injection bench interpolates the lock crossing to the exact free-running target. The sclk replica has its own weak buffer, which puts the sampling instant on the no-correction instant at tt. The loop prints its code offset (row code_offset): -0.05 LSB at tt, where lock_typical holds 42 cycles. The skew is 1.9, 7.6 and 10.9 ps at tt, ss_hot and ff_cold, but each code moves the lock crossing by only about 3.4 ps, so the code offset at ss_hot (-2.05 LSB) and ff_cold (+1.39 LSB) is still open.
     - Injection bench at tt, ss_hot and ff_cold (row injection_skew); loop bench (rows code_offset, lock_typical, lock_corners).
   * - R12
     - Phase spacing is set by single-ended edges and an output buffer that trips on one input's threshold, and the ring bench runs on stand-in loads at 0.40 mA. 33.4 ps at 3 sigma against 15 ps.
     - serious
     - Open. The ring bench is not yet on the ring multiplier's loads, and the buffer is unchanged.
     - Ring bench under mismatch (row phase_spacing, open).
   * - R13
     - The loop bench's operating point was left to gmin stepping with the latches and dynamic nodes free, it never converged at ff_cold in 60 minutes, and the bench took 32 minutes at tt.
     - serious
     - Fixed. One start run holds the ring, the latches and the DAC lines and may step gmin and sources. Every later run takes its node voltages as nodesets and must converge by Newton within counted iterations, and the transient operating point is off. Every deck integrates with trtol 7 whether or not the logic is in it, which halves the loop run's points. The bench took 18.0, 13.2 and 20.6 minutes at tt, ss_hot and ff_cold, side by side.
     - Loop bench at tt, ss_hot and ff_cold, with its printed counts and minutes.
   * - R14
     - At ss, -40 C and 1.14 V the regulator's amplifier tails keep about 0.11 V, and the rail it asks for is 29 mV from dropout, with 6.1 mV of line and 14.5 mV of load regulation.
     - serious
     - Open, not yet redesigned.
     - Regulator bench at each process corner at -40 and 125 C (not built yet, pending item regulator_corners).
   * - R15
     - When hot or fast the regulator's output cannot rise above its tail node and the pass device still conducts, so vreg follows the supply and the load (line 53 to 198 mV).
     - serious
     - Open, not yet redesigned.
     - Regulator bench at each process corner at -40 and 125 C (pending item regulator_corners); rows supply_drift and temperature_drift.
   * - R16
     - At ss and -40 C some DAC codes read about 200 units high, a worst step of 13.1% against 2%, and the cascode bias resistor runs past its model's voltage range.
     - serious
     - Open, not yet redesigned.
     - DAC bench at each process corner at -40 and 125 C (pending item dac_corners); row dac_step.
