rail that holds 400 MHz at a fixed ring current, whole ring core with its loads

* options
.option method=trap
.param iosc_ma=0.25

.include $ROOT/analog/ring_multiplier.spice

* sources
vvdd vdd 0 {vdd}
vvreg vreg 0 0.9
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
.ic v(xcore.p0)=0.9 v(xcore.n0)=0 v(xcore.p1)=0.9 v(xcore.n1)=0 v(xcore.p2)=0.9 v(xcore.n2)=0
+ v(xcore.p3)=0.9 v(xcore.n3)=0

.control
set num_threads=1

* rails from 0.65 to 1.15 V, the 400 MHz rail interpolated on the rising side of f(vreg)
set rail_v = 0
set previous_rail = 0
set previous_mhz = 0
let index = 0
while index < 11
  let rail = 0.65 + 0.05*index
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
  let mhz = 0
  if count > 2
    let mhz = (count - 1)/(last - first)/1e6
  end
  echo "rail $&rail V: $&mhz MHz"

  if $rail_v = 0
    if $previous_mhz <= 400
      if mhz > 400
        let found = $previous_rail + (400 - $previous_mhz)*(rail - $previous_rail)/(mhz - $previous_mhz)
        set rail_v = "$&found"
      end
    end
  end
  set previous_rail = "$&rail"
  set previous_mhz = "$&mhz"
  destroy all
  let index = index + 1
end
echo "rail_v = $rail_v"
.endc

.end
