output buffer delay from the input crossing, ring-like edges

* options
.option method=trap
.param vring=0.9 period=2.5n rise=0.35n fall=1.1n

* supplies
vvdd vdd 0 {vdd}
vvreg vreg 0 {vring}

* ring phases, a fast rise and a starved fall, through the ring node's impedance
vinp inp_source 0 pulse(0 {vring} 1n {rise} {fall} {period/2-rise/2-fall/2} {period})
vinn inn_source 0 pulse(0 {vring} {1n+period/2} {rise} {fall} {period/2-rise/2-fall/2} {period})
rinp inp_source inp 2k
rinn inn_source inn 2k

* dut and its neighbour, which loads each node with the other input as in the ring
xdut vdd vreg 0 inp inn out outbuf
xneighbour vdd vreg 0 inn inp out_neighbour outbuf
cload out 0 50f
cload_neighbour out_neighbour 0 50f
xclockp vdd out vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn 0 out 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclockp_neighbour vdd out_neighbour vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_neighbour 0 out_neighbour 0 0 sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1
tran 2p 11n 0 5p
let diff = v(inp) - v(inn)
meas tran crossing when diff=0 rise=1 td=6n
meas tran edge when v(out)={vdd/2} rise=1 td=crossing
meas tran crossing_fall when diff=0 fall=1 td=6n
meas tran edge_fall when v(out)={vdd/2} fall=1 td=crossing_fall
meas tran below when diff=-0.05 rise=1 td=6n
meas tran above when diff=0.05 rise=1 td=6n
meas tran current avg i(vvdd) from=6n to=8.5n
let delay_ps = 1e12*(edge - crossing)
let delay_fall_ps = 1e12*(edge_fall - crossing_fall)
let slew_mv_ps = 0.1e-9/(above - below)
let supply_ua = -0.5e6*current
echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_mv_ps = $&slew_mv_ps"
echo "supply_ua = $&supply_ua"
.endc

.end
