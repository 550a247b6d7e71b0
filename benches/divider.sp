divider through outbuf against the ring at code 4095, top frequency and load release

* options
.option method=trap
.param tuning=1 period=1.4286n release=6n ratio=8

* sources
vvdd vdd 0 {vdd}

* The deck holds two circuits, chosen by tuning. The control section drops the ring circuit
* with alterparam and reset after its one run, because its 376 devices would otherwise
* more than triple the cost of every divider run.
.if (tuning == 1)

* ring rail and dac bias
vvreg vreg_source 0 0.9
rvreg vreg_source vreg 2
ibias ibias 0 dc 10u

* every code line active
rline_t0 therm0 0 1k
rline_t1 therm1 0 1k
rline_t2 therm2 0 1k
rline_t3 therm3 0 1k
rline_t4 therm4 0 1k
rline_t5 therm5 0 1k
rline_t6 therm6 0 1k
rline_t7 therm7 0 1k
rline_t8 therm8 0 1k
rline_t9 therm9 0 1k
rline_t10 therm10 0 1k
rline_t11 therm11 0 1k
rline_t12 therm12 0 1k
rline_t13 therm13 0 1k
rline_t14 therm14 0 1k
rline_t15 therm15 0 1k
rline_t16 therm16 0 1k
rline_t17 therm17 0 1k
rline_t18 therm18 0 1k
rline_t19 therm19 0 1k
rline_t20 therm20 0 1k
rline_t21 therm21 0 1k
rline_t22 therm22 0 1k
rline_t23 therm23 0 1k
rline_t24 therm24 0 1k
rline_t25 therm25 0 1k
rline_t26 therm26 0 1k
rline_t27 therm27 0 1k
rline_t28 therm28 0 1k
rline_t29 therm29 0 1k
rline_t30 therm30 0 1k
rline_t31 therm31 0 1k
rline_t32 therm32 0 1k
rline_t33 therm33 0 1k
rline_t34 therm34 0 1k
rline_t35 therm35 0 1k
rline_t36 therm36 0 1k
rline_t37 therm37 0 1k
rline_t38 therm38 0 1k
rline_t39 therm39 0 1k
rline_t40 therm40 0 1k
rline_t41 therm41 0 1k
rline_t42 therm42 0 1k
rline_t43 therm43 0 1k
rline_t44 therm44 0 1k
rline_t45 therm45 0 1k
rline_t46 therm46 0 1k
rline_t47 therm47 0 1k
rline_t48 therm48 0 1k
rline_t49 therm49 0 1k
rline_t50 therm50 0 1k
rline_t51 therm51 0 1k
rline_t52 therm52 0 1k
rline_t53 therm53 0 1k
rline_t54 therm54 0 1k
rline_t55 therm55 0 1k
rline_t56 therm56 0 1k
rline_t57 therm57 0 1k
rline_t58 therm58 0 1k
rline_t59 therm59 0 1k
rline_t60 therm60 0 1k
rline_t61 therm61 0 1k
rline_t62 therm62 0 1k
rline_b0 bin0 0 1k
rline_b1 bin1 0 1k
rline_b2 bin2 0 1k
rline_b3 bin3 0 1k
rline_b4 bin4 0 1k
rline_b5 bin5 0 1k

* dac and ring
xdac vdd 0 ibias therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22
+ therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46
+ therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58
+ therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 bin4 bin5 iosc_dac idac
vsense iosc_dac iosc 0
xring vreg 0 iosc 0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* ring node loads as at the top level
xsample_p0 vdd p0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_p1 vdd p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_p2 vdd p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_p3 vdd p3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_n0 vdd n0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_n1 vdd n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_n2 vdd n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsample_n3 vdd n3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
cwire_p0 p0 0 {5f*wire_scale}
cwire_p1 p1 0 {5f*wire_scale}
cwire_p2 p2 0 {5f*wire_scale}
cwire_p3 p3 0 {5f*wire_scale}
cwire_n0 n0 0 {5f*wire_scale}
cwire_n1 n1 0 {5f*wire_scale}
cwire_n2 n2 0 {5f*wire_scale}
cwire_n3 n3 0 {5f*wire_scale}
xbuf0 vdd vreg 0 p0 n0 out0 outbuf
xbuf1 vdd vreg 0 p1 n1 out1 outbuf
xbuf2 vdd vreg 0 p2 n2 out2 outbuf
xbuf3 vdd vreg 0 p3 n3 out3 outbuf
xbuf4 vdd vreg 0 n0 p0 out4 outbuf
xbuf5 vdd vreg 0 n1 p1 out5 outbuf
xbuf6 vdd vreg 0 n2 p2 out6 outbuf
xbuf7 vdd vreg 0 n3 p3 out7 outbuf

