* the including deck drives ref, early, crossing, gain0-2 and load_code0-11, sets
* logic_release and logic_load_end, and links build/rtl/loop_logic.so into its run
* folder, since ngspice lowers the case of a library path taken from a parameter

* bridge models
.model logic_cosim d_cosim simulation="./loop_logic.so" delay=1p
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* reset, load and straps
vlogic_rst_n logic_rst_n 0 pwl 0 0 {logic_release} 0 {logic_release+50p} {vdd}
vlogic_enable logic_enable 0 {vdd}
vlogic_freeze logic_freeze 0 0
vlogic_load logic_load 0 pwl 0 {vdd} {logic_load_end} {vdd} {logic_load_end+50p} 0

* input bridges
alogic_in [
+ ref logic_rst_n logic_enable logic_freeze early crossing gain2 gain1 gain0 logic_load
+ load_code11 load_code10 load_code9 load_code8 load_code7 load_code6 load_code5 load_code4
+ load_code3 load_code2 load_code1 load_code0
+ ] [
+ logic_d_ref logic_d_rst_n logic_d_enable logic_d_freeze logic_d_early logic_d_crossing
+ logic_d_gain2 logic_d_gain1 logic_d_gain0 logic_d_load logic_d_load_code11
+ logic_d_load_code10 logic_d_load_code9 logic_d_load_code8 logic_d_load_code7
+ logic_d_load_code6 logic_d_load_code5 logic_d_load_code4 logic_d_load_code3
+ logic_d_load_code2 logic_d_load_code1 logic_d_load_code0
+ ] logic_in

* tracker and decode
alogic [
+ logic_d_ref logic_d_rst_n logic_d_enable logic_d_freeze logic_d_early logic_d_crossing
+ logic_d_gain2 logic_d_gain1 logic_d_gain0 logic_d_load logic_d_load_code11
+ logic_d_load_code10 logic_d_load_code9 logic_d_load_code8 logic_d_load_code7
+ logic_d_load_code6 logic_d_load_code5 logic_d_load_code4 logic_d_load_code3
+ logic_d_load_code2 logic_d_load_code1 logic_d_load_code0
+ ] [
+ logic_d_therm_n62 logic_d_therm_n61 logic_d_therm_n60 logic_d_therm_n59 logic_d_therm_n58
+ logic_d_therm_n57 logic_d_therm_n56 logic_d_therm_n55 logic_d_therm_n54 logic_d_therm_n53
+ logic_d_therm_n52 logic_d_therm_n51 logic_d_therm_n50 logic_d_therm_n49 logic_d_therm_n48
+ logic_d_therm_n47 logic_d_therm_n46 logic_d_therm_n45 logic_d_therm_n44 logic_d_therm_n43
+ logic_d_therm_n42 logic_d_therm_n41 logic_d_therm_n40 logic_d_therm_n39 logic_d_therm_n38
+ logic_d_therm_n37 logic_d_therm_n36 logic_d_therm_n35 logic_d_therm_n34 logic_d_therm_n33
+ logic_d_therm_n32 logic_d_therm_n31 logic_d_therm_n30 logic_d_therm_n29 logic_d_therm_n28
+ logic_d_therm_n27 logic_d_therm_n26 logic_d_therm_n25 logic_d_therm_n24 logic_d_therm_n23
+ logic_d_therm_n22 logic_d_therm_n21 logic_d_therm_n20 logic_d_therm_n19 logic_d_therm_n18
+ logic_d_therm_n17 logic_d_therm_n16 logic_d_therm_n15 logic_d_therm_n14 logic_d_therm_n13
+ logic_d_therm_n12 logic_d_therm_n11 logic_d_therm_n10 logic_d_therm_n9 logic_d_therm_n8
+ logic_d_therm_n7 logic_d_therm_n6 logic_d_therm_n5 logic_d_therm_n4 logic_d_therm_n3
+ logic_d_therm_n2 logic_d_therm_n1 logic_d_therm_n0 logic_d_bin_n5 logic_d_bin_n4
+ logic_d_bin_n3 logic_d_bin_n2 logic_d_bin_n1 logic_d_bin_n0 logic_d_code11 logic_d_code10
+ logic_d_code9 logic_d_code8 logic_d_code7 logic_d_code6 logic_d_code5 logic_d_code4
+ logic_d_code3 logic_d_code2 logic_d_code1 logic_d_code0
+ ] logic_cosim

