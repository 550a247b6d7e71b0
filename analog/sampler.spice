.subckt sampler vdd vss clk inp inn out

* clock inverter
xm1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u $ tail and four resets
xm2 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u $ sharp falling edge starts the decision

* sense amplifier
xm3 tail clkb vdd vdd sg13_lv_pmos w=4u l=0.13u $ low drop so the pair keeps its 0.75 V overdrive source
xm4 xp inp tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold
xm5 xn inn tail vdd sg13_lv_pmos w=1.5u l=0.13u $ pmos pair because 0.45 V inputs leave an nmos pair below threshold
xm6 a b xp vdd sg13_lv_pmos w=1u l=0.13u $ regeneration
xm7 b a xn vdd sg13_lv_pmos w=1u l=0.13u $ regeneration
xm8 a b vss vss sg13_lv_nmos w=0.5u l=0.13u $ regeneration
xm9 b a vss vss sg13_lv_nmos w=0.5u l=0.13u $ regeneration
xm10 a clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xm11 b clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ reset
xm12 xp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the memory of the last decision
xm13 xn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u $ clears the memory of the last decision

* nor latch
xm14 out a vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm15 out outb vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm16 s1 a vdd vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm17 out outb s1 vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm18 outb b vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm19 outb out vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal loads on a and b
xm20 s2 b vdd vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
xm21 outb out s2 vdd sg13_lv_pmos w=1u l=0.13u $ two-high stack
.ends