* outbuf loads, a divider clock input and the pad load each
xclock_p0 vdd out0 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n0 0 out0 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p1 vdd out1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n1 0 out1 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p2 vdd out2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n2 0 out2 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p3 vdd out3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n3 0 out3 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p4 vdd out4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n4 0 out4 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p5 vdd out5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n5 0 out5 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p6 vdd out6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n6 0 out6 0 0 sg13_lv_nmos w=1.5u l=0.13u
xclock_p7 vdd out7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xclock_n7 0 out7 0 0 sg13_lv_nmos w=1.5u l=0.13u
cpad0 out0 0 50f
cpad1 out1 0 50f
cpad2 out2 0 50f
cpad3 out3 0 50f
cpad4 out4 0 50f
cpad5 out5 0 50f
cpad6 out6 0 50f
cpad7 out7 0 50f

* ring preset
* Every node is set to one instant of the oscillation (stage k at 90 - 45k degrees), because the
* operating point does not converge with only some of the nodes held.
.ic v(p0)=0.75 v(n0)=0.15 v(p1)=0.6621 v(n1)=0.2379 v(p2)=0.45 v(n2)=0.45 v(p3)=0.2379 v(n3)=0.6621

.else

* divider path rail
vvreg vreg 0 0.9

* ring-like phases, 0 to 0.9 V
vphase_p phase_p_in 0 pulse(0 {vdd} 0 {period/5} {period/5} {0.3*period} {period})
vphase_n phase_n_in 0 pulse({vdd} 0 0 {period/5} {period/5} {0.3*period} {period})
rphase_p phase_p_in phase_p_gate 1k
rphase_n phase_n_in phase_n_gate 1k
xphase_p_up inp phase_p_gate vreg vreg sg13_lv_pmos w=2u l=0.13u
xphase_p_down inp phase_p_gate 0 0 sg13_lv_nmos w=1u l=0.13u
xphase_n_up inn phase_n_gate vreg vreg sg13_lv_pmos w=2u l=0.13u
xphase_n_down inn phase_n_gate 0 0 sg13_lv_nmos w=1u l=0.13u

* load from the reference domain
vload load_in 0 pwl(0 0 {release} 0 {release+30p} {vdd})
rload load_in load_gate 1k
xload_up load load_gate vdd vdd sg13_lv_pmos w=1u l=0.13u
xload_down load load_gate 0 0 sg13_lv_nmos w=0.5u l=0.13u

* ratio register
vratio3 ratio3_in 0 {vdd*floor(ratio/8)}
vratio2 ratio2_in 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}
vratio1 ratio1_in 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}
vratio0 ratio0_in 0 {vdd*(ratio - 2*floor(ratio/2))}
rratio3 ratio3_in ratio3 1k
rratio2 ratio2_in ratio2 1k
rratio1 ratio1_in ratio1 1k
rratio0 ratio0_in ratio0 1k

* dut
xbuffer vdd vreg 0 inp inn clk outbuf
xdivider vdd 0 clk ratio3 ratio2 ratio1 ratio0 load div divider

* loads
* Each ring node carries a sampler or switch input and its wire. The outbuf drives 45 fF beside the divider.
cphase_p inp 0 {10f + 5f*wire_scale}
cphase_n inn 0 {10f + 5f*wire_scale}
cclk clk 0 45f
xlogic_up logic_in div vdd vdd sg13_lv_pmos w=1u l=0.13u
xlogic_down logic_in div 0 0 sg13_lv_nmos w=0.5u l=0.13u
cwire_div div 0 {3f*wire_scale}

.endif

.control
set num_threads=1

