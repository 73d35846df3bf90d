# ALSIS: leakage-current temperature sensor macro on SKY130

ALSIS is a hard macro that reads die temperature beside an image-sensor pixel array: 0 to 70 °C
to ±5 °C after a one-point trim at 27 °C, from 1.62 to 1.98 V, with no bandgap and no external
reference, small and frugal enough to repeat at several sites. A bank of off pfets charges a MIM
capacitor from ground; a comparator trips when the capacitor reaches VREF = VDD − Vstack; a ring
oscillator clocks a 13-bit counter for the charge time. Leakage rises with temperature, so the
count falls: count ≈ A·exp(−B·T). The supply dependence is cancelled by ratio: the stack code
picks how fast Vstack rises with VDD, against the bank's DIBL and the ring's supply slope.

All four analog blocks are drawn (`layout/`, Magic with the kit's device generators), each with
its own sign-off (drc, lvs, pex and one row), and every bench simulates them extracted
(capacitance only). The conversion logic is hardened by OpenROAD-flow-scripts. A model of errors
and noise, fed by block simulations of the extracted blocks, trims each corner's die as the
tester does and gives the reading's error after the one-point trim. Not built yet: the core
joined in one layout (`signoff/pending`, `layout-core`), and past the specification, supply
compensation held over temperature, a second read-out on the same trim and several sites on one
counter. `doc/datasheet.md` is the datasheet.

## Block diagram

```
                         VDD 1.62..1.98 V
   wcode[3:0] ──┐                                        ┌── count[12:0]
   scode[3:0] ──┤   ┌──────────────────────────────────┐ ├── done
   start ───────┼──►│ alsis_ctrl  (rtl/alsis_ctrl.sv)  │─┴── overflow
   rst_n ───────┘   │ request latch, 2-flop syncs,     │
                    │ settle count, 13-bit counter,    │
                    │ width and stack decoders         │
                    └─┬──────┬──────┬────────┬─────▲──▲┘
              RSTCAP,SEG1..10│   EN  SEL0..3 ENRING│  │CMP
                      │      │      │        │  CLK│  │
                ┌─────▼──────┴┐ ┌───▼────────▼┐ ┌──┴──┴──────┐
                │ alsis_sense │ │ alsis_ref   │ │ alsis_ring │
                │ off-pfet    │ │ diode nfet  │ │ 5 stacked  │
                │ bank 2^k,   │ │ over a sink │ │ stages +   │
                │ 0.8 pF MIM, │ │ rising with │ │ edge stage │
                │ reset stack │ │ VDD; NB     │ └────────────┘
                └──────┬──────┘ └──┬───────┬──┘
                       │VC     VREF│       │NB
                     ┌─▼───────────▼───────▼─┐
                     │ alsis_comp            │──► CMP
                     │ nfet pair, pfet load, │
                     │ inverter output       │
                     └───────────────────────┘
```

`top/alsis_core.spice` joins the four analog blocks (`cells/`, one block a file); the logic runs
beside it, co-simulated from the RTL through ngspice's d_cosim, or as sky130_fd_sc_hd cells in
SPICE (Yosys, `flow/gates.tcl`) for the supply and edges benches, and as a Verilog netlist for
the logic bench's gate-level run.

## Results

Every figure in this section comes from one run unless it names another: a clean clone's
`.ci/run` of commit 52562b9 on 2026-12-25 (TERM unset, an empty HOME, CI=true, 8 cores),
green: every configuration SIGNOFF PASS. The sensor met its 16 binding items (the
specification's rows) and caught its 3 faults; the cross corners and the mismatch population
met their binding rows, the cross corners caught their fault; each drawn block passed drc, lvs,
pex and its row, and the reference caught its layout fault. It took 1405 s (23
min) of wall time and 182.3 CPU-minutes (the `ci:` lines). What stands open in
`signoff/pending`: the core's layout; the project's own rows trim_error_3c at tt and ff,
trip_count_match at 0 °C, ref_vref_min at ff and cross_cold_ratio at sf; the supply bench's
logic current, which reads −0.077 µA and does not converge in the time step (so supply_current
reads 2.858 µA where about 3.1 µA is expected, within its 6.7); and CI's CPU time.

**The sensor** (`signoff/alsis.toml`: the specification's locked rows, then the project's own,
marked stretch, which gate nothing). The conversion rows hold at 1.62, 1.8 and 1.98 V by 0, 27
and 70 °C after the trim at 27 °C (a count that two points share is listed once). The model's
rows (trim_error and the rows after it in the model bench) trim each corner's die on model
counts and read every count of a 1 K grid over 0..70 °C at the three supplies, with trim step
3's B and δ from the committed table with that corner's own entry left out; their error includes
three sigma of the comparator's noise. The main job's rows are the conversion bench's at tt: one
conversion at 50 °C, 1.8 V on the trimmed die, read in degrees. Table written by
`doc/results_table.py` from the run's `values.csv` (generated):

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| trimmed_count | ≥ 256 and ≤ 512 | counts | 353 |  |  |
| count_min | ≥ 5 | counts | 20 .. 3626 (9 points) | 11 .. 3746 (8 points) | 32 .. 2735 (8 points) |
| no_overflow | ≤ 0 | conversions | 0 | 0 | 0 |
| supply_error | ≤ 2.5 | degC | 0.5987 | 0.6192 | 0.5922 |
| supply_current | ≤ 6.7 | uA | 2.858 |  |  |
| offset_sigma | ≤ 4 | mV | 1.983 (sigma of 30 samples) |  |  |
| comparator_icmr | ≤ 0.8 | V |  | 0.37 |  |
| trip_agreement | ≤ 3 | % | 0 °C: 0.0094; 27 °C: 0.001; 70 °C: 0.045 |  |  |
| trim_error | ≤ 5 | degC | 3.054 | 2.785 | 3.442 |
| trim_error_3c (stretch) | ≤ 3 | degC | 3.054 | 2.785 | 3.442 |
| untrimmed_error (stretch) | printed | degC | 2.972 | 27.75 | 31.06 |
| resolution (stretch) | ≤ 2 | degC/count | 0.6549 |  |  |
| logic_failures | ≤ 0 | checks | 0 |  |  |
| flow_setup_slack | ≥ 0 | ns | 9.42 |  |  |
| flow_hold_slack | ≥ 0 | ns | 0.2145 |  |  |
| flow_drc | ≤ 0 | violations | 0 |  |  |
| flow_electrical | ≤ 0 | violations | 0 |  |  |
| sense_area (stretch) | printed | um2 | 1947 |  |  |
| comparator_area (stretch) | printed | um2 | 2184 |  |  |
| reference_area (stretch) | printed | um2 | 3114 |  |  |
| logic_area (stretch) | printed | um2 | 4692 |  |  |
| sense_ib0_t27 (stretch) | printed | pA | 33.11 | 4.609 | 259.3 |
| sense_vd (stretch) | printed | V | 0.4576 | 0.543 | 0.412 |
| sense_b (stretch) | ≤ 0.085 | 1/K | 0.07429 | 0.08287 | 0.06305 |
| sense_leak (stretch) | ≤ 2 | % | 0.103 | 0.594 | 0.07745 |
| sense_cvc (stretch) | printed | fF | 888 | 1093 | 798.1 |
| sense_idle_load (stretch) | ≤ 10 | % | 6.248 | 5.595 | 7.247 |
| sense_injection (stretch) | ≤ 0.2 | % | 0.1195 | 0.1057 | 0.1373 |
| ref_vref_min (stretch) | ≥ 0.85 | V | 0.8763 | 0.8554 | 0.8215 |
| ref_slope_lo (stretch) | printed | V/V | 0.3869 | 0.378 | 0.3936 |
| ref_slope_hi (stretch) | printed | V/V | 0.8534 | 0.7937 | 0.9231 |
| ref_inb (stretch) | ≥ 40 and ≤ 300 | nA | 110 | 62.38 | 171 |
| ref_current (stretch) | ≤ 1.5 | uA | 0.9919 |  |  |
| ref_settle (stretch) | ≤ 64 | us | 1.624 | 4.174 | 0.8215 |
| comp_delay_slow (stretch) | ≤ 0.5 | % | 0.04197 | 0.03677 | 0.05027 |
| comp_current (stretch) | ≤ 1500 | nA | 301.4 |  |  |
| comp_noise_temp (stretch) | ≤ 100 | mK | 1.759 | 1.642 | 1.972 |
| comp_cin (stretch) | printed | fF | 45.76 | 51.19 | 45.21 |
| comp_wake (stretch) | ≤ 10 | % | 0.02909 | 0.08814 | 0.1917 |
| ring_f_mhz (stretch) | ≥ 0.3 and ≤ 1 | MHz | 0.4746 | 0.3195 | 0.629 |
| ring_sf (stretch) | printed | 1/V | 1.186 | 1.579 | 0.9217 |
| ring_idd (stretch) | ≤ 2 | uA | 1.733 |  |  |
| ring_clk_rise (stretch) | ≤ 2 | ns | 0.874 | 1.279 | 0.727 |
| ring_clk_fall (stretch) | ≤ 2 | ns | 0.528 | 0.655 | 0.43 |
| edges_missed (stretch) | ≤ 0 | edges |  | 0 |  |
| logic_gates_failures | ≤ 0 | checks | 0 |  |  |
| flow_routed_failures (stretch) | ≤ 0 | checks | 0 |  |  |
| typical_count (stretch) | printed | counts | 70 |  |  |
| typical_reading (stretch) | printed | degC | 51.18 |  |  |
| typical_reading_error (stretch) | ≥ -5 and ≤ 5 | degC | 1.179 |  |  |
| cold_ratio (stretch) | ≤ 14 | ratio | 10.12 | 13.05 | 7.432 |
| supply_count_match (stretch) | ≤ 1 | counts | 0 |  |  |
| trip_count_match (stretch) | ≤ 1 | counts | 0 .. 14 (3 points) |  |  |
| btable_current | ≤ 0 | fields | 0 | 0 | 0 |
| btable_b_error (stretch) | ≥ -4 and ≤ 4 | % | -0.216 | -1.087 | -0.703 |
| model_conversion_match (stretch) | ≤ 0.5 | degC | 0 .. 0.0499 (2 points) | 0 .. 0.0597 (2 points) | 0 .. 0.0461 (2 points) |
| model_interp_check (stretch) | ≤ 0.1 | degC | 0.0174 | 0.0186 | 0.0163 |
| error_curvature (stretch) | printed | degC | 2.442 | 2.164 | 2.385 |
| error_interpolation (stretch) | printed | degC | 0.6128 | 0.4021 | 0.5585 |
| error_supply (stretch) | printed | degC | 1.151 | 1.57 | 1.396 |
| error_quantisation (stretch) | printed | degC | 0.3671 | 0.4589 | 0.2262 |
| error_noise (stretch) | ≤ 0.3 | degC | 0.0115 | 0.0102 | 0.013 |

Rows with several points at one corner, by temperature (the conversion bench at tt, 1.8 V,
trimmed codes): trip_count_match 14 / 1 / 0 counts at 0 / 27 / 70 °C (pending
`trip-count-match-0C`), model_conversion_match 0.0499 / 0 °C at 0 / 70 °C; the trip bench's
trip_agreement as shown. The main job: 70 counts at 50 °C read as 51.18 °C (B 0.07288 /K and
δ +1.980 °C from the table, N27 353).

## Commands

The main job: a typical die trimmed at 27 °C (steps 1, 2, 1′ by co-simulated conversions of the
extracted blocks, step 3 from the B table), then one conversion at 50 °C read in degrees beside
the simulated temperature (`dev/alsis_main.toml`):

    make convert

The tests: every configuration in `signoff/` side by side, each report printed whole (`.ci/run`
installs what else it uses, calls this, and prints its wall and CPU time, then the pending
list):

    make test

`make test` needs `signoff`, the project's sign-off command (on this machine's PATH), and
ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts, Magic, netgen and
KLayout. The last line of each `signoff run` decides: only SIGNOFF PASS is signed off. What is
not met or not built yet stands in `signoff/pending` with its reason. `make btable` rebuilds the
B table, `make flow` runs the logic's flow alone, `make plots` redraws the layout pictures in
`doc/` (the datasheet's curves come from `doc/plots.py` on a run's folders). The configurations in `dev/` are working configurations, outside the sign-off: `make
test` does not run them.

## More results

**Cross corners** (`signoff/alsis_cross.toml`, sf and fs, the same netlists; bench `cross` trims
the die at 27 °C, then converts at 0 °C, 1.62 V and 70 °C, 1.98 V; the model bench adds each
corner's B table entry):

| row | limit | unit | sf | fs |
|---|---|---|---|---|
| cross_trimmed_count | ≥ 256 and ≤ 512 | counts | 444 | 332 |
| cross_count_min (stretch) | ≥ 5 | counts | 14 .. 7183 (2 points) | 34 .. 2037 (2 points) |
| cross_no_overflow (stretch) | ≤ 0 | conversions | 0 | 0 |
| cross_supply_error (stretch) | ≤ 2.5 | degC | 0.3407 | 0.5555 |
| cross_cold_ratio (stretch) | ≤ 14 | ratio | 16.18 | 6.136 |
| cross_wcode (stretch) | printed | code | 9 | 0 |
| cross_scode (stretch) | printed | code | 3 | 7 |
| cross_btable_current | ≤ 0 | fields | 0 | 0 |

Both trim into the window with no overflow cold. sf's cold ratio misses the project's
budget of 14 (pending `cross-cold-ratio-sf`): its bank's local B, 0.094 /K, is past the 0.085
the budget assumes. Its cold count stands 12 % under the counter's 8191, so an sf die trimmed
above 506 counts would overflow at 0 °C, 1.62 V.

**Mismatch** (`signoff/alsis_mismatch.toml`: eight dice of the kit's tt_mm models, signoff's
fixed seed a sample, every reference sink unit its own instance; each die trimmed at 27 °C by
`model/trim.py`):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| width, stack | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 |
| count_trimmed (256..512) | 322 | 366 | 324 | 363 | 322 | 347 | 328 | 373 |
| mismatch_supply_error (°C, ≤ 2.5, stretch) | 0.537 | 0.579 | 0.620 | 0.434 | 0.578 | 0.535 | 0.525 | 0.528 |

**The drawn blocks**, each by its own configuration (`signoff/alsis_sense.toml`,
`alsis_comp.toml`, `alsis_ref.toml`, `alsis_ring.toml`: drc and lvs clean, pex, and one row on
the extracted block alone; pictures generated from each GDS by `doc/layout_png.py`):

| block | area (µm²) | its row | tt | ss | ff | layout |
|---|---|---|---|---|---|---|
| alsis_sense (bank of 2048 fingers in 34 rows, 0.8 pF MIM over the upper rows) | 1947 | sense_idle_load_block | 6.248 | 5.595 | 7.247 | `doc/alsis_sense_layout.png` |
| alsis_comp (pair and mirror ABBA with dummies) | 2184 | comp_icmr_block |  | 0.37 |  | `doc/alsis_comp_layout.png` |
| alsis_ref (70 sink units in a mirrored double column, the diode in its own p-well over deep n-well) | 3114 | ref_vref_min_block |  | 0.8554 |  | `doc/alsis_ref_layout.png` |
| alsis_ring (five stages in slices 0 4 1 3 2 and the edge stage, a 0.2 pF MIM over each stage) | 2785 | ring_f_block | 0.4746 | 0.3195 | 0.629 | `doc/alsis_ring_layout.png` |

**The ring oscillator, extracted beside its schematic** (`signoff sim signoff/alsis_ring.toml
ring_f --corner C --at temp=T`, with and without `--schematic`, 50 fF on CLK, at the corner's
supply: tt 1.8 V, ss 1.62 V, ff 1.98 V; commit 52562b9, after that run), MHz:

| corner, supply | 0 °C | 27 °C | 70 °C |
|---|---|---|---|
| tt, 1.8 V | 0.5074 (sch. 0.5559) | 0.4746 (sch. 0.5188) | 0.4330 (sch. 0.4743) |
| ss, 1.62 V | 0.3195 (sch. 0.3492) | 0.3030 (sch. 0.3303) | 0.2827 (sch. 0.3076) |
| ff, 1.98 V | 0.7526 (sch. 0.8277) | 0.6953 (sch. 0.7670) | 0.6290 (sch. 0.6892) |

The extracted ring runs 8 to 9 % slower than its schematic (ALSIS design failures, "Extracted
ring 8 to 9 % slower than its schematic"); every count and trim above follows the extracted ring.
At ss, 70 °C, off the sign-off corners, it falls below the 0.3 MHz budget of row ring_f_block.

**Trim step 3, the B table** (`model/btable.csv`, generated by `model/btable.py` from the model
bench's entries at tt, ss, ff, sf and fs; `make btable` rebuilds it; every model bench compares
its own rebuilt entry with the committed one, row btable_current). Key: the room count referred
to unit width, ln N27 + wcode·ln 2; B and δ piecewise linear in the key.

| process | width, stack | N27 | B (1/K) | δ (°C) |
|---|---|---|---|---|
| tt | 4, 4 | 352 | 0.072871 | 1.980 |
| ss | 7, 6 | 286 | 0.081970 | 1.790 |
| ff | 1, 4 | 367 | 0.062637 | 2.185 |
| sf | 9, 3 | 444 | 0.089087 | 1.789 |
| fs | 0, 7 | 332 | 0.058041 | 1.753 |

**Net supply slope of the count**, ln(N(1.98 V)/N(1.62 V))/0.36 V at 27 °C, for each stack code
the trim measured (the trims of `conversion` at tt, ss, ff and `cross` at sf, fs, at the width
of step 1), %/V. The stack code moves it through zero at all five process corners:

| stack code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 2 |  |  |  | +8.55 |  |
| 3 |  |  | +9.15 | -1.29 |  |
| 4 | +8.12 | +29.44 | -7.74 | -20.59 | +45.40 |
| 5 | -13.60 | +11.11 | -29.73 | -44.93 | +27.95 |
| 6 |  | -6.06 |  |  | +11.99 |
| 7 |  |  |  |  | -2.58 |
| trimmed (width, stack, count) | 4, 4, 353 | 7, 6, 287 | 1, 4, 368 | 9, 3, 444 | 0, 7, 332 |

### CI time

The aim: at most 30 minutes of wall time on 8 cores, 160 CPU-minutes in all and 15 minutes
of one-core stages. This run: 23 min of wall time (met); 182.3 CPU-minutes (missed,
pending `ci-time`: on 2 cores that is at least 91 minutes of CI's 120); one-core stages
about 3.2 min (met: the logic, layouts and extractions before the tests 13 s,
the flow bench 102 s, the four blocks' drc, lvs and pex 76 s). The measured
baseline was 65.7 minutes and 444 CPU-minutes (clean clone of b4f3313; "CI time: the measured
baseline"); the last run before this work, eae9ff5, took 93 minutes.

What holds the CPU time is the transistor-level conversion of the whole core: 69 % of the
ngspice seconds below are conversions (the conversion bench's trims and cold points at tt, ss,
ff, the mismatch population's eight trims, the cross corners'). A conversion at 0 °C runs 2000
to 7200 ring periods at about 73 time steps a period, 120 to 440 s on one core, and cannot be
split; every row that needs one is the specification's or one of its budgets, and stays. Three
attempts are recorded in ALSIS design failures, "CI took 93 minutes of its 120 on 8 cores".

Each configuration's checks, and each bench's wall span at each corner (first to last file
written in its run folder; runs overlap and wait for core slots, so the spans add to more than
the wall time). Written by `doc/ci_times.py` from the run's folders (generated):

| configuration | verdict | check seconds |
|---|---|---|
| alsis | PASS | spec 1200, faults 191 |
| alsis_comp | PASS | drc 11, lvs 2, pex 2, spec 10 |
| alsis_cross | PASS | spec 1107, faults 185 |
| alsis_mismatch | PASS | spec 1390 |
| alsis_ref | PASS | drc 12, lvs 2, pex 2, spec 38, faults 2 |
| alsis_ring | PASS | drc 13, lvs 2, pex 2, spec 34 |
| alsis_sense | PASS | drc 16, lvs 7, pex 6, spec 12 |

| configuration | bench or fault | corner: wall span / ngspice seconds | ngspice seconds |
|---|---|---|---|
| alsis | comp_cin | ff: 1 / 1; ss: 0 / 0; tt: 0 / 0 | 2 |
| alsis | comp_current | tt: 1 / 1 | 1 |
| alsis | comp_delay | ff: 3 / 3; ss: 3 / 3; tt: 3 / 3 | 8 |
| alsis | comp_noise | ff: 6 / 6; ss: 11 / 11; tt: 7 / 7 | 25 |
| alsis | comp_wake | ff: 7 / 7; ss: 7 / 7; tt: 7 / 7 | 21 |
| alsis | conversion | ff: 601 / 921; ss: 922 / 1175; tt: 459 / 1084 | 3179 |
| alsis | edges | ss: 795 / 793 | 793 |
| alsis | flow | tt: 102 / 0 | 0 |
| alsis | icmr | ss: 6 / 6 | 6 |
| alsis | logic | tt: 3 / 0 | 0 |
| alsis | model | ff: 800 / 268; ss: 814 / 374; tt: 796 / 158 | 800 |
| alsis | offset | 30 samples: 1..2 / 1..2 | 43 |
| alsis | ref_vstack | ff: 16 / 16; ss: 25 / 25; tt: 17 / 17 | 58 |
| alsis | ring_f | ff: 10 / 10; ss: 15 / 15; tt: 12 / 12 | 38 |
| alsis | sense_cvc | ff: 2 / 2; ss: 1 / 1; tt: 1 / 1 | 4 |
| alsis | sense_ibank | ff: 1 / 1; ss: 1 / 1; tt: 2 / 2 | 4 |
| alsis | supply | tt: 396 / 395 | 395 |
| alsis | trip | tt_temp_0: 35 / 34; tt_temp_27: 33 / 33; tt_temp_70: 127 / 33 | 100 |
| alsis | fault btable_typical_b | btable_typical_b: 71 / 0 | 0 |
| alsis | fault comparator_never_trips | comparator_never_trips: 32 / 0 | 0 |
| alsis | fault counter_enable_undelayed | counter_enable_undelayed: 3 / 0 | 0 |
| alsis_comp | icmr | ss: 9 / 9 | 9 |
| alsis_cross | cross | fs: 687 / 572; sf: 1095 / 1143 | 1715 |
| alsis_cross | model | fs: 555 / 202; sf: 708 / 182 | 384 |
| alsis_cross | fault sense_mim_narrow | sense_mim_narrow: 185 / 380 | 380 |
| alsis_mismatch | mismatch | tt_sample_1: 1341 / 302; tt_sample_2: 1108 / 332; tt_sample_3: 1380 / 301; tt_sample_4: 1349 / 348; tt_sample_5: 1097 / 288; tt_sample_6: 1346 / 332; tt_sample_7: 1245 / 301; tt_sample_8: 1253 / 337 | 2542 |
| alsis_ref | ref_vstack | ss: 36 / 36 | 36 |
| alsis_ref | fault ref_diode_on_source | ref_diode_on_source: 2 / 0 | 0 |
| alsis_ring | ring_f | ff: 21 / 21; ss: 32 / 32; tt: 23 / 23 | 76 |
| alsis_sense | sense_cvc | ff: 4 / 4; ss: 5 / 5; tt: 5 / 5 | 15 |

ngspice seconds in all: 10635 (177.2 CPU-minutes).

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | the four analog leaf blocks, hand-written SPICE with the reason of each size beside it |
| `top/` | `alsis_core.spice`, the level above (included by benches, never listed as a cell) |
| `rtl/` | `alsis_ctrl.sv` (conversion control and counter), its d_cosim wrapper, its test bench, the wrapper that runs that bench on the synthesised netlist; `logic.mk` |
| `flow/` | Yosys synthesis to kit cells and the gate-level SPICE writer; the logic's OpenROAD-flow-scripts configuration and its per-corner timing script |
| `layout/` | one Magic drawing script a drawn block (`alsis_sense.tcl`, `alsis_comp.tcl`, `alsis_ref.tcl`, `alsis_ring.tcl`); `merged.mk` and `merge_parallel.py`, the project's extracted netlists (dummies dropped, parallel fingers merged) |
| `model/` | `trim.py` (the tester's trim, steps 1, 2, 1′ and 3, and the reading), `alsis_model.py` (the conversion model), `btable.py` and `btable.csv` (trim step 3's table and its generator) |
| `benches/` | ngspice decks and command benches; `convlib.py` runs conversions (one ngspice a core of the CPU affinity), `blocks.py` the block simulations that feed the model |
| `signoff/` | the configurations `make test` runs: `alsis.toml` (the sensor), `alsis_cross.toml` (cross corners), `alsis_mismatch.toml` (mismatch population), `alsis_sense.toml`, `alsis_comp.toml`, `alsis_ref.toml`, `alsis_ring.toml` (each drawn block); the locked limits, block parts, `pending` |
| `dev/` | working configurations outside the sign-off, the main job's among them |
| `tests/faults/` | deliberate test bugs, applied by the sign-off run to a copy of the project |
| `doc/` | `datasheet.md`, `failures.md` (design failures, cause and fix), `design_review.rst` (the review's findings, one row each), `results_table.py` and `ci_times.py` (generators of the tables above), `plots.py`, `layout_png.py` and the pictures they generate |
