PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl test unit signoff loop clean

all: rtl

rtl:
	$(MAKE) -C rtl

unit: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C rtl test
	tests/run_behavioural_loop.sh

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: unit signoff

loop: all
	signoff sim signoff/ring_multiplier.toml loop --corner tt

clean:
	rm -rf build
