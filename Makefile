# Low-swing link channel

PYTHON ?= python3
LAYOUT := build/layout/rx_core.gds
PACKAGES := build/packages.stamp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build packages tables stimulus layout rules snapshot sim flow plots test check signoff crossings clean

all: build

build: packages tables stimulus layout

# Python packages of requirements.txt, installed once a build folder
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

tables: packages
	$(PYTHON) tools/sweep_devices.py

stimulus: packages
	$(PYTHON) tools/make_stimulus.py

layout: packages
	$(PYTHON) layout/rx_core.py $(LAYOUT)

rules: layout
	$(PYTHON) tools/layout_rules.py $(LAYOUT) --cell rx_core

snapshot: layout
	klayout -zz -rd gds=$(LAYOUT) -rd png=doc/rx_core.png -r layout/snapshot.py

sim: stimulus layout
	signoff sim signoff/link.toml channel --corner typ

# lane_ctrl through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# datasheet curves from the last sign-off run of link.toml
plots:
	$(PYTHON) tools/datasheet_plots.py --run build/signoff/link --out doc/plots

test: stimulus layout
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: build test rules signoff

# block benches at the crossings of the ranges, outside CI
crossings:
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
