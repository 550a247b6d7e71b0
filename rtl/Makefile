ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/rtl
SOURCES := $(addprefix $(ROOT)/rtl/,loop_logic.sv tracker.sv dac_decode.sv)
TESTBENCH := $(ROOT)/tests/rtl/tracker_tb.sv

.PHONY: all test lint clean

all: $(BUILD)/loop_logic.so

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

$(BUILD)/tracker_tb.vvp: $(SOURCES) $(TESTBENCH)
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ -s tracker_tb $(ROOT)/rtl/tracker.sv $(ROOT)/rtl/dac_decode.sv $(TESTBENCH)

test: $(BUILD)/tracker_tb.vvp
	vvp -n $<

clean:
	rm -rf $(BUILD)
