# The project's merged extracted netlists (`extracted = "path"` in the sensor's configurations):
# Magic's flat extraction of a drawn block, every group of parallel devices on the same nets
# merged into one instance with m (layout/merge_parallel.py). The sensing cell's 2048 bank
# fingers become a dozen instances, the reference's 70 sink units one a code. The merged
# reference shares one mismatch draw a code, so the mismatch population (signoff/
# alsis_mismatch.toml) simulates the reference as Magic extracts it.
# `-D merged=` sets the sensing cell's own configuration's `extracted` aside, so that signoff
# writes Magic's netlist.
build/extracted/alsis_sense_merged.spice: build/layout/alsis_sense.gds layout/merge_parallel.py cells/alsis_sense.spice
	$(SIGNOFF) extract signoff/alsis_sense.toml alsis_sense -D merged= --to build/extracted/magic
	python3 layout/merge_parallel.py build/extracted/magic/alsis_sense.spice $@

build/extracted/alsis_ref_merged.spice: build/layout/alsis_ref.gds layout/merge_parallel.py cells/alsis_ref.spice
	$(SIGNOFF) extract signoff/alsis_ref.toml alsis_ref --to build/extracted/magic
	python3 layout/merge_parallel.py build/extracted/magic/alsis_ref.spice $@
