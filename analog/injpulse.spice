.subckt injpulse vdd vss iosc ref inj_en inj sclk

* input buffer
xm1 rb ref vss vss sg13_lv_nmos w=1u l=0.13u $ drives the delay line and the wide r buffer
xm2 rb ref vdd vdd sg13_lv_pmos w=2u l=0.13u $ balanced edges
xm3 r rb vss vss sg13_lv_nmos w=2u l=0.13u $ drives the gate and its 4x replica
xm4 r rb vdd vdd sg13_lv_pmos w=4u l=0.13u $ balanced edges

* gate path, the longer one at the slow corners
xm5 d1 rb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, gate delays set the width
xm6 d1 rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, gate delays set the width
xm7 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, gate delays set the width
xm8 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, gate delays set the width
xm9 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, gate delays set the width
xm10 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, gate delays set the width

* starved path, the longer one at the fast corners
* its current is copied from the ring's tail bias, which the loop sets for 400 MHz, so its delay
* moves about half as much over the corners as a gate delay
xm33 bp iosc vss vss sg13_lv_nmos w=4.3u l=2u $ half a ring tail, 26 uA at tt
xm34 bp bp vdd vdd sg13_lv_pmos w=1u l=0.13u $ mirror input
xm42 vdd bp vdd vdd sg13_lv_pmos w=4u l=4u $ holds bp against the kick from sp at each edge
xm35 sp bp vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ 1.8 times the copy, s trips xm36 about 76 ps after rb at tt
xm38 s rb sp vdd sg13_lv_pmos w=0.6u l=0.13u $ switch, small load on rb
xm41 s rb vss vss sg13_lv_nmos w=0.3u l=0.13u $ resets s between pulses, small load on rb

* end of the pulse, once both paths have arrived
xm11 d d3 x vss sg13_lv_nmos w=1.2u l=0.13u $ sharp edge ends the pulse
xm36 x s vss vss sg13_lv_nmos w=1.2u l=0.13u $ sharp edge ends the pulse
xm12 d d3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ restores d between pulses, light load on d3
xm37 d s vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ restores d between pulses, light load on s

* injection gate
xm13 g r s1 vss sg13_lv_nmos w=1.5u l=0.13u $ ref on top of the stack for the fastest start
xm14 s1 d s2 vss sg13_lv_nmos w=1.5u l=0.13u $ three-high stack
xm15 s2 inj_en vss vss sg13_lv_nmos w=1.5u l=0.13u $ three-high stack
xm16 g r vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up only restores between pulses
xm17 g d vdd vdd sg13_lv_pmos w=1u l=0.13u $ ends the pulse
xm18 g inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds inj low when disabled
xm19 inj g vss vss sg13_lv_nmos w=1u l=0.13u $ switch gate is about 2 fF
xm20 inj g vdd vdd sg13_lv_pmos w=2u l=0.13u $ switch gate is about 2 fF

* sampler clock window delay line
* the samplers evaluate only while sclk is low, so sclk returns high about 1 ns after ref rises
* and the latch holds the decision for the rest of the cycle
xm27 e1 ref vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on ref, off the pulse width line
xm28 e1 ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small load on ref, off the pulse width line
xm29 e2 e1 vss vss sg13_lv_nmos w=0.3u l=2u $ long channel sets the window
xm30 e2 e1 vdd vdd sg13_lv_pmos w=0.6u l=2u $ long channel sets the window
xm31 e e2 vss vss sg13_lv_nmos w=1u l=0.13u $ sharp end of the sampling window
xm32 e e2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ sharp end of the sampling window

* sampler clock replica
* sclk is the replica nand output itself and falls with g. the samplers fire on this falling edge,
* so no inverter sits between the replica and the sense amplifier tails.
* the replica has its own buffer, and xm43 and xm44 keep r loaded as before, so the pulse is unchanged.
* the weak buffer places sclk a gate delay later than r would, where the loop's own loads and
* rail put the no-correction instant
xm39 rd rb vss vss sg13_lv_nmos w=0.9u l=0.13u $ weak, sets the sampling instant
xm40 rd rb vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ weak, sets the sampling instant
xm43 vss r vss vss sg13_lv_nmos w=6u l=0.13u $ gate of xm21, keeps the load of r
xm44 vdd r vdd vdd sg13_lv_pmos w=4u l=0.13u $ gate of xm24, keeps the load of r
xm21 sclk rd s3 vss sg13_lv_nmos w=6u l=0.13u $ 4x xm13 for four times the load of g
xm22 s3 e s4 vss sg13_lv_nmos w=6u l=0.13u $ 4x xm14, ends the sampling window
xm23 s4 vdd vss vss sg13_lv_nmos w=6u l=0.13u $ 4x xm15, held on
xm24 sclk rd vdd vdd sg13_lv_pmos w=4u l=0.13u $ 4x xm16, restores sclk while ref is low
xm25 sclk e vdd vdd sg13_lv_pmos w=4u l=0.13u $ 4x xm17, ends the sampling window
xm26 sclk vdd vdd vdd sg13_lv_pmos w=4u l=0.13u $ 4x xm18, held off

* wiring
cw1 inj vss {3f*wire_scale}
cw2 sclk vss {4f*wire_scale}
.ends
