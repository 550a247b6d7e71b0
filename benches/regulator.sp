regulator start-up on the bandgap, output voltage and replica mean, line and load regulation, load step settling

* options
.option method=trap

* sources
* ramp, nominal until 15 us, 1.14 V from 15.5 us, 1.26 V from 20 us, nominal from 24.5 us;
* the rail settles through r1 and the 10 pF across it with a 0.7 us time constant, so each
* level is held 4 us and read in its last microsecond
vsup vdd 0 pwl 0 0 1u {vdd} 15u {vdd} 15.5u 1.14 19.5u 1.14 20u 1.26 24u 1.26 24.5u {vdd}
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

* load: nmos mirror 1:10, 0.5 mA, 0.4 mA from 25 us, 2 mA from 29 us, 0.4 mA from 33 us,
* then steps of 0.2 mA in 100 ps, up at 33.3 us and down at 33.6 us
iref vss load_gate pwl 0 45u 25u 45u 25.1u 36u 29u 36u 29.1u 199u 33u 199u 33.1u 36u
+ 33.3u 36u 33.3001u 56u 33.6u 56u 33.6001u 36u
xload_ref load_gate load_gate vss vss sg13_lv_nmos w=2u l=0.5u
vload vreg load_drain 0
xload load_drain load_gate vss vss sg13_lv_nmos w=2u l=0.5u m=10
cready ready vss 5f

* measures
.control
set num_threads=1
tran 1n 33.9u 0 1n

* uniform 1 ns grid, so averages and maxima replace measures that could fail
linearize v(ready) v(vreg) i(vload) v(xregulator.vsn) v(xregulator.vsp)
let low = v(ready) lt 0.6
let start = low*time
let ready_us = vecmax(start[0,14000])*1e6
let vreg_v = mean(v(vreg)[14000,15000])
let vs_v = (mean(v(xregulator.vsn)[14000,15000]) + mean(v(xregulator.vsp)[14000,15000]))/2
let line_mv = abs(mean(v(vreg)[23000,24000]) - mean(v(vreg)[18500,19500]))*1000
let load_mv = (mean(v(vreg)[28000,29000]) - mean(v(vreg)[32000,33000]))*1000
let light_ma = mean(i(vload)[28000,29000])*1000
let heavy_ma = mean(i(vload)[32000,33000])*1000

* settling, last sample more than 1 mV off the final value
let rise_final = mean(v(vreg)[33500,33600])
let fall_final = mean(v(vreg)[33800,33900])
let rise_off = abs(v(vreg)[33300,33600] - rise_final) gt 1m
let fall_off = abs(v(vreg)[33600,33900] - fall_final) gt 1m
let rise_ns = vecmax(rise_off*(time[33300,33600] - 33.3e-6))*1e9
let fall_ns = vecmax(fall_off*(time[33600,33900] - 33.6e-6))*1e9
let settle_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
let step_ma = (mean(i(vload)[33500,33600]) - mean(i(vload)[33800,33900]))*1000
echo "load currents in mA: $&light_ma and $&heavy_ma, step $&step_ma"
echo "vreg_v = $&vreg_v"
echo "vs_v = $&vs_v"
echo "ready_us = $&ready_us"
echo "line_mv = $&line_mv"
echo "load_mv = $&load_mv"
echo "settle_ns = $&settle_ns"
.endc

.end
