ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build/sw
PYTHON ?= python3

include $(ROOT)/rtl/sources.mk $(ROOT)/model/sources.mk
LOGIC := $(addprefix $(ROOT)/rtl/,$(LOGIC_FILES))
MODEL := $(addprefix $(ROOT)/model/,$(MODEL_FILES))
TESTBENCH := $(ROOT)/tests/sw/sw_tb.sv
HEADERS := $(addprefix $(ROOT)/sw/,ring_multiplier.h ring_multiplier_hal.h ring_multiplier_regs.h)
TEST_HEADERS := $(HEADERS) $(ROOT)/tests/sw/sw_test.h

# the product code is built as plain C99 without libc, as an SoC would build it
PRODUCT_FLAGS := -std=c99 -pedantic -Wall -Wextra -Wconversion -Wshadow -Werror -ffreestanding -O2
TEST_FLAGS := -std=c11 -D_POSIX_C_SOURCE=200809L -Wall -Wextra -Werror -Wno-format-truncation -O2 -pthread -I$(ROOT)/sw
VERILATOR_FLAGS := --binary --timing --assert -j 2 -O2 -Wno-fatal -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	-Wno-UNUSEDPARAM -Wno-VARHIDDEN -Wno-INITIALDLY -Wno-ZERODLY

OBJECTS := $(BUILD)/ring_multiplier.o $(BUILD)/sw_dpi.o $(BUILD)/sw_cases.o

.PHONY: all header-check library-check test clean

all: $(BUILD)/sw_tb

header-check: $(ROOT)/sw/generate_regs.py $(ROOT)/sw/ring_multiplier_regs.toml
	mkdir -p $(BUILD)
	$(PYTHON) $(ROOT)/sw/generate_regs.py $(ROOT)/sw/ring_multiplier_regs.toml --output $(BUILD)/ring_multiplier_regs.h
	@diff -u $(ROOT)/sw/ring_multiplier_regs.h $(BUILD)/ring_multiplier_regs.h \
		|| { echo "sw/ring_multiplier_regs.h differs from its description; run python3 sw/generate_regs.py"; exit 1; }
	@echo "header check: sw/ring_multiplier_regs.h matches sw/ring_multiplier_regs.toml"

$(BUILD)/ring_multiplier.o: $(ROOT)/sw/ring_multiplier.c $(HEADERS)
	mkdir -p $(BUILD)
	$(CC) $(PRODUCT_FLAGS) -c $< -o $@

# every symbol that the product code needs from outside must be the integrator's
library-check: $(BUILD)/ring_multiplier.o
	@extra=$$(nm -u $< | awk '{ print $$2 }' | grep -v '^rm_hal_' || true); \
	if [ -n "$$extra" ]; then echo "ring_multiplier.o needs $$extra"; exit 1; fi
	@extra=$$(grep -ho '^#include <[^>]*>' $(ROOT)/sw/ring_multiplier.c $(HEADERS) \
		| grep -v -e '<stdint.h>' -e '<stdbool.h>' -e '<stddef.h>' || true); \
	if [ -n "$$extra" ]; then echo "the product code includes $$extra"; exit 1; fi
	@echo "library check: ring_multiplier.o needs only rm_hal_read, rm_hal_write and rm_hal_delay"

$(BUILD)/%.o: $(ROOT)/tests/sw/%.c $(TEST_HEADERS)
	mkdir -p $(BUILD)
	$(CC) $(TEST_FLAGS) -c $< -o $@

# verilator does not relink on a changed object of its own accord
$(BUILD)/sw_tb: $(LOGIC) $(MODEL) $(TESTBENCH) $(OBJECTS) Makefile
	rm -f $@
	verilator $(VERILATOR_FLAGS) --top-module sw_tb --Mdir $(BUILD)/sw_tb_obj -o $@ \
		$(MODEL) $(LOGIC) $(TESTBENCH) $(OBJECTS) -LDFLAGS -pthread > $(BUILD)/sw_tb.log 2>&1 \
		|| { grep -v '^ ' $(BUILD)/sw_tb.log | tail -20; exit 1; }

test: header-check library-check $(BUILD)/sw_tb
	$(PYTHON) $(ROOT)/tests/sw/run_bringup.py

clean:
	rm -rf $(BUILD)
