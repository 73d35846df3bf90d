# ALSIS: leakage-current temperature sensor macro on SKY130

ALSIS is a hard macro that reads die temperature beside an image-sensor pixel array: 0 to 70 °C
to ±5 °C after a one-point trim at 27 °C, from 1.62 to 1.98 V, with no bandgap and no external
reference, small and frugal enough to repeat at several sites. A bank of off pfets charges a MIM
capacitor from ground; a comparator trips when the capacitor reaches VREF = VDD − Vstack; a ring
oscillator clocks a 13-bit counter for the charge time. Leakage rises with temperature, so the
count falls: count ≈ A·exp(−B·T). The supply dependence is cancelled by ratio: the stack code
picks how fast Vstack rises with VDD, against the bank's DIBL and the ring's supply slope.

This is the second cut: the first cut's circuit repaired after its review (design review,
"Review of the first cut", FC-1 to FC-6), its trim ranges widened to the kit's cross corners
(width code 0..10 on a two-device bank unit and a 0.8 pF MIM; stack ratios 1.5..8.5), tried
under mismatch on a population of trimmed dice, and its sensing cell, comparator and reference
drawn (`layout/`, Magic with the kit's device generators) and simulated extracted in every bench.
A model of errors and noise, fed by block simulations of the extracted blocks, trims each corner's
die as the tester does and gives the reading's error after the one-point trim, with step 3's B
table (`model/btable.csv`) judged leave-one-out; the conversion logic is hardened by
OpenROAD-flow-scripts; `doc/datasheet.md` is the datasheet. The ring oscillator and the core as
a whole are not drawn yet (`signoff/pending`).

## Block diagram

```
                         VDD 1.62..1.98 V
   wcode[3:0] ──┐                                        ┌── count[12:0]
   scode[2:0] ──┤   ┌──────────────────────────────────┐ ├── done
   start ───────┼──►│ alsis_ctrl  (rtl/alsis_ctrl.sv)  │─┴── overflow
   rst_n ───────┘   │ request latch, 2-flop syncs,     │
                    │ settle count, 13-bit counter,    │
                    │ width and stack decoders         │
                    └─┬──────┬──────┬────────┬─────▲──▲┘
              RSTCAP,SEG1..10│   EN  SEL0..7 ENRING│  │CMP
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
SPICE (Yosys, `flow/gates.tcl`) for the supply and edges benches, and as a Verilog netlist
for the logic bench's gate-level run.

## Results

Every figure below comes from one run, unless it names another: a clean clone's `.ci/run` (which
runs `make test`) of commit 0bd8bf5 on 2026-12-24, with TERM unset, an empty HOME and CI=true, on
8 cores. It was green ("ci: total 4013 s", 67 minutes): the three block configurations SIGNOFF
PASS (drc, lvs, pex and their rows), the cross corners SIGNOFF PASS (its binding trimmed-count
row; spec check 2468 s), and the sensor SIGNOFF OPEN (10 of 15 binding items met, the 5 that fail
all pending: trim_error and the four flow rows; faults 2 of 2; spec check 3553 s). Every extracted
figure of the table below is the same as in the earlier clean-clone run of d4a48f6 (TERM=dumb,
red on the cross configuration), compared row by row.

**The run of this issue's last commit of code.** A clean clone's `.ci/run` of commit eae9ff5 on
2026-12-24 (TERM unset, an empty HOME, CI=true, 8 cores) was green ("ci: total 5603 s", 93
minutes): the three block configurations SIGNOFF PASS, the cross corners SIGNOFF PASS (spec check
2979 s), and the sensor **SIGNOFF PASS**: all 16 binding items met, trim_error and the four flow
rows among them, and faults 3 of 3 (the new `btable_typical_b` failed trim_error at 8.37 °C at
ff; faults 639 s; spec check 4788 s). Its `doc/results_table.py` table, compared row by row by
script with the table below, is equal in every row but two: trip_agreement (shown, the block
runs' tolerances moved in this issue) and typical_count (the main job changed); every model,
B table, flow and main-job figure quoted in the sections after the table is the same in it.

In every bench the sensing cell, comparator and reference are their drawn layouts, extracted by
Magic (capacitance only; the sensing cell's 2048 bank fingers merged into one instance a segment by
`layout/merge_parallel.py`); the ring oscillator is its schematic, which is why signoff calls the
conversion rows "on the schematic". "sch." gives the same bench on the schematics of all four
blocks (`signoff sim signoff/alsis.toml BENCH --corner C --schematic`): the conversion bench at
tt, ss and ff, supply and trip at tt, run at commit b3e7a60 on 2026-12-24 (benches and cells as
in 0bd8bf5); the block benches and the typical conversion, run at d4a48f6 (cells and block decks
unchanged since, by `git diff`). The mismatch and edges benches were not rerun on the schematics,
so those cells show one figure. The table is written by `doc/results_table.py` from the runs'
`values.csv` (generated). Rows marked stretch are the project's own budgets; they gate nothing.
The conversion rows hold at 1.62, 1.8 and 1.98 V by 0, 27 and 70 °C after the trim at 27 °C
(where two points read the same count, the run lists it once). On the schematics the trim picks
the same codes as on the extracted blocks at every corner (tt 4, 4; ss 7, 6; ff 1, 3) and reads 359 / 280 / 415 counts.

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| trimmed_count | ≥ 256 and ≤ 512 | counts | 386 (sch. 359) |  |  |
| count_min | ≥ 5 | counts | 21 .. 3971 (9 points) (sch. 20 .. 3701 (9 points)) | 12 .. 4094 (8 points) (sch. 11 .. 3679 (7 points)) | 38 .. 3220 (9 points) (sch. 35 .. 3002 (9 points)) |
| no_overflow | ≤ 0 | conversions | 0 (sch. 0) | 0 (sch. 0) | 0 (sch. 0) |
| supply_error | ≤ 2.5 | degC | 0.5475 (sch. 0.552) | 0.6093 (sch. 0.5924) | 0.5959 (sch. 0.601) |
| supply_current | ≤ 6.7 | uA | 2.733 (sch. 2.731) |  |  |
| offset_sigma | ≤ 4 | mV | 1.949 (sigma of 30 samples) (sch. 2.242 (sigma of 30 samples)) |  |  |
| comparator_icmr | ≤ 0.8 | V |  | 0.37 (sch. 0.36) |  |
| trip_agreement | ≤ 3 | % | 0 °C: 0.0517; 27 °C: 0.0371; 70 °C: 0.0743 (run of eae9ff5; 0bd8bf5 read 0.002 / 0.0371 / 0.0741 before the block runs' tolerances moved) (sch. at b3e7a60: 0 °C: 0.0243; 27 °C: 0.0095; 70 °C: 0.0297) |  |  |
| logic_failures | ≤ 0 | checks | 0 |  |  |
| sense_area (stretch) | printed | um2 | 1947 |  |  |
| comparator_area (stretch) | printed | um2 | 2184 |  |  |
| reference_area (stretch) | printed | um2 | 3114 |  |  |
| sense_ib0_t27 (stretch) | printed | pA | 33.11 (sch. 33.11) | 4.609 (sch. 4.609) | 259.3 (sch. 259.3) |
| sense_vd (stretch) | printed | V | 0.4576 (sch. 0.4576) | 0.543 (sch. 0.543) | 0.412 (sch. 0.412) |
| sense_b (stretch) | ≤ 0.085 | 1/K | 0.07429 (sch. 0.07429) | 0.08287 (sch. 0.08287) | 0.06305 (sch. 0.06305) |
| sense_leak (stretch) | ≤ 2 | % | 0.103 (sch. 0.103) | 0.594 (sch. 0.594) | 0.07745 (sch. 0.07745) |
| sense_cvc (stretch) | printed | fF | 888 (sch. 829.8) | 1093 (sch. 932.4) | 798.1 (sch. 745.3) |
| sense_idle_load (stretch) | ≤ 10 | % | 6.248 (sch. 0.4777) | 5.595 (sch. 0.4687) | 7.247 (sch. 0.7024) |
| sense_injection (stretch) | ≤ 0.2 | % | 0.1195 (sch. 0.1047) | 0.1057 (sch. 0.08976) | 0.1373 (sch. 0.1228) |
| ref_vref_min (stretch) | ≥ 0.85 | V | 0.8763 (sch. 0.8763) | 0.8554 (sch. 0.8554) | 0.8215 (sch. 0.8215) |
| ref_slope_lo (stretch) | printed | V/V | 0.3869 (sch. 0.3869) | 0.378 (sch. 0.378) | 0.3936 (sch. 0.3936) |
| ref_slope_hi (stretch) | printed | V/V | 0.8534 (sch. 0.8534) | 0.7937 (sch. 0.7937) | 0.9231 (sch. 0.9231) |
| ref_inb (stretch) | ≥ 40 and ≤ 300 | nA | 110 (sch. 110) | 62.38 (sch. 62.38) | 171 (sch. 171) |
| ref_current (stretch) | ≤ 1.5 | uA | 0.9919 (sch. 0.9919) |  |  |
| ref_settle (stretch) | ≤ 64 | us | 1.624 (sch. 1.218) | 4.174 (sch. 3.119) | 0.8215 (sch. 0.6399) |
| comp_delay_slow (stretch) | ≤ 0.5 | % | 0.04197 (sch. 0.01101) | 0.03677 (sch. 0.008016) | 0.05027 (sch. 0.01617) |
| comp_current (stretch) | ≤ 1500 | nA | 301.4 (sch. 301.4) |  |  |
| comp_noise_temp (stretch) | ≤ 100 | mK | 1.759 (sch. 1.747) | 1.642 (sch. 1.632) | 1.972 (sch. 1.96) |
| comp_cin (stretch) | printed | fF | 45.76 (sch. 39.8) | 51.19 (sch. 43.72) | 45.21 (sch. 38.09) |
| comp_wake (stretch) | ≤ 10 | % | 0.02909 (sch. 0.0009268) | 0.08814 (sch. 0.001368) | 0.1061 (sch. 0.002264) |
| ring_f_mhz (stretch) | ≥ 0.3 and ≤ 1 | MHz | 0.5188 (sch. 0.5188) | 0.3492 (sch. 0.3492) | 0.6892 (sch. 0.6892) |
| ring_sf (stretch) | printed | 1/V | 1.151 (sch. 1.151) | 1.557 (sch. 1.557) | 0.9249 (sch. 0.9249) |
| ring_idd (stretch) | ≤ 2 | uA | 1.742 (sch. 1.742) |  |  |
| ring_clk_rise (stretch) | ≤ 2 | ns | 0.678 (sch. 0.678) | 0.962 (sch. 0.962) | 0.575 (sch. 0.575) |
| ring_clk_fall (stretch) | ≤ 2 | ns | 0.442 (sch. 0.442) | 0.544 (sch. 0.544) | 0.366 (sch. 0.366) |
| edges_missed (stretch) | ≤ 0 | edges |  | 0 |  |
| logic_gates_failures | ≤ 0 | checks | 0 |  |  |
| typical_count (stretch) | printed | counts | 76 (run of eae9ff5: the main job's conversion at 50 °C, trimmed codes; 0bd8bf5 read 420 at mid codes, 27 °C) |  |  |
| cold_ratio (stretch) | ≤ 14 | ratio | 10.17 (sch. 10.2) | 13.12 (sch. 13.14) | 7.22 (sch. 7.231) |
| supply_count_match (stretch) | ≤ 1 | counts | 0 (sch. 0) |  |  |
| trip_count_match (stretch) | ≤ 1 | counts | 0 °C: 11; 27 °C: 1; 70 °C: 0 (sch. 0 °C: 11; 27 °C: 1; 70 °C: 0) |  |  |
| mismatch_count_trimmed (stretch) | ≥ 256 and ≤ 512 | counts | 312 .. 483 (8 points) |  |  |
| mismatch_supply_error (stretch) | ≤ 2.5 | degC | 0.4814 .. 0.6327 (8 points) |  |  |
| mismatch_wcode (stretch) | printed | code | 4 .. 4 (8 points) |  |  |
| mismatch_scode (stretch) | printed | code | 4 .. 5 (8 points) |  |  |

Not measured by that run, since their benches came after it: the model's rows (trim_error,
trim_error_3c, untrimmed_error, resolution and the project's rows beside them), the flow's rows
(flow_setup_slack, flow_hold_slack, flow_drc, flow_electrical, logic_area) and the main job's
reading. They are below.

**Error after the one-point trim (model bench, `benches/model.py`).** `signoff sim
signoff/alsis.toml model --corner C` on 2026-12-24, commit 22a81e5 at tt and ff and 2defb3c at ss
(the later commit changed only a fallback that the tt and ff runs never took). Block simulations
of the extracted sensing cell, comparator and reference with the ring's schematic at nine
temperatures and three supplies feed the model; it trims the die by `model/trim.py` on model
counts, counting as the RTL does, and reads every count of the 1 K grid over 0..70 °C at 1.62, 1.8
and 1.98 V with step 3's B and δ taken from the committed table with that corner's own entry left
out (design review DR-10). The error includes three sigma of the comparator's noise.

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| trim_error | ≤ 5 | °C | 3.07 | 2.73 | 3.33 |
| trim_error_3c (stretch) | ≤ 3 | °C | 3.07 (missed) | 2.73 | 3.33 (missed) |
| untrimmed_error (printed) | | °C | 2.94 | 27.3 | 31.0 |
| resolution (stretch, tt) | ≤ 2 | °C/count | 0.60 | 0.95 | 0.43 |
| trimmed codes (width, stack), count at 27 °C | | | 4, 4, 385 | 7, 6, 311 | 1, 4, 405 |
| B from the table against the die's own (btable_b_error) | ±4 | % | −0.14 | −0.97 | −0.75 |
| error terms (DR-1): curvature | | °C | 2.44 | 2.15 | 2.37 |
| interpolation (the table's B and δ against the die's own) | | °C | 0.61 | 0.31 | 0.44 |
| supply residual (1.62 and 1.98 V against 1.8 V) | | °C | 1.11 | 1.55 | 1.40 |
| quantisation | | °C | 0.27 | 0.44 | 0.17 |
| noise, 3 σ (error_noise) | ≤ 0.3 | °C | 0.011 | 0.010 | 0.012 |
| the die's own best B and δ (the floor of the fit) | | °C | 2.94 | 2.53 | 2.79 |
| model_interp_check (14 and 50 °C simulated apart) | ≤ 0.1 | °C | 0.019 | 0.017 | 0.035 |
| btable_current (fields differing from the committed table) | ≤ 0 | fields | 0 | 0 | 0 |

The worst error lies at 0 °C at every corner (tt at 1.8 V, ss and ff at 1.62 V). The terms are
each the worst over the grid and do not add: they peak at different points. The untrimmed error
reads every corner's die at the typical die's codes with the typical entry's A, B and δ; at tt
that is the die's own entry. Trim_error_3c misses at tt and ff (pending `trim-error-3c`): the
die's own best fit already leaves 2.94 and 2.79 °C there.

**Trim step 3, the B table** (`model/btable.csv`, generated by `model/btable.py` from the model
bench's entries at tt, ss, ff and, from `signoff/alsis_cross.toml`, sf and fs; `make btable`
rebuilds it; every model bench compares its own rebuilt entry with the committed one). Key: the
room count referred to unit width, ln N27 + wcode·ln 2; B and δ piecewise linear in the key. The
generator scores every candidate leave-one-out: referring the count to the stack code as well
predicted B worse (ff −2.58 %, fs +3.65 %) than width alone (ff −0.74 %, fs +1.12 %).

| process | width, stack | N27 | B (1/K) | δ (°C) |
|---|---|---|---|---|
| tt | 4, 4 | 385 | 0.072949 | 2.017 |
| ss | 7, 6 | 311 | 0.082064 | 1.781 |
| ff | 1, 4 | 405 | 0.062830 | 2.122 |
| sf | 9, 3 | 485 | 0.089424 | 1.791 |
| fs | 0, 7 | 363 | 0.058174 | 1.768 |

The model trims ff to stack 4 where the transistor conversions trim it to stack 3: the two codes'
spreads lie within 0.004 in ln (conversion bench: 0.0389 at code 3, 0.0428 at code 4), and the
model's net supply slope at those codes reads +9.3 and −7.9 %/V against the conversions' +7.7
and −9.1 %/V.

**The main job** (`make convert`: `signoff sim signoff/alsis.toml typical --corner tt`, commit
86f756e, 2026-12-24): a tt die trimmed at 27 °C by co-simulated conversions (width 4, stack 4,
386 counts), step 3 from the committed table (B 0.07296 /K, δ +2.017 °C), then one conversion at
50 °C, 1.8 V: 76 counts, read as 51.29 °C (+1.29 °C).

**The logic hardened** (bench `flow`, `benches/flow.py`: OpenROAD-flow-scripts on sky130hd,
`flow/config.mk`; `signoff sim signoff/alsis.toml flow` on the files of commit 9f3b5aa): the SDC
clocks the logic at 300 ns, four times faster than the ring's fastest period (1.208 µs at ff,
1.98 V, 0 °C, bench `ring_f`).

| row | limit | unit | figure |
|---|---|---|---|
| flow_setup_slack (ss, 1.60 V, −40 and 100 °C views) | ≥ 0 | ns | 9.42 |
| flow_hold_slack (ff, 1.95 V, −40 °C) | ≥ 0 | ns | 0.215 |
| flow_drc (the kit's KLayout deck, FEOL, BEOL, OFFGRID groups) | ≤ 0 | violations | 0 |
| flow_electrical (slew, capacitance, fanout at each view, antennas) | ≤ 0 | violations | 0 |
| logic_area (stretch) | printed | µm² | 4692 |
| flow_routed_failures (the logic's test bench on the routed netlist, stretch) | ≤ 0 | checks | 0 of 609 |

## Commands

The main job: a typical die trimmed at 27 °C (steps 1, 2, 1′ by co-simulated conversions of the
extracted blocks, step 3 from the B table), then one conversion at 50 °C read in degrees beside
the simulated temperature:

    make convert

The tests: the three drawn blocks' own sign-off (drc, lvs, pex and one row each), then the cross
corners and the whole sensor side by side, each run's report, then the pending list:

    make test

`make test` needs `signoff`, the project's sign-off command (on this machine's PATH), and
ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts, Magic, netgen
and KLayout; `.ci/run` installs what else it uses and calls `make test`. The last line of each
`signoff run` decides: only SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed
stands in `signoff/pending` with its reason. `make btable` rebuilds the B table, `make flow` runs
the logic's flow alone, and `make plots` redraws the layout pictures in `doc/` from the GDS.

## More results


**Mismatch (FC-3).** Eight dice of the kit's tt_mm models (seeds 1..8), each trimmed by
`model/trim.py` (steps 1, 2, 1′) at 27 °C, bench `mismatch`:

| seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| width, stack | 4, 4 | 4, 5 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 | 4, 4 |
| count_trimmed | 379 | 312 | 415 | 431 | 382 | 483 | 379 | 420 |
| supply error at 27 °C (°C) | 0.633 | 0.602 | 0.538 | 0.516 | 0.557 | 0.481 | 0.560 | 0.533 |

**Cross corners (FC-6)**, `signoff/alsis_cross.toml`, bench `cross` (same netlists):

| corner | width, stack | count at 27 °C, 1.62 / 1.8 / 1.98 V | supply error | 0 °C, 1.62 V | 70 °C, 1.98 V |
|---|---|---|---|---|---|
| fs | 0, 7 | 355 / 364 / 351 | 0.598 °C (local B 0.061 /K) | 2237 (cold ratio 6.15) | 37 |
| sf | 9, 3 | 475 / 487 / 470 | 0.379 °C (local B 0.094 /K from 785 and 307 counts at 22 and 32 °C) | 7868, no overflow (cold ratio 16.16) | 15 |

Both trim into the window with no overflow cold. sf's cold ratio misses the design review's DR-4
budget of 14: its bank's B of 0.094 /K is past the 0.085 the budget assumes, and its cold count is
only 4 % under the counter's 8191, so an sf die that trims above 507 counts would overflow (pending
`cross-cold-ratio-sf`; ALSIS design failures, "Cross corners"). The first cut's widest code read
927 counts at sf and its narrowest 228 at fs.

**The drawn blocks** (the pictures are generated from each block's GDS by `doc/layout_png.py`, `make plots`):

| block | area (µm²) | layout |
|---|---|---|
| alsis_sense (bank of 2048 fingers in 34 rows, 0.8 pF MIM over the upper rows) | 1947 | `doc/alsis_sense_layout.png` |
| alsis_comp (pair and mirror ABBA with dummies, NB row D M6A M8 M6B D) | 2184 | `doc/alsis_comp_layout.png` |
| alsis_ref (70 sink units in a mirrored double column around XNC, XD in its own p-well over deep n-well) | 3114 | `doc/alsis_ref_layout.png` |

**Supply current.** `supply` takes it in two runs from reset release to done at tt, 27 °C,
1.8 V, trimmed codes: the analog core in a co-simulated conversion (2.539 µA) and the logic as kit
cells at that conversion's ring period (0.195 µA), 2.733 µA in all; the kit-cell logic counted 386,
as the co-simulated conversion did. ngspice integrated no run of the ring clocking the gate-level
logic correctly (ALSIS design failures, "Gate-level logic did not convert in SPICE"), so `edges`
records the ring's CLK with the flops' clock pins as its load at ss, 0 °C, 1.62 V and replays
that period into the logic, which counted every edge.

**Simulation time of the extraction.** The typical conversion (tt, 27 °C, 1.8 V, width 4, stack 3)
took 83 s of CPU with the three blocks extracted against 70 s on the schematics (one run each,
side by side on a loaded machine, this session); on Magic's own netlist, every bank finger an
instance, one transient of `sense_cvc` alone ran 13 minutes against 8.4 s merged.

### The compensation law (design review DR-0, DR-5)

Measured by the block benches and the trims of the same run (drawn blocks extracted):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| ring S_f = d ln f / dVDD (1/V) | 1.151 | 1.557 | 0.925 | `ring_f`, at the corner's supply |
| ring f (MHz) | 0.519 | 0.349 | 0.689 | `ring_f` |
| bank V_D = 1/(d ln I/du) at u = 0.8 V, 27 °C (V) | 0.458 | 0.543 | 0.412 | `sense_ibank` |
| bank V_D at 0 / 70 °C (V) | 0.395 / 0.582 | 0.484 / 0.656 | 0.341 / 0.535 | `sense_ibank` |
| bank B = ln(I(70 °C)/I(0 °C))/70 (1/K) | 0.0743 | 0.0829 | 0.0631 | `sense_ibank` |

Reference (`ref_vstack`): Vstack at the corner's supply, and Vstack′, its mean slope over
1.62..1.98 V, for every stack code (sink ratios 1.5, 2, 2.5, 3, 4, 5.5, 7, 8.5).

| stack code | Vstack tt, 1.8 V (V) | Vstack′ tt | Vstack ss, 1.62 V (V) | Vstack′ ss | Vstack ff, 1.98 V (V) | Vstack′ ff |
|---|---|---|---|---|---|---|
| 0 | 0.697 | 0.387 | 0.641 | 0.378 | 0.764 | 0.394 |
| 1 | 0.723 | 0.435 | 0.658 | 0.420 | 0.808 | 0.449 |
| 2 | 0.746 | 0.479 | 0.671 | 0.459 | 0.847 | 0.500 |
| 3 | 0.766 | 0.520 | 0.683 | 0.495 | 0.883 | 0.547 |
| 4 | 0.802 | 0.594 | 0.702 | 0.561 | 0.946 | 0.633 |
| 5 | 0.848 | 0.692 | 0.726 | 0.649 | 1.027 | 0.744 |
| 6 | 0.888 | 0.778 | 0.747 | 0.725 | 1.096 | 0.839 |
| 7 | 0.924 | 0.853 | 0.765 | 0.794 | 1.159 | 0.923 |

Net supply slope of the count, ln(N(1.98 V)/N(1.62 V))/0.36 V at 27 °C, for each stack code the
trim's search measured (`conversion` at tt, ss, ff and `cross` at sf, fs: the trim's own
conversions at the width of its step 1, stack code 4). The search walks from codes 4 and 5 toward
the sign change, so a trim measures 2 to 4 codes of 8.

| stack code | tt (%/V) | ss (%/V) | ff (%/V) | sf (%/V) | fs (%/V) |
|---|---|---|---|---|---|
| 2 |  |  |  | +7.24 |  |
| 3 |  |  | +7.66 | -2.94 |  |
| 4 | +6.68 | +28.53 | -9.13 | -22.03 | +43.85 |
| 5 | -14.08 | +9.36 | -30.94 | -46.77 | +26.86 |
| 6 |  | -8.32 |  |  | +10.95 |
| 7 |  |  |  |  | -3.15 |
| trimmed (width, stack, count) | 4, 4, 386 | 7, 6, 312 | 1, 3, 446 | 9, 3, 487 | 0, 7, 364 |

The stack code moves the net slope through zero at all five process corners, so the law of the
plan closes at the kit's cross corners too; fs, whose top code still left +7 %/V in the first cut,
now crosses between codes 6 and 7.

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | the four analog leaf blocks, hand-written SPICE with the reason of each size beside it |
| `top/` | `alsis_core.spice`, the level above (included by benches, never listed as a cell) |
| `rtl/` | `alsis_ctrl.sv` (conversion control and counter), its d_cosim wrapper, its test bench, the wrapper that runs that bench on the synthesised netlist; `logic.mk` |
| `flow/` | Yosys synthesis to kit cells and the gate-level SPICE writer; the logic's OpenROAD-flow-scripts configuration (`config.mk`, `alsis_ctrl.sdc`, hooks) and its per-corner timing script |
| `layout/` | one Magic drawing script a drawn block (`alsis_sense.tcl`, `alsis_comp.tcl`, `alsis_ref.tcl`), the sensing cell's extraction rule (`sense.mk`) and the script that merges its parallel bank fingers (`merge_parallel.py`) |
| `model/` | `trim.py` (the tester's trim, steps 1, 2, 1′ and 3, and the reading), `alsis_model.py` (the conversion model: trip time, counting, temperature interpolation, reading, fit of B and δ), `btable.py` and `btable.csv` (trim step 3's table and its generator) |
| `benches/` | ngspice decks and command benches; `convlib.py` is the shared conversion runner, `blocks.py` the block simulations the model is fed by |
| `signoff/` | `alsis.toml` (the sensor's configuration), `alsis_cross.toml` (the cross corners), `alsis_sense.toml`, `alsis_comp.toml`, `alsis_ref.toml` (each drawn block's own sign-off), the locked limits, block parts, `pending` |
| `tests/faults/` | deliberate test bugs, applied by the sign-off run to a copy of the project |
| `doc/` | `datasheet.md`, `plots.py` (the datasheet's curves, from a run's model bench files), `failures.md` (design failures, cause and fix), `review.md` (the design review's findings and what shows each handled), `design_review.rst` (cases of the second review that held), `results_table.py` (writes the results table from a run), `layout_png.py` and the layout pictures it generates |
