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
tester does and gives the reading's error after the one-point trim. The reference's sixteen
stack codes (a binary bus) set a supply slope that rises with temperature as the count's need
does, so the codes trimmed at 27 °C hold the count's change between 1.62 and 1.98 V at 0 and
70 °C too; the count at 1.8 V still bows above both ends (see Supply compensation over
temperature). Between conversions the logic parks the bank at width code 0. Not built yet: the
core joined in one layout (`signoff/pending`, `layout-core`), and past the specification, a
second read-out on the same trim and several sites on one counter. `doc/datasheet.md` is the
datasheet.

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
`.ci/run` of commit cce8780 on 2026-12-25 (TERM unset, an empty HOME, CI=true, 8 cores),
green. Every drawn block, the comparator's configuration, the cross corners and the mismatch
population signed off (SIGNOFF PASS); the sensor ended SIGNOFF OPEN: its 16 specification rows
met and its 3 faults caught, and what failed stands in `signoff/pending`: the project's own
rows supply_error_cold and supply_error_hot (the 1.8 V count's bow, see Supply compensation over
temperature) and ref_need_match at ss and ff. It took 2293 s (38 min) of wall time
and 284.0 CPU-minutes (the `ci:` lines). Also open: the core's layout; the project's stretch
rows supply_error_fine, trim_error_3c, trip_count_match at 0 °C, ref_vref_min at ff, ref_settle,
supply_count_match and cross_cold_ratio at sf; the supply bench's logic current, which does not
converge in the time step; and CI's time.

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
| trimmed_count | ≥ 256 and ≤ 512 | counts | 432 |  |  |
| count_min | ≥ 5 | counts | 21 .. 4940 (8 points) | 12 .. 5408 (9 points) | 36 .. 3952 (9 points) |
| no_overflow | ≤ 0 | conversions | 0 | 0 | 0 |
| supply_error | ≤ 2.5 | degC | 0.8557 | 0.8864 | 0.7899 |
| supply_current | ≤ 6.7 | uA | 2.184 |  |  |
| offset_sigma | ≤ 4 | mV | 1.983 (sigma of 30 samples) |  |  |
| comparator_icmr | ≤ 0.8 | V |  | 0.37 |  |
| trip_agreement | ≤ 3 | % | 0 °C: 0.0649; 27 °C: 0.0146; 70 °C: 0.0397 |  |  |
| trim_error | ≤ 5 | degC | 3.369 | 3.049 | 3.26 |
| trim_error_3c (stretch) | ≤ 3 | degC | 3.369 | 3.049 | 3.26 |
| untrimmed_error (stretch) | printed | degC | 2.762 | 25.35 | 29.94 |
| resolution (stretch) | ≤ 2 | degC/count | 0.596 |  |  |
| logic_failures | ≤ 0 | checks | 0 |  |  |
| flow_setup_slack | ≥ 0 | ns | 9.42 |  |  |
| flow_hold_slack | ≥ 0 | ns | 0.2119 |  |  |
| flow_drc | ≤ 0 | violations | 0 |  |  |
| flow_electrical | ≤ 0 | violations | 0 |  |  |
| sense_area (stretch) | printed | um2 | 1947 |  |  |
| comparator_area (stretch) | printed | um2 | 2184 |  |  |
| reference_area (stretch) | printed | um2 | 4315 |  |  |
| logic_area (stretch) | printed | um2 | 4692 |  |  |
| sense_ib0_t27 (stretch) | printed | pA | 33.11 | 4.609 | 259.3 |
| sense_vd (stretch) | printed | V | 0.4576 | 0.543 | 0.412 |
| sense_b (stretch) | ≤ 0.085 | 1/K | 0.07429 | 0.08287 | 0.06305 |
| sense_leak (stretch) | ≤ 2 | % | 0.103 | 0.594 | 0.07745 |
| sense_cvc (stretch) | printed | fF | 888 | 1093 | 798.1 |
| sense_idle_load (stretch) | ≤ 10 | % | 6.248 | 5.595 | 7.247 |
| sense_injection (stretch) | ≤ 0.2 | % | 0.1195 | 0.1057 | 0.1373 |
| ref_vref_min (stretch) | ≥ 0.85 | V | 0.9976 | 0.9825 | 0.7568 |
| ref_slope_lo (stretch) | printed | V/V | 0.4439 | 0.3953 | 0.5473 |
| ref_slope_hi (stretch) | printed | V/V | 0.851 | 0.6577 | 1.171 |
| ref_inb (stretch) | ≥ 40 and ≤ 300 | nA | 110 | 62.38 | 171 |
| ref_current (stretch) | ≤ 1.5 | uA | 0.2884 |  |  |
| ref_settle (stretch) | ≤ 64 | us | 221.5 | 471.2 | 60.58 |
| comp_delay_slow (stretch) | ≤ 0.5 | % | 0.04197 | 0.03677 | 0.05027 |
| comp_current (stretch) | ≤ 1500 | nA | 301.4 |  |  |
| comp_noise_temp (stretch) | ≤ 100 | mK | 1.759 | 1.642 | 1.972 |
| comp_cin (stretch) | printed | fF | 45.76 | 51.19 | 45.21 |
| comp_wake (stretch) | ≤ 10 | % | 0.07903 | 0.165 | 0.129 |
| ring_f_mhz (stretch) | ≥ 0.3 and ≤ 1 | MHz | 0.4746 | 0.3195 | 0.629 |
| ring_sf (stretch) | printed | 1/V | 1.186 | 1.579 | 0.9217 |
| ring_idd (stretch) | ≤ 2 | uA | 1.733 |  |  |
| ring_clk_rise (stretch) | ≤ 2 | ns | 0.874 | 1.279 | 0.727 |
| ring_clk_fall (stretch) | ≤ 2 | ns | 0.528 | 0.655 | 0.43 |
| edges_missed (stretch) | ≤ 0 | edges |  | 0 |  |
| logic_gates_failures | ≤ 0 | checks | 0 |  |  |
| flow_routed_failures (stretch) | ≤ 0 | checks | 0 |  |  |
| ref_need_match | ≤ 0.02 | V/V | 0.0064 | 0.0601 | 0.0334 |
| typical_count (stretch) | printed | counts | 78 |  |  |
| typical_reading (stretch) | printed | degC | 50.92 |  |  |
| typical_reading_error (stretch) | ≥ -5 and ≤ 5 | degC | 0.917 |  |  |
| cold_ratio (stretch) | ≤ 14 | ratio | 10.68 | 13.37 | 7.736 |
| supply_error_cold | ≤ 0.5 | degC | 0.8295 | 1.019 | 0.9586 |
| supply_error_cold_counts (stretch) | printed | degC | 0.838 | 1.032 | 0.9662 |
| supply_error_hot | ≤ 0.5 | degC | 0.7072 | 1.546 | 0.8046 |
| supply_error_hot_counts (stretch) | printed | degC | 0.5728 | 1.707 | 0.78 |
| supply_error_fine (stretch) | ≤ 0.3 | degC | 0.8557 | 0.8864 | 0.7899 |
| comp_vds_trip | ≥ 0.1 | V | 0.2254 | 0.2523 | 0.1988 |
| idle_current | ≤ 20 | nA | 8.869 |  |  |
| supply_count_match (stretch) | ≤ 1 | counts | 8 |  |  |
| trip_count_match (stretch) | ≤ 1 | counts | 0 .. 17 (3 points) |  |  |
| icmr_upper (stretch) | printed | V | 0 °C: 1.28; 0 °C: 1.71; 70 °C: 1.33; 70 °C: 1.76 | 0 °C: 1.25; 0 °C: 1.68; 70 °C: 1.31; 70 °C: 1.73 | 0 °C: 1.31; 0 °C: 1.71; 70 °C: 1.37; 70 °C: 1.8 |
| icmr_upper_margin | ≥ 0 | V | 0 °C: 0.1634; 0 °C: 0.3773; 70 °C: 0.2795; 70 °C: 0.5355 | 0 °C: 0.1421; 0 °C: 0.3525; 70 °C: 0.2606; 70 °C: 0.4971 | 0 °C: 0.1866; 0 °C: 0.3757; 70 °C: 0.3203; 70 °C: 0.5872 |
| btable_current | ≤ 0 | fields | 0 | 0 | 0 |
| btable_b_error (stretch) | ≥ -4 and ≤ 4 | % | -1.329 | -2.003 | -0.118 |
| model_conversion_match (stretch) | ≤ 0.5 | degC | 0 .. 0.0424 (2 points) | 0 .. 0.0164 (2 points) | 0 .. 0.0366 (2 points) |
| model_interp_check (stretch) | ≤ 0.1 | degC | 0.0427 | 0.0429 | 0.0498 |
| error_curvature (stretch) | printed | degC | 2.357 | 2.092 | 2.365 |
| error_interpolation (stretch) | printed | degC | 1.003 | 0.7663 | 0.9647 |
| error_supply (stretch) | printed | degC | 0.919 | 1.102 | 1.017 |
| error_quantisation (stretch) | printed | degC | 0.2792 | 0.4071 | 0.1652 |
| error_noise (stretch) | ≤ 0.3 | degC | 0.0098 | 0.0165 | 0.0109 |

