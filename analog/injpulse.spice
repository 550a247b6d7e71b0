.subckt injpulse vdd vss ref inj_en inj sa sb fire_a fire_b tick

* input buffer
xm1 rb ref vss vss sg13_lv_nmos w=1u l=0.13u $ drives the pulse path and the sampling path
xm2 rb ref vdd vdd sg13_lv_pmos w=2u l=0.13u $ balanced edges

* pulse path
* two gate delays ahead of the pulse, so that the sampling path, which needs more gates of its
* own, can carry as many gates as the pulse path and track it over corners
xm97 ri rb vss vss sg13_lv_nmos w=2u l=0.13u $ pulse path delay
xm98 ri rb vdd vdd sg13_lv_pmos w=4u l=0.13u $ pulse path delay
xm99 rbi ri vss vss sg13_lv_nmos w=3u l=0.13u $ pulse path delay, drives r and the width line
xm100 rbi ri vdd vdd sg13_lv_pmos w=6u l=0.13u $ pulse path delay, drives r and the width line
xm3 r rbi vss vss sg13_lv_nmos w=2u l=0.13u $ drives the gate
xm4 r rbi vdd vdd sg13_lv_pmos w=4u l=0.13u $ balanced edges

* width delay line
xm5 d1 rbi vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, four gate delays set the width
xm6 d1 rbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, four gate delays set the width
xm7 d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, four gate delays set the width
xm8 d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, four gate delays set the width
xm9 d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum size, four gate delays set the width
xm10 d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum size, four gate delays set the width
xm11 d d3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ sharp edge ends the pulse
xm12 d d3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ sharp edge ends the pulse

* injection gate
xm13 g r s1 vss sg13_lv_nmos w=1.5u l=0.13u $ ref on top of the stack for the fastest start
xm14 s1 d s2 vss sg13_lv_nmos w=1.5u l=0.13u $ three-high stack
xm15 s2 inj_en vss vss sg13_lv_nmos w=1.5u l=0.13u $ three-high stack
xm16 g r vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up only restores between pulses
xm17 g d vdd vdd sg13_lv_pmos w=1u l=0.13u $ ends the pulse
xm18 g inj_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ holds inj low when disabled
xm19 inj g vss vss sg13_lv_nmos w=1u l=0.13u $ switch gate is about 2 fF
xm20 inj g vdd vdd sg13_lv_pmos w=2u l=0.13u $ switch gate is about 2 fF

* sampling instant
* three gates after rb, then the toggle and one skewed gate, place the falling switch edge about
* 55 ps after the middle of the injection pulse at tt, where the switch's opening and its hold
* node's lag put the sampling instant. xm43 and xm44 keep r loaded as the pulse was designed
xm39 rd1 rb vss vss sg13_lv_nmos w=0.8u l=0.13u $ light load on rb
xm40 rd1 rb vdd vdd sg13_lv_pmos w=1.6u l=0.13u $ light load on rb
xm41 rd2 rd1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ weak, sets the sampling instant
xm42 rd2 rd1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ weak, sets the sampling instant
xm45 tick rd2 vss vss sg13_lv_nmos w=3u l=0.13u $ drives the toggle and the crossing flop
xm46 tick rd2 vdd vdd sg13_lv_pmos w=6u l=0.13u $ drives the toggle and the crossing flop
xm43 vss r vss vss sg13_lv_nmos w=6u l=0.13u $ keeps the load of r
xm44 vdd r vdd vdd sg13_lv_pmos w=4u l=0.13u $ keeps the load of r

