# ALSIS: leakage-current temperature sensor hard macro on SKY130.
#   make convert   the main job: one typical conversion and its count (tt, 27 C, 1.8 V)
#   make test      the sign-off run of every row, then the pending list
#   make logic     the logic's co-simulation model and gate-level SPICE netlist (build/logic)
SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/alsis.toml

.PHONY: all convert test logic clean

all: logic

include rtl/logic.mk

convert: logic
	$(SIGNOFF) sim $(CONFIG) typical --corner tt

test: logic
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "==== signoff/pending: what is not met or not built yet"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
