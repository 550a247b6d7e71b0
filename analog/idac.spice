.subckt idac vdd vss ibias therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33
+ therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45
+ therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57
+ therm58 therm59 therm60 therm61 therm62 bin0 bin1 bin2 bin3 bin4 bin5 iosc

* input diode and cascode bias
xdiode dsrc ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=48 $ 48 units, so 10 uA gives a 0.2083 uA unit and 853 uA at code 4095, above the ring's rail-limited knee
xdcas ibias pcas dsrc vdd sg13_lv_pmos w=1u l=1u m=48 $ same density as the cell cascodes, so the diode sees the cells' vsd
xcopy nmirror ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=48 $ 48 source units, 10 uA for the cascode bias, so pcas comes down from vdd soon after ibias
xndiode nmirror nmirror vss vss sg13_lv_nmos w=1u l=4u m=8 $ long, so the copy keeps 0.4 V or more at 1.14 V
xnsink pcas nmirror vss vss sg13_lv_nmos w=1u l=4u m=8 $ same as its diode
xpcas pcas pcas vdd vdd sg13_lv_pmos w=0.75u l=2u m=8 $ weak diode, one cascode vsg plus 0.18 to 0.25 V for the sources
cw_ibias ibias vss {20f*wire_scale} $ gate line across the array
cw_pcas pcas vss {20f*wire_scale} $ gate line across the array
cw_iosc iosc vss {30f*wire_scale} $ output bus and the run to the ring

* thermometer cells, 64 units each
* lines are active low. A switch conducts while its line is at 0 V, and the logic drives the
* complement to save an inverter per cell
xsrc_t0 tsrc0 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t0 tcas0 pcas tsrc0 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t0 iosc therm0 tcas0 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t1 tsrc1 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t1 tcas1 pcas tsrc1 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t1 iosc therm1 tcas1 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t2 tsrc2 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t2 tcas2 pcas tsrc2 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t2 iosc therm2 tcas2 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t3 tsrc3 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t3 tcas3 pcas tsrc3 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t3 iosc therm3 tcas3 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t4 tsrc4 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t4 tcas4 pcas tsrc4 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t4 iosc therm4 tcas4 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t5 tsrc5 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t5 tcas5 pcas tsrc5 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t5 iosc therm5 tcas5 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t6 tsrc6 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t6 tcas6 pcas tsrc6 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t6 iosc therm6 tcas6 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t7 tsrc7 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t7 tcas7 pcas tsrc7 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t7 iosc therm7 tcas7 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t8 tsrc8 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t8 tcas8 pcas tsrc8 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t8 iosc therm8 tcas8 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t9 tsrc9 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t9 tcas9 pcas tsrc9 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t9 iosc therm9 tcas9 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t10 tsrc10 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t10 tcas10 pcas tsrc10 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t10 iosc therm10 tcas10 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t11 tsrc11 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t11 tcas11 pcas tsrc11 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t11 iosc therm11 tcas11 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t12 tsrc12 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t12 tcas12 pcas tsrc12 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t12 iosc therm12 tcas12 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t13 tsrc13 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t13 tcas13 pcas tsrc13 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t13 iosc therm13 tcas13 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t14 tsrc14 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t14 tcas14 pcas tsrc14 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t14 iosc therm14 tcas14 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t15 tsrc15 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t15 tcas15 pcas tsrc15 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t15 iosc therm15 tcas15 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t16 tsrc16 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t16 tcas16 pcas tsrc16 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t16 iosc therm16 tcas16 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t17 tsrc17 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t17 tcas17 pcas tsrc17 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t17 iosc therm17 tcas17 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t18 tsrc18 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t18 tcas18 pcas tsrc18 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t18 iosc therm18 tcas18 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t19 tsrc19 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t19 tcas19 pcas tsrc19 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t19 iosc therm19 tcas19 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t20 tsrc20 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t20 tcas20 pcas tsrc20 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t20 iosc therm20 tcas20 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t21 tsrc21 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t21 tcas21 pcas tsrc21 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t21 iosc therm21 tcas21 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t22 tsrc22 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t22 tcas22 pcas tsrc22 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t22 iosc therm22 tcas22 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t23 tsrc23 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t23 tcas23 pcas tsrc23 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t23 iosc therm23 tcas23 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t24 tsrc24 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t24 tcas24 pcas tsrc24 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t24 iosc therm24 tcas24 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t25 tsrc25 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t25 tcas25 pcas tsrc25 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t25 iosc therm25 tcas25 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t26 tsrc26 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t26 tcas26 pcas tsrc26 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t26 iosc therm26 tcas26 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t27 tsrc27 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t27 tcas27 pcas tsrc27 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t27 iosc therm27 tcas27 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t28 tsrc28 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t28 tcas28 pcas tsrc28 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t28 iosc therm28 tcas28 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t29 tsrc29 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t29 tcas29 pcas tsrc29 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t29 iosc therm29 tcas29 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t30 tsrc30 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t30 tcas30 pcas tsrc30 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t30 iosc therm30 tcas30 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t31 tsrc31 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t31 tcas31 pcas tsrc31 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t31 iosc therm31 tcas31 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t32 tsrc32 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t32 tcas32 pcas tsrc32 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t32 iosc therm32 tcas32 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t33 tsrc33 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t33 tcas33 pcas tsrc33 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t33 iosc therm33 tcas33 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t34 tsrc34 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t34 tcas34 pcas tsrc34 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t34 iosc therm34 tcas34 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t35 tsrc35 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t35 tcas35 pcas tsrc35 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t35 iosc therm35 tcas35 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t36 tsrc36 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t36 tcas36 pcas tsrc36 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t36 iosc therm36 tcas36 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t37 tsrc37 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t37 tcas37 pcas tsrc37 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t37 iosc therm37 tcas37 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t38 tsrc38 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t38 tcas38 pcas tsrc38 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t38 iosc therm38 tcas38 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t39 tsrc39 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t39 tcas39 pcas tsrc39 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t39 iosc therm39 tcas39 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t40 tsrc40 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t40 tcas40 pcas tsrc40 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t40 iosc therm40 tcas40 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t41 tsrc41 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t41 tcas41 pcas tsrc41 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t41 iosc therm41 tcas41 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t42 tsrc42 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t42 tcas42 pcas tsrc42 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t42 iosc therm42 tcas42 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t43 tsrc43 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t43 tcas43 pcas tsrc43 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t43 iosc therm43 tcas43 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t44 tsrc44 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t44 tcas44 pcas tsrc44 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t44 iosc therm44 tcas44 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t45 tsrc45 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t45 tcas45 pcas tsrc45 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t45 iosc therm45 tcas45 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t46 tsrc46 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t46 tcas46 pcas tsrc46 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t46 iosc therm46 tcas46 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t47 tsrc47 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t47 tcas47 pcas tsrc47 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t47 iosc therm47 tcas47 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t48 tsrc48 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t48 tcas48 pcas tsrc48 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t48 iosc therm48 tcas48 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t49 tsrc49 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t49 tcas49 pcas tsrc49 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t49 iosc therm49 tcas49 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t50 tsrc50 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t50 tcas50 pcas tsrc50 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t50 iosc therm50 tcas50 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t51 tsrc51 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t51 tcas51 pcas tsrc51 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t51 iosc therm51 tcas51 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t52 tsrc52 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t52 tcas52 pcas tsrc52 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t52 iosc therm52 tcas52 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t53 tsrc53 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t53 tcas53 pcas tsrc53 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t53 iosc therm53 tcas53 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t54 tsrc54 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t54 tcas54 pcas tsrc54 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t54 iosc therm54 tcas54 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t55 tsrc55 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t55 tcas55 pcas tsrc55 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t55 iosc therm55 tcas55 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t56 tsrc56 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t56 tcas56 pcas tsrc56 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t56 iosc therm56 tcas56 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t57 tsrc57 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t57 tcas57 pcas tsrc57 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t57 iosc therm57 tcas57 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t58 tsrc58 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t58 tcas58 pcas tsrc58 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t58 iosc therm58 tcas58 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t59 tsrc59 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t59 tcas59 pcas tsrc59 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t59 iosc therm59 tcas59 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t60 tsrc60 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t60 tcas60 pcas tsrc60 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t60 iosc therm60 tcas60 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t61 tsrc61 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t61 tcas61 pcas tsrc61 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t61 iosc therm61 tcas61 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin
xsrc_t62 tsrc62 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=64 $ 64 units
xcas_t62 tcas62 pcas tsrc62 vdd sg13_lv_pmos w=1u l=1u m=64 $ 64 cascode units
xsw_t62 iosc therm62 tcas62 vdd sg13_lv_pmos w=2u l=0.13u $ 0.06 to 0.17 V drop at 13.3 uA into the ring diode, well inside the cascode margin

