ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
SOURCES := $(addprefix $(ROOT)/rtl/,loop_logic.sv tracker.sv dac_decode.sv)
TESTBENCH := $(ROOT)/tests/rtl/tracker_tb.sv

# the whole logic, its testbench around the model and its reset test
include $(ROOT)/rtl/sources.mk $(ROOT)/model/sources.mk
LOGIC := $(addprefix $(ROOT)/rtl/,$(LOGIC_FILES))
MODEL := $(addprefix $(ROOT)/model/,$(MODEL_FILES))
LOGIC_TESTBENCH := $(ROOT)/tests/logic/logic_tb.sv
RESET_TESTBENCH := $(ROOT)/tests/logic/logic_reset_tb.sv
VERILATOR_FLAGS := --binary --timing --assert -j 3 -O2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	-Wno-UNUSEDPARAM -Wno-VARHIDDEN

.PHONY: all logic test lint clean

all: $(BUILD)/loop_logic.so logic

logic: $(BUILD)/logic_tb $(BUILD)/logic_reset.vvp

$(BUILD)/logic_tb: $(LOGIC) $(MODEL) $(LOGIC_TESTBENCH) $(ROOT)/rtl/Makefile
	mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) --top-module logic_tb --Mdir $(BUILD)/logic_tb_obj -o $@ \
		$(MODEL) $(LOGIC) $(LOGIC_TESTBENCH) > $(BUILD)/logic_tb.log 2>&1 \
		|| { grep -v '^ ' $(BUILD)/logic_tb.log | tail -20; exit 1; }

$(BUILD)/logic_reset.vvp: $(LOGIC) $(RESET_TESTBENCH)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s logic_reset_tb $(LOGIC) $(RESET_TESTBENCH)

# vlnggen names the library after its first argument ending in .v, so the
# top file is passed through a link of that name
$(BUILD)/loop_logic.so: $(SOURCES)
	rm -rf $(BUILD)/loop_logic_obj_dir $@
	mkdir -p $(BUILD)
	ln -sf $(ROOT)/rtl/loop_logic.sv $(BUILD)/loop_logic.v
	cd $(BUILD) && ngspice vlnggen -- --top-module loop_logic -Wall loop_logic.v $(filter-out %/loop_logic.sv,$(SOURCES)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/vlnggen.log; exit 1; }
	@# the ngspice shim maps pins to ports in the order that verilator declares them
	test "$$(grep -o 'dout_[a-z]*' $(BUILD)/loop_logic_obj_dir/outputs.h | tr '\n' ' ')" = "dout_high dout_middle dout_low " || { rm -f $@; exit 1; }

lint:
	verilator --lint-only -Wall --top-module loop_logic $(SOURCES)
	verilator --lint-only -Wall --top-module ring_multiplier_logic $(LOGIC)

$(BUILD)/tracker_tb.vvp: $(SOURCES) $(TESTBENCH)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s tracker_tb $(ROOT)/rtl/tracker.sv $(ROOT)/rtl/dac_decode.sv $(TESTBENCH)

test: $(BUILD)/tracker_tb.vvp
	vvp -n $<

clean:
	rm -rf $(BUILD)
