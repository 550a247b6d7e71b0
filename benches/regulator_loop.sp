regulator loop gain by double injection at 0.5 and 2 mA, rail noise from 10 kHz to 25 MHz

* options
.option sparse

* sources
vsup vdd 0 dc {vdd}
vground vss 0 0

* enable and trim 1000, tied to the supply through the logic's output impedance
ren vdd en 1k
rtrim3 vdd trim3 1k
rtrim2 vss trim2 1k
rtrim1 vss trim1 1k
rtrim0 vss trim0 1k

* bias source and its idac load
xbandgap vdd vss en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bandgap_ready bandgap
xdac_diode ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=0.5u l=4u m=60

* dut
xregulator vdd vss en ibias_reg intat vreg ready regulator
cready ready vss 5f

* loads: the ring as an ideal sink for the loop gain, a noiseless 2.4 kOhm for the noise
iload vreg vss dc 0.5m
rload vreg vss 1e12 noisy=0

* the cell's vloop breaks the loop between the divider tap and the input gate,
* and this source injects current on the gate's side
iinject vss xregulator.loop dc 0 ac 0

.control
set num_threads=1

* rail noise into 2.4 kOhm first, since its operating point failed after the ac runs;
* each band is its own sweep, so that onoise_total spans exactly it
alter iload dc = 0
alter rload r = 2.4k
op
let ready_v = v(ready)
set noise_op = $curplot
noise v(vreg) iinject dec 100 10k 25meg
let rail_noise_uv = onoise_total*1e6
set wide_plot = $curplot
noise v(vreg) iinject dec 100 10k 1meg
let rail_low_uv = onoise_total*1e6
set low_plot = $curplot
noise v(vreg) iinject dec 100 1meg 25meg
let rail_high_uv = onoise_total*1e6
set high_plot = $curplot
alter iload dc = 0.5m
alter rload r = 1e12

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook), with
* Tv = -v(tap)/v(loop) under voltage injection and
* Ti = -i(vloop)/(i(vloop) + 1) under current injection
* the margin takes the phase at crossover from its real and imaginary parts, because cph put it a
* turn off where the regulator without xff led by about 190 degrees near 150 khz (tt, -40 c)
op
let ready_v = v(ready)
set light_op = $curplot
alter @v.xregulator.vloop[acmag] = 1
ac dec 50 10 10g
let tv = -v(xregulator.tap)/v(xregulator.loop)
set voltage_plot = $curplot
alter @v.xregulator.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10 10g
let ti = -i(v.xregulator.vloop)/(i(v.xregulator.vloop) + 1)
let gain = (ti*{$voltage_plot}.tv - 1)/(ti + {$voltage_plot}.tv + 2)
let gain_db = db(gain)
let gain_re = real(gain)
let gain_im = imag(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_re find gain_re at=unity_hz
meas ac unity_im find gain_im at=unity_hz
let lag = ph(unity_re + j(unity_im))*180/pi
let margin = 180 + lag - 360*(lag gt 0)
let gain_dc = gain_db[0]
set light_plot = $curplot

alter iload dc = 2m
op
let ready_v = v(ready)
set heavy_op = $curplot
alter @iinject[acmag] = 0
alter @v.xregulator.vloop[acmag] = 1
ac dec 50 10 10g
let tv = -v(xregulator.tap)/v(xregulator.loop)
set voltage_plot = $curplot
alter @v.xregulator.vloop[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 10 10g
let ti = -i(v.xregulator.vloop)/(i(v.xregulator.vloop) + 1)
let gain = (ti*{$voltage_plot}.tv - 1)/(ti + {$voltage_plot}.tv + 2)
let gain_db = db(gain)
let gain_re = real(gain)
let gain_im = imag(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac unity_re find gain_re at=unity_hz
meas ac unity_im find gain_im at=unity_hz
let lag = ph(unity_re + j(unity_im))*180/pi
let margin = 180 + lag - 360*(lag gt 0)
let gain_dc = gain_db[0]
set heavy_plot = $curplot

* figures, printed only if every operating point has the regulator ready, since the bias
* has a second dc solution
let ready_noise = {$noise_op}.ready_v
let ready_light = {$light_op}.ready_v
let ready_heavy = {$heavy_op}.ready_v
let ready_all = (ready_noise gt 0.6)*(ready_light gt 0.6)*(ready_heavy gt 0.6)
let light_pm = {$light_plot}.margin
let heavy_pm = {$heavy_plot}.margin
let phase_margin_deg = (light_pm + heavy_pm - abs(light_pm - heavy_pm))/2
let unity_mhz = {$light_plot}.unity_hz/1e6
let unity_heavy_mhz = {$heavy_plot}.unity_hz/1e6
let light_dc = {$light_plot}.gain_dc
let heavy_dc = {$heavy_plot}.gain_dc
let rail_noise_uv = {$wide_plot}.rail_noise_uv
let rail_low_uv = {$low_plot}.rail_low_uv
let rail_high_uv = {$high_plot}.rail_high_uv
echo "ready: $&ready_noise V for the noise, $&ready_light V at 0.5 mA, $&ready_heavy V at 2 mA"
if ready_all
  echo "loop gain at dc: $&light_dc dB at 0.5 mA, $&heavy_dc dB at 2 mA"
  echo "phase margin: $&light_pm deg at 0.5 mA, $&heavy_pm deg at 2 mA"
  echo "unity_heavy_mhz = $&unity_heavy_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_mhz = $&unity_mhz"
  echo "rail_noise_uv = $&rail_noise_uv"
  echo "rail_low_uv = $&rail_low_uv"
  echo "rail_high_uv = $&rail_high_uv"
else
  echo "the regulator is not ready at an operating point, no figures"
end
.endc

.end