Rows with several points at one corner, by temperature (the conversion bench at tt, 1.8 V, trimmed codes): trip_count_match 17 / 2 / 0 counts at 0 / 27 / 70 °C (pending `trip-count-match-0C`), model_conversion_match 0.0424 / 0.0000 °C at 0 / 70 °C; the trip bench's trip_agreement as shown. The main job: 78 counts at 50 °C read as 50.92 °C.

### Supply compensation over temperature

Bench `need` (`benches/need.py`, the extracted blocks): at 0, 27 and 70 °C, the reference's
Vstack' over 1.62..1.98 V at every stack code beside the slope the count needs, from the bank's
I(u) and the ring's frequency at both supply ends. The code nearest the need at 27 °C, and its
Vstack' / need (V/V) at each temperature:

| corner | code | 0 °C | 27 °C | 70 °C | worst dev. at 0, 70 °C |
|---|---|---|---|---|---|
| tt | 5 | 0.520 / 0.526 | 0.611 / 0.617 | 0.764 / 0.770 | 0.0064 |
| ss | 11 | 0.599 / 0.564 | 0.716 / 0.711 | 0.908 / 0.848 | 0.0601 |
| ff | 2 | 0.475 / 0.458 | 0.547 / 0.555 | 0.669 / 0.703 | 0.0334 |

