bandgap start-up from a supply ramp, output currents and supply current

* options
.option method=trap

* sources
vsup vdd 0 pwl 0 0 1u {vdd}
vmeter vdd vdd_bandgap 0

* enable and trim 1000, tied to the supply through the logic's output impedance
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k
vground vss 0 0

* dut
xbandgap vdd_bandgap vss en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat ready bandgap

* loads: the idac's input diode and the regulator's two diodes
vdac ibias_dac dac_diode 0
xdac_diode dac_diode dac_diode vdd vdd sg13_lv_pmos w=0.5u l=4u m=60
xreg_diode ibias_reg ibias_reg vdd vdd sg13_lv_pmos w=2u l=2u m=2
vntat intat ntat_diode 0
xntat_diode ntat_diode ntat_diode vdd vdd sg13_lv_pmos w=2u l=4u m=2
cready ready vss 5f

* measures
.control
set num_threads=1
tran 1n 10u 0 2n

* uniform 1 ns grid over 10 us, so averages and maxima replace measures that could fail
linearize v(ready) i(vdac) i(vntat) i(vmeter)
* ready can pulse once while vdd is still below 1.05 V, so the last rising edge is taken
let low = v(ready) lt 0.6
let ready_us = vecmax(low*time)*1e6
let ibias_ua = -mean(i(vdac)[9000,10000])*1e6
let intat_ua = -mean(i(vntat)[9000,10000])*1e6
let supply_ua = mean(i(vmeter)[9000,10000])*1e6
echo "ready_us = $&ready_us"
echo "ibias_ua = $&ibias_ua"
echo "intat_ua = $&intat_ua"
echo "supply_ua = $&supply_ua"
.endc

.end
