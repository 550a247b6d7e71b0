export DESIGN_NAME = ring_multiplier_logic
export DESIGN_NICKNAME = ring_multiplier_logic
export PLATFORM = ihp-sg13g2

# every rtl file but loop_logic.sv, which only wraps the tracker for the loop deck
LOGIC_MODULES = bit_sync reset_sync handshake_sync apb_registers sequencer code_search div_counter \
	lock_detector ref_watchdog tracker dac_decode ring_multiplier_logic
export VERILOG_FILES = $(foreach module,$(LOGIC_MODULES),$(DESIGN_DIR)/../rtl/$(module).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraints.sdc

# the cts step clears SDC_FILE, so post_cts.tcl finds the constraints under this name
export LOGIC_SDC = $(DESIGN_DIR)/constraints.sdc

# the div clock, the fastest of the three
export ABC_CLOCK_PERIOD_IN_PS = 9600

# timing repair at both Liberty corners, with 0.1 ns kept in hand for the
# change from estimated to extracted parasitics
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# the Liberty fanout limit of 8 binds the clock tree too, at its leaves and at
# its root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the repair after the tree runs in post_cts.tcl, once the constraints are read
# again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# fillers go in after detailed routing, and the decap cells carry Metal1 inside
# the row that the router never saw, so only the plain fillers are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
