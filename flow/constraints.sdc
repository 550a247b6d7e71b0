current_design ring_multiplier_logic

# clocks

# the APB rate of the datasheet, usual for an SoC's peripheral bus
create_clock -name pclk -period 10.0 [get_ports pclk]

# the 50 MHz reference
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# the fastest div the search can meet: the ring at code 4095 at ff_cold
# (520.4 MHz on the schematic) divided by the smallest N = 5 gives 104.1 MHz,
# rounded down to a period of 9.6 ns
create_clock -name div -period 9.6 [get_ports div]

# every crossing between the three clocks goes through a two-flop synchroniser
# or a handshake whose data stays steady until its synchronised request is
# seen, so no path between them is timed
set_clock_groups -name logic_clocks -asynchronous -group pclk -group ref_clk -group div

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set sampler_inputs [get_ports {early crossing}]
set analog_outputs [get_ports {en inj_en load ratio[*] trim[*] therm_n[*] bin_n[*]}]
set status_outputs [get_ports {locked lost_lock cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the bus master's flops and the interconnect take 30% of the pclk cycle on the
# way in, and the bridge's read mux and setup 30% on the way out, which leaves
# 4 ns for the combinational paths from the bus to prdata and pslverr
set_input_delay -clock pclk -max 3.0 $apb_inputs
set_input_delay -clock pclk -min 0.0 $apb_inputs
set_output_delay -clock pclk -max 3.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# the samplers are clocked just after the rising reference edge and hold their
# decision for the rest of the cycle; 8 ns (40% of the reference period) covers
# the pulse, the sampling instant and the latch with margin
set_input_delay -clock ref_clk -max 8.0 $sampler_inputs
set_input_delay -clock ref_clk -min 0.0 $sampler_inputs

# the analog blocks get the last quarter of the reference cycle (5 ns) to take a
# new DAC code, enable or ratio; load leaves on the falling edge, so it must
# reach the divider within 5 ns of that edge
set_output_delay -clock ref_clk -max 5.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# status levels, which the SoC reads through its own synchronisers
set_output_delay -clock ref_clk -max 5.0 $status_outputs
set_output_delay -clock ref_clk -min 0.0 $status_outputs

# exceptions

# presetn is asynchronous and reaches only the three reset synchronisers, whose
# second flop still holds reset while the first may be metastable
set_false_path -from [get_ports presetn]

# the readies are asynchronous levels from the bandgap and the regulator, taken
# through two-flop synchronisers
set_false_path -from [get_ports {bg_ready reg_ready}]