* ring at code 4095
tran 20p 50n 0 20p
let count = length(time)
let last = count - 1
let before = count - 2
let now = time[1,$&last]
let then = time[0,$&before]
let swing = v(p0) - v(n0)
let old = swing[0,$&before]
let new = swing[1,$&last]
let rise = (old lt 0)*(new ge 0)
let rise_at = then + (0 - old)/(abs(new - old) + 1e-9)*(now - then)
let settled = rise*(then ge 20e-9)
let edges = mean(settled)*length(settled)
let first = vecmin(rise_at*settled + (1 - settled))
let final = vecmax(rise_at*settled)
let frequency = (edges - 1)/(final - first + 1e-15)
let late = rise*(then ge 35e-9)
let late_edges = mean(late)*length(late)
let late_first = vecmin(rise_at*late + (1 - late))
let late_frequency = (late_edges - 1)/(final - late_first + 1e-15)
let window = (time ge 20e-9)
let iosc_ua = 1e6*mean(i(vsense)*window)/mean(window)
let full_mhz = frequency/1e6
let late_mhz = late_frequency/1e6
echo ring at code 4095: $&full_mhz MHz from 20 ns, $&late_mhz MHz from 35 ns, iosc $&iosc_ua uA
if edges < 6
  echo ring did not oscillate at code 4095
  quit 1
end
set f4095 = "$&frequency"
destroy all

* divider path only from here
alterparam tuning = 0
set fmax = 1e12

* speed at ratio 5 and 9
* The grid starts at the required 1.2 times f4095. It rises in steps of 25% to the first failure,
* or falls in steps of 20% to the first pass, and three halvings then close the gap.
foreach ratio 5 9
  set pass_freq = 0
  set fail_freq = 0
  let start = 1.2*$f4095
  set trial = "$&start"
  set halvings = 0
  set rounds = 0
  set going = 1
  while $going > 0
    let period = 1/$trial
    let release = 4.3*period
    let stop = release + (3*$ratio + 5.6)*period
    let step = period/50
    alterparam ratio = $ratio
    alterparam period = $&period
    alterparam release = $&release
    reset
    tran $&step $&stop 0 $&step

    * rising div edges after the release of load
    let half = v(vdd)[0]/2
    let count = length(time)
    let last = count - 1
    let before = count - 2
    let now = time[1,$&last]
    let div_high = v(div) gt half
    let div_rise = (div_high[1,$&last] - div_high[0,$&before]) gt 0.5
    let load_high = v(load) gt half
    let load_fall = (load_high[0,$&before] - load_high[1,$&last]) gt 0.5
    let freed = vecmin(now + (1 - load_fall))
    let counted = div_rise*(now gt freed)
    let edges = mean(counted)*length(counted)
    let edge1 = vecmin(now + (1 - counted))
    let edge2 = vecmin(now + (1 - counted*(now gt edge1)))
    let edge3 = vecmin(now + (1 - counted*(now gt edge2)))
    let edge4 = vecmin(now + (1 - counted*(now gt edge3)))
    let span = $ratio*period
    let good = (abs(edges - 4) lt 0.5)*(abs(edge2 - edge1 - span) lt period/4)
    let good = good*(abs(edge3 - edge2 - span) lt period/4)*(abs(edge4 - edge3 - span) lt period/4)

    * next trial
    if good > 0.5
      set pass_freq = $trial
    else
      set fail_freq = $trial
    end
    let bracketed = ($pass_freq gt 0)*($fail_freq gt 0)
    if bracketed > 0.5
      let next = ($pass_freq + $fail_freq)/2
      let halvings = $halvings + 1
      set halvings = "$&halvings"
    else
      if good > 0.5
        let next = 1.25*$trial
      else
        let next = 0.8*$trial
      end
    end
    set trial = "$&next"
    let rounds = $rounds + 1
    set rounds = "$&rounds"
    let going = ($halvings lt 4)*($rounds lt 14)
    set going = "$&going"
    destroy all
  end
  echo divider ratio $ratio passes at $pass_freq Hz, fails at $fail_freq Hz
  if $pass_freq < $fmax
    set fmax = $pass_freq
  end
end

