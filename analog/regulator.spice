.subckt regulator vdd vss en ibias intat vreg ready

* replica sense
xpb ibias ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ takes the 10 uA that the bandgap sinks
xpn vsn ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the nmos replica
xrn vsn vsn vss vss sg13_lv_nmos w=0.5u l=0.13u $ ring nmos at a quarter of its width, so its tempco nears the rail's
xpp vsp ibias vdd vdd sg13_lv_pmos w=2u l=2u m=2 $ 10 uA into the pmos replica
xrp vss vss vsp vsp sg13_lv_pmos w=0.75u l=0.13u $ ring pmos at a quarter of its width, same reason

* replica mean, scaled down
xan vsn sense vss rhigh w=0.5u l=260u $ 0.71 mohm, about 0.4 uA from each replica
xap vsp sense vss rhigh w=0.5u l=260u $ same as xan
xab sense vss vss rhigh w=0.5u l=104u $ sense at 0.44 of the replica mean, 0.31 v at ss and -40 c
xsc sense vss cap_cmim w=32u l=32u $ 1.5 pf, holds sense against the tail's kick through the input gate

* error amplifier
vloop tap loop 0 $ break for the loop-gain bench, which has no node of the loop outside the cell
xtail tail ibias vdd vdd sg13_lv_pmos w=2u l=2u m=8 $ 40 uA, keeps 0.25 v at ss, -40 c and 1.14 v
xinf da loop tail tail sg13_lv_pmos w=16u l=1u $ four times the area of the first pair, for its flicker noise on the rail
xinr db sense tail tail sg13_lv_pmos w=16u l=1u $ same as xinf
xla da da vss vss sg13_lv_nmos w=2u l=0.5u m=2 $ load diode
xlb db db vss vss sg13_lv_nmos w=2u l=0.5u m=2 $ same as xla
xxa da db vss vss sg13_lv_nmos w=2u l=0.5u $ half the diode, doubles the load's differential resistance
xxb db da vss vss sg13_lv_nmos w=2u l=0.5u $ same as xxa
xsink sunk da vss vss sg13_lv_nmos w=2u l=0.5u m=4 $ output sink, twice the diode
xcas gate cascode sunk vss sg13_lv_nmos w=8u l=0.5u $ cascode for output resistance
xcb cascode ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA
xcbd cascode cascode vss vss sg13_lv_nmos w=1u l=4u $ cascode bias
xmb mirrored db vss vss sg13_lv_nmos w=2u l=0.5u m=4 $ copies db to the pmos mirror
xcasm pm cascode mirrored vss sg13_lv_nmos w=8u l=0.5u $ same drain voltage as xsink
xpm pm pm vdd vdd sg13_lv_pmos w=4u l=1u m=4 $ output mirror diode
xsource gate pm vdd vdd sg13_lv_pmos w=4u l=1u m=4 $ output source, pulls the pass gate to within 0.1 v of vdd

* ntat current into the tap
xgt vdd gbias vss rhigh w=0.5u l=200u $ gbias moves half as far as vdd
xgb gbias gfoot vss rhigh w=0.5u l=200u $ same as xgt
xgd gfoot gfoot vss vss sg13_lv_nmos w=1u l=0.5u $ offsets gbias by the cascode's vgs
xci ntat gbias intat vss sg13_lv_nmos w=4u l=0.5u $ pin cascode, cancels the bandgap's supply dependence of intat
xpi ntat ntat vdd vdd sg13_lv_pmos w=2u l=4u m=5 $ ntat mirror diode
xpt tap ntat vdd vdd sg13_lv_pmos w=2u l=4u m=6 $ 1.2 times intat into the tap, so vreg rises as intat falls

* fixed current from the tap
xpk offset ibias vdd vdd sg13_lv_pmos w=0.5u l=6.7u $ about 0.4 uA, sets the fit's offset
xnk offset offset vss vss sg13_lv_nmos w=0.5u l=4u $ mirror diode
xnt tap offset vss vss sg13_lv_nmos w=0.5u l=4u $ draws it from the tap, so vreg rises by r1 times it

* pass device and divider
xpass vreg gate vdd vdd sg13_lv_pmos w=10u l=0.13u m=10 $ 100 um, for the 80 mv dropout at 2 ma at ss_hot
xcc gate vreg cap_cmim w=40.8u l=40.8u $ 2.5 pf miller capacitor, keeps the margin with xff's lead
xr1 vreg tap vss rppd w=0.5u l=140.62u $ r1 72 kohm, 0.27u for the contact pair of the former mark tap
xr2 tap vss vss rppd w=0.5u l=45.83u $ r2 23.5 kohm, gain 1 + r1/r2 = 4.06
xff vreg tap cap_cmim w=81.6u l=81.6u $ 10 pf across r1, zero near 220 khz, shorts the noise of r1 and the ntat current into the tap
xcout vreg vss cap_cmim w=50u l=50u $ 3.75 pf, larger slows the load step
xbleed vreg vss vss rppd w=2u l=18.5u $ 2.4 kOhm keeps at least 0.27 mA in the pass device, so the loop stays damped at the lowest codes
xoff gate en vdd vdd sg13_lv_pmos w=1u l=0.13u $ turns the pass device off while disabled

* ready
* mark sits on a copy of the divider at ten times its resistance and without xff, because the
* main tap follows vreg at once while xff still charges through r1 (0.7 us)
xr1r vreg mark vss rppd w=0.5u l=1373.5u $ ten times r1's upper part
xr1br mark tapr vss rppd w=0.5u l=30u $ puts mark 11 mv above tapr, about 5% of vreg
xr2r tapr vss vss rppd w=0.5u l=458.3u $ ten times r2
xptr tapr ntat vdd vdd sg13_lv_pmos w=1.2u l=4u $ a tenth of xpt
xntr tapr offset vss vss sg13_lv_nmos w=0.5u l=40u $ a tenth of xnt
xct ctail ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA
xc1 cd mark ctail ctail sg13_lv_pmos w=2u l=1u $ mark against the scaled replica mean
xc2 compare sense ctail ctail sg13_lv_pmos w=2u l=1u $ same as xc1
xcd cd cd vss vss sg13_lv_nmos w=1u l=4u $ mirror load
xco compare cd vss vss sg13_lv_nmos w=1u l=4u $ same as xcd
xg2 okb compare vss vss sg13_lv_nmos w=0.5u l=1u $ gain stage, compare swings only to its tail
xg2l okb ibias vdd vdd sg13_lv_pmos w=2u l=2u $ 5 uA load
xokp ok okb vdd vdd sg13_lv_pmos w=1u l=0.13u $ inverter
xokn ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u $ inverter
xn1p readyb ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn2p readyb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ nand with en
xn1n readyb ok stack vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xn2n stack en vss vss sg13_lv_nmos w=0.5u l=0.13u $ nand with en
xip ready readyb vdd vdd sg13_lv_pmos w=1u l=0.13u $ output inverter, drives logic
xin ready readyb vss vss sg13_lv_nmos w=0.5u l=0.13u $ output inverter, drives logic

* start-up boost
* until ready rises, 10 uA drawn from the tap charges xff at 1 v/us, where r1 alone takes 2 to 3 us
xbc boost cascode vss vss sg13_lv_nmos w=2u l=4u $ twice xcbd, 10 uA
xbs tap readyb boost vss sg13_lv_nmos w=0.5u l=0.13u $ full-swing gate, okb's low level let it lift vreg 3 mV at ff and 125 c
.ends regulator
