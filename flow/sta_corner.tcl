# Sign-off timing of the routed ALSIS logic at one library corner (run by benches/flow.py:
# openroad -no_splash -exit flow/sta_corner.tcl, one session per corner).
# Reads ORFS's 6_final.odb and one Liberty view only, the project's SDC with the tree built,
# extracts the routed wires with the kit's OpenRCX rules for that corner (max for slow, min for
# fast), and prints its figures as "sta: NAME = VALUE" for the bench:
#   setup_clean (1 when check_setup finds no unclocked register, unconstrained endpoint or
#   missing port delay), setup_slack_ns, hold_slack_ns, max_slew_violations,
#   max_cap_violations, max_fanout_violations, and with ALSIS_AREA=1 core_area_um2 and
#   die_area_um2. With ALSIS_ANTENNA=1, check_antennas runs too (its ANT-0001/0002 lines).
# Environment: ALSIS_ODB, ALSIS_LIB, ALSIS_RCX, ALSIS_SDC, ALSIS_OUT (reports), ALSIS_CORNER.
foreach var {ALSIS_ODB ALSIS_LIB ALSIS_RCX ALSIS_SDC ALSIS_OUT ALSIS_CORNER} {
    if {![info exists ::env($var)]} { error "sta_corner.tcl: $var is not set" }
}
set out $::env(ALSIS_OUT)
set corner $::env(ALSIS_CORNER)

read_db $::env(ALSIS_ODB)
read_liberty $::env(ALSIS_LIB)
set ::clock_tree_built 1
read_sdc $::env(ALSIS_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(ALSIS_RCX)
write_spef $out/alsis_ctrl_$corner.spef
read_spef $out/alsis_ctrl_$corner.spef
report_parasitic_annotation -report_unannotated > $out/parasitics_$corner.rpt

# check_setup returns 1 when it finds nothing to warn about
set clean [check_setup -verbose]
puts "sta: setup_clean = $clean"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} > $out/hold_$corner.rpt
puts "sta: setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "sta: hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# The report first: the violation counts alone crashed this OpenROAD in CheckFanouts::check
# (signal 11) when no check report had run before them in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical_$corner.rpt
puts "sta: max_slew_violations = [sta::max_slew_violation_count]"
puts "sta: max_cap_violations = [sta::max_capacitance_violation_count]"
puts "sta: max_fanout_violations = [sta::max_fanout_violation_count]"

if {[info exists ::env(ALSIS_AREA)] && $::env(ALSIS_AREA)} {
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set die [$block getDieArea]
    set core_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
    set die_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
    puts "sta: core_area_um2 = [format %.1f $core_um2]"
    puts "sta: die_area_um2 = [format %.1f $die_um2]"
}

if {[info exists ::env(ALSIS_ANTENNA)] && $::env(ALSIS_ANTENNA)} {
    check_antennas -report_file $out/antennas.rpt
}
