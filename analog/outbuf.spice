.subckt outbuf vdd vreg vss inp inn out

* level shifter
xpull_x shift_x inp vss vss sg13_lv_nmos w=1u l=0.26u $ lower threshold than at 0.13u, trips near mid-swing
xpull_y shift_y inn vss vss sg13_lv_nmos w=1u l=0.26u $ same as xpull_x for equal ring node load
xkeep_x shift_x shift_y vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long and narrow, so the pull-down wins early
xkeep_y shift_y shift_x vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ long and narrow, so the pull-down wins early

* output chain
xfirstp first shift_x vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ light load on the fast node
xfirstn first shift_x vss vss sg13_lv_nmos w=0.4u l=0.13u $ light load on the fast node
xsparep spare shift_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ dummy, same load on shift_y
xsparen spare shift_y vss vss sg13_lv_nmos w=0.4u l=0.13u $ dummy, same load on shift_y
xsecondp second first vdd vdd sg13_lv_pmos w=2u l=0.13u $ fanout of about three
xsecondn second first vss vss sg13_lv_nmos w=1u l=0.13u $ fanout of about three
xoutp out second vdd vdd sg13_lv_pmos w=6u l=0.13u $ drives the 50 fF load
xoutn out second vss vss sg13_lv_nmos w=3u l=0.13u $ drives the 50 fF load

.ends outbuf
