# regulator: ringing rail at the lowest codes

The first tuning run on the new regulator stopped at code 107 (about 22 uA of DAC current) at tt: `vreg` swung between 0.772 and 0.851 V with a period of about 55 ns after the ring started, and the free run's check of a settled rail failed (29 mV over the window). With the ring drawing almost nothing, the pass device carried only the divider's few microamperes, its transconductance was too low for the loop's damping, and the regulator bench had not seen it because its lightest load is 0.4 mA.

A 2.4 kOhm rppd bleed from `vreg` to vss now keeps at least 0.27 mA in the pass device. In a copy of the same free-run deck the rail then moved 0.097 mV over the window against 0.148 mV with a 6 kOhm bleed, and the regulator bench at the nine points gave settle_ns 9 to 20 ns and load_mv 1.9 to 3.6 mV with it.