* load release swept over one clock period at ratio 8
* A first run finds the sampling edge of the divider, and the sweep starts right on it.
let period = 1/$f4095
let release = 6.3*period
let stop = release + 13.6*period
let step = period/50
alterparam ratio = 8
alterparam period = $&period
alterparam release = $&release
reset
tran $&step $&stop 0 $&step
let half = v(vdd)[0]/2
let count = length(time)
let last = count - 1
let before = count - 2
let now = time[1,$&last]
let then = time[0,$&before]
let load_old = v(load)[0,$&before]
let load_new = v(load)[1,$&last]
let load_fall = (load_old ge half)*(load_new lt half)
let load_at = then + (load_old - half)/(abs(load_old - load_new) + 1e-9)*(now - then)
let freed = vecmin(load_at*load_fall + (1 - load_fall))
let tick_old = v(xdivider.clk_n)[0,$&before]
let tick_new = v(xdivider.clk_n)[1,$&last]
let tick = (tick_old lt half)*(tick_new ge half)
let tick_at = then + (half - tick_old)/(abs(tick_new - tick_old) + 1e-9)*(now - then)
let previous = vecmax(tick*(tick_at le freed)*tick_at)
let start = release - (freed - previous) + period
set start = "$&start"
destroy all

set errors = 0
foreach phase 0 1 2 3 4 5 6 7
  let period = 1/$f4095
  let release = $start + $phase*period/8
  let stop = release + 13.6*period
  let step = period/50
  alterparam ratio = 8
  alterparam period = $&period
  alterparam release = $&release
  reset
  tran $&step $&stop 0 $&step

  * sampling edges between the release and the first div edge
  * The divider samples on the rising edge of clk_n. A release within an eighth of a period of such an edge may be taken at either edge.
  let half = v(vdd)[0]/2
  let count = length(time)
  let last = count - 1
  let before = count - 2
  let now = time[1,$&last]
  let then = time[0,$&before]
  let load_old = v(load)[0,$&before]
  let load_new = v(load)[1,$&last]
  let load_fall = (load_old ge half)*(load_new lt half)
  let load_at = then + (load_old - half)/(abs(load_old - load_new) + 1e-9)*(now - then)
  let freed = vecmin(load_at*load_fall + (1 - load_fall))
  let tick_old = v(xdivider.clk_n)[0,$&before]
  let tick_new = v(xdivider.clk_n)[1,$&last]
  let tick = (tick_old lt half)*(tick_new ge half)
  let tick_at = then + (half - tick_old)/(abs(tick_new - tick_old) + 1e-9)*(now - then)
  let div_high = v(div) gt half
  let div_rise = (div_high[1,$&last] - div_high[0,$&before]) gt 0.5
  let counted = div_rise*(now gt freed)
  let edges = mean(counted)*length(counted)
  let edge1 = vecmin(now + (1 - counted))
  let edge2 = vecmin(now + (1 - counted*(now gt edge1)))
  let ticks = tick*(tick_at gt freed)*(tick_at lt edge1)
  let cycles = mean(ticks)*length(ticks)
  let previous = vecmax(tick*(tick_at le freed)*tick_at)
  let following = vecmin(tick_at*tick*(tick_at gt freed) + (1 - tick*(tick_at gt freed)))
  let early = (following - freed) lt period/8
  let late = (freed - previous) lt period/8
  let on_time = (abs(cycles - 4) lt 0.5) + early*(abs(cycles - 5) lt 0.5) + late*(abs(cycles - 3) lt 0.5)
  let good = (abs(edges - 2) lt 0.5)*(on_time gt 0.5)*(abs(edge2 - edge1 - 8*period) lt period/4)
  let offset = (freed - previous)*1e12
  echo divider release step $phase at $&offset ps after a sampling edge: $&cycles sampling edges to the first div edge, good $&good
  if good < 0.5
    let errors = $errors + 1
    set errors = "$&errors"
  end
  destroy all
end

let f4095_mhz = $f4095/1e6
let fmax_mhz = $fmax/1e6
let margin = 100*($fmax/$f4095 - 1)
echo "f4095_mhz = $&f4095_mhz"
echo "fmax_mhz = $&fmax_mhz"
echo "speed_margin_pct = $&margin"
echo "load_errors = $errors"
.endc

.end
