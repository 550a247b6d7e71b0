PYTHON ?= python3
SOURCE ?= loop bench, tt, schematic, sign-off run
NOISE_SOURCE ?= jitter bench, tt, schematic, sign-off run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn blocks' configurations are small and run beside the models configuration on two cores
MODELS := signoff/ring_multiplier.toml
DRAWN := $(filter-out $(MODELS),$(CONFIGS))

.PHONY: all rtl model deps test unit sw-test signoff loop ring-mismatch ring-headroom flow plots layout layout-plot clean

all: rtl model

# python packages of the benches and tests, installed once a build folder
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

rtl:
	$(MAKE) -C rtl

model:
	$(MAKE) -C model

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	klayout -zz -r layout/ring.py

layout-plot: layout
	klayout -zz -r doc/plots/layout.py

unit: all deps
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test
	$(MAKE) -C model test
	tests/run_behavioural_loop.sh
	$(MAKE) sw-test

# the bring-up code against the logic and the model through DPI, and the register header's check
sw-test:
	$(MAKE) -C sw test

signoff: all deps layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(DRAWN); do \
	  signoff run -j 2 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MODELS) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(DRAWN); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

loop: all deps
	signoff sim signoff/ring_multiplier.toml loop --corner tt

# ring core at tt with mismatch on one device group at a time, two ngspice runs at once, into build/ring_mismatch
ring-mismatch: deps
	$(PYTHON) benches/ring_mismatch.py

# the top of the range on an ideal rail that holds 400 MHz at the design current, into build/ring_headroom
ring-headroom: deps
	$(PYTHON) benches/ring_headroom.py

# the logic through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# plots from the recorded runs; RECORD=1 first copies them from the last sign-off run in build/signoff
plots:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots/tuning.py $(if $(RECORD),--record)
	$(PYTHON) doc/plots/lock.py $(if $(RECORD),--record build/signoff/ring_multiplier/spec/loop/tt/command.log --source "$(SOURCE)")
	$(PYTHON) doc/plots/phase_noise.py $(if $(RECORD),--record build/signoff/ring_multiplier/spec/jitter/tt/jitter_inputs.json --source "$(NOISE_SOURCE)")
	$(PYTHON) doc/plots/datasheet.py

clean:
	rm -rf build
