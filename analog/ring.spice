.subckt ring vreg vss iosc inj p0 p1 p2 p3 n0 n1 n2 n3

* tail bias
xdiode iosc iosc vss vss sg13_lv_nmos w=14u l=2u m=4 $ 56 um, about 0.48 V at 0.4 mA

* stage 0, twisted inputs
xmainp_p0 p0 p3 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_p0 p0 p3 tail_p0 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_p0 p0 n0 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_p0 p0 n0 tail_p0 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_p0 tail_p0 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker
xmainp_n0 n0 n3 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_n0 n0 n3 tail_n0 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_n0 n0 p0 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_n0 n0 p0 tail_n0 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_n0 tail_n0 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker

* stage 1
xmainp_p1 p1 n0 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_p1 p1 n0 tail_p1 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_p1 p1 n1 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_p1 p1 n1 tail_p1 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_p1 tail_p1 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker
xmainp_n1 n1 p0 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_n1 n1 p0 tail_n1 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_n1 n1 p1 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_n1 n1 p1 tail_n1 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_n1 tail_n1 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker

* stage 2
xmainp_p2 p2 n1 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_p2 p2 n1 tail_p2 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_p2 p2 n2 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_p2 p2 n2 tail_p2 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_p2 tail_p2 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker
xmainp_n2 n2 p1 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_n2 n2 p1 tail_n2 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_n2 n2 p2 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_n2 n2 p2 tail_n2 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_n2 tail_n2 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker

* stage 3
xmainp_p3 p3 n2 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_p3 p3 n2 tail_p3 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_p3 p3 n3 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_p3 p3 n3 tail_p3 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_p3 tail_p3 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker
xmainp_n3 n3 p2 vreg vreg sg13_lv_pmos w=3u l=0.13u $ min length, sets the rising edge
xmainn_n3 n3 p2 tail_n3 vss sg13_lv_nmos w=2u l=0.13u $ min length so that the tail sets the fall
xlatchp_n3 n3 p3 vreg vreg sg13_lv_pmos w=0.5u l=0.26u $ weak, holds the level without stalling the fall
xlatchn_n3 n3 p3 tail_n3 vss sg13_lv_nmos w=0.3u l=0.26u $ on the tail, so the latch is starved too
xtail_n3 tail_n3 iosc vss vss sg13_lv_nmos w=8.6u l=2u $ 0.15 of iosc, long for matching and flicker

* injection switch and dummies
xswitch0 p0 inj n0 vss sg13_lv_nmos w=2u l=0.13u $ removes nearly all of a small phase error in 120 ps
xdummy1 p1 vss n1 vss sg13_lv_nmos w=2u l=0.13u $ same as xswitch0, held off for equal node load
xdummy2 p2 vss n2 vss sg13_lv_nmos w=2u l=0.13u $ same as xswitch0, held off for equal node load
xdummy3 p3 vss n3 vss sg13_lv_nmos w=2u l=0.13u $ same as xswitch0, held off for equal node load

.ends ring