The conversions at the trimmed codes (bench `conversion`, counts before rounding at 0 and 70 °C,
rounded at 27 °C), as temperature: the ends, ln N(1.98 V)/N(1.62 V), and the bow of the 1.8 V
count above their geometric mean (°C):

| corner | ends 0 °C | bow 0 °C | ends 27 °C | bow 27 °C | ends 70 °C | bow 70 °C |
|---|---|---|---|---|---|---|
| tt | +0.072 | +0.793 | +0.061 | +0.825 | -0.340 | +0.537 |
| ss | -0.236 | +0.901 | -0.032 | +0.871 | -1.546 | +0.471 |
| ff | -0.282 | +0.817 | +0.062 | +0.759 | +0.283 | +0.663 |

The ends stay within 0.35 °C at every point but ss at 70 °C (−1.55 °C, on 12 and 13 counts); the
bow of the 1.8 V count, 0.47 to 0.90 °C at every point, is what holds supply_error at 27 °C and
the rows supply_error_cold and supply_error_hot (pending) over their limits: the sink's
current rises 18× across the supply range and Vstack' with it (0.44 / 0.61 / 0.85 V/V at 1.62 /
1.8 / 1.98 V, tt, 27 °C), while the need falls with the ring's S_f (ALSIS design failures,
"The stack's slope rises within the supply range").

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
| cross_trimmed_count | ≥ 256 and ≤ 512 | counts | 352 | 466 |
| cross_count_min (stretch) | ≥ 5 | counts | 9 .. 5953 (2 points) | 37 .. 2857 (2 points) |
| cross_no_overflow (stretch) | ≤ 0 | conversions | 0 | 0 |
| cross_supply_error (stretch) | ≤ 2.5 | degC | 0.6922 | 1.395 |
| cross_cold_ratio (stretch) | ≤ 14 | ratio | 16.91 | 6.131 |
| cross_wcode (stretch) | printed | code | 10 | 0 |
| cross_scode (stretch) | printed | code | 1 | 15 |
| cross_btable_current | ≤ 0 | fields | 0 | 0 |

Both trim into the window with no overflow cold; fs trims to the top stack code, 15. sf's
cold ratio misses the project's budget of 14 (pending `cross-cold-ratio-sf`): its bank's local
B is past the 0.085 /K the budget assumes.

**Mismatch** (`signoff/alsis_mismatch.toml`: eight dice of the kit's tt_mm models, signoff's
fixed seed a sample, every reference sink unit its own instance; each die trimmed at 27 °C by
`model/trim.py`):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| width, stack | 4, 3 | 4, 5 | 4, 6 | 4, 6 | 4, 5 | 4, 5 | 4, 4 | 4, 6 |
| count_trimmed (256..512) | 394 | 452 | 384 | 461 | 404 | 433 | 409 | 461 |
| mismatch_supply_error (°C, ≤ 2.5, stretch) | 0.782 | 0.785 | 0.802 | 0.768 | 0.791 | 0.792 | 0.813 | 0.824 |

