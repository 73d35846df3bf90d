# The project's own extracted netlists (`extracted = "path"` in the sensor's configurations), from
# Magic's flat extraction of each drawn block by layout/merge_parallel.py: dummies dropped, and
# every group of parallel devices on the same nets merged into one instance with m = mult (2048
# bank fingers become a dozen instances, 186 sink units one a bit and one for the base, the
# comparator's fingers one a device). The kit scales a draw's spread by 1/sqrt(l*w*mult), so a
# merged group draws the spread of its units' sum. The comparator's own configuration keeps its
# fingers apart (alsis_comp_units).
# `-D merged=` sets the block configuration's own `extracted` aside, so that signoff writes
# Magic's netlist.
MAGIC_X := build/extracted/magic

$(MAGIC_X)/%.spice: build/layout/%.gds cells/%.spice
	$(SIGNOFF) extract signoff/$*.toml $* -D merged= --to $(MAGIC_X)

build/extracted/%_merged.spice: $(MAGIC_X)/%.spice layout/merge_parallel.py
	python3 layout/merge_parallel.py $< $@

build/extracted/%_units.spice: $(MAGIC_X)/%.spice layout/merge_parallel.py
	python3 layout/merge_parallel.py --dummies-only $< $@

.SECONDARY: $(MAGIC_X)/alsis_comp.spice $(MAGIC_X)/alsis_ref.spice
