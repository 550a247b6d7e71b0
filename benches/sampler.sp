sampler offset and clock-to-output delay

.option method=trap
.param vcm=0.45

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock through a kit inverter
vclkb clkb 0 pulse(0 {vdd} 1n 20p 20p 2n 4n)
xmc1 clk clkb vss vss sg13_lv_nmos w=1u l=0.13u
xmc2 clk clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* inputs as ring nodes
vcm cm 0 {vcm}
vd mid cm dc 0
vq ramp_p mid pwl(0 0 3n 0 3.05n 40m)
vrp inps ramp_p pwl(0 0 8n 0 8.1n -0.45 8.95n -0.45 9.05n 0.45)
vrn inns cm pwl(0 0 8n 0 8.1n 0.45 8.95n 0.45 9.05n -0.45)
rp inps inp 1k
rn inns inn 1k
cwp inp vss {5f*wire_scale}
cwn inn vss {5f*wire_scale}

xdut vdd vss clk inp inn out sampler

* logic flop input
xml1 outl out vss vss sg13_lv_nmos w=0.5u l=0.13u
xml2 outl out vdd vdd sg13_lv_pmos w=1u l=0.13u
cwo out vss {3f*wire_scale}

.control
set num_threads=1

* clock-to-output, a 30 mV low decision then a 10 mV high one, from the falling clk edge
alter vd dc = -30m
tran 1p 7n 0 2p
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
let window = (time gt 4n) * (time lt 7n)
let clk_low = integ(window * (v(clk) lt $vsupply/2))
let out_high = integ(window * (v(out) gt $vsupply/2))
let clk_q = (clk_low[length(time)-1] - out_high[length(time)-1])*1e12
set clk_q = "$&clk_q"
destroy all

* offset by bisection on the step at the first clock edge
set low = -0.02
set high = 0.02
repeat 14
  let trial = ($low + $high)/2
  set trial = "$&trial"
  alter vd dc = $trial
  tran 1p 2.5n 0 2p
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

* sampling instant, a ring-like crossing at 9 ns against the third clock edge
alter vd dc = 0
set early = -100e-12
set late = 100e-12
repeat 12
  let trial = ($early + $late)/2
  let delay = 1n + trial
  set trial = "$&trial"
  set delay = "$&delay"
  alter @vclkb[pulse] = [ 0 $vsupply $delay 20p 20p 2n 4n ]
  tran 1p 10.5n 0 2p
  let decision = v(out)[length(v(out))-1]
  if decision > $vsupply/2
    set late = "$trial"
  else
    set early = "$trial"
  end
  let window = (time gt 8.5n) * (time lt 10.5n)
  let clk_low = integ(window * (v(clk) lt $vsupply/2))
  let edge = 10.5n - clk_low[length(time)-1]
  set edge = "$&edge"
  destroy all
end
let aperture = (9n - $edge)*1e12

echo offset_mv = $&offset
echo offset_ps = $&offset_time
echo clk_q_ps = $clk_q
echo aperture_ps = $&aperture
.endc
.end
