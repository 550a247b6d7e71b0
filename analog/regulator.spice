.subckt regulator vdd vss en ibias intat vreg ready

* bias diode and replica sense
xpb ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ takes the 10 uA that the bandgap sinks
xpn vsn ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the nmos replica
xrn vsn vsn vss vss sg13_lv_nmos w=2u l=0.13u $ ring main nmos
xpp vsp ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the pmos replica
xrp vss vss vsp vsp sg13_lv_pmos w=3u l=0.13u $ ring main pmos

* replica halves
xhn1 vsn hn vss rhigh w=0.5u l=120u $ 0.33 MOhm, takes about 5% of the replica current
xhn2 hn vss vss rhigh w=0.5u l=180u $ 0.49 MOhm, hn at 0.6 of vsn
xhp1 vsp hp vss rhigh w=0.5u l=120u $ same as xhn1
xhp2 hp vss vss rhigh w=0.5u l=180u $ same as xhn2

* error amplifier, two input pairs
xt1 tail1 ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA
xt2 tail2 ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ same as xt1
xa1 da tap tail1 tail1 sg13_lv_pmos w=16u l=1u $ wide for weak inversion, tap against the nmos half
xb1 db hn tail1 tail1 sg13_lv_pmos w=16u l=1u $ same as xa1
xa2 da tap tail2 tail2 sg13_lv_pmos w=16u l=1u $ wide for weak inversion, tap against the pmos half
xb2 db hp tail2 tail2 sg13_lv_pmos w=16u l=1u $ same as xa2
xla da da vss vss sg13_lv_nmos w=4u l=1u $ load, 10 uA
xlb db db vss vss sg13_lv_nmos w=4u l=1u $ same as xla
xsink sunk da vss vss sg13_lv_nmos w=4u l=1u m=2 $ output sink, twice the load
xcas gate cascode sunk vss sg13_lv_nmos w=8u l=0.5u $ cascode, the nmos alone has too little output resistance
xcb cascode ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA
xcbd cascode cascode vss vss sg13_lv_nmos w=1u l=4u $ cascode bias
xmb mirrored db vss vss sg13_lv_nmos w=4u l=1u $ copies db to the pmos mirror
xcasm pm cascode mirrored vss sg13_lv_nmos w=4u l=0.5u $ same drain voltage as the sink, so their errors cancel
xpm pm pm vdd vdd sg13_lv_pmos w=4u l=2u $ output mirror diode
xsource gate pm vdd vdd sg13_lv_pmos w=4u l=2u m=2 $ output source, reaches near vdd

* fixed and ntat currents at the tap
xpk offset ibias vdd vdd sg13_lv_pmos w=4u l=8u $ about a quarter of ibias, long so that it follows vdd less
xnk offset offset vss vss sg13_lv_nmos w=2u l=4u $ mirror diode
xnt tap offset vss vss sg13_lv_nmos w=2u l=4u $ draws the fixed current from the tap, so vreg rises by R1 times it
xpi intat intat vdd vdd sg13_lv_pmos w=2u l=4u m=2 $ takes the trim current that the bandgap sinks
xpt tap intat vdd vdd sg13_lv_pmos w=0.5u l=8u $ about a sixteenth of it into the tap, so vreg falls as intat rises

* pass device and divider
xpass vreg gate vdd vdd sg13_lv_pmos w=10u l=0.13u m=10 $ 100 um
xcc gate vreg cap_cmim w=30u l=30u $ miller capacitor
xr1 vreg mark vss rppd w=0.5u l=320u $ R1 upper part
xr1b mark tap vss rppd w=0.5u l=10u $ R1 lower part, sets the ready threshold
xff vreg tap cap_cmim w=20u l=20u $ cancels the pole of the tap
xr2 tap vss vss rppd w=0.5u l=380u $ R2
xcout vreg vss cap_cmim w=64u l=64u $ decoupling
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u $ turns the pass device off while disabled

* ready
xct1 ctail1 ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA
xct2 ctail2 ibias vdd vdd sg13_lv_pmos w=2u l=2u $ same as xct1
xc1 cd mark ctail1 ctail1 sg13_lv_pmos w=4u l=2u $ mark against the nmos half
xc2 compare hn ctail1 ctail1 sg13_lv_pmos w=4u l=2u $ same as xc1
xc3 cd mark ctail2 ctail2 sg13_lv_pmos w=4u l=2u $ mark against the pmos half
xc4 compare hp ctail2 ctail2 sg13_lv_pmos w=4u l=2u $ same as xc1
xcd cd cd vss vss sg13_lv_nmos w=1u l=4u $ mirror load
xco compare cd vss vss sg13_lv_nmos w=1u l=4u $ same as xcd
xn1p readyb compare vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn2p readyb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn1n readyb compare stack vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xn2n stack en vss vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xip ready readyb vdd vdd sg13_lv_pmos w=1u l=0.13u $ output inverter, drives logic
xin ready readyb vss vss sg13_lv_nmos w=0.5u l=0.13u $ output inverter, drives logic
.ends regulator
