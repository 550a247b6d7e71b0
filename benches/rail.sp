rail that holds 400 MHz at the 27 C tt code's current (code 1606), whole ring core with its loads

* options
.option method=trap
.param iosc_ma=0.3346

.include $ROOT/analog/ring_multiplier.spice

* sources
vvdd vdd 0 {vdd}
vvreg vreg 0 0.8
iosc 0 iosc {iosc_ma*1m}
vlow low 0 0

* ring core at ratio 1000 with the reference and injection held low
xcore vdd 0 vreg iosc low low vdd low low low low
+ clk_out0 clk_out1 clk_out2 clk_out3 clk_out4 clk_out5 clk_out6 clk_out7 div early crossing ring_core
cload0 clk_out0 0 50f
cload1 clk_out1 0 50f
cload2 clk_out2 0 50f
cload3 clk_out3 0 50f
cload4 clk_out4 0 50f
cload5 clk_out5 0 50f
cload6 clk_out6 0 50f
cload7 clk_out7 0 50f

* kick
.ic v(xcore.p0)=0.8 v(xcore.n0)=0 v(xcore.p1)=0.8 v(xcore.n1)=0 v(xcore.p2)=0.8 v(xcore.n2)=0
+ v(xcore.p3)=0.8 v(xcore.n3)=0

.control
set num_threads=1

* secant on the rail for 400 MHz from two first rails, then the sensitivity 10 mV above the result
let rails = vector(8)
let mhz = vector(8)
let rails[0] = 0.78
let rails[1] = 0.84
let index = 0
let done = 0
while index < 8
  if index >= 2
    let previous = index - 1
    let before = index - 2
    let slope = (mhz[previous] - mhz[before])/(rails[previous] - rails[before])
    let rails[index] = rails[previous] + (400 - mhz[previous])/slope
    if done = 1
      let rails[index] = rails[previous] + 0.01
    end
  end
  let rail = rails[index]
  alter vvreg dc = $&rail
  tran 20p 36n 0 20p uic
  linearize v(xcore.p0) v(xcore.n0)

  * rising crossings of p0 - n0 after 12 ns
  let high = (v(xcore.p0) - v(xcore.n0)) gt 0
  let points = length(high)
  let start = floor(12n/(time[1] - time[0]))
  let rise = high[start+1,points-1]*(1 - high[start,points-2])
  let stamps = time[start+1,points-1]
  let count = mean(rise)*length(rise)
  let last = vecmax(rise*stamps)
  let first = vecmin(rise*stamps + (1 - rise))
  let frequency = 0
  if count > 2
    let frequency = (count - 1)/(last - first)/1e6
  end
  let mhz[index] = frequency
  echo "rail $&rail V: $&frequency MHz"
  destroy all

  if done = 1
    let found = rails[index - 1]
    let found_mhz = mhz[index - 1]
    let sensitivity = (mhz[index] - found_mhz)/found_mhz/10*100
    echo "rail_v = $&found"
    echo "rail_mhz = $&found_mhz"
    echo "pct_per_mv = $&sensitivity"
    let index = 8
  else
    if abs(mhz[index] - 400) < 0.4
      let done = 1
    end
    let index = index + 1
  end
end
if done = 0
  let ceiling = vecmax(mhz)
  echo "rail: no rail within 0.1% of 400 MHz after 8 runs, $&ceiling MHz at most"
end
.endc

.end
