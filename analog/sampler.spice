.subckt sampler vdd vss clk inp inn out

* sense amplifier, fires on the falling clk edge
xm1 tail clk vdd vdd sg13_lv_pmos w=6u l=0.13u $ clocked straight from sclk, wide so the pair sees nearly all of vdd at once
xm2 xp inp tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold, gate load copied by the ring dummies
xm3 xn inn tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold, gate load copied by the ring dummies
xm4 a b xp vdd sg13_lv_pmos w=0.5u l=0.13u $ small, keeps the pair drains light
xm5 b a xn vdd sg13_lv_pmos w=0.5u l=0.13u $ small, keeps the pair drains light
* the pair drains have no reset switch of their own. they discharge through xm4 and xm5 to about
* one pmos threshold, so regeneration starts as soon as the tail turns on and the aperture is short
xm6 a b vss vss sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xm7 b a vss vss sg13_lv_nmos w=0.3u l=0.13u $ regeneration
xm8 a clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset, sclk is high for all but about 1.2 ns of the cycle
xm9 b clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset, sclk is high for all but about 1.2 ns of the cycle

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
