.subckt divider vdd vss clk ratio3 ratio2 ratio1 ratio0 load div

* clock input
xclock_p clk_n clk vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives seven flops, about 30 fF
xclock_n clk_n clk vss vss sg13_lv_nmos w=1.5u l=0.13u $ keeps the pin near 5 fF like the other outbuf loads

* load retiming
* The counter and the first flop sample on the rising edge of clk_n, which is the falling edge of clk.
xsync_in_clock x_sync clk_n sync_a vdd sg13_lv_pmos w=1u l=0.13u $ slow input, minimum clock load
xsync_in_p sync_a load vdd vdd sg13_lv_pmos w=1u l=0.13u $ in series with the clock device
xsync_in_n x_sync load vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum
xsync_pre y_sync clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xsync_eval y_sync x_sync foot_sync vss sg13_lv_nmos w=1u l=0.13u $ fast decision out of a late input
xsync_foot foot_sync clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xsync_up sync_n y_sync vdd vdd sg13_lv_pmos w=1u l=0.13u $ one flop input
xsync_gate sync_n clk_n tail_sync vss sg13_lv_nmos w=0.7u l=0.13u $ on the output side so the node floats while clk_n is low
xsync_down tail_sync y_sync vss vss sg13_lv_nmos w=0.7u l=0.13u $ matches the pull-up

* The second flop samples on the falling edge of clk_n, so clear is steady while the counter evaluates.
xretime_in_p x_retime sync_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum
xretime_in_n retime_a sync_n vss vss sg13_lv_nmos w=0.7u l=0.13u $ in series with the clock device
xretime_in_clock x_retime clk_n retime_a vss sg13_lv_nmos w=0.7u l=0.13u $ as the input device
xretime_pre y_retime clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ predischarge within half a cycle
xretime_eval y_retime x_retime foot_retime vdd sg13_lv_pmos w=1.5u l=0.13u $ strong, resolves a late first flop within half a cycle
xretime_foot foot_retime clk_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ same as eval
xretime_down retimed y_retime vss vss sg13_lv_nmos w=1u l=0.13u $ one inverter
xretime_gate retimed clk_n tail_retime vdd sg13_lv_pmos w=2u l=0.13u $ on the output side so the node floats while clk_n is high
xretime_up tail_retime y_retime vdd vdd sg13_lv_pmos w=2u l=0.13u $ two in series against the pull-down
xretimed_p retimed_n retimed vdd vdd sg13_lv_pmos w=1u l=0.13u $ keeps the dynamic node away from the clear gates
xretimed_n retimed_n retimed vss vss sg13_lv_nmos w=0.5u l=0.13u $ keeps the dynamic node away from the clear gates
xclear_p clear retimed_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ five clear gates and wire
xclear_n clear retimed_n vss vss sg13_lv_nmos w=1u l=0.13u $ five clear gates and wire

* counter
* The clock PMOS of each input stage sits next to x, so charge inside the pull-up network cannot reach x while clk_n is high.

* bit 0
* q0 next = q0_n | last & ratio0
xbit0_in_clock x_bit0 clk_n bit0_a vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit0_in_p1 bit0_b q0_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit0_in_p2 bit0_a last bit0_b vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit0_in_p3 bit0_a ratio0 bit0_b vdd sg13_lv_pmos w=1.5u l=0.13u $ static, sized as its partner
xbit0_in_n1 x_bit0 q0_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ single device to ground
xbit0_in_n2 x_bit0 last bit0_c vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit0_in_n3 bit0_c ratio0 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit0_pre y_bit0 clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xbit0_eval y_bit0 x_bit0 foot_bit0 vss sg13_lv_nmos w=1u l=0.13u $ fast discharge keeps the output dip short
xbit0_foot foot_bit0 clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xbit0_clear y_bit0 clear foot_bit0 vss sg13_lv_nmos w=0.5u l=0.13u $ level input, minimum
xbit0_up q0_n y_bit0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ an inverter and four gates
xbit0_gate q0_n clk_n tail_bit0 vss sg13_lv_nmos w=1u l=0.13u $ on the output side so the node floats while clk_n is low
xbit0_down tail_bit0 y_bit0 vss vss sg13_lv_nmos w=1u l=0.13u $ two in series against the pull-up
xq0_p q0 q0_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ three gate loads
xq0_n q0 q0_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ three gate loads

