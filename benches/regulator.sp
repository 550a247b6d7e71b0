regulator start-up on the bandgap, output voltage and replica mean, line and load regulation, load step settling

* options
.option method=trap

* sources
* ramp, nominal until 6 us, 1.14 V from 6.5 us, 1.26 V from 9 us, nominal from 11.5 us
vsup vdd 0 pwl 0 0 1u {vdd} 6u {vdd} 6.5u 1.14 8.5u 1.14 9u 1.26 11u 1.26 11.5u {vdd}
vground vss 0 0

* enable and trim 1000, tied to the supply through the logic's output impedance
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

* bias source and its idac load
xbandgap vdd vss en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bandgap_ready bandgap
xdac_diode ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=4u m=60

* dut
xregulator vdd vss en ibias_reg intat vreg ready regulator

* load: nmos mirror 1:10, 0.5 mA, 0.4 mA from 12 us, 2 mA from 14.5 us, 0.4 mA from 17 us,
* then steps of 0.2 mA in 100 ps, up at 17.3 us and down at 17.6 us
iref vss load_gate pwl 0 45u 12u 45u 12.1u 36u 14.5u 36u 14.6u 199u 17u 199u 17.1u 36u
+ 17.3u 36u 17.3001u 56u 17.6u 56u 17.6001u 36u
xload_ref load_gate load_gate vss vss sg13_lv_nmos w=2u l=0.5u
vload vreg load_drain 0
xload load_drain load_gate vss vss sg13_lv_nmos w=2u l=0.5u m=10
cready ready vss 5f

* measures
.control
set num_threads=1
tran 1n 17.9u 0 1n

* uniform 1 ns grid, so averages and maxima replace measures that could fail
linearize v(ready) v(vreg) i(vload) v(xregulator.vsn) v(xregulator.vsp)
let low = v(ready) lt 0.6
let start = low*time
let ready_us = vecmax(start[0,5000])*1e6
let vreg_v = mean(v(vreg)[5000,6000])
let vs_v = (mean(v(xregulator.vsn)[5000,6000]) + mean(v(xregulator.vsp)[5000,6000]))/2
let line_mv = abs(mean(v(vreg)[10000,11000]) - mean(v(vreg)[7500,8500]))*1000
let load_mv = (mean(v(vreg)[13500,14500]) - mean(v(vreg)[16000,17000]))*1000
let light_ma = mean(i(vload)[13500,14500])*1000
let heavy_ma = mean(i(vload)[16000,17000])*1000

* settling, last sample more than 1 mV off the final value
let rise_final = mean(v(vreg)[17500,17600])
let fall_final = mean(v(vreg)[17800,17900])
let rise_off = abs(v(vreg)[17300,17600] - rise_final) gt 1m
let fall_off = abs(v(vreg)[17600,17900] - fall_final) gt 1m
let rise_ns = vecmax(rise_off*(time[17300,17600] - 17.3e-6))*1e9
let fall_ns = vecmax(fall_off*(time[17600,17900] - 17.6e-6))*1e9
let settle_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
let step_ma = (mean(i(vload)[17500,17600]) - mean(i(vload)[17800,17900]))*1000
echo "load currents in mA: $&light_ma and $&heavy_ma, step $&step_ma"
echo "vreg_v = $&vreg_v"
echo "vs_v = $&vs_v"
echo "ready_us = $&ready_us"
echo "line_mv = $&line_mv"
echo "load_mv = $&load_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
