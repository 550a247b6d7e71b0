output buffer delay from the input crossing, ring-like edges, eight pairs for the mismatch spread

* options
.option method=trap
.param vring=0.9 period=2.5n rise=0.35n fall=1.1n

* supplies
vvdd vdd 0 {vdd}
vvreg vreg 0 {vring}

* ring phases, a fast rise and a starved fall
vinp inp_source 0 pulse(0 {vring} 1n {rise} {fall} {period/2-rise/2-fall/2} {period})
vinn inn_source 0 pulse(0 {vring} {1n+period/2} {rise} {fall} {period/2-rise/2-fall/2} {period})

* pairs
* Each pair sees the ring node's impedance, and each node carries the inp of one buffer and the
* inn of the other, as in the ring. With --samples every instance draws its own mismatch.
rinp_0 inp_source inp_0 2k
rinn_0 inn_source inn_0 2k
xdut_0 vdd vreg 0 inp_0 inn_0 out_0 outbuf
xneighbour_0 vdd vreg 0 inn_0 inp_0 out_neighbour_0 outbuf
cload_out_0 out_0 0 50f
xclockp_out_0 vdd out_0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_0 0 out_0 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_0 out_neighbour_0 0 50f
xclockp_out_neighbour_0 vdd out_neighbour_0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_0 0 out_neighbour_0 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_1 inp_source inp_1 2k
rinn_1 inn_source inn_1 2k
xdut_1 vdd vreg 0 inp_1 inn_1 out_1 outbuf
xneighbour_1 vdd vreg 0 inn_1 inp_1 out_neighbour_1 outbuf
cload_out_1 out_1 0 50f
xclockp_out_1 vdd out_1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_1 0 out_1 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_1 out_neighbour_1 0 50f
xclockp_out_neighbour_1 vdd out_neighbour_1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_1 0 out_neighbour_1 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_2 inp_source inp_2 2k
rinn_2 inn_source inn_2 2k
xdut_2 vdd vreg 0 inp_2 inn_2 out_2 outbuf
xneighbour_2 vdd vreg 0 inn_2 inp_2 out_neighbour_2 outbuf
cload_out_2 out_2 0 50f
xclockp_out_2 vdd out_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_2 0 out_2 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_2 out_neighbour_2 0 50f
xclockp_out_neighbour_2 vdd out_neighbour_2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_2 0 out_neighbour_2 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_3 inp_source inp_3 2k
rinn_3 inn_source inn_3 2k
xdut_3 vdd vreg 0 inp_3 inn_3 out_3 outbuf
xneighbour_3 vdd vreg 0 inn_3 inp_3 out_neighbour_3 outbuf
cload_out_3 out_3 0 50f
xclockp_out_3 vdd out_3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_3 0 out_3 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_3 out_neighbour_3 0 50f
xclockp_out_neighbour_3 vdd out_neighbour_3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_3 0 out_neighbour_3 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_4 inp_source inp_4 2k
rinn_4 inn_source inn_4 2k
xdut_4 vdd vreg 0 inp_4 inn_4 out_4 outbuf
xneighbour_4 vdd vreg 0 inn_4 inp_4 out_neighbour_4 outbuf
cload_out_4 out_4 0 50f
xclockp_out_4 vdd out_4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_4 0 out_4 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_4 out_neighbour_4 0 50f
xclockp_out_neighbour_4 vdd out_neighbour_4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_4 0 out_neighbour_4 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_5 inp_source inp_5 2k
rinn_5 inn_source inn_5 2k
xdut_5 vdd vreg 0 inp_5 inn_5 out_5 outbuf
xneighbour_5 vdd vreg 0 inn_5 inp_5 out_neighbour_5 outbuf
cload_out_5 out_5 0 50f
xclockp_out_5 vdd out_5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_5 0 out_5 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_5 out_neighbour_5 0 50f
xclockp_out_neighbour_5 vdd out_neighbour_5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_5 0 out_neighbour_5 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_6 inp_source inp_6 2k
rinn_6 inn_source inn_6 2k
xdut_6 vdd vreg 0 inp_6 inn_6 out_6 outbuf
xneighbour_6 vdd vreg 0 inn_6 inp_6 out_neighbour_6 outbuf
cload_out_6 out_6 0 50f
xclockp_out_6 vdd out_6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_6 0 out_6 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_6 out_neighbour_6 0 50f
xclockp_out_neighbour_6 vdd out_neighbour_6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_6 0 out_neighbour_6 0 0 sg13_lv_nmos w=1.5u l=0.13u

rinp_7 inp_source inp_7 2k
rinn_7 inn_source inn_7 2k
xdut_7 vdd vreg 0 inp_7 inn_7 out_7 outbuf
xneighbour_7 vdd vreg 0 inn_7 inp_7 out_neighbour_7 outbuf
cload_out_7 out_7 0 50f
xclockp_out_7 vdd out_7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_7 0 out_7 0 0 sg13_lv_nmos w=1.5u l=0.13u
cload_out_neighbour_7 out_neighbour_7 0 50f
xclockp_out_neighbour_7 vdd out_neighbour_7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclockn_out_neighbour_7 0 out_neighbour_7 0 0 sg13_lv_nmos w=1.5u l=0.13u

.control
set num_threads=1
tran 2p 11n 0 5p

