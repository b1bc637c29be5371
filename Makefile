# Low-swing link channel

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build tables stimulus sim test check signoff crossings clean

all: build

build: tables stimulus

tables:
	$(PYTHON) tools/sweep_devices.py

stimulus:
	$(PYTHON) tools/make_stimulus.py

sim: stimulus
	signoff sim signoff/link.toml channel --corner typ

test: stimulus
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: build test signoff

# block benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
