.subckt bandgap vdd vss en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat ready

* core mirror
xp1 a pg vdd vdd sg13_lv_pmos w=1u l=2u m=2 $ narrow, so pg sits near 0.47 V and the input pair keeps its headroom at 125 C
xp2 b pg vdd vdd sg13_lv_pmos w=1u l=2u m=2 $ same as xp1

* bipolar pair, 1:8
xq1 vss vss a pnpMPA $ unit emitter
xq2 vss vss e2 pnpMPA m=8 $ 8 units for 54 mV of dVbe
xr0 b e2 vss rppd w=1u l=74u $ sets the PTAT part
xr2at a tapa vss rppd w=0.5u l=225u $ upper part of the CTAT resistor
xr2ab tapa vss vss rppd w=0.5u l=184u $ tap near 0.35 V for the PMOS pair
xr2bt b tapb vss rppd w=0.5u l=225u $ same as xr2at
xr2bb tapb vss vss rppd w=0.5u l=184u $ same as xr2ab

* error amplifier
xpt tail pg vdd vdd sg13_lv_pmos w=1u l=2u m=2 $ tail follows the core current
xma da tapa tail tail sg13_lv_pmos w=4u l=2u $ wide for low offset
xmb out tapb tail tail sg13_lv_pmos w=4u l=2u $ same as xma
xmd da da foot vss sg13_lv_nmos w=1.6u l=4u $ long load for gain
xmc out da foot vss sg13_lv_nmos w=1.6u l=4u $ same as xmd
xmf foot en vss vss sg13_lv_nmos w=2u l=0.13u $ opens the amplifier while disabled

* mirror gate driver
xdrv pg out foot vss sg13_lv_nmos w=1.6u l=4u m=2 $ twice the load at twice its current, so out sits at the diode voltage
xpdg pg pg vdd vdd sg13_lv_pmos w=1u l=2u m=2 $ one branch current
xcc out vss cap_cmim w=40u l=40u $ dominant pole of the core loop, about 2.4 pF

* zero-tc outputs
xp3 nb pg vdd vdd sg13_lv_pmos w=1u l=2u m=3 $ 1.5 times the branch current, 10 uA
xcnd nb a nd vss sg13_lv_nmos w=2u l=1u m=3 $ cascode on the emitter voltage, holds every mirror drain equal
xmnd nd nb vss vss sg13_lv_nmos w=2u l=6u m=3 $ output mirror reference
xmdac dd nb vss vss sg13_lv_nmos w=2u l=6u m=3 $ 10 uA to the idac
xcdac ibias_dac a dd vss sg13_lv_nmos w=2u l=1u m=3 $ keeps the output from following vdd
xmreg dr nb vss vss sg13_lv_nmos w=2u l=6u m=3 $ 10 uA to the regulator
xcreg ibias_reg a dr vss sg13_lv_nmos w=2u l=1u m=3 $ keeps the output from following vdd

* start-up and ready
xpr sense pg vdd vdd sg13_lv_pmos w=1u l=2u $ half the branch current
xnr sense vdd vss vss sg13_lv_nmos w=0.25u l=20u $ about 1 uA, so sense trips near a third of full current
xsp kick sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ kick is high while the core is off
xsn kick sense vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
xms3 vdd kick out vss sg13_lv_nmos w=1u l=0.13u $ lifts the driver gate from the zero state, idle while the foot is open
xpen pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ holds the core off while disabled
xrdp ready kick vdd vdd sg13_lv_pmos w=1u l=0.13u $ output inverter, drives logic
xrdn ready kick vss vss sg13_lv_nmos w=0.5u l=0.13u $ output inverter, drives logic

* ntat loop
xpt2 tail2 pg vdd vdd sg13_lv_pmos w=1u l=2u m=2 $ tail follows the core current
xm6 vss tapa tail2 tail2 sg13_lv_pmos w=4u l=1u $ senses the CTAT tap
xm7 n2 c tail2 tail2 sg13_lv_pmos w=4u l=1u $ same as xm6
xm8 n2 n2 vss vss sg13_lv_nmos w=1u l=2u m=8 $ 0.5 uA per finger
xm9 gd n2 vss vss sg13_lv_nmos w=1u l=2u m=8 $ same as xm8
xpd gd gd vdd vdd sg13_lv_pmos w=2u l=2u $ mirror into the ntat resistor
xpc c gd vdd vdd sg13_lv_pmos w=2u l=2u $ same as xpd
xrc c vss vss rppd w=0.5u l=160u $ tap voltage over this sets intat

* ntat trim, binary
xt0 d0 n2 vss vss sg13_lv_nmos w=1u l=2u $ 0.5 uA unit
xs0 intat trim0 d0 vss sg13_lv_nmos w=1u l=0.13u $ trim switch
xt1 d1 n2 vss vss sg13_lv_nmos w=1u l=2u m=2 $ 1 uA
xs1 intat trim1 d1 vss sg13_lv_nmos w=1u l=0.13u $ trim switch
xt2 d2 n2 vss vss sg13_lv_nmos w=1u l=2u m=4 $ 2 uA
xs2 intat trim2 d2 vss sg13_lv_nmos w=2u l=0.13u $ trim switch
xt3 d3 n2 vss vss sg13_lv_nmos w=1u l=2u m=8 $ 4 uA
xs3 intat trim3 d3 vss sg13_lv_nmos w=4u l=0.13u $ trim switch

* output routes
cw_dac ibias_dac vss {20f*wire_scale} $ route to the idac
cw_reg ibias_reg vss {20f*wire_scale} $ route to the regulator
cw_ntat intat vss {20f*wire_scale} $ route to the regulator
.ends bandgap
