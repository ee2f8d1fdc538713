# ditphase build and checks

SHELL := /bin/bash
PYTHON ?= python3
CELLS := dividers bias cml_buffer
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists layout extracted model lo test unit signoff pending powerup settle wake-pulse lockrange crossings datasheet coupling ripple-split clean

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

# Compile the phase-domain model of a divider
model: build/model/ilfd_adler.osdi

build/model/ilfd_adler.osdi: model/ilfd_adler.va
	@mkdir -p build/model
	openvaf $< -o $@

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

unit: deps netlists layout model
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(empty: nothing is open)"; fi

# Run bench $(1) through signoff sim at each corner of $(2) side by side into build/$(3), with the
# extra arguments $(5), then print the figures that match $(4)
define sim_corners
	@for corner in $(2); do \
	  rm -rf build/$(3)/$$corner; \
	  signoff sim signoff/ditphase.toml $(1) --corner $$corner --samples 0 --out build/$(3)/$$corner $(5) \
	    > build/$(3)-$$corner.log 2>&1 & \
	done; wait
	@for corner in $(2); do \
	  echo "== $$corner"; \
	  grep -hE '^($(4)) =' build/$(3)/$$corner/spec/$(1)/*/run.log build/$(3)/$$corner/spec/$(1)/*/post.log \
	    || { cat build/$(3)-$$corner.log; exit 1; }; \
	done
endef

# Power-up from a 1 us supply ramp at tt and ss, 2 us each (outside CI)
powerup: deps netlists layout
	$(call sim_corners,powerup,tt_27C_1v80 ss_m40C_1v71,powerup,powerup_supply_[0-9u]+_ma|settled_gate_v|locked|error_deg|lock_[iq]_us|gate_us|v[a-z]+_us|ready_us)

# Gate level and filtered lines over 400 ns at every corner, against the operating point (outside CI)
settle: deps netlists layout
	$(call sim_corners,settle,tt_27C_1v80 ss_m40C_1v71 ff_85C_1v89,settle,settled_gate_v|gate_at_[a-z]+_mv|supply_drift_pct|v[a-z]+_drift_mv)

# Wake-up after a 5 ns pd pulse, started with pd low, at the corners where a short pulse hurts most (outside CI)
wake-pulse: deps netlists layout
	$(call sim_corners,wake,ss_m40C_1v71 ff_85C_1v89,wake_pulse,wake_us|lock_[iq]_us|v[a-z]+_us|gate_us|error_deg|oneshot_ns,--at pd_pulse=1 --at pd_width=5n)

# Model fit at one corner: band, fine range and one-sided lock range, by bisection (outside CI)
CORNER ?= tt_27C_1v80
lockrange: deps netlists layout model
	rm -rf build/lockrange/$(CORNER)
	signoff sim signoff/ditphase.toml model --corner $(CORNER) --samples 0 --out build/lockrange/$(CORNER)

# Phase-noise estimate and datasheet curves from the model fits of the last sign-off run (outside CI)
CORNERS := tt_27C_1v80 ss_m40C_1v71 ff_85C_1v89
FITS := build/signoff/ditphase/spec/model
datasheet: deps model
	@for corner in $(CORNERS); do \
	  fit=$(FITS)/$$corner/fit.json; \
	  band=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["band"])' $$fit) || exit 1; \
	  swing=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["free_swing_mv"])' $$fit) || exit 1; \
	  rm -rf build/noise/$$corner; \
	  signoff sim signoff/ditphase.toml noise --corner $$corner --samples 0 --at band=$$band \
	    --out build/noise/$$corner > build/noise-$$corner.log 2>&1 || { cat build/noise-$$corner.log; exit 1; }; \
	  echo "== $$corner, band $$band, free-running swing $$swing mV"; \
	  $(PYTHON) scripts/phase_noise.py build/noise/$$corner/spec/noise/$${corner}_band_$$band.0/run.log $$fit \
	    --swing-mv $$swing || exit 1; \
	done
	$(PYTHON) scripts/plot_datasheet.py --runs $(FITS) --out doc

# Quadrature and tuning benches at the corner crossings (outside CI)
crossings: deps netlists layout
	$(PYTHON) scripts/crossings.py
	signoff run build/crossings/crossings.toml --only spec | tee build/crossings/run.log

# Quadrature error and image rejection against the coils' coupling at tt (outside CI)
comma := ,
COUPLINGS := -0.01,-0.003,-0.00097,0,0.00097,0.003,0.01
coupling: deps netlists layout
	rm -rf build/coupling
	@# The rows miss at 1% on purpose, so signoff's exit code is not the verdict; every run must print its figures
	-signoff sim signoff/ditphase.toml quadrature --corner tt_27C_1v80 --samples 0 --at coil_k=$(COUPLINGS) \
	  --out build/coupling > build/coupling.log 2>&1
	@printf '%-10s %-12s %-10s %-14s %-10s\n' coil_k error_deg irr_db gain_match_db band
	@for k in $(subst $(comma), ,$(COUPLINGS)); do \
	  run=build/coupling/spec/quadrature/tt_27C_1v80_coil_k_$$(python3 -c 'import sys; print(float(sys.argv[1]))' $$k); \
	  [ -d $$run ] || { echo "no run for coil_k = $$k"; exit 1; }; \
	  error=$$(sed -n 's/^error_deg = //p' $$run/post.log); irr=$$(sed -n 's/^irr_db = //p' $$run/post.log); \
	  match=$$(sed -n 's/^gain_match_db = //p' $$run/post.log); band=$$(sed -n 's/^band = //p' $$run/run.log); \
	  [ -n "$$error" ] && [ -n "$$irr" ] || { echo "no figures in $$run"; exit 1; }; \
	  printf '%-10s %-12s %-10s %-14s %-10s\n' $$k $$error $$irr $$match $$band; \
	done

# Supply ripple's sidebands split into their paths by the diagnostic decks, then the pfet-pair buffer tried (outside CI)
ripple-split: deps netlists layout
	rm -rf build/ripple_split
	$(PYTHON) scripts/ripple_split.py
	$(PYTHON) scripts/ripple_split.py --deck pbuf --at "" --at "wdiode=160 wtail=4000"
	$(PYTHON) scripts/ripple_split.py --deck rg --at "lrg=1.5 wt3=150" --at "lrg=1.5 wt3=150 case=4"

clean:
	rm -rf build
