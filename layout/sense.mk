# The sensing cell's merged extracted netlist, which signoff/alsis_sense.toml signs off on:
# Magic's flat extraction of build/layout/alsis_sense.gds (`-D merged=` sets the configuration's
# `extracted` aside, so that signoff writes Magic's own netlist, into build/extracted/magic),
# then every group of parallel fingers merged into one instance with m (layout/merge_parallel.py).
build/extracted/alsis_sense_merged.spice: build/layout/alsis_sense.gds layout/merge_parallel.py cells/alsis_sense.spice
	$(SIGNOFF) extract signoff/alsis_sense.toml alsis_sense -D merged= --to build/extracted/magic
	python3 layout/merge_parallel.py build/extracted/magic/alsis_sense.spice $@
