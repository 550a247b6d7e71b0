.subckt outbuf vdd vreg vss inp inn out

* level shifter
xpull_x shift_x inp vss vss sg13_lv_nmos w=1u l=0.26u $ pull
xpull_y shift_y inn vss vss sg13_lv_nmos w=1u l=0.26u $ pull
xkeep_x shift_x shift_y vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ keep
xkeep_y shift_y shift_x vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ keep

* driver
xinvp_x first shift_x vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ a
xinvn_x first shift_x vss vss sg13_lv_nmos w=0.4u l=0.13u $ a
xinvp_y spare shift_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ a
xinvn_y spare shift_y vss vss sg13_lv_nmos w=0.4u l=0.13u $ a
xmidp second first vdd vdd sg13_lv_pmos w=2u l=0.13u $ b
xmidn second first vss vss sg13_lv_nmos w=1u l=0.13u $ b
xoutp out second vdd vdd sg13_lv_pmos w=6u l=0.13u $ c
xoutn out second vss vss sg13_lv_nmos w=3u l=0.13u $ c

.ends outbuf
