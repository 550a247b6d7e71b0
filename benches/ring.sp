ring oscillator with eight output buffers

* options
.option method=trap

* sources
vvdd vdd 0 {vdd}
vvdac vdac 0 {vdd}
vvreg vreg_source 0 0.9
rvreg vreg_source vreg 2
idac vdac iosc dc 0.4m
rdac vdac iosc 1meg
rhalf_top vdac half 100k
rhalf_bottom half 0 100k

* dut
xring vreg 0 iosc 0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* ring node loads
csample_p0 p0 0 10f
csample_p1 p1 0 10f
csample_p2 p2 0 10f
csample_p3 p3 0 10f
csample_n0 n0 0 10f
csample_n1 n1 0 10f
csample_n2 n2 0 10f
csample_n3 n3 0 10f
cwire_p0 p0 0 {5f*wire_scale}
cwire_p1 p1 0 {5f*wire_scale}
cwire_p2 p2 0 {5f*wire_scale}
cwire_p3 p3 0 {5f*wire_scale}
cwire_n0 n0 0 {5f*wire_scale}
cwire_n1 n1 0 {5f*wire_scale}
cwire_n2 n2 0 {5f*wire_scale}
cwire_n3 n3 0 {5f*wire_scale}

* output buffers as at the top level
xbuf0 vdd vreg 0 p0 n0 out0 outbuf
xbuf1 vdd vreg 0 p1 n1 out1 outbuf
xbuf2 vdd vreg 0 p2 n2 out2 outbuf
xbuf3 vdd vreg 0 p3 n3 out3 outbuf
xbuf4 vdd vreg 0 n0 p0 out4 outbuf
xbuf5 vdd vreg 0 n1 p1 out5 outbuf
xbuf6 vdd vreg 0 n2 p2 out6 outbuf
xbuf7 vdd vreg 0 n3 p3 out7 outbuf
cload0 out0 0 50f
cload1 out1 0 50f
cload2 out2 0 50f
cload3 out3 0 50f
cload4 out4 0 50f
cload5 out5 0 50f
cload6 out6 0 50f
cload7 out7 0 50f

* kick
.ic v(p0)=0.9 v(n0)=0 v(p1)=0.9 v(n1)=0 v(p2)=0.9 v(n2)=0 v(p3)=0.9 v(n3)=0

.control
set num_threads=1

* nominal current
tran 10p 40n 0 10p
meas tran first when v(out0)=v(half) rise=1 td=15n
meas tran last when v(out0)=v(half) rise=9 td=15n
let period = (last - first)/8
meas tran ireg avg i(vvreg) from=$&first to=$&last
meas tran ibuf avg i(vvdd) from=$&first to=$&last
meas tran out_fall when v(out0)=v(half) fall=1 td=$&first
let start = first - period/16
let crossing_start = first - period/2
meas tran crossing when v(p0)=v(n0) rise=1 td=$&crossing_start
meas tran edge0 when v(out0)=v(half) rise=1 td=$&start
meas tran edge1 when v(out1)=v(half) rise=1 td=$&start
meas tran edge2 when v(out2)=v(half) rise=1 td=$&start
meas tran edge3 when v(out3)=v(half) rise=1 td=$&start
meas tran edge4 when v(out4)=v(half) rise=1 td=$&start
meas tran edge5 when v(out5)=v(half) rise=1 td=$&start
meas tran edge6 when v(out6)=v(half) rise=1 td=$&start
meas tran edge7 when v(out7)=v(half) rise=1 td=$&start
let edges = vector(8)
let edges[0] = edge0
let edges[1] = edge1
let edges[2] = edge2
let edges[3] = edge3
let edges[4] = edge4
let edges[5] = edge5
let edges[6] = edge6
let edges[7] = edge7
let deviation = edges - first - vector(8)*period/8
let deviation = deviation - mean(deviation)
let freq_mhz = 1e-6/period
let spacing_err_ps = 1e12*vecmax(abs(deviation))
let supply_ua = -1e6*ireg
let outbuf_ua = -1e6*ibuf
let outbuf_delay_ps = 1e12*(first - crossing)
let duty_pct = 100*(out_fall - first)/period
echo "freq_mhz = $&freq_mhz"
echo "spacing_err_ps = $&spacing_err_ps"
echo "supply_ua = $&supply_ua"
echo "outbuf_ua = $&outbuf_ua"
echo "outbuf_delay_ps = $&outbuf_delay_ps"
echo "duty_pct = $&duty_pct"

* low current
alter idac dc=0.167m
tran 10p 80n 0 10p
meas tran low_first when v(out0)=v(half) rise=1 td=40n
meas tran low_last when v(out0)=v(half) rise=5 td=40n
let freq_low_mhz = 4e-6/(low_last - low_first)
echo "freq_low_mhz = $&freq_low_mhz"

* high current
alter idac dc=0.65m
tran 10p 35n 0 10p
meas tran high_first when v(out0)=v(half) rise=1 td=15n
meas tran high_last when v(out0)=v(half) rise=9 td=15n
let freq_high_mhz = 8e-6/(high_last - high_first)
echo "freq_high_mhz = $&freq_high_mhz"
.endc

.end
