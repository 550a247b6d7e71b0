idac transfer, worst step and supply sensitivity by operating points

* options
.option method=trap
* every node a 1 GOhm path to ground, so a cascode node behind an off switch never floats; it adds under 1 nA to iosc
.option rshunt=1e9

* sources
vsup vdd vss {vdd}
vground vss 0 0
ibias ibias vss dc 10u

* code lines, active low, all off at vdd
vt0 lt0 vss {vdd}
rt0 lt0 therm0 1k
vt1 lt1 vss {vdd}
rt1 lt1 therm1 1k
vt2 lt2 vss {vdd}
rt2 lt2 therm2 1k
vt3 lt3 vss {vdd}
rt3 lt3 therm3 1k
vt4 lt4 vss {vdd}
rt4 lt4 therm4 1k
vt5 lt5 vss {vdd}
rt5 lt5 therm5 1k
vt6 lt6 vss {vdd}
rt6 lt6 therm6 1k
vt7 lt7 vss {vdd}
rt7 lt7 therm7 1k
vt8 lt8 vss {vdd}
rt8 lt8 therm8 1k
vt9 lt9 vss {vdd}
rt9 lt9 therm9 1k
vt10 lt10 vss {vdd}
rt10 lt10 therm10 1k
vt11 lt11 vss {vdd}
rt11 lt11 therm11 1k
vt12 lt12 vss {vdd}
rt12 lt12 therm12 1k
vt13 lt13 vss {vdd}
rt13 lt13 therm13 1k
vt14 lt14 vss {vdd}
rt14 lt14 therm14 1k
vt15 lt15 vss {vdd}
rt15 lt15 therm15 1k
vt16 lt16 vss {vdd}
rt16 lt16 therm16 1k
vt17 lt17 vss {vdd}
rt17 lt17 therm17 1k
vt18 lt18 vss {vdd}
rt18 lt18 therm18 1k
vt19 lt19 vss {vdd}
rt19 lt19 therm19 1k
vt20 lt20 vss {vdd}
rt20 lt20 therm20 1k
vt21 lt21 vss {vdd}
rt21 lt21 therm21 1k
vt22 lt22 vss {vdd}
rt22 lt22 therm22 1k
vt23 lt23 vss {vdd}
rt23 lt23 therm23 1k
vt24 lt24 vss {vdd}
rt24 lt24 therm24 1k
vt25 lt25 vss {vdd}
rt25 lt25 therm25 1k
vt26 lt26 vss {vdd}
rt26 lt26 therm26 1k
vt27 lt27 vss {vdd}
rt27 lt27 therm27 1k
vt28 lt28 vss {vdd}
rt28 lt28 therm28 1k
vt29 lt29 vss {vdd}
rt29 lt29 therm29 1k
vt30 lt30 vss {vdd}
rt30 lt30 therm30 1k
vt31 lt31 vss {vdd}
rt31 lt31 therm31 1k
vt32 lt32 vss {vdd}
rt32 lt32 therm32 1k
vt33 lt33 vss {vdd}
rt33 lt33 therm33 1k
vt34 lt34 vss {vdd}
rt34 lt34 therm34 1k
vt35 lt35 vss {vdd}
rt35 lt35 therm35 1k
vt36 lt36 vss {vdd}
rt36 lt36 therm36 1k
vt37 lt37 vss {vdd}
rt37 lt37 therm37 1k
vt38 lt38 vss {vdd}
rt38 lt38 therm38 1k
vt39 lt39 vss {vdd}
rt39 lt39 therm39 1k
vt40 lt40 vss {vdd}
rt40 lt40 therm40 1k
vt41 lt41 vss {vdd}
rt41 lt41 therm41 1k
vt42 lt42 vss {vdd}
rt42 lt42 therm42 1k
vt43 lt43 vss {vdd}
rt43 lt43 therm43 1k
vt44 lt44 vss {vdd}
rt44 lt44 therm44 1k
vt45 lt45 vss {vdd}
rt45 lt45 therm45 1k
vt46 lt46 vss {vdd}
rt46 lt46 therm46 1k
vt47 lt47 vss {vdd}
rt47 lt47 therm47 1k
vt48 lt48 vss {vdd}
rt48 lt48 therm48 1k
vt49 lt49 vss {vdd}
rt49 lt49 therm49 1k
vt50 lt50 vss {vdd}
rt50 lt50 therm50 1k
vt51 lt51 vss {vdd}
rt51 lt51 therm51 1k
vt52 lt52 vss {vdd}
rt52 lt52 therm52 1k
vt53 lt53 vss {vdd}
rt53 lt53 therm53 1k
vt54 lt54 vss {vdd}
rt54 lt54 therm54 1k
vt55 lt55 vss {vdd}
rt55 lt55 therm55 1k
vt56 lt56 vss {vdd}
rt56 lt56 therm56 1k
vt57 lt57 vss {vdd}
rt57 lt57 therm57 1k
vt58 lt58 vss {vdd}
rt58 lt58 therm58 1k
vt59 lt59 vss {vdd}
rt59 lt59 therm59 1k
vt60 lt60 vss {vdd}
rt60 lt60 therm60 1k
vt61 lt61 vss {vdd}
rt61 lt61 therm61 1k
vt62 lt62 vss {vdd}
rt62 lt62 therm62 1k
vb0 lb0 vss {vdd}
rb0 lb0 bin0 1k
vb1 lb1 vss {vdd}
rb1 lb1 bin1 1k
vb2 lb2 vss {vdd}
rb2 lb2 bin2 1k
vb3 lb3 vss {vdd}
rb3 lb3 bin3 1k
vb4 lb4 vss {vdd}
rb4 lb4 bin4 1k
vb5 lb5 vss {vdd}
rb5 lb5 bin5 1k

