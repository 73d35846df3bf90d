# ALSIS: leakage-current temperature sensor hard macro on SKY130.
#   make convert   the main job: one typical conversion and its count (tt, 27 C, 1.8 V)
#   make test      the sign-off run of every row, then the pending list
#   make logic     the logic's co-simulation model and gate-level SPICE netlist (build/logic)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIG := signoff/alsis.toml

.PHONY: all convert test logic layout clean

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

convert: logic
	$(SIGNOFF) sim $(CONFIG) typical --corner tt

test: logic layout
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "==== signoff/pending: what is not met or not built yet"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
