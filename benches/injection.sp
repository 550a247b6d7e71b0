injection no-correction instant against the effective sampling instant

.option method=trap
.param tfirst=8n

vsup vdd 0 {vdd}
vgnd vss 0 0

* ring rail and tuning current
vreg_source vreg_source 0 0.9
rreg vreg_source vreg 2
iosc vdd iosc dc 0.4m

* reference through a kit inverter
vrefb refb 0 pulse({vdd} 0 {tfirst} 30p 30p 10n 20n)
xmr1 ref refb vss vss sg13_lv_nmos w=1u l=0.13u
xmr2 ref refb vdd vdd sg13_lv_pmos w=2u l=0.13u

* injection enable through a kit inverter, off at first
venb enb 0 dc {vdd}
xme1 inj_en enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xme2 inj_en enb vdd vdd sg13_lv_pmos w=1u l=0.13u

* dut
xinjpulse vdd vss ref inj_en inj sclk injpulse
xring vreg vss iosc inj p0 p1 p2 p3 n0 n1 n2 n3 ring
xearly vdd vss sclk p0 n0 early sampler
xcrossing vdd vss sclk p2 n2 crossing sampler

* dummy sampler inputs
xdummy_p1 vss p1 vss vdd sg13_lv_pmos w=1.5u l=0.13u
xdummy_n1 vss n1 vss vdd sg13_lv_pmos w=1.5u l=0.13u
xdummy_p3 vss p3 vss vdd sg13_lv_pmos w=1.5u l=0.13u
xdummy_n3 vss n3 vss vdd sg13_lv_pmos w=1.5u l=0.13u

* outbuf inputs, two on every ring node
xbuf_p0a vss p0 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p0b vss p0 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n0a vss n0 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n0b vss n0 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1a vss p1 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p1b vss p1 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n1a vss n1 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n1b vss n1 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2a vss p2 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p2b vss p2 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n2a vss n2 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n2b vss n2 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p3a vss p3 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p3b vss p3 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n3a vss n3 vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_n3b vss n3 vss vss sg13_lv_nmos w=1u l=0.13u

* ring wiring
cw_p0 p0 vss {5f*wire_scale}
cw_p1 p1 vss {5f*wire_scale}
cw_p2 p2 vss {5f*wire_scale}
cw_p3 p3 vss {5f*wire_scale}
cw_n0 n0 vss {5f*wire_scale}
cw_n1 n1 vss {5f*wire_scale}
cw_n2 n2 vss {5f*wire_scale}
cw_n3 n3 vss {5f*wire_scale}

* logic inputs
xml1 early_l early vss vss sg13_lv_nmos w=0.5u l=0.13u
xml2 early_l early vdd vdd sg13_lv_pmos w=1u l=0.13u
xml3 crossing_l crossing vss vss sg13_lv_nmos w=0.5u l=0.13u
xml4 crossing_l crossing vdd vdd sg13_lv_pmos w=1u l=0.13u

.ic v(p0)=0.9 v(n0)=0 v(p1)=0.9 v(n1)=0 v(p2)=0.9 v(n2)=0 v(p3)=0.9 v(n3)=0

.control
set num_threads=1
set cycles = 7

* free-running frequency, secant steps on the tuning current
* each step is held within 0.7 to 1.4 times the last current, because the ring saturates near
* 0.4 mA at ss_hot and an unbounded secant step stops it
* the samplers load the ring differently while they evaluate and while they reset, which moves
* its frequency by about 3%, so the frequency is taken over eight periods from the first ref edge
set current_old = 0.4e-3
alter iosc dc = $current_old
tran 2p 36n 0 2p
let n = length(time)
let d = v(p0) - v(n0)
let dprev = d[0,n-2]
let dnext = d[1,n-1]
let tprev = time[0,n-2]
let tnext = time[1,n-1]
let up = (dprev lt 0) * (dnext ge 0)
let tc = tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)
let mask = up * (tprev gt 8n)
let count = mean(mask)*length(mask)
let first = vecmin(tc*mask + 1 - mask)
let period = (vecmax(tc*mask) - first)/(count - 1)
let mask = up * (tprev gt first + 7.5*period)
let freq = 8/(vecmin(tc*mask + 1 - mask) - first)
set freq_old = "$&freq"
echo free run at $current_old A, $freq_old Hz
let next = $current_old*400e6/$freq_old
set current = "$&next"

