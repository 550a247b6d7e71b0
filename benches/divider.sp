divider through outbuf against the whole ring multiplier at code 4095, top frequency and load release

* options
.option method=trap
.param tuning=1 period=1.4286n release=6n ratio=8 rail=0.9

* sources
vvdd vdd 0 {vdd}

* The deck holds two circuits, chosen by tuning. The control section drops the top level
* with alterparam and reset after its one run, because its devices would otherwise
* multiply the cost of every divider run.
.include ../analog/ring_multiplier.spice
.option rshunt=1e9 itl1=200 itl2=100

.if (tuning == 1)

* straps, trim at its typical setting, ratio 8, count held
ren en vdd 1k
rtrim3 trim3 vdd 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rratio3 ratio3 vdd 1k
rratio2 ratio2 0 1k
rratio1 ratio1 0 1k
rratio0 ratio0 0 1k
rload load 0 1k

* reference through its driver, injection off
vref refsource 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
rref refsource ref 200
rinj inj_en 0 1k

* every code line active
rline_t0 therm_n0 0 1k
rline_t1 therm_n1 0 1k
rline_t2 therm_n2 0 1k
rline_t3 therm_n3 0 1k
rline_t4 therm_n4 0 1k
rline_t5 therm_n5 0 1k
rline_t6 therm_n6 0 1k
rline_t7 therm_n7 0 1k
rline_t8 therm_n8 0 1k
rline_t9 therm_n9 0 1k
rline_t10 therm_n10 0 1k
rline_t11 therm_n11 0 1k
rline_t12 therm_n12 0 1k
rline_t13 therm_n13 0 1k
rline_t14 therm_n14 0 1k
rline_t15 therm_n15 0 1k
rline_t16 therm_n16 0 1k
rline_t17 therm_n17 0 1k
rline_t18 therm_n18 0 1k
rline_t19 therm_n19 0 1k
rline_t20 therm_n20 0 1k
rline_t21 therm_n21 0 1k
rline_t22 therm_n22 0 1k
rline_t23 therm_n23 0 1k
rline_t24 therm_n24 0 1k
rline_t25 therm_n25 0 1k
rline_t26 therm_n26 0 1k
rline_t27 therm_n27 0 1k
rline_t28 therm_n28 0 1k
rline_t29 therm_n29 0 1k
rline_t30 therm_n30 0 1k
rline_t31 therm_n31 0 1k
rline_t32 therm_n32 0 1k
rline_t33 therm_n33 0 1k
rline_t34 therm_n34 0 1k
rline_t35 therm_n35 0 1k
rline_t36 therm_n36 0 1k
rline_t37 therm_n37 0 1k
rline_t38 therm_n38 0 1k
rline_t39 therm_n39 0 1k
rline_t40 therm_n40 0 1k
rline_t41 therm_n41 0 1k
rline_t42 therm_n42 0 1k
rline_t43 therm_n43 0 1k
rline_t44 therm_n44 0 1k
rline_t45 therm_n45 0 1k
rline_t46 therm_n46 0 1k
rline_t47 therm_n47 0 1k
rline_t48 therm_n48 0 1k
rline_t49 therm_n49 0 1k
rline_t50 therm_n50 0 1k
rline_t51 therm_n51 0 1k
rline_t52 therm_n52 0 1k
rline_t53 therm_n53 0 1k
rline_t54 therm_n54 0 1k
rline_t55 therm_n55 0 1k
rline_t56 therm_n56 0 1k
rline_t57 therm_n57 0 1k
rline_t58 therm_n58 0 1k
rline_t59 therm_n59 0 1k
rline_t60 therm_n60 0 1k
rline_t61 therm_n61 0 1k
rline_t62 therm_n62 0 1k
rline_b0 bin_n0 0 1k
rline_b1 bin_n1 0 1k
rline_b2 bin_n2 0 1k
rline_b3 bin_n3 0 1k
rline_b4 bin_n4 0 1k
rline_b5 bin_n5 0 1k

