# ditphase build and checks

SHELL := /bin/bash
PYTHON ?= python3
CELLS := dividers bias cml_buffer
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists layout extracted lo test unit signoff pending powerup lockrange crossings clean

all: netlists

# Install the pinned Python packages once per requirements change
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Netlist the leaf blocks with the kit's xschemrc
netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch $(SCHEMATICS) xschem/netlist.sh
	@mkdir -p build/netlists
	bash xschem/netlist.sh $* $@

# Draw the divider cores with the kit's Magic generators
layout: build/layout/dividers.gds

build/layout/dividers.gds: layout/dividers.tcl
	@mkdir -p build/layout
	@echo "drawing dividers into $@"
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dividers.tcl \
	  > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Extract the drawn dividers for the runs outside sign-off
extracted: build/extracted/dividers.spice

build/extracted/dividers.spice: build/layout/dividers.gds build/netlists/dividers.spice
	signoff extract signoff/dividers.toml dividers

# Whole circuit at 4.88 GHz at the typical corner, with a plot of the outputs
lo: deps netlists layout
	signoff sim signoff/ditphase.toml quadrature --corner tt_27C_1v80 --samples 0 --out build/lo
	@grep -E '^(band|band_offset_pct|op_supply_ma) =' build/lo/spec/quadrature/tt_27C_1v80/run.log
	@$(PYTHON) benches/post/quadrature.py build/lo/spec/quadrature/tt_27C_1v80 2>/dev/null
	$(PYTHON) scripts/plot_lo.py build/lo/spec/quadrature/tt_27C_1v80/quadrature.dat build/lo.png

# Project tests, then sign-off of every configuration, then the open items
test: unit signoff pending

unit: deps netlists
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Power-up from a 1 ns supply ramp at tt and ss, 1.5 us each (outside CI)
powerup: netlists extracted
	cd scripts && $(PYTHON) powerup.py

# One-sided lock range at one corner by bisection on the carrier frequency (outside CI)
CORNER ?= tt_27C_1v80
lockrange: netlists extracted
	cd scripts && $(PYTHON) lockrange.py --corner $(CORNER)

# Quadrature and tuning benches at the corner crossings (outside CI)
crossings: deps netlists layout
	$(PYTHON) scripts/crossings.py
	signoff run build/crossings/crossings.toml --only spec | tee build/crossings/run.log

clean:
	rm -rf build
