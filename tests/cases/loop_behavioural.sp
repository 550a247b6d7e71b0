behavioural tracking loop around the tracking logic in d_cosim

* options
.option method=trap
.param vdd=1.2
.param target=2400 preset=2402 gain=0
.param lsb=0.1667u

* cring puts 400 MHz at code 2400 with the 5 ps step, and sampler_delay is the
* no-correction instant found with the code held there; both move with ginj
* or the step
.param vswing=0.8 cring=248.565f sharpness=0.1
.param ginj=3m
.param ref_delay=1n inj_start=21n inj_delay=50p ring_start=4.983n
.param sampler_delay=95p
.param logic_release=0.5n logic_load_end=10n

* reference, injection pulse and sampler clock
vref ref_drive 0 pulse 0 {vdd} {ref_delay} 50p 50p 9.95n 20n
rref ref_drive ref 1k
vinj inj_drive 0 pulse 0 {vdd} {inj_start+inj_delay} 30p 30p 70p 20n
rinj inj_drive inj 1k
vsclk sclk_drive 0 pulse 0 {vdd} {ref_delay+sampler_delay} 1p 1p 9.95n 20n
rsclk sclk_drive sclk 1k

* dac into the ring's diode
bdac 0 iosc i = {lsb}*(4095-(
+ 64*(v(therm_n0)+v(therm_n1)+v(therm_n2)+v(therm_n3)+v(therm_n4)+v(therm_n5)+v(therm_n6)+
+ v(therm_n7)+v(therm_n8)+v(therm_n9)+v(therm_n10)+v(therm_n11)+v(therm_n12)+v(therm_n13)+
+ v(therm_n14)+v(therm_n15)+v(therm_n16)+v(therm_n17)+v(therm_n18)+v(therm_n19)+
+ v(therm_n20)+v(therm_n21)+v(therm_n22)+v(therm_n23)+v(therm_n24)+v(therm_n25)+
+ v(therm_n26)+v(therm_n27)+v(therm_n28)+v(therm_n29)+v(therm_n30)+v(therm_n31)+
+ v(therm_n32)+v(therm_n33)+v(therm_n34)+v(therm_n35)+v(therm_n36)+v(therm_n37)+
+ v(therm_n38)+v(therm_n39)+v(therm_n40)+v(therm_n41)+v(therm_n42)+v(therm_n43)+
+ v(therm_n44)+v(therm_n45)+v(therm_n46)+v(therm_n47)+v(therm_n48)+v(therm_n49)+
+ v(therm_n50)+v(therm_n51)+v(therm_n52)+v(therm_n53)+v(therm_n54)+v(therm_n55)+
+ v(therm_n56)+v(therm_n57)+v(therm_n58)+v(therm_n59)+v(therm_n60)+v(therm_n61)+
+ v(therm_n62))
+ +v(bin_n0)+2*v(bin_n1)+4*v(bin_n2)+8*v(bin_n3)+16*v(bin_n4)+32*v(bin_n5))/vdd)
rosc iosc 0 1k

* ring held until ring_start, which sets the initial phase error
vring_start run 0 pwl 0 0 {ring_start} 0 {ring_start+10p} 1

* ring, crossed at stage 0
bp0 0 p0 i = v(iosc)/1k*v(run)/vswing*(vswing/2+vswing/2*tanh(v(p3,n3)/sharpness)-v(p0))
bn0 0 n0 i = v(iosc)/1k*v(run)/vswing*(vswing/2-vswing/2*tanh(v(p3,n3)/sharpness)-v(n0))
bp1 0 p1 i = v(iosc)/1k*v(run)/vswing*(vswing/2-vswing/2*tanh(v(p0,n0)/sharpness)-v(p1))
bn1 0 n1 i = v(iosc)/1k*v(run)/vswing*(vswing/2+vswing/2*tanh(v(p0,n0)/sharpness)-v(n1))
bp2 0 p2 i = v(iosc)/1k*v(run)/vswing*(vswing/2-vswing/2*tanh(v(p1,n1)/sharpness)-v(p2))
bn2 0 n2 i = v(iosc)/1k*v(run)/vswing*(vswing/2+vswing/2*tanh(v(p1,n1)/sharpness)-v(n2))
bp3 0 p3 i = v(iosc)/1k*v(run)/vswing*(vswing/2-vswing/2*tanh(v(p2,n2)/sharpness)-v(p3))
bn3 0 n3 i = v(iosc)/1k*v(run)/vswing*(vswing/2+vswing/2*tanh(v(p2,n2)/sharpness)-v(n3))
cp0 p0 0 {cring}
cn0 n0 0 {cring}
cp1 p1 0 {cring}
cn1 n1 0 {cring}
cp2 p2 0 {cring}
cn2 n2 0 {cring}
cp3 p3 0 {cring}
cn3 n3 0 {cring}
.ic v(p0)=0.4 v(n0)=0.4 v(p1)=0.1 v(n1)=0.7 v(p2)=0.05 v(n2)=0.75 v(p3)=0.1 v(n3)=0.7

