injection pulse width and sampler clock placement

.option method=trap

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference through a kit inverter
vrefb refb 0 pulse({vdd} 0 2n 30p 30p 10n 20n)
xmr1 ref refb vss vss sg13_lv_nmos w=1u l=0.13u
xmr2 ref refb vdd vdd sg13_lv_pmos w=2u l=0.13u

* injection enable from logic
xme1 inj_en vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xme2 inj_en vss vdd vdd sg13_lv_pmos w=1u l=0.13u

* dut
xdut vdd vss iosc ref inj_en inj sclk injpulse

* ring as the injection load
* iosc near the tt code's current at every corner, as it also biases the starved path
vreg_source vreg_source 0 0.8
rreg vreg_source vreg 2
iosc vdd iosc dc 0.33m
xring vreg vss iosc inj p0 p1 p2 p3 n0 n1 n2 n3 ring
cw_p0 p0 vss {5f*wire_scale}
cw_n0 n0 vss {5f*wire_scale}
.ic v(p0)=0.8 v(n0)=0 v(p1)=0.8 v(n1)=0 v(p2)=0.8 v(n2)=0 v(p3)=0.8 v(n3)=0

* the four samplers on sclk, as in the top level
xearly vdd vss sclk p0 n0 early sampler
xspare1 vdd vss sclk p1 n1 spare1 sampler
xcrossing vdd vss sclk p2 n2 crossing sampler
xspare3 vdd vss sclk p3 n3 spare3 sampler

.control
set num_threads=1
tran 1p 5n 0 2p

* crossings from the time above half supply, so that no measure can fail
let half = v(vdd)[0]/2
let window = (time gt 1n) * (time lt 5n)
let ref_high = integ(window * (v(ref) gt half))
let inj_high = integ(window * (v(inj) gt half))
let inj_moment = integ(window * (v(inj) gt half) * time)
let last = length(time) - 1
let ref_edge = 5n - ref_high[last]
let width = inj_high[last]
let centre = inj_moment[last]/width

let width_ps = width*1e12
let delay_ps = (centre - ref_edge)*1e12
echo width_ps = $&width_ps
echo delay_ps = $&delay_ps
meas tran sclk_fall when v(sclk)=half fall=1 td=1n
meas tran sclk_rise when v(sclk)=half rise=1 td=1n
let sclk_ps = (sclk_fall - ref_edge)*1e12
let window_ps = (sclk_rise - sclk_fall)*1e12
echo sclk_ps = $&sclk_ps
echo window_ps = $&window_ps
.endc
.end
