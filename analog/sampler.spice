.subckt sampler vdd vss sa sb fire_a fire_b tick stage0 p0 n0 p1 n1 p2 n2 p3 n3 early crossing

* early or late on stage 0, and the same load on the other three stages
xearly vdd vss sa sb fire_a fire_b p0 n0 early stage_sampler
xload1 vdd vss p1 n1 sampler_load
xload2 vdd vss p2 n2 sampler_load
xload3 vdd vss p3 n3 sampler_load

* which crossing
xcrossing vdd vss tick stage0 crossing crossing_flop
.ends

.subckt stage_sampler vdd vss sa sb fire_a fire_b inp inn out

* two hold nodes in turn
* while one holds its sample and is compared, the other tracks the ring node, so the node
* always carries exactly one closed switch and one hold node. the hold node that closes again
* keeps the sample of one reference cycle before, taken on the same crossing in lock, so it
* shares almost no charge with the ring
xtrack_ap hold_ap sa inp vss sg13_lv_nmos w=0.5u l=0.13u $ small channel charge on the ring node
xtrack_an hold_an sa inn vss sg13_lv_nmos w=0.5u l=0.13u $ small channel charge on the ring node
xtrack_bp hold_bp sb inp vss sg13_lv_nmos w=0.5u l=0.13u $ same as xtrack_ap
xtrack_bn hold_bn sb inn vss sg13_lv_nmos w=0.5u l=0.13u $ same as xtrack_an

* sense amplifiers
xsense_a vdd vss fire_a hold_ap hold_an out_a outb_a sense
xsense_b vdd vss fire_b hold_bp hold_bn out_b outb_b sense

* newest decision
* sa is low while a holds, and a's decision is then the newer one
xpass_an outb_a sb merged vss sg13_lv_nmos w=0.5u l=0.13u $ transmission gate, static levels only
xpass_ap outb_a sa merged vdd sg13_lv_pmos w=1u l=0.13u $ transmission gate, static levels only
xpass_bn outb_b sa merged vss sg13_lv_nmos w=0.5u l=0.13u $ transmission gate, static levels only
xpass_bp outb_b sb merged vdd sg13_lv_pmos w=1u l=0.13u $ transmission gate, static levels only
xoutn out merged vss vss sg13_lv_nmos w=0.5u l=0.13u $ restores the level for the logic
xoutp out merged vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores the level for the logic
.ends

.subckt sense vdd vss fire inp inn out outb

* strongarm, fires on the falling fire edge
* the tail is a current source that conducts in reset too, into the reset switches, so the tail
* node does not jump when the comparison starts and lift the floating hold nodes with it
xm1 tail vss vdd vdd sg13_lv_pmos w=1u l=0.5u $ about 50 uA, sets the decision time
xm2 xp inp tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold
xm3 xn inn tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold
xm4 a b xp vdd sg13_lv_pmos w=0.5u l=0.13u $ small, keeps the pair drains light
xm5 b a xn vdd sg13_lv_pmos w=0.5u l=0.13u $ small, keeps the pair drains light
xm6 a b vss vss sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xm7 b a vss vss sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xm8 a fire vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset, sinks the tail current
xm9 b fire vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset, sinks the tail current

* nor latch
xm10 out a vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm11 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm12 s1 a vdd vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm13 out outb s1 vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm14 outb b vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm15 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm16 s2 b vdd vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm17 outb out s2 vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
.ends

* the load of a sampler on the ring nodes of stages 1 to 3: one switch closed onto a hold node
* in its reset state, one open
.subckt sampler_load vdd vss inp inn
xclosed_p hold_p vdd inp vss sg13_lv_nmos w=0.5u l=0.13u $ as the tracking switch
xclosed_n hold_n vdd inn vss sg13_lv_nmos w=0.5u l=0.13u $ as the tracking switch
xopen_p open_p vss inp vss sg13_lv_nmos w=0.5u l=0.13u $ as the holding switch
xopen_n open_n vss inn vss sg13_lv_nmos w=0.5u l=0.13u $ as the holding switch
xm1 tail vss vdd vdd sg13_lv_pmos w=1u l=0.5u $ as the sense amplifier's tail
xm2 xp hold_p tail vdd sg13_lv_pmos w=1.5u l=0.13u $ as the input pair
xm3 xn hold_n tail vdd sg13_lv_pmos w=1.5u l=0.13u $ as the input pair
xm4 vss vss xp vdd sg13_lv_pmos w=0.5u l=0.13u $ as the cross-coupled pmos in reset, into the reset switch
xm5 vss vss xn vdd sg13_lv_pmos w=0.5u l=0.13u $ as the cross-coupled pmos in reset, into the reset switch
.ends

* which crossing of stage 0 the ring is held on
* stage 0's own output is taken on the rising tick, a quarter to half a ring cycle before the
* sampling instant once its buffer delay is counted, so it reads the level before the crossing
* far from either edge. the outbuf keeps the ring nodes free of any further load
.subckt crossing_flop vdd vss clk d q
xm1 n1a d vdd vdd sg13_lv_pmos w=1u l=0.13u $ tspc first stage
xm2 n1 clk n1a vdd sg13_lv_pmos w=1u l=0.13u $ tspc first stage
xm3 n1 d vss vss sg13_lv_nmos w=0.5u l=0.13u $ tspc first stage
xm4 n2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge
xm5 n2 n1 n2a vss sg13_lv_nmos w=0.5u l=0.13u $ evaluate
xm6 n2a clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ evaluate
xm7 qb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ output stage
xm8 qb clk n3a vss sg13_lv_nmos w=0.5u l=0.13u $ output stage
xm9 n3a n2 vss vss sg13_lv_nmos w=0.5u l=0.13u $ output stage
xm10 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static output for the logic
xm11 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ static output for the logic
.ends