* whole ring multiplier at code 4095 with its pad loads
xdut vdd 0 en trim3 trim2 trim1 trim0 ref inj_en ratio3 ratio2 ratio1 ratio0 load
+ therm_n0 therm_n1 therm_n2 therm_n3 therm_n4 therm_n5 therm_n6 therm_n7 therm_n8 therm_n9
+ therm_n10 therm_n11 therm_n12 therm_n13 therm_n14 therm_n15 therm_n16 therm_n17 therm_n18
+ therm_n19 therm_n20 therm_n21 therm_n22 therm_n23 therm_n24 therm_n25 therm_n26 therm_n27
+ therm_n28 therm_n29 therm_n30 therm_n31 therm_n32 therm_n33 therm_n34 therm_n35 therm_n36
+ therm_n37 therm_n38 therm_n39 therm_n40 therm_n41 therm_n42 therm_n43 therm_n44 therm_n45
+ therm_n46 therm_n47 therm_n48 therm_n49 therm_n50 therm_n51 therm_n52 therm_n53 therm_n54
+ therm_n55 therm_n56 therm_n57 therm_n58 therm_n59 therm_n60 therm_n61 therm_n62 bin_n0 bin_n1
+ bin_n2 bin_n3 bin_n4 bin_n5
+ clk_out0 clk_out1 clk_out2 clk_out3 clk_out4 clk_out5 clk_out6 clk_out7 div early crossing bg_ready reg_ready
+ ring_multiplier
cpad0 clk_out0 0 50f
cpad1 clk_out1 0 50f
cpad2 clk_out2 0 50f
cpad3 clk_out3 0 50f
cpad4 clk_out4 0 50f
cpad5 clk_out5 0 50f
cpad6 clk_out6 0 50f
cpad7 clk_out7 0 50f

* ring and latch preset
* Every ring node is set to one instant of the oscillation (stage k at 90 - 45k degrees), because
* the operating point does not converge with only some of the nodes held.
.ic v(xdut.xcore.p0)=0.7500 v(xdut.xcore.n0)=0.1500
+ v(xdut.xcore.p1)=0.6621 v(xdut.xcore.n1)=0.2379
+ v(xdut.xcore.p2)=0.4500 v(xdut.xcore.n2)=0.4500
+ v(xdut.xcore.p3)=0.2379 v(xdut.xcore.n3)=0.6621
.ic v(early)=0 v(crossing)=0 v(xdut.xcore.spare1)=0 v(xdut.xcore.spare3)=0

* regulator ready, held in its settled state for the operating point only
* Its loop through the start-up boost has a high gain, round which gmin and source stepping
* failed at tt. The free value is 0.2 uV, and the node is released when the transient starts.
.ic v(xdut.xregulator.readyb)=0

.else

* divider path rail, set to the top level's vreg
vvreg vreg 0 {rail}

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
* gmin and source stepping within bounded iterations, and no transient operating point, which
* has no bound in ngspice 45
optran 1 1 1 0 1n 0

* ring at code 4095
* The window is the reference cycle from 42 ns, after the rail has recovered from the ring's start.
tran 5p 65n 0 40p
let count = length(time)
let last = count - 1
let before = count - 2
let now = time[1,$&last]
let then = time[0,$&before]
let swing = v(xdut.xcore.p0) - v(xdut.xcore.n0)
let old = swing[0,$&before]
let new = swing[1,$&last]
let rise = (old lt 0)*(new ge 0)
let rise_at = then + (0 - old)/(abs(new - old) + 1e-9)*(now - then)
let settled = rise*(then ge 42e-9)*(now le 62e-9)
let edges = mean(settled)*length(settled)
let first = vecmin(rise_at*settled + (1 - settled))
let final = vecmax(rise_at*settled)
let frequency = (edges - 1)/(final - first + 1e-15)
let window = (time ge 42e-9)*(time le 62e-9)
let vreg_v = mean(v(xdut.vreg)*window)/mean(window)
let full_mhz = frequency/1e6
echo ring at code 4095: $&full_mhz MHz over $&edges rising edges from 42 to 62 ns, vreg $&vreg_v V
if edges < 6
  echo ring did not oscillate at code 4095
  quit 1
end
set f4095 = "$&frequency"
set rail = "$&vreg_v"
destroy all

* divider path only from here
alterparam tuning = 0
alterparam rail = $rail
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
