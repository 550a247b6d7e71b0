.subckt regulator vdd vss en ibias intat vreg ready

* bias diode and replica sense
xpb ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ takes the 10 uA that the bandgap sinks
xpn vsn ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the nmos replica
xrn vsn vsn vss vss sg13_lv_nmos w=2u l=0.13u $ ring main nmos, about 0.49 V
xpp vsp ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the pmos replica
xrp vss vss vsp vsp sg13_lv_pmos w=3u l=0.13u $ ring main pmos, about 0.49 V

* error amplifier, two input pairs
xt1 tail1 ibias vdd vdd sg13_lv_pmos w=2u l=2u m=12 $ sets the loop bandwidth, about 47 uA with only 0.17 V across it
xt2 tail2 ibias vdd vdd sg13_lv_pmos w=2u l=2u m=12 $ same as xt1
xa1 x tap tail1 tail1 sg13_lv_pmos w=16u l=1u $ wide for weak inversion, tap against the nmos replica
xb1 y vsn tail1 tail1 sg13_lv_pmos w=16u l=1u $ same as xa1
xa2 x tap tail2 tail2 sg13_lv_pmos w=16u l=1u $ wide for weak inversion, tap against the pmos replica
xb2 y vsp tail2 tail2 sg13_lv_pmos w=16u l=1u $ same as xa2
xlx x x vss vss sg13_lv_nmos w=2u l=2u m=2 $ mirror load, x near 0.6 V
xly y x vss vss sg13_lv_nmos w=2u l=2u m=2 $ same as xlx

* ntat current into the tap
xpi intat intat vdd vdd sg13_lv_pmos w=2u l=4u m=2 $ takes the trim current that the bandgap sinks
xpm tap intat vdd vdd sg13_lv_pmos w=2u l=4u m=2 $ sources it into the tap, so vreg falls as intat rises

* pass device and divider
xpass vreg y vdd vdd sg13_lv_pmos w=10u l=0.13u m=20 $ 200 um, drops 28 mV at 2 mA with its gate at 0 V at ss_hot
xcc y vreg cap_cmim w=24u l=24u $ 0.86 pF miller capacitor, splits the gate and output poles
xr1 vreg mark vss rppd w=0.5u l=183.8u $ R1 upper part, 94 kOhm
xr1b mark tap vss rppd w=0.5u l=8.2u $ 4.2 kOhm puts mark 17 mV above the tap, 5% of vreg
xff vreg tap cap_cmim w=10u l=10u $ 0.15 pF across R1 cancels the pole of the tap, no more, to avoid a slow tail
xr2 tap vss vss rppd w=0.5u l=118.3u $ R2, 61 kOhm sets 0.90 V at trim 1000
xcout vreg vss cap_cmim w=64u l=64u $ 6.1 pF keeps the output pole above the loop at 0.1 mA
xoff y en vdd vdd sg13_lv_pmos w=1u l=0.13u $ turns the pass device off while disabled

* ready
xavn vsn avg vss rppd w=0.5u l=100u $ replica average for the comparator
xavp avg vsp vss rppd w=0.5u l=100u $ same as xavn
xct ctail ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA
xc1 cd mark ctail ctail sg13_lv_pmos w=4u l=2u $ mark against the replica average
xc2 compare avg ctail ctail sg13_lv_pmos w=4u l=2u $ same as xc1
xcd cd cd vss vss sg13_lv_nmos w=1u l=4u $ mirror load
xco compare cd vss vss sg13_lv_nmos w=1u l=4u $ same as xcd
xn1p readyb compare vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn2p readyb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn1n readyb compare stack vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xn2n stack en vss vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xip ready readyb vdd vdd sg13_lv_pmos w=1u l=0.13u $ output inverter, drives logic
xin ready readyb vss vss sg13_lv_nmos w=0.5u l=0.13u $ output inverter, drives logic
.ends regulator