**The drawn blocks**, each by its own configuration (`signoff/alsis_sense.toml`,
`alsis_comp.toml`, `alsis_ref.toml`, `alsis_ring.toml`: drc and lvs clean, pex, and one row on
the extracted block alone; pictures generated from each GDS by `doc/layout_png.py`):

| block | area (µm²) | its row | tt | ss | ff | layout |
|---|---|---|---|---|---|---|
| alsis_sense (bank of 2048 fingers in 34 rows, 0.8 pF MIM over the upper rows) | 1947 | sense_idle_load_block | 6.248 | 5.595 | 7.247 | `doc/alsis_sense_layout.png` |
| alsis_comp (pair and mirror ABBA with dummies) | 2184 | comp_icmr_block |  | 0.37 |  | `doc/alsis_comp_layout.png` |
| alsis_ref (186 sink units in 8 columns of 24, bits spread point-symmetric about the mirror input in a ring of dummies; the eight pfets of the divider side by side; the diode in its own p-well over deep n-well) | 4315 | ref_vref_min_block |  | 0.9825 |  | `doc/alsis_ref_layout.png` |
| alsis_ring (five stages in slices 0 4 1 3 2 and the edge stage, a 0.2 pF MIM over each stage) | 2785 | ring_f_block | 0.4746 | 0.3195 | 0.629 | `doc/alsis_ring_layout.png` |

**The ring oscillator, extracted beside its schematic** (`signoff sim signoff/alsis_ring.toml
ring_f --corner C --at temp=T`, with and without `--schematic`, 50 fF on CLK, at the corner's
supply: tt 1.8 V, ss 1.62 V, ff 1.98 V; commit 52562b9; the ring has not changed since), MHz:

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
| tt | 4, 5 | 430 | 0.077295 | 1.779 |
| ss | 7, 11 | 376 | 0.086174 | 1.425 |
| ff | 1, 2 | 487 | 0.066312 | 1.787 |
| sf | 10, 1 | 350 | 0.091830 | 1.672 |
| fs | 0, 15 | 466 | 0.062063 | 1.153 |

**Net supply slope of the count**, ln(N(1.98 V)/N(1.62 V))/0.36 V at 27 °C, for each stack code
the trim measured (the trims of `conversion` at tt, ss, ff and `cross` at sf, fs, at the width
of step 1), %/V, and the code each trim kept:

| stack code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 |  |  |  | +8.26 |  |
| 1 |  |  |  | -2.73 |  |
| 2 |  |  | +1.20 |  |  |
| 3 |  |  | -6.87 |  |  |
| 5 | +1.38 | +26.74 | -21.48 | -40.22 | +46.13 |
| 6 | -4.94 | +22.35 | -29.12 | -47.70 | +41.64 |
| 10 |  | +3.13 |  |  |  |
| 11 |  | -0.80 |  |  |  |
| 15 |  |  |  |  | +6.33 |
| trimmed (width, stack, count) | 4, 5, 432 | 7, 11, 377 | 1, 2, 488 | 10, 1, 352 | 0, 15, 466 |

### CI time

