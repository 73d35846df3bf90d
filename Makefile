# ALSIS: leakage-current temperature sensor hard macro on SKY130.
#   make convert   the main job: a typical die trimmed at 27 C, one conversion at 50 C read in C
#   make readings  the mismatch population trimmed and read by both read-outs
#   make energy    the logic's charge and current over a conversion at 0, 27 and 70 C
#   make test      the sign-off run of every configuration in signoff/
#   make logic     the logic's co-simulation model and gate-level SPICE netlist (build/logic)
#   make flow      the logic hardened by OpenROAD-flow-scripts and its checks (build/flow)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
# command benches print as they go, so a bench ended by a time-out leaves what it had measured
export PYTHONUNBUFFERED := 1
CONFIG := signoff/alsis.toml

.PHONY: all convert readings test logic layout plots clean

all: logic layout

# Layouts: one short drawing script a block (layout/CELL.tcl, Magic with the kit's device
# generators), run from the project's root; each writes build/layout/CELL.gds.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/alsis_*.tcl))
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.magic.log 2>&1 \
	  || { tail -20 build/layout/$*.magic.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; tail -20 build/layout/$*.magic.log; exit 1; }

include rtl/logic.mk

# The logic through OpenROAD-flow-scripts (flow/config.mk, outputs in build/flow), then timed at the
# slow and fast library corners, its GDS in the kit's KLayout deck and its routed netlist in the
# logic's test bench: the signoff bench `flow` (benches/flow.py), which prints its figures.
.PHONY: flow
flow:
	python3 benches/flow.py

include layout/merged.mk

# The project's own extracted netlists (`signoff help drawn`, extracted = "path"; layout/merged.mk).
.PHONY: extracted
extracted: build/extracted/alsis_sense_merged.spice build/extracted/alsis_ref_merged.spice \
	build/extracted/alsis_comp_units.spice build/extracted/alsis_comp_merged.spice

convert: logic layout extracted
	$(SIGNOFF) sim dev/alsis_main.toml typical --corner tt

# the mismatch population read in degrees by both read-outs (too long for the tests)
readings: logic layout extracted
	$(SIGNOFF) sim dev/alsis_readings.toml readings --corner tt --samples 8

# The logic's charge and mean current over a conversion at 0, 27 and 70 C, tt (bench energy,
# dev/alsis_energy.toml), outside the sign-off for its length.
.PHONY: energy
energy: logic layout extracted
	$(SIGNOFF) sim dev/alsis_energy.toml energy --corner tt

# The count step between adjacent width codes over 200 mismatch dice of the extracted sensing cell
# (bench steps, dev/alsis_steps.toml), outside the sign-off; then each pair's figures from its rows.
# Four runs at a time: one single-thread ngspice a die.
.PHONY: steps
steps: layout extracted
	$(SIGNOFF) sim -j 4 dev/alsis_steps.toml steps --corner tt --samples 200 --out build/steps
	python3 benches/steps.py --table build/steps/spec/values.csv

# The tests: every configuration in signoff/ side by side, each report printed whole (.ci/run
# prints the pending list after them). The drawn blocks' own configurations (drc, lvs, pex and one row each) run their
# one-core tools beside the sensor's simulations; every ngspice of a command bench holds one core
# slot of the CPU affinity (benches/convlib.py), so the sensor, its cross corners and its mismatch
# population share the cores without oversubscribing them.
BLOCKS  := $(patsubst signoff/%.toml,%,$(wildcard signoff/alsis_[a-z]*.toml))
SENSOR  := alsis alsis_cross alsis_mismatch
CORES   := $(shell python3 -c "import os; print(max(1, len(os.sched_getaffinity(0))))")
test: logic layout extracted
	@mkdir -p build/test; status=0; pids=""; \
	for c in $(filter-out $(SENSOR),$(BLOCKS)) $(SENSOR); do \
	  $(SIGNOFF) run -j $(CORES) signoff/$$c.toml > build/test/$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p || status=1; done; \
	for c in $(filter-out $(SENSOR),$(BLOCKS)) $(SENSOR); do \
	  echo "==== signoff run signoff/$$c.toml"; cat build/test/$$c.log; \
	done; \
	exit $$status

# Trim step 3's B table (model/btable.csv), regenerated: the model bench at the sign-off corners
# tt, ss, ff (signoff/alsis.toml) and the cross corners sf, fs (signoff/alsis_cross.toml, entries
# only), then model/btable.py over the five entries. A bench ends failed when there is no
# committed table (and its row btable_current fails when its entry differs from the committed
# one); its entry is written before that, so the table is built from the entries either way.
BTABLE_SIGN  := tt ss ff
BTABLE_CROSS := sf fs
.PHONY: btable
btable: logic layout extracted
	@mkdir -p build/btable
	for c in $(BTABLE_SIGN); do $(SIGNOFF) sim $(CONFIG) model --corner $$c --out build/btable/$$c \
	  > build/btable/$$c.log 2>&1 & done; \
	for c in $(BTABLE_CROSS); do $(SIGNOFF) sim signoff/alsis_cross.toml model --corner $$c \
	  --out build/btable/$$c > build/btable/$$c.log 2>&1 & done; wait
	python3 model/btable.py $(foreach c,$(BTABLE_SIGN) $(BTABLE_CROSS),build/btable/$(c)/spec/model/$(c)/btable_entry.csv) > build/btable/btable.csv
	mv build/btable/btable.csv model/btable.csv

# The committed layout pictures (doc/CELL_layout.png), drawn from the GDS by doc/layout_png.py.
PYTHON_EXE ?= python3
plots: layout
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)

clean:
	rm -rf build