* injection switch
binj p0 n0 i = ginj*v(inj)/vdd*v(p0,n0)

* samplers
.model sampler_compare adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model sampler_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sampler_latch d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p
.model sampler_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
acompare [%vd(p0 n0) %vd(p2 n2)] [above0 above2] sampler_compare
aclock [sclk] [sclk_d] sampler_clock
alatch0 above0 sclk_d null null early_d null sampler_latch
alatch2 above2 sclk_d null null crossing_d null sampler_latch
asampled [early_d crossing_d] [early_drive crossing_drive] sampler_out
rearly early_drive early 1k
rcrossing crossing_drive crossing 1k

* preset and gain straps
vload_code0 load_code0 0 {vdd*(floor(preset/1)-2*floor(preset/2))}
vload_code1 load_code1 0 {vdd*(floor(preset/2)-2*floor(preset/4))}
vload_code2 load_code2 0 {vdd*(floor(preset/4)-2*floor(preset/8))}
vload_code3 load_code3 0 {vdd*(floor(preset/8)-2*floor(preset/16))}
vload_code4 load_code4 0 {vdd*(floor(preset/16)-2*floor(preset/32))}
vload_code5 load_code5 0 {vdd*(floor(preset/32)-2*floor(preset/64))}
vload_code6 load_code6 0 {vdd*(floor(preset/64)-2*floor(preset/128))}
vload_code7 load_code7 0 {vdd*(floor(preset/128)-2*floor(preset/256))}
vload_code8 load_code8 0 {vdd*(floor(preset/256)-2*floor(preset/512))}
vload_code9 load_code9 0 {vdd*(floor(preset/512)-2*floor(preset/1024))}
vload_code10 load_code10 0 {vdd*(floor(preset/1024)-2*floor(preset/2048))}
vload_code11 load_code11 0 {vdd*(floor(preset/2048)-2*floor(preset/4096))}
vgain0 gain0 0 {vdd*(floor(gain/1)-2*floor(gain/2))}
vgain1 gain1 0 {vdd*(floor(gain/2)-2*floor(gain/4))}
vgain2 gain2 0 {vdd*(floor(gain/4)-2*floor(gain/8))}

* tracking logic
.include ../../benches/logic_cosim.inc

.control
set num_threads=1
tran 5p 1u 0 5p uic

* code, decision and sampled phase error each reference cycle
let half = mean(v(logic_enable))/2
let code = 0
let bit = 0
while bit < 12
  let code = code + (v(code{$&bit}) gt half)*2^bit
  let bit = bit + 1
end
let early_bit = v(early) gt half
let crossing_bit = v(crossing) gt half
let fast = early_bit + crossing_bit - 2*early_bit*crossing_bit
let cycle = 1
while cycle < 50
  let edge = cycle + 1
  meas tran sclk_at when v(sclk)=half rise=$&edge
  let settled = sclk_at + 15n
  let search_from = sclk_at - 1.2n
  meas tran code_at find code at=$&settled
  meas tran fast_at find fast at=$&settled
  meas tran crossing_at find crossing_bit at=$&settled
  let cross_at = 0
  meas tran cross_at when v(p0)=v(n0) cross=1 td=$&search_from
  let offset = (cross_at - sclk_at)*1e12
  echo cycle $&cycle code $&code_at fast $&fast_at crossing $&crossing_at offset_ps $&offset
  let cycle = cycle + 1
end

* phase error at the first injection, from the free-running ring
meas tran first_sclk when v(sclk)=half rise=2
meas tran zero_a when v(p0)=v(n0) cross=1 td=18.5n
meas tran zero_b when v(p0)=v(n0) cross=2 td=18.5n
let phase_error = zero_b + (zero_b - zero_a) - first_sclk
if phase_error > (zero_b - zero_a)/2
  let phase_error = phase_error - (zero_b - zero_a)
end
let phase_error = phase_error*1e12

* ring frequency over the last ten reference cycles
meas tran end_a when v(p0)=v(n0) rise=1 td=790n
meas tran end_b when v(p0)=v(n0) rise=81 td=790n
let frequency = 80/(end_b - end_a)/1e6

echo loop.phase_error_ps = $&phase_error
echo loop.final_code = $&code_at
echo loop.end_frequency_mhz = $&frequency
.endc
.end