* bit 1
* q1 next = q1 & q0 | q1_n & q0_n | last & ratio1
xbit1_in_clock x_bit1 clk_n bit1_a vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p1 bit1_b q1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p2 bit1_b q0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p3 bit1_c q1_n bit1_b vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p4 bit1_c q0_n bit1_b vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p5 bit1_a last bit1_c vdd sg13_lv_pmos w=2u l=0.13u $ four devices in the pull-up path
xbit1_in_p6 bit1_a ratio1 bit1_c vdd sg13_lv_pmos w=2u l=0.13u $ static, sized as its partner
xbit1_in_n1 x_bit1 q1 bit1_d vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_in_n2 bit1_d q0 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_in_n3 x_bit1 q1_n bit1_e vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_in_n4 bit1_e q0_n vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_in_n5 x_bit1 last bit1_f vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_in_n6 bit1_f ratio1 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit1_pre y_bit1 clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xbit1_eval y_bit1 x_bit1 foot_bit1 vss sg13_lv_nmos w=1u l=0.13u $ fast discharge keeps the output dip short
xbit1_foot foot_bit1 clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xbit1_clear y_bit1 clear foot_bit1 vss sg13_lv_nmos w=0.5u l=0.13u $ level input, minimum
xbit1_up q1_n y_bit1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ an inverter and a gate
xbit1_gate q1_n clk_n tail_bit1 vss sg13_lv_nmos w=1u l=0.13u $ on the output side so the node floats while clk_n is low
xbit1_down tail_bit1 y_bit1 vss vss sg13_lv_nmos w=1u l=0.13u $ two in series against the pull-up
xq1_p q1 q1_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ three gate loads
xq1_n q1 q1_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ three gate loads

* bit 2
* q2 next = q2 & (q1 | q0) | q3 & q0_n | last & ratio2
xbit2_in_clock x_bit2 clk_n bit2_a vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p1 bit2_b q2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p2 bit2_g q1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p3 bit2_b q0 bit2_g vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p4 bit2_c q3 bit2_b vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p5 bit2_c q0_n bit2_b vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p6 bit2_a last bit2_c vdd sg13_lv_pmos w=2u l=0.13u $ up to five devices in the pull-up path
xbit2_in_p7 bit2_a ratio2 bit2_c vdd sg13_lv_pmos w=2u l=0.13u $ static, sized as its partner
xbit2_in_n1 x_bit2 q2 bit2_d vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n2 bit2_d q1 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n3 bit2_d q0 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n4 x_bit2 q3 bit2_e vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n5 bit2_e q0_n vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n6 x_bit2 last bit2_f vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_in_n7 bit2_f ratio2 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit2_pre y_bit2 clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xbit2_eval y_bit2 x_bit2 foot_bit2 vss sg13_lv_nmos w=1u l=0.13u $ fast discharge keeps the output dip short
xbit2_foot foot_bit2 clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xbit2_clear y_bit2 clear foot_bit2 vss sg13_lv_nmos w=0.5u l=0.13u $ level input, minimum
xbit2_up q2_n y_bit2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ an inverter and a gate
xbit2_gate q2_n clk_n tail_bit2 vss sg13_lv_nmos w=1u l=0.13u $ on the output side so the node floats while clk_n is low
xbit2_down tail_bit2 y_bit2 vss vss sg13_lv_nmos w=1u l=0.13u $ two in series against the pull-up
xq2_p q2 q2_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ one gate load
xq2_n q2 q2_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ one gate load