* output bridges
alogic_out [
+ logic_d_therm_n62 logic_d_therm_n61 logic_d_therm_n60 logic_d_therm_n59 logic_d_therm_n58
+ logic_d_therm_n57 logic_d_therm_n56 logic_d_therm_n55 logic_d_therm_n54 logic_d_therm_n53
+ logic_d_therm_n52 logic_d_therm_n51 logic_d_therm_n50 logic_d_therm_n49 logic_d_therm_n48
+ logic_d_therm_n47 logic_d_therm_n46 logic_d_therm_n45 logic_d_therm_n44 logic_d_therm_n43
+ logic_d_therm_n42 logic_d_therm_n41 logic_d_therm_n40 logic_d_therm_n39 logic_d_therm_n38
+ logic_d_therm_n37 logic_d_therm_n36 logic_d_therm_n35 logic_d_therm_n34 logic_d_therm_n33
+ logic_d_therm_n32 logic_d_therm_n31 logic_d_therm_n30 logic_d_therm_n29 logic_d_therm_n28
+ logic_d_therm_n27 logic_d_therm_n26 logic_d_therm_n25 logic_d_therm_n24 logic_d_therm_n23
+ logic_d_therm_n22 logic_d_therm_n21 logic_d_therm_n20 logic_d_therm_n19 logic_d_therm_n18
+ logic_d_therm_n17 logic_d_therm_n16 logic_d_therm_n15 logic_d_therm_n14 logic_d_therm_n13
+ logic_d_therm_n12 logic_d_therm_n11 logic_d_therm_n10 logic_d_therm_n9 logic_d_therm_n8
+ logic_d_therm_n7 logic_d_therm_n6 logic_d_therm_n5 logic_d_therm_n4 logic_d_therm_n3
+ logic_d_therm_n2 logic_d_therm_n1 logic_d_therm_n0 logic_d_bin_n5 logic_d_bin_n4
+ logic_d_bin_n3 logic_d_bin_n2 logic_d_bin_n1 logic_d_bin_n0 logic_d_code11 logic_d_code10
+ logic_d_code9 logic_d_code8 logic_d_code7 logic_d_code6 logic_d_code5 logic_d_code4
+ logic_d_code3 logic_d_code2 logic_d_code1 logic_d_code0
+ ] [
+ logic_a_therm_n62 logic_a_therm_n61 logic_a_therm_n60 logic_a_therm_n59 logic_a_therm_n58
+ logic_a_therm_n57 logic_a_therm_n56 logic_a_therm_n55 logic_a_therm_n54 logic_a_therm_n53
+ logic_a_therm_n52 logic_a_therm_n51 logic_a_therm_n50 logic_a_therm_n49 logic_a_therm_n48
+ logic_a_therm_n47 logic_a_therm_n46 logic_a_therm_n45 logic_a_therm_n44 logic_a_therm_n43
+ logic_a_therm_n42 logic_a_therm_n41 logic_a_therm_n40 logic_a_therm_n39 logic_a_therm_n38
+ logic_a_therm_n37 logic_a_therm_n36 logic_a_therm_n35 logic_a_therm_n34 logic_a_therm_n33
+ logic_a_therm_n32 logic_a_therm_n31 logic_a_therm_n30 logic_a_therm_n29 logic_a_therm_n28
+ logic_a_therm_n27 logic_a_therm_n26 logic_a_therm_n25 logic_a_therm_n24 logic_a_therm_n23
+ logic_a_therm_n22 logic_a_therm_n21 logic_a_therm_n20 logic_a_therm_n19 logic_a_therm_n18
+ logic_a_therm_n17 logic_a_therm_n16 logic_a_therm_n15 logic_a_therm_n14 logic_a_therm_n13
+ logic_a_therm_n12 logic_a_therm_n11 logic_a_therm_n10 logic_a_therm_n9 logic_a_therm_n8
+ logic_a_therm_n7 logic_a_therm_n6 logic_a_therm_n5 logic_a_therm_n4 logic_a_therm_n3
+ logic_a_therm_n2 logic_a_therm_n1 logic_a_therm_n0 logic_a_bin_n5 logic_a_bin_n4
+ logic_a_bin_n3 logic_a_bin_n2 logic_a_bin_n1 logic_a_bin_n0 logic_a_code11 logic_a_code10
+ logic_a_code9 logic_a_code8 logic_a_code7 logic_a_code6 logic_a_code5 logic_a_code4
+ logic_a_code3 logic_a_code2 logic_a_code1 logic_a_code0
+ ] logic_out