repeat 5
  alter iosc dc = $current
  tran 2p 36n 0 2p
  let n = length(time)
  let d = v(p0) - v(n0)
  let dprev = d[0,n-2]
  let dnext = d[1,n-1]
  let tprev = time[0,n-2]
  let tnext = time[1,n-1]
  let up = (dprev lt 0) * (dnext ge 0)
  let tc = tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)
  let mask = up * (tprev gt 8n)
  let count = mean(mask)*length(mask)
  let first = vecmin(tc*mask + 1 - mask)
  let period = (vecmax(tc*mask) - first)/(count - 1)
  let mask = up * (tprev gt first + 7.5*period)
  let freq = 8/(vecmin(tc*mask + 1 - mask) - first)
  set freq = "$&freq"
  echo free run at $current A, $freq Hz
  let next = $current + (400e6 - $freq)*($current - $current_old)/($freq - $freq_old + 1e-3)
  if next > 1.4*$current
    let next = 1.4*$current
  end
  if next < 0.7*$current
    let next = 0.7*$current
  end
  set current_old = "$current"
  set freq_old = "$freq"
  set current = "$&next"
end

* last free run, phase against the first sclk edge
alter iosc dc = $current
tran 2p 36n 0 2p
let vsupply = v(vdd)[0]
set vsupply = "$&vsupply"
let n = length(time)
let tprev = time[0,n-2]
let tnext = time[1,n-1]
let d = v(p0) - v(n0)
let dprev = d[0,n-2]
let dnext = d[1,n-1]
let up = (dprev lt 0) * (dnext ge 0)
let tc = tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)
let mask = up * (tprev gt 8n)
let count = mean(mask)*length(mask)
let first = vecmin(tc*mask + 1 - mask)
let period = (vecmax(tc*mask) - first)/(count - 1)
let mask = up * (tprev gt first + 7.5*period)
let freq = 8/(vecmin(tc*mask + 1 - mask) - first)
let free_mhz = freq/1e6
let error_ppm = (freq/400e6 - 1)*1e6
let current_ma = $current*1e3
set free_mhz = "$&free_mhz"
set error_ppm = "$&error_ppm"
set current_ma = "$&current_ma"

let s = v(sclk) - vsupply/2
let sprev = s[0,n-2]
let snext = s[1,n-1]
let sdown = (sprev gt 0) * (snext le 0) * (tprev gt 8n) * (tprev lt 10n)
let ts = mean(sdown*(tprev - sprev*(tnext - tprev)/((snext - sprev)*sdown + 1 - sdown)))*length(sdown)
let sclk_delay = ts - 8n
set sclk_delay = "$&sclk_delay"
let up = (dprev lt 0) * (dnext ge 0) * (tprev gt ts)
let down = (dprev gt 0) * (dnext le 0) * (tprev gt ts)
let trise = vecmin(up*(tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)) + 1 - up)
let tfall = vecmin(down*(tprev - dprev*(tnext - tprev)/((dnext - dprev)*down + 1 - down)) + 1 - down)
let shift_rise = trise - ts
let shift_fall = tfall - ts
set shift_rise = "$&shift_rise"
set shift_fall = "$&shift_fall"
let after = (dprev lt 0) * (dnext ge 0) * (tprev gt 4n)
let target = vecmin(after*(tprev - dprev*(tnext - tprev)/((dnext - dprev)*after + 1 - after)) + 1 - after)
set target = "$&target"

