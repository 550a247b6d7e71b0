ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/model
include $(ROOT)/model/sources.mk
PACKAGE := $(ROOT)/model/model_parameters.sv
BLOCKS := $(addprefix $(ROOT)/model/,$(filter-out model_parameters.sv,$(MODEL_FILES)))
LOOP := $(addprefix $(ROOT)/rtl/,loop_logic.sv tracker.sv dac_decode.sv)
LOGIC_TOP := $(ROOT)/rtl/ring_multiplier_logic.sv

# the whole logic joins the bench once its top is in rtl/
ifneq ($(wildcard $(LOGIC_TOP)),)
LOGIC := $(filter-out $(LOOP),$(wildcard $(ROOT)/rtl/*.sv))
DEFINES := +define+WITH_LOGIC
endif

VERILATOR_FLAGS := --binary --timing --assert -j 3 -O2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	-Wno-UNUSEDPARAM -Wno-VARHIDDEN

UNIT := $(ROOT)/tests/model/model_unit_tb.sv
CHECKS := $(ROOT)/tests/model/model_checks_tb.sv

.PHONY: all test clean

all: $(BUILD)/model_bench

$(BUILD)/model_bench: $(PACKAGE) $(BLOCKS) $(ROOT)/model/model_bench.sv $(LOOP) $(LOGIC) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)
	verilator $(VERILATOR_FLAGS) $(DEFINES) --top-module model_bench --Mdir $(BUILD)/bench_obj \
		-o $@ $(PACKAGE) $(BLOCKS) $(LOOP) $(LOGIC) $(ROOT)/model/model_bench.sv > $(BUILD)/build.log 2>&1 \
		|| { tail -30 $(BUILD)/build.log; exit 1; }

$(BUILD)/unit/model_unit_tb: $(PACKAGE) $(BLOCKS) $(UNIT) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)/unit
	verilator $(VERILATOR_FLAGS) --top-module model_unit_tb --Mdir $(BUILD)/unit \
		-o $@ $(PACKAGE) $(ROOT)/model/ring.sv $(ROOT)/model/idac.sv \
		$(ROOT)/model/divider.sv $(ROOT)/model/regulator.sv $(UNIT) > $(BUILD)/unit/build.log 2>&1 \
		|| { tail -30 $(BUILD)/unit/build.log; exit 1; }

$(BUILD)/checks/model_checks_tb: $(PACKAGE) $(BLOCKS) $(CHECKS) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)/checks
	verilator $(VERILATOR_FLAGS) --top-module model_checks_tb --Mdir $(BUILD)/checks \
		-o $@ $(PACKAGE) $(BLOCKS) $(CHECKS) > $(BUILD)/checks/build.log 2>&1 \
		|| { tail -30 $(BUILD)/checks/build.log; exit 1; }

# the same testbench with assertions compiled out, which the checks must refuse to run
$(BUILD)/checks_off/model_checks_tb: $(PACKAGE) $(BLOCKS) $(CHECKS) $(ROOT)/model/Makefile
	mkdir -p $(BUILD)/checks_off
	verilator $(VERILATOR_FLAGS) --no-assert --top-module model_checks_tb --Mdir $(BUILD)/checks_off \
		-o $@ $(PACKAGE) $(BLOCKS) $(CHECKS) > $(BUILD)/checks_off/build.log 2>&1 \
		|| { tail -30 $(BUILD)/checks_off/build.log; exit 1; }

test: $(BUILD)/model_bench $(BUILD)/unit/model_unit_tb $(BUILD)/checks/model_checks_tb \
		$(BUILD)/checks_off/model_checks_tb
	$(BUILD)/unit/model_unit_tb
	$(ROOT)/tests/model/run_parameter_tests.sh
	$(ROOT)/tests/model/run_check_tests.sh

clean:
	rm -rf $(BUILD)
