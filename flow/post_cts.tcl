# Post-CTS hook of the ALSIS logic's flow (POST_CTS_TCL in flow/config.mk), in place of the
# clock tree step's own repair (SKIP_CTS_REPAIR_TIMING = 1): the SDC is read again with the
# tree built, so that its clocks are propagated, then setup and hold are repaired at both
# library corners and the repair legalised (conb_1 keeps its padding from flow/pad_conb.tcl).
set ::clock_tree_built 1
source $::env(ALSIS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