* aperture of the early sampler on the free-running ring
* the sclk edge is swept across a rising crossing of stage 0 with injection off, and the
* crossing is taken from each run because the sampler kickback can move it
set low = -50e-12
set high = 150e-12
set measured_low = "$low"
set measured_high = "$high"
repeat 9
  let trial = ($low + $high)/2
  set trial = "$&trial"
  let start = $target - $sclk_delay - $trial
  set start = "$&start"
  let stop = $target + 1n
  set stop = "$&stop"
  alter @vrefb[pulse] = [ $vsupply 0 $start 30p 30p 10n 20n ]
  tran 2p $stop 0 2p
  let n = length(time)
  let tprev = time[0,n-2]
  let tnext = time[1,n-1]
  let s = v(sclk) - $vsupply/2
  let sprev = s[0,n-2]
  let snext = s[1,n-1]
  let sdown = (sprev gt 0) * (snext le 0) * (tprev gt $start)
  let ts = mean(sdown*(tprev - sprev*(tnext - tprev)/((snext - sprev)*sdown + 1 - sdown)))*length(sdown)
  let d = v(p0) - v(n0)
  let dprev = d[0,n-2]
  let dnext = d[1,n-1]
  let up = (dprev lt 0) * (dnext ge 0) * (tprev gt $target - 0.5n) * (tprev lt $target + 0.5n)
  let tc = mean(up*(tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)))*length(up)
  let measured = tc - ts
  let decision = v(early)[n-1] gt $vsupply/2
  if decision
    set low = "$trial"
    set measured_low = "$&measured"
  else
    set high = "$trial"
    set measured_high = "$&measured"
  end
end
let aperture = ($measured_low + $measured_high)/2
set aperture = "$&aperture"
let aperture_ps = aperture*1e12
set aperture_ps = "$&aperture_ps"

* lock on each crossing of stage 0, the first sampling instant placed on the crossing
alter venb dc = 0
foreach direction 1 -1
  if $direction > 0
    let start = 8n + $shift_rise - $aperture
  else
    let start = 8n + $shift_fall - $aperture
  end
  set start = "$&start"
  alter @vrefb[pulse] = [ $vsupply 0 $start 30p 30p 10n 20n ]
  let stop = $start + ($cycles - 1)*20n + 2n
  set stop = "$&stop"
  tran 2p $stop 0 2p
  let n = length(time)
  let tprev = time[0,n-2]
  let tnext = time[1,n-1]
  let s = v(sclk) - $vsupply/2
  let sprev = s[0,n-2]
  let snext = s[1,n-1]
  let d = $direction*(v(p0) - v(n0))
  let dprev = d[0,n-2]
  let dnext = d[1,n-1]
  let skew = 0
  let previous = 0
  let k = 0
  while k < $cycles
    let edge = $start + k*20n
    let sdown = (sprev gt 0) * (snext le 0) * (tprev gt edge) * (tprev lt edge + 2n)
    let ts = mean(sdown*(tprev - sprev*(tnext - tprev)/((snext - sprev)*sdown + 1 - sdown)))*length(sdown)
    let instant = ts + $aperture
    let up = (dprev lt 0) * (dnext ge 0) * (tprev gt instant - 1.25n) * (tprev lt instant + 1.25n)
    let tc = mean(up*(tprev - dprev*(tnext - tprev)/((dnext - dprev)*up + 1 - up)))*length(up)
    let previous = skew
    let skew = (instant - tc)*1e12
    echo lock $direction cycle $&k skew $&skew ps
    let k = k + 1
  end
  let last = skew
  let settle = abs(skew - previous)
  let decision = v(crossing)[n-1] gt $vsupply/2
  if $direction > 0
    set skew_rise = "$&last"
    set settle_rise = "$&settle"
    set crossing_rise = "$&decision"
  else
    set skew_fall = "$&last"
    set settle_fall = "$&settle"
    set crossing_fall = "$&decision"
  end
end

let worst = abs($skew_rise)
if abs($skew_fall) > worst
  let worst = abs($skew_fall)
end

echo iosc_ma = $current_ma
echo free_mhz = $free_mhz
echo free_error_ppm = $error_ppm
echo aperture_ps = $aperture_ps
echo skew_rise_ps = $skew_rise
echo skew_fall_ps = $skew_fall
echo skew_ps = $&worst
echo settle_rise_ps = $settle_rise
echo settle_fall_ps = $settle_fall
echo crossing_rise = $crossing_rise
echo crossing_fall = $crossing_fall
.endc
.end
