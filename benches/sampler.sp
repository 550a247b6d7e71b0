sampler offset, clock-to-output delay and sampling instant

.option method=trap
.param vcm=0.45

vsup vdd 0 {vdd}
vgnd vss 0 0

* switch clocks through kit inverters, a holds from 1 ns, b from 3 ns, each for 2 ns in 4 ns
vsab sab 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
xma1 sa sab vss vss sg13_lv_nmos w=2u l=0.13u
xma2 sa sab vdd vdd sg13_lv_pmos w=4u l=0.13u
vsbb sbb 0 pulse(0 {vdd} 3n 20p 20p 2n 4n)
xmb1 sb sbb vss vss sg13_lv_nmos w=2u l=0.13u
xmb2 sb sbb vdd vdd sg13_lv_pmos w=4u l=0.13u

* sense amplifier clocks, 100 ps after each half starts to hold
vfab fab 0 pulse(0 {vdd} 1.1n 20p 20p 1.5n 4n)
xmf1 fire_a fab vss vss sg13_lv_nmos w=1u l=0.13u
xmf2 fire_a fab vdd vdd sg13_lv_pmos w=2u l=0.13u
vfbb fbb 0 pulse(0 {vdd} 3.1n 20p 20p 1.5n 4n)
xmg1 fire_b fbb vss vss sg13_lv_nmos w=1u l=0.13u
xmg2 fire_b fbb vdd vdd sg13_lv_pmos w=2u l=0.13u

* inputs as ring nodes
vcm cm 0 {vcm}
vd mid cm dc 0
vq ramp_p mid pwl(0 0 2n 0 2.05n 40m)
vrp inps ramp_p pwl(0 0 8n 0 8.1n -0.45 8.95n -0.45 9.05n 0.45)
vrn inns cm pwl(0 0 8n 0 8.1n 0.45 8.95n 0.45 9.05n -0.45)
rp inps inp 1k
rn inns inn 1k
cwp inp vss {5f*wire_scale}
cwn inn vss {5f*wire_scale}

xdut vdd vss sa sb fire_a fire_b vss vss inp inn stage1 stage1 stage1 stage1 stage1 stage1 out crossing sampler
vstage1 stage1 0 {vcm}

* logic flop input
xml1 outl out vss vss sg13_lv_nmos w=0.5u l=0.13u
xml2 outl out vdd vdd sg13_lv_pmos w=1u l=0.13u
cwo out vss {3f*wire_scale}

.ic v(xdut.xearly.out_a)=0 v(xdut.xearly.outb_a)={vdd} v(xdut.xearly.out_b)=0 v(xdut.xearly.outb_b)={vdd}

.control
set num_threads=1

* clock-to-output, a 30 mV low decision in a, then a 10 mV high one in b, from the falling fire_b edge
alter vd dc = -30m
tran 1p 5n 0 2p
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
let window = (time gt 3n) * (time lt 5n)
let fire_low = integ(window * (v(fire_b) lt $vsupply/2))
let out_high = integ(window * (v(out) gt $vsupply/2))
let clk_q = (fire_low[length(time)-1] - out_high[length(time)-1])*1e12
set clk_q = "$&clk_q"
destroy all

* offset by bisection on the step held by a at 1 ns
set low = -0.02
set high = 0.02
repeat 14
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alter vd dc = $trial
  tran 1p 1.9n 0 2p
  let decision = v(out)[length(v(out))-1]
  if decision > $vsupply/2
    set high = "$trial"
  else
    set low = "$trial"
  end
  destroy all
end
let offset = ($low + $high)/2*1000
let offset_time = offset/18

* sampling instant, a ring-like crossing near 9 ns against the falling sa edge at 9 ns
alter vd dc = 0
set early = -150e-12
set late = 50e-12
repeat 12
  let shift = ($early + $late)/2
  set shift = "$&shift"
  let start = 8.95n + shift
  let stop = 9.05n + shift
  set start = "$&start"
  set stop = "$&stop"
  alter @vrp[pwl] = [ 0 0 8n 0 8.1n -0.45 $start -0.45 $stop 0.45 ]
  alter @vrn[pwl] = [ 0 0 8n 0 8.1n 0.45 $start 0.45 $stop -0.45 ]
  tran 1p 10.5n 0 2p
  let decision = v(out)[length(v(out))-1]
  if decision > $vsupply/2
    set early = "$shift"
  else
    set late = "$shift"
  end
  destroy all
end
tran 1p 9.5n 0 2p
meas tran edge when v(sa)={vdd/2} fall=3
let aperture = (9e-9 + ($early + $late)/2 - edge)*1e12

echo offset_mv = $&offset
echo offset_ps = $&offset_time
echo clk_q_ps = $clk_q
echo aperture_ps = $&aperture
.endc
.end