* bit 3
* q3 next = q3 & q0 | last & ratio3
xbit3_in_clock x_bit3 clk_n bit3_a vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit3_in_p1 bit3_b q3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit3_in_p2 bit3_b q0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit3_in_p3 bit3_a last bit3_b vdd sg13_lv_pmos w=1.5u l=0.13u $ three devices in the pull-up path
xbit3_in_p4 bit3_a ratio3 bit3_b vdd sg13_lv_pmos w=1.5u l=0.13u $ static, sized as its partner
xbit3_in_n1 x_bit3 q3 bit3_d vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit3_in_n2 bit3_d q0 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit3_in_n3 x_bit3 last bit3_f vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit3_in_n4 bit3_f ratio3 vss vss sg13_lv_nmos w=0.7u l=0.13u $ two in series
xbit3_pre y_bit3 clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xbit3_eval y_bit3 x_bit3 foot_bit3 vss sg13_lv_nmos w=1u l=0.13u $ fast discharge keeps the output dip short
xbit3_foot foot_bit3 clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xbit3_clear y_bit3 clear foot_bit3 vss sg13_lv_nmos w=0.5u l=0.13u $ level input, minimum
xbit3_up q3_n y_bit3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ one inverter
xbit3_gate q3_n clk_n tail_bit3 vss sg13_lv_nmos w=1u l=0.13u $ on the output side so the node floats while clk_n is low
xbit3_down tail_bit3 y_bit3 vss vss sg13_lv_nmos w=1u l=0.13u $ two in series against the pull-up
xq3_p q3 q3_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ three gate loads
xq3_n q3 q3_n vss vss sg13_lv_nmos w=0.5u l=0.13u $ three gate loads

* last state
* last is high in state 1, one cycle after state 2 is decoded.
xdecode_in_clock x_decode clk_n decode_a vdd sg13_lv_pmos w=1u l=0.13u $ one parallel level under the clock device
xdecode_in_p1 decode_a q2_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand3 pull-up
xdecode_in_p2 decode_a q1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand3 pull-up
xdecode_in_p3 decode_a q0_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand3 pull-up
xdecode_in_n1 x_decode q2_n decode_b vss sg13_lv_nmos w=1u l=0.13u $ three in series
xdecode_in_n2 decode_b q1 decode_c vss sg13_lv_nmos w=1u l=0.13u $ three in series
xdecode_in_n3 decode_c q0_n vss vss sg13_lv_nmos w=1u l=0.13u $ three in series
xdecode_pre y_decode clk_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge within half a cycle
xdecode_eval y_decode x_decode foot_decode vss sg13_lv_nmos w=1u l=0.13u $ fast discharge keeps the output dip short
xdecode_foot foot_decode clk_n vss vss sg13_lv_nmos w=1u l=0.13u $ same as eval
xdecode_clear y_decode clear foot_decode vss sg13_lv_nmos w=0.5u l=0.13u $ level input, minimum
xdecode_up last_n y_decode vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two inverters
xdecode_gate last_n clk_n tail_decode vss sg13_lv_nmos w=1u l=0.13u $ on the output side so the node floats while clk_n is low
xdecode_down tail_decode y_decode vss vss sg13_lv_nmos w=1u l=0.13u $ two in series against the pull-up
xlast_buf_p last last_n vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ eight gate loads
xlast_buf_n last last_n vss vss sg13_lv_nmos w=0.7u l=0.13u $ eight gate loads

* output
xdiv_p div last_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ a logic input and its wire
xdiv_n div last_n vss vss sg13_lv_nmos w=1u l=0.13u $ a logic input and its wire

* wiring
cw_clock clk_n vss {4f*wire_scale}
cw_clear clear vss {2f*wire_scale}
cw_last last vss {2f*wire_scale}
cw_q0 q0_n vss {1f*wire_scale}
cw_q1 q1 vss {1f*wire_scale}
cw_q3 q3 vss {1f*wire_scale}
cw_div div vss {2f*wire_scale}

.ends divider