* dut
xdac vdd vss ibias therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22
+ therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34
+ therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46
+ therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58
+ therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 bin4 bin5 iosc idac

* load, the ring's diode
vsense iosc load 0
xload load load vss vss sg13_lv_nmos w=14u l=2u m=4

.control
set num_threads=1

* a code that needs ngspice's transient operating point must void the run, because that
* fallback stops after a fixed time and can leave the code unsettled
optran 1 1 1 1e-15 1e-15 0

* nominal supply
* every op makes a new current plot, so the loop keeps its vectors in a plot of its own
op
set first = $curplot
setplot new
set book = $curplot
let supply = {$first}.vdd
destroy $first

* code list
compose fixed values 0 1 63 64 2399 2400 2431 2432 4095
let carries = 48
let total = 9 + 2*carries + 2
let codes = vector(total)
let supplies = vector(total)*0 + supply
let j = 0
while j < 9
  let codes[j] = fixed[j]
  let j = j + 1
end
let j = 0
while j < carries
  let m = 9 + 2*j
  let codes[m] = 1023 + 64*j
  let m = m + 1
  let codes[m] = 1024 + 64*j
  let j = j + 1
end
let m = total - 2
let codes[m] = 2400
let supplies[m] = 1.14
let m = total - 1
let codes[m] = 2400
let supplies[m] = 1.26

* sweep
let iosc = vector(total)*0
let node = vector(total)*0
let n = 0
while n < total
  let code = codes[n]
  let supply = supplies[n]
  alter vsup dc = $&supply
  let lines = floor(code/64)
  let k = 0
  while k < 63
    if k < lines
      alter vt$&k dc = 0
    else
      alter vt$&k dc = $&supply
    end
    let k = k + 1
  end
  let rest = code - 64*lines
  let weight = 1
  let k = 0
  while k < 6
    let bit = floor(rest/weight) - 2*floor(rest/(2*weight))
    if bit > 0.5
      alter vb$&k dc = 0
    else
      alter vb$&k dc = $&supply
    end
    let weight = 2*weight
    let k = k + 1
  end
  op
  set opname = $curplot
  setplot $book
  let iosc[n] = {$opname}.vsense#branch
  let node[n] = {$opname}.iosc
  destroy $opname
  let n = n + 1
end

* figures
let at2400 = iosc[5]
let iosc_ua = 1e6*at2400
let fullscale_ua = 1e6*iosc[8]
let lsb_pct = 100*(iosc[7] - iosc[4])/33/at2400
let worst = 0
let j = 0
while j < carries + 2
  let m = 10 + 2*j
  if j >= carries
    let m = 5 + 2*(j - carries)
  end
  let step = abs(iosc[m] - iosc[m - 1])/iosc[m]
  if step > worst
    let worst = step
  end
  let j = j + 1
end
let worst_step_pct = 100*worst
let supply_pct = 100*(iosc[total - 1] - iosc[total - 2])/at2400
let zero_na = 1e9*iosc[0]
let one_na = 1e9*(iosc[1] - iosc[0])
let node2400 = node[5]
let node4095 = node[8]
echo "idac code 0 leaves $&zero_na nA, code 1 adds $&one_na nA"
echo "idac iosc node at 2400 and 4095 in V: $&node2400 $&node4095"
echo "iosc_ua = $&iosc_ua"
echo "fullscale_ua = $&fullscale_ua"
echo "lsb_pct = $&lsb_pct"
echo "worst_step_pct = $&worst_step_pct"
echo "supply_pct = $&supply_pct"
.endc

.end