* source impedance
rlogic_therm_n62 logic_a_therm_n62 therm_n62 1k
rlogic_therm_n61 logic_a_therm_n61 therm_n61 1k
rlogic_therm_n60 logic_a_therm_n60 therm_n60 1k
rlogic_therm_n59 logic_a_therm_n59 therm_n59 1k
rlogic_therm_n58 logic_a_therm_n58 therm_n58 1k
rlogic_therm_n57 logic_a_therm_n57 therm_n57 1k
rlogic_therm_n56 logic_a_therm_n56 therm_n56 1k
rlogic_therm_n55 logic_a_therm_n55 therm_n55 1k
rlogic_therm_n54 logic_a_therm_n54 therm_n54 1k
rlogic_therm_n53 logic_a_therm_n53 therm_n53 1k
rlogic_therm_n52 logic_a_therm_n52 therm_n52 1k
rlogic_therm_n51 logic_a_therm_n51 therm_n51 1k
rlogic_therm_n50 logic_a_therm_n50 therm_n50 1k
rlogic_therm_n49 logic_a_therm_n49 therm_n49 1k
rlogic_therm_n48 logic_a_therm_n48 therm_n48 1k
rlogic_therm_n47 logic_a_therm_n47 therm_n47 1k
rlogic_therm_n46 logic_a_therm_n46 therm_n46 1k
rlogic_therm_n45 logic_a_therm_n45 therm_n45 1k
rlogic_therm_n44 logic_a_therm_n44 therm_n44 1k
rlogic_therm_n43 logic_a_therm_n43 therm_n43 1k
rlogic_therm_n42 logic_a_therm_n42 therm_n42 1k
rlogic_therm_n41 logic_a_therm_n41 therm_n41 1k
rlogic_therm_n40 logic_a_therm_n40 therm_n40 1k
rlogic_therm_n39 logic_a_therm_n39 therm_n39 1k
rlogic_therm_n38 logic_a_therm_n38 therm_n38 1k
rlogic_therm_n37 logic_a_therm_n37 therm_n37 1k
rlogic_therm_n36 logic_a_therm_n36 therm_n36 1k
rlogic_therm_n35 logic_a_therm_n35 therm_n35 1k
rlogic_therm_n34 logic_a_therm_n34 therm_n34 1k
rlogic_therm_n33 logic_a_therm_n33 therm_n33 1k
rlogic_therm_n32 logic_a_therm_n32 therm_n32 1k
rlogic_therm_n31 logic_a_therm_n31 therm_n31 1k
rlogic_therm_n30 logic_a_therm_n30 therm_n30 1k
rlogic_therm_n29 logic_a_therm_n29 therm_n29 1k
rlogic_therm_n28 logic_a_therm_n28 therm_n28 1k
rlogic_therm_n27 logic_a_therm_n27 therm_n27 1k
rlogic_therm_n26 logic_a_therm_n26 therm_n26 1k
rlogic_therm_n25 logic_a_therm_n25 therm_n25 1k
rlogic_therm_n24 logic_a_therm_n24 therm_n24 1k
rlogic_therm_n23 logic_a_therm_n23 therm_n23 1k
rlogic_therm_n22 logic_a_therm_n22 therm_n22 1k
rlogic_therm_n21 logic_a_therm_n21 therm_n21 1k
rlogic_therm_n20 logic_a_therm_n20 therm_n20 1k
rlogic_therm_n19 logic_a_therm_n19 therm_n19 1k
rlogic_therm_n18 logic_a_therm_n18 therm_n18 1k
rlogic_therm_n17 logic_a_therm_n17 therm_n17 1k
rlogic_therm_n16 logic_a_therm_n16 therm_n16 1k
rlogic_therm_n15 logic_a_therm_n15 therm_n15 1k
rlogic_therm_n14 logic_a_therm_n14 therm_n14 1k
rlogic_therm_n13 logic_a_therm_n13 therm_n13 1k
rlogic_therm_n12 logic_a_therm_n12 therm_n12 1k
rlogic_therm_n11 logic_a_therm_n11 therm_n11 1k
rlogic_therm_n10 logic_a_therm_n10 therm_n10 1k
rlogic_therm_n9 logic_a_therm_n9 therm_n9 1k
rlogic_therm_n8 logic_a_therm_n8 therm_n8 1k
rlogic_therm_n7 logic_a_therm_n7 therm_n7 1k
rlogic_therm_n6 logic_a_therm_n6 therm_n6 1k
rlogic_therm_n5 logic_a_therm_n5 therm_n5 1k
rlogic_therm_n4 logic_a_therm_n4 therm_n4 1k
rlogic_therm_n3 logic_a_therm_n3 therm_n3 1k
rlogic_therm_n2 logic_a_therm_n2 therm_n2 1k
rlogic_therm_n1 logic_a_therm_n1 therm_n1 1k
rlogic_therm_n0 logic_a_therm_n0 therm_n0 1k
rlogic_bin_n5 logic_a_bin_n5 bin_n5 1k
rlogic_bin_n4 logic_a_bin_n4 bin_n4 1k
rlogic_bin_n3 logic_a_bin_n3 bin_n3 1k
rlogic_bin_n2 logic_a_bin_n2 bin_n2 1k
rlogic_bin_n1 logic_a_bin_n1 bin_n1 1k
rlogic_bin_n0 logic_a_bin_n0 bin_n0 1k
rlogic_code11 logic_a_code11 code11 1k
rlogic_code10 logic_a_code10 code10 1k
rlogic_code9 logic_a_code9 code9 1k
rlogic_code8 logic_a_code8 code8 1k
rlogic_code7 logic_a_code7 code7 1k
rlogic_code6 logic_a_code6 code6 1k
rlogic_code5 logic_a_code5 code5 1k
rlogic_code4 logic_a_code4 code4 1k
rlogic_code3 logic_a_code3 code3 1k
rlogic_code2 logic_a_code2 code2 1k
rlogic_code1 logic_a_code1 code1 1k
rlogic_code0 logic_a_code0 code0 1k