* toggle
* on every rising tick q and qb are driven both ways by clocked inverters from the master, so
* the edge that opens one switch and the edge that closes the other leave together, and both
* halves have the same paths
xm27 tickb tick vss vss sg13_lv_nmos w=1.5u l=0.13u $ strong, the slave pull-ups wait for it
xm28 tickb tick vdd vdd sg13_lv_pmos w=3u l=0.13u $ strong, the slave pull-ups wait for it
xm33 q tick t1 vss sg13_lv_nmos w=3u l=0.13u $ sharp fall of q
xm34 t1 mb vss vss sg13_lv_nmos w=3u l=0.13u $ sharp fall of q
xm35 q tickb t5 vdd sg13_lv_pmos w=4u l=0.13u $ rise of q, as fast as the fall of qb
xm36 t5 mb vdd vdd sg13_lv_pmos w=4u l=0.13u $ rise of q, as fast as the fall of qb
xm37 qb tick t2 vss sg13_lv_nmos w=3u l=0.13u $ same as xm33
xm38 t2 m vss vss sg13_lv_nmos w=3u l=0.13u $ same as xm34
xm83 qb tickb t6 vdd sg13_lv_pmos w=4u l=0.13u $ same as xm35
xm84 t6 m vdd vdd sg13_lv_pmos w=4u l=0.13u $ same as xm36
xm29 q qb vss vss sg13_lv_nmos w=0.3u l=0.26u $ weak keeper while tick is low
xm30 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak keeper while tick is low
xm31 qb q vss vss sg13_lv_nmos w=0.3u l=0.26u $ weak keeper while tick is low
xm32 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak keeper while tick is low
xm51 m tickb t3 vss sg13_lv_nmos w=0.5u l=0.13u $ m is the inverse of q while tick is low
xm52 t3 sa vss vss sg13_lv_nmos w=0.5u l=0.13u $ m is the inverse of q while tick is low
xm85 m tick t7 vdd sg13_lv_pmos w=1u l=0.13u $ m is the inverse of q while tick is low
xm86 t7 sa vdd vdd sg13_lv_pmos w=1u l=0.13u $ m is the inverse of q while tick is low
xm53 mb tickb t4 vss sg13_lv_nmos w=0.5u l=0.13u $ mb is the inverse of qb while tick is low
xm54 t4 sb vss vss sg13_lv_nmos w=0.5u l=0.13u $ mb is the inverse of qb while tick is low
xm87 mb tick t8 vdd sg13_lv_pmos w=1u l=0.13u $ mb is the inverse of qb while tick is low
xm88 t8 sb vdd vdd sg13_lv_pmos w=1u l=0.13u $ mb is the inverse of qb while tick is low
xm47 m mb vss vss sg13_lv_nmos w=0.3u l=0.26u $ weak keeper while tick is high
xm48 m mb vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak keeper while tick is high
xm49 mb m vss vss sg13_lv_nmos w=0.3u l=0.26u $ weak keeper while tick is high
xm50 mb m vdd vdd sg13_lv_pmos w=0.3u l=0.26u $ weak keeper while tick is high

* switch clocks, sa opens the a switches on its falling edge and sb the b switches
* qa and qc rise slowly and fall fast, so the switch that closes catches up with the one that
* opens, whose q or qb rose later
xm55 qa q vss vss sg13_lv_nmos w=1.5u l=0.13u $ fast fall, closing path
xm56 qa q vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ slow rise, opening path
xm57 sa qa vss vss sg13_lv_nmos w=2u l=0.13u $ sharp fall, the sampling instant
xm58 sa qa vdd vdd sg13_lv_pmos w=4u l=0.13u $ closes the a switches as sharply
xm59 qc qb vss vss sg13_lv_nmos w=1.5u l=0.13u $ same as xm55
xm60 qc qb vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ same as xm56
xm61 sb qc vss vss sg13_lv_nmos w=2u l=0.13u $ same as xm57
xm62 sb qc vdd vdd sg13_lv_pmos w=4u l=0.13u $ same as xm58

* fire, the sense amplifiers' reset release, for half a reference cycle once the toggle has settled
xm63 f1 tick vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay past the toggle
xm64 f1 tick vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay past the toggle
xm65 f2 f1 vss vss sg13_lv_nmos w=0.3u l=0.26u $ delay past the toggle
xm66 f2 f1 vdd vdd sg13_lv_pmos w=0.6u l=0.26u $ delay past the toggle
xm67 f3 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay past the toggle
xm68 f3 f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay past the toggle
xm69 rf f3 vss vss sg13_lv_nmos w=0.5u l=0.13u $ starts the fire window
xm70 rf f3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ starts the fire window
xm21 fire_a rf s3 vss sg13_lv_nmos w=1u l=0.13u $ two reset switches of 0.5 um
xm22 s3 qa vss vss sg13_lv_nmos w=0.5u l=0.13u $ only while a holds
xm24 fire_a rf vdd vdd sg13_lv_pmos w=1u l=0.13u $ resets the sense amplifier
xm25 fire_a qa vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds it in reset while a tracks
xm77 fire_b rf s5 vss sg13_lv_nmos w=1u l=0.13u $ same as xm21
xm78 s5 qc vss vss sg13_lv_nmos w=0.5u l=0.13u $ same as xm22
xm80 fire_b rf vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as xm24
xm81 fire_b qc vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ same as xm25

* wiring
cw1 inj vss {3f*wire_scale}
cw2 sa vss {4f*wire_scale}
cw3 sb vss {4f*wire_scale}
cw4 fire_a vss {2f*wire_scale}
cw5 fire_b vss {2f*wire_scale}
.ends
