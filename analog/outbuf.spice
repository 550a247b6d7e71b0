.subckt outbuf vdd vreg vss inp inn out

* crossing detector
xtail tail vss vdd vdd sg13_lv_pmos w=4u l=0.26u $ gate on vss, about 95 uA while inn is low and none while it is high
xpair_n drain_n inn tail vdd sg13_lv_pmos w=3u l=0.13u $ pmos pair, because an nmos pair at the 0.43 V crossing leaves its tail no headroom
xpair_p sense inp tail vdd sg13_lv_pmos w=3u l=0.13u $ same as xpair_n, each ring node sees one of each
xdiode drain_n drain_n vss vss sg13_lv_nmos w=1u l=1u $ low gm against the pair, so its offset counts less
xmirror sense drain_n vss vss sg13_lv_nmos w=1u l=1u $ low gm against the pair, so its offset counts less

* output chain
xfirstp first sense vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ light load on sense
xfirstn first sense vss vss sg13_lv_nmos w=0.75u l=0.13u $ light load on sense
xsecondp second first vdd vdd sg13_lv_pmos w=4u l=0.13u $ fanout of about three
xsecondn second first vss vss sg13_lv_nmos w=2u l=0.13u $ fanout of about three
xoutp out second vdd vdd sg13_lv_pmos w=10u l=0.13u $ drives the 50 fF load
xoutn out second vss vss sg13_lv_nmos w=5u l=0.13u $ drives the 50 fF load

.ends outbuf