* binary cells
xsrc_b0 bsrc0 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=1 $ 1 unit
xcas_b0 bcas0 pcas bsrc0 vdd sg13_lv_pmos w=1u l=1u m=1 $ 1 cascode unit
xsw_b0 iosc bin0 bcas0 vdd sg13_lv_pmos w=0.5u l=0.13u $ small drop, least leakage
xsrc_b1 bsrc1 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=2 $ 2 units
xcas_b1 bcas1 pcas bsrc1 vdd sg13_lv_pmos w=1u l=1u m=2 $ 2 cascode units
xsw_b1 iosc bin1 bcas1 vdd sg13_lv_pmos w=0.5u l=0.13u $ small drop, least leakage
xsrc_b2 bsrc2 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=4 $ 4 units
xcas_b2 bcas2 pcas bsrc2 vdd sg13_lv_pmos w=1u l=1u m=4 $ 4 cascode units
xsw_b2 iosc bin2 bcas2 vdd sg13_lv_pmos w=0.5u l=0.13u $ small drop, least leakage
xsrc_b3 bsrc3 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=8 $ 8 units
xcas_b3 bcas3 pcas bsrc3 vdd sg13_lv_pmos w=1u l=1u m=8 $ 8 cascode units
xsw_b3 iosc bin3 bcas3 vdd sg13_lv_pmos w=0.5u l=0.13u $ small drop, least leakage
xsrc_b4 bsrc4 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=16 $ 16 units
xcas_b4 bcas4 pcas bsrc4 vdd sg13_lv_pmos w=1u l=1u m=16 $ 16 cascode units
xsw_b4 iosc bin4 bcas4 vdd sg13_lv_pmos w=0.5u l=0.13u $ small drop, least leakage
xsrc_b5 bsrc5 ibias vdd vdd sg13_lv_pmos w=0.5u l=4u m=32 $ 32 units
xcas_b5 bcas5 pcas bsrc5 vdd sg13_lv_pmos w=1u l=1u m=32 $ 32 cascode units
xsw_b5 iosc bin5 bcas5 vdd sg13_lv_pmos w=1u l=0.13u $ 0.05 to 0.14 V drop at 6.7 uA into the ring diode
.ends idac