The aim: at most 30 minutes of wall time on 8 cores, 160 CPU-minutes in all and 15 minutes
of one-core stages. This run: 38 min of wall time and 284.0 CPU-minutes, both missed
(pending `ci-time`: on 2 cores that is at least 142 minutes of CI's 120); one-core stages
about 3.7 min (met: the logic, layouts and extractions before the tests 15 s,
the flow bench 107 s, the four blocks' drc, lvs and pex 101 s). The previous clean-clone
run, 52562b9, took 23 min and 182.3 CPU-minutes.

The redesigned reference costs most of the difference: its 186 sink units, each its own
instance in the mismatch population, and its weak divider make every conversion of the core
slower, and the mismatch population's ngspice seconds rose about threefold; the trims now start
at the typical die's stack codes, 5 and 6. 77 % of the ngspice seconds below are
conversions of the whole core (the conversion bench's trims and cold points at tt, ss, ff,
the mismatch population's eight trims, the cross corners'). Three attempts on CI time are
recorded in ALSIS design failures, "CI took 93 minutes of its 120 on 8 cores".

Each configuration's checks, and each bench's wall span at each corner (first to last file
written in its run folder; runs overlap and wait for core slots, so the spans add to more than
the wall time). Written by `doc/ci_times.py` from the run's folders (generated):

| configuration | verdict | check seconds |
|---|---|---|
| alsis | OPEN | spec 1366, faults 401 |
| alsis_comp | PASS | drc 18, lvs 2, pex 2, spec 32 |
| alsis_cross | PASS | spec 1116, faults 122 |
| alsis_mismatch | PASS | spec 2278 |
| alsis_ref | PASS | drc 16, lvs 4, pex 4, spec 61, faults 4 |
| alsis_ring | PASS | drc 16, lvs 2, pex 2, spec 38 |
| alsis_sense | PASS | drc 19, lvs 9, pex 8, spec 18 |

| configuration | bench or fault | corner: wall span / ngspice seconds | ngspice seconds |
|---|---|---|---|
| alsis | comp_cin | ff: 0 / 0; ss: 0 / 0; tt: 0 / 0 | 1 |
| alsis | comp_current | tt: 1 / 1 | 1 |
| alsis | comp_delay | ff: 2 / 2; ss: 3 / 3; tt: 3 / 3 | 8 |
| alsis | comp_noise | ff: 5 / 5; ss: 7 / 7; tt: 6 / 6 | 18 |
| alsis | comp_wake | ff: 7 / 7; ss: 7 / 7; tt: 6 / 6 | 21 |
| alsis | conversion | ff: 1276 / 1412; ss: 1186 / 1774; tt: 581 / 1426 | 4612 |
| alsis | edges | ss: 918 / 906 | 906 |
| alsis | flow | tt: 107 / 0 | 0 |
| alsis | icmr | 13 samples: 12..26 / 12..26 | 208 |
| alsis | logic | tt: 3 / 0 | 0 |
| alsis | model | ff: 1032 / 351; ss: 1080 / 336; tt: 1017 / 184 | 871 |
| alsis | need | ff: 396 / 11; ss: 71 / 13; tt: 221 / 11 | 35 |
| alsis | offset | 30 samples: 1..2 / 1..2 | 45 |
| alsis | ref_vstack | ff: 13 / 13; ss: 11 / 11; tt: 16 / 16 | 40 |
| alsis | ring_f | ff: 10 / 10; ss: 16 / 16; tt: 12 / 12 | 38 |
| alsis | sense_cvc | ff: 2 / 2; ss: 2 / 2; tt: 1 / 1 | 5 |
| alsis | sense_ibank | ff: 2 / 2; ss: 1 / 1; tt: 2 / 2 | 5 |
| alsis | supply | tt: 524 / 500 | 500 |
| alsis | trip | tt_temp_0: 33 / 26; tt_temp_27: 81 / 23; tt_temp_70: 186 / 31 | 80 |
| alsis | fault btable_typical_b | btable_typical_b: 227 / 0 | 0 |
| alsis | fault comparator_never_trips | comparator_never_trips: 50 / 0 | 0 |
| alsis | fault counter_enable_undelayed | counter_enable_undelayed: 4 / 0 | 0 |
| alsis_comp | icmr | ss: 29 / 29 | 29 |
| alsis_cross | cross | fs: 508 / 603; sf: 1082 / 1342 | 1945 |
| alsis_cross | model | fs: 1054 / 212; sf: 1103 / 252 | 465 |
| alsis_cross | fault sense_mim_narrow | sense_mim_narrow: 121 / 333 | 333 |
| alsis_mismatch | mismatch | tt_sample_1: 2223 / 1091; tt_sample_2: 2132 / 754; tt_sample_3: 1953 / 893; tt_sample_4: 2049 / 752; tt_sample_5: 2078 / 669; tt_sample_6: 2264 / 949; tt_sample_7: 2168 / 905; tt_sample_8: 2059 / 781 | 6794 |
| alsis_ref | ref_vstack | ss: 57 / 57 | 57 |
| alsis_ref | fault ref_diode_on_source | ref_diode_on_source: 4 / 0 | 0 |
| alsis_ring | ring_f | ff: 25 / 25; ss: 36 / 36; tt: 30 / 30 | 90 |
| alsis_sense | sense_cvc | ff: 8 / 8; ss: 10 / 10; tt: 8 / 8 | 26 |

ngspice seconds in all: 17133 (285.6 CPU-minutes).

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