* first pair
let diff = v(inp_0) - v(inn_0)
meas tran crossing when diff=0 rise=1 td=6n
meas tran edge when v(out_0)={vdd/2} rise=1 td=crossing
meas tran crossing_fall when diff=0 fall=1 td=6n
meas tran edge_fall when v(out_0)={vdd/2} fall=1 td=crossing_fall
meas tran below when diff=-0.05 rise=1 td=6n
meas tran above when diff=0.05 rise=1 td=6n
meas tran current avg i(vvdd) from=6n to=8.5n
let delay_ps = 1e12*(edge - crossing)
let delay_fall_ps = 1e12*(edge_fall - crossing_fall)
let slew_mv_ps = 0.1e-9/(above - below)
let supply_ua = -1e6*current/16

* ring node load
* The charge through the node's 2 kOhm over its rising edge and high level, inp of one buffer
* and inn of the other, divided by the swing. Its change with vdd is the load that follows vdd.
let node_current = (v(inp_source) - v(inp_0))/2000
meas tran node_charge integ node_current from=6n to=6.875n
meas tran swing find v(inp_source) at=6.6n
let node_cap_ff = 1e15*node_charge/swing

* rising delay of every buffer, the neighbours from the falling crossing
let diff_0 = v(inp_0) - v(inn_0)
meas tran rise_0 when diff_0=0 rise=1 td=6n
meas tran fall_0 when diff_0=0 fall=1 td=6n
meas tran edge_0 when v(out_0)={vdd/2} rise=1 td=rise_0
meas tran edge_neighbour_0 when v(out_neighbour_0)={vdd/2} rise=1 td=fall_0
let diff_1 = v(inp_1) - v(inn_1)
meas tran rise_1 when diff_1=0 rise=1 td=6n
meas tran fall_1 when diff_1=0 fall=1 td=6n
meas tran edge_1 when v(out_1)={vdd/2} rise=1 td=rise_1
meas tran edge_neighbour_1 when v(out_neighbour_1)={vdd/2} rise=1 td=fall_1
let diff_2 = v(inp_2) - v(inn_2)
meas tran rise_2 when diff_2=0 rise=1 td=6n
meas tran fall_2 when diff_2=0 fall=1 td=6n
meas tran edge_2 when v(out_2)={vdd/2} rise=1 td=rise_2
meas tran edge_neighbour_2 when v(out_neighbour_2)={vdd/2} rise=1 td=fall_2
let diff_3 = v(inp_3) - v(inn_3)
meas tran rise_3 when diff_3=0 rise=1 td=6n
meas tran fall_3 when diff_3=0 fall=1 td=6n
meas tran edge_3 when v(out_3)={vdd/2} rise=1 td=rise_3
meas tran edge_neighbour_3 when v(out_neighbour_3)={vdd/2} rise=1 td=fall_3
let diff_4 = v(inp_4) - v(inn_4)
meas tran rise_4 when diff_4=0 rise=1 td=6n
meas tran fall_4 when diff_4=0 fall=1 td=6n
meas tran edge_4 when v(out_4)={vdd/2} rise=1 td=rise_4
meas tran edge_neighbour_4 when v(out_neighbour_4)={vdd/2} rise=1 td=fall_4
let diff_5 = v(inp_5) - v(inn_5)
meas tran rise_5 when diff_5=0 rise=1 td=6n
meas tran fall_5 when diff_5=0 fall=1 td=6n
meas tran edge_5 when v(out_5)={vdd/2} rise=1 td=rise_5
meas tran edge_neighbour_5 when v(out_neighbour_5)={vdd/2} rise=1 td=fall_5
let diff_6 = v(inp_6) - v(inn_6)
meas tran rise_6 when diff_6=0 rise=1 td=6n
meas tran fall_6 when diff_6=0 fall=1 td=6n
meas tran edge_6 when v(out_6)={vdd/2} rise=1 td=rise_6
meas tran edge_neighbour_6 when v(out_neighbour_6)={vdd/2} rise=1 td=fall_6
let diff_7 = v(inp_7) - v(inn_7)
meas tran rise_7 when diff_7=0 rise=1 td=6n
meas tran fall_7 when diff_7=0 fall=1 td=6n
meas tran edge_7 when v(out_7)={vdd/2} rise=1 td=rise_7
meas tran edge_neighbour_7 when v(out_neighbour_7)={vdd/2} rise=1 td=fall_7
let delays = vector(16)
let delays[0] = (edge_0 - rise_0)
let delays[1] = (edge_neighbour_0 - fall_0)
let delays[2] = (edge_1 - rise_1)
let delays[3] = (edge_neighbour_1 - fall_1)
let delays[4] = (edge_2 - rise_2)
let delays[5] = (edge_neighbour_2 - fall_2)
let delays[6] = (edge_3 - rise_3)
let delays[7] = (edge_neighbour_3 - fall_3)
let delays[8] = (edge_4 - rise_4)
let delays[9] = (edge_neighbour_4 - fall_4)
let delays[10] = (edge_5 - rise_5)
let delays[11] = (edge_neighbour_5 - fall_5)
let delays[12] = (edge_6 - rise_6)
let delays[13] = (edge_neighbour_6 - fall_6)
let delays[14] = (edge_7 - rise_7)
let delays[15] = (edge_neighbour_7 - fall_7)
let delay_mean_ps = 1e12*mean(delays)
let delay_sigma_ps = 1e12*sqrt(mean((delays - mean(delays))^2)*16/15)

echo "delay_ps = $&delay_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "slew_mv_ps = $&slew_mv_ps"
echo "supply_ua = $&supply_ua"
echo "node_cap_ff = $&node_cap_ff"
echo "delay_mean_ps = $&delay_mean_ps"
echo "delay_sigma_ps = $&delay_sigma_ps"
.endc

.end
