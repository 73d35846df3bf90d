# Timing constraints of the ALSIS conversion logic (rtl/alsis_ctrl.sv), read by the OpenROAD
# flow (flow/config.mk; again after the clock tree by flow/post_cts.tcl) and by benches/flow.py,
# which times the routed logic with them at each library corner, one corner at a time.
current_design alsis_ctrl

# ---- Clocks
# clk is the ring oscillator's CLK (cells/alsis_ring.spice). Its fastest period over the
# sign-off corners is 1.208 us, at ff, 1.98 V, 0 C (benches/ring_f.sp at ff: 1.208, 1.304 and
# 1.451 us at 0, 27 and 70 C; its supply slope is positive, +0.95 /V, so 1.98 V is the fastest
# supply). Its shortest phase there is the high one, 532 ns (44 %; the same deck rerun at that
# point with CLK's high time measured). The logic is timed at 300 ns, 50 % duty: a period 4.0x
# shorter than the ring's fastest, each phase (the falling-edge flop ramp_q's half-period
# paths) 3.5x shorter than its shortest phase.
set period 300.0
create_clock -name clk -period $period [get_ports clk]
# CLK's edges: at most 0.98 ns (10..90 %, rising, ss at 1.62 V, 0 and 70 C, 50 fF load)
set_input_transition 1.0 [get_ports clk]

# start clocks the request flop req (D tied high, cleared by rst_n & ~busy), so it is a clock of
# its own, asynchronous to clk. No path starts and ends in its domain, so its period bounds
# nothing; it is set to clk's.
create_clock -name start -period $period [get_ports start]
# start's edge: 1 ns, assumed as clk's (it comes from outside the sensor)
set_input_transition 1.0 [get_ports start]

# The tree is built: clocks are propagated (flow/post_cts.tcl and benches/flow.py set this).
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Crossings between start and clk
# Exception: req crosses into clk through the two-flop synchroniser req_s1/req_s2; busy (clk)
# clears req asynchronously (a recovery check against start); req gates en_ring, done and
# overflow at the outputs. Each crossing keeps a bound of one clk period, clock latency aside,
# so that a request reaches the synchroniser within one edge; hold across it is meaningless.
set_max_delay -ignore_clock_latency $period -from [get_clocks start] -to [get_clocks clk]
set_max_delay -ignore_clock_latency $period -from [get_clocks clk] -to [get_clocks start]
# Exception: no hold or removal check between the two asynchronous clocks.
set_false_path -hold -from [get_clocks start] -to [get_clocks clk]
# Exception: as above, in the other direction.
set_false_path -hold -from [get_clocks clk] -to [get_clocks start]

# ---- Inputs: asynchronous or static, driven (an assumption) as by the kit's buf_2
set async_in [get_ports {cmp rst_n}]
set static_in [get_ports {wcode[*] scode[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $async_in $static_in]
set_input_delay 0 -clock clk [concat $async_in $static_in]

# cmp, the comparator, is asynchronous to clk and enters through cmp_s1/cmp_s2; the ramp flag
# passes through the same two stages, so the count is exact when the pin's path to cmp_s1 is
# short against the ring's period. Exception: bound of 10 ns from the pin, clock latency aside
# (under 1 % of the ring's shortest period: under 0.01 count).
set_max_delay -ignore_clock_latency 10 -from [get_ports cmp]
# Exception: no hold check on the asynchronous comparator input.
set_false_path -hold -from [get_ports cmp]

# rst_n is the asynchronous reset. While it is low, req and busy are clear, so en_ring is low
# and the ring is stopped: rst_n rises with clk at rest. Its recovery is checked within one clk
# period (input delay 0). Exception: no removal (hold) check, since clk does not run when rst_n
# rises.
set_false_path -hold -from [get_ports rst_n]

# wcode and scode are static trim pins, set before a conversion and never changed while clk
# runs; they feed only the segment and stack decoders (seg, sel). With input delay 0 and the
# outputs' 0 below, the decoders are bounded to one clk period. Exception: no hold check on
# static pins.
set_false_path -hold -from $static_in

# ---- Outputs: to the sensing cell, reference, comparator, ring and the macro's pins
# Each settles within one clk period of the edge that launches it (rst_cap, launched by the
# falling edge, within half a period): output delay 0. Load: 50 fF each, an estimate of the
# wire and the analog gates or the macro pin it drives.
set_output_delay 0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# ---- Electrical limits beside Liberty's (1.5 ns slew): fanout of 10 at most, so that slow-corner
# slews stay well inside the library's tables.
set_max_fanout 10 [current_design]
