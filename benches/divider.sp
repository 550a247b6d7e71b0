divider through outbuf, top frequency and load release

* options
.option method=trap
.param period=1.4286n release=6n ratio=8

* sources
vvdd vdd 0 {vdd}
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

.control
set num_threads=1

* 700 MHz stands for the ring's frequency at code 4095 until the tuning bench provides it.
set f4095 = 700e6
set fmax = 1e12

* speed at ratio 5 and 9
* Coarse steps of 25% go up from f4095 to the first failure, then three halvings close the gap.
foreach ratio 5 9
  set pass_freq = 0
  set fail_freq = 0
  set trial = $f4095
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
    if $fail_freq > 0
      let next = ($pass_freq + $fail_freq)/2
      let halvings = $halvings + 1
      set halvings = "$&halvings"
    else
      let next = 1.25*$trial
    end
    set trial = "$&next"
    let rounds = $rounds + 1
    set rounds = "$&rounds"
    let going = ($pass_freq gt 0)*($halvings lt 4)*($rounds lt 12)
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

let fmax_mhz = $fmax/1e6
let margin = 100*($fmax/$f4095 - 1)
echo "fmax_mhz = $&fmax_mhz"
echo "speed_margin_pct = $&margin"
echo "load_errors = $errors"
.endc

.end
