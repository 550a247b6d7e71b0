.subckt ring_multiplier vdd vss en trim3 trim2 trim1 trim0 ref inj_en ratio3 ratio2 ratio1 ratio0 load
+ therm_n0 therm_n1 therm_n2 therm_n3 therm_n4 therm_n5 therm_n6 therm_n7 therm_n8 therm_n9 therm_n10
+ therm_n11 therm_n12 therm_n13 therm_n14 therm_n15 therm_n16 therm_n17 therm_n18 therm_n19 therm_n20
+ therm_n21 therm_n22 therm_n23 therm_n24 therm_n25 therm_n26 therm_n27 therm_n28 therm_n29 therm_n30
+ therm_n31 therm_n32 therm_n33 therm_n34 therm_n35 therm_n36 therm_n37 therm_n38 therm_n39 therm_n40
+ therm_n41 therm_n42 therm_n43 therm_n44 therm_n45 therm_n46 therm_n47 therm_n48 therm_n49 therm_n50
+ therm_n51 therm_n52 therm_n53 therm_n54 therm_n55 therm_n56 therm_n57 therm_n58 therm_n59 therm_n60
+ therm_n61 therm_n62 bin_n0 bin_n1 bin_n2 bin_n3 bin_n4 bin_n5
+ clk_out0 clk_out1 clk_out2 clk_out3 clk_out4 clk_out5 clk_out6 clk_out7 div early crossing bg_ready reg_ready

* bias and rail
xbandgap vdd vss en trim3 trim2 trim1 trim0 ibias_dac ibias_reg intat bg_ready bandgap
xregulator vdd vss en ibias_reg intat vreg reg_ready regulator

* tuning
xidac vdd vss ibias_dac
+ therm_n0 therm_n1 therm_n2 therm_n3 therm_n4 therm_n5 therm_n6 therm_n7 therm_n8 therm_n9 therm_n10
+ therm_n11 therm_n12 therm_n13 therm_n14 therm_n15 therm_n16 therm_n17 therm_n18 therm_n19 therm_n20
+ therm_n21 therm_n22 therm_n23 therm_n24 therm_n25 therm_n26 therm_n27 therm_n28 therm_n29 therm_n30
+ therm_n31 therm_n32 therm_n33 therm_n34 therm_n35 therm_n36 therm_n37 therm_n38 therm_n39 therm_n40
+ therm_n41 therm_n42 therm_n43 therm_n44 therm_n45 therm_n46 therm_n47 therm_n48 therm_n49 therm_n50
+ therm_n51 therm_n52 therm_n53 therm_n54 therm_n55 therm_n56 therm_n57 therm_n58 therm_n59 therm_n60
+ therm_n61 therm_n62 bin_n0 bin_n1 bin_n2 bin_n3 bin_n4 bin_n5
+ iosc idac

* ring, its loads and the timing detector
xcore vdd vss vreg iosc ref inj_en ratio3 ratio2 ratio1 ratio0 load
+ clk_out0 clk_out1 clk_out2 clk_out3 clk_out4 clk_out5 clk_out6 clk_out7 div early crossing ring_core
.ends

* every ring node with its loads, shared with the ring bench, which feeds vreg and iosc itself
.subckt ring_core vdd vss vreg iosc ref inj_en ratio3 ratio2 ratio1 ratio0 load
+ clk_out0 clk_out1 clk_out2 clk_out3 clk_out4 clk_out5 clk_out6 clk_out7 div early crossing

* oscillator
xring vreg vss iosc inj p0 p1 p2 p3 n0 n1 n2 n3 ring
xinjpulse vdd vss iosc ref inj_en inj sclk injpulse

* timing detector
xearly vdd vss sclk p0 n0 early sampler
xcrossing vdd vss sclk p2 n2 crossing sampler

* sampler dummies on stages 1 and 3
* the same cell on the same sclk, because a sampler input loads its node differently in reset and
* in evaluation. the outputs stay open, as the live ones only meet the logic's input bridges
xspare1 vdd vss sclk p1 n1 spare1 sampler
xspare3 vdd vss sclk p3 n3 spare3 sampler

* eight phases
xout0 vdd vreg vss p0 n0 clk_out0 outbuf
xout1 vdd vreg vss p1 n1 clk_out1 outbuf
xout2 vdd vreg vss p2 n2 clk_out2 outbuf
xout3 vdd vreg vss p3 n3 clk_out3 outbuf
xout4 vdd vreg vss n0 p0 clk_out4 outbuf
xout5 vdd vreg vss n1 p1 clk_out5 outbuf
xout6 vdd vreg vss n2 p2 clk_out6 outbuf
xout7 vdd vreg vss n3 p3 clk_out7 outbuf

* feedback divider
xdivider vdd vss clk_out0 ratio3 ratio2 ratio1 ratio0 load div divider

* divider input dummies
xclockp_1 vdd clk_out1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_1 vss clk_out1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_2 vdd clk_out2 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_2 vss clk_out2 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_3 vdd clk_out3 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_3 vss clk_out3 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_4 vdd clk_out4 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_4 vss clk_out4 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_5 vdd clk_out5 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_5 vss clk_out5 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_6 vdd clk_out6 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_6 vss clk_out6 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input
xclockp_7 vdd clk_out7 vdd vdd sg13_lv_pmos w=3u l=0.13u $ same gate as the divider clock input
xclockn_7 vss clk_out7 vss vss sg13_lv_nmos w=1.5u l=0.13u $ same gate as the divider clock input

* ring wiring
cw_p0 p0 vss {5f*wire_scale}
cw_p1 p1 vss {5f*wire_scale}
cw_p2 p2 vss {5f*wire_scale}
cw_p3 p3 vss {5f*wire_scale}
cw_n0 n0 vss {5f*wire_scale}
cw_n1 n1 vss {5f*wire_scale}
cw_n2 n2 vss {5f*wire_scale}
cw_n3 n3 vss {5f*wire_scale}
.ends
