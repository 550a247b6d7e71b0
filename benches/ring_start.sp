ring start-up from a rising rail

* options
.option method=trap

* sources
vvdd vdd 0 {vdd}
vvreg vreg_source 0 pwl(0 0 1u 0.62)
rvreg vreg_source vreg 2
idac vdd iosc dc 0.427m
rdac vdd iosc 1meg
rhalf_top vdd half 100k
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

* output buffers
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

* power-up state, 1 mV on p0
.ic v(p0)=1m v(n0)=0 v(p1)=0 v(n1)=0 v(p2)=0 v(n2)=0 v(p3)=0 v(n3)=0

.control
set num_threads=1

* search start code
tran 100p 2u 0 100p uic
let high = (v(out0) gt v(half)) * (time gt 1u)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let cycles = mean(rises)*length(rises)
echo "cycles = $&cycles"

* lowest current tried
alter idac dc=0.1m
tran 100p 2u 0 100p uic
let high = (v(out0) gt v(half)) * (time gt 1u)
let points = length(high)
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let cycles_low = mean(rises)*length(rises)
echo "cycles_low = $&cycles_low"
.endc

.end
