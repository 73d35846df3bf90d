# ALSIS review table

One line per finding of the plan's design review (design-review document, findings DR-0 to
DR-11): the bench, test or run of this project that shows it handled, or plainly that none does
yet. "Shows" means the named bench printed the figure in the state column in the clean-clone CI
run of commit b28afb1 on 2026-12-24, unless the state names another run (DR-1, DR-10: the model
bench's `signoff sim` runs of this issue); nothing here was judged by reading alone unless it
says so.

| finding | what handles it | shown by | state |
|---|---|---|---|
| DR-0 fixed Vstack cancels nothing | reference whose sink current rises with VDD; stack code selects Vstack' | `ref_vstack` (Vstack' per code), `conversion` (supply_error_c) | met: the stack code moves the count's net supply slope through zero at tt, ss and ff; supply_error 0.47 / 0.56 / 0.54 °C (≤ 2.5) |
| DR-1 error budget after trim | count rounds (reset released on a falling CLK edge); step 3 takes B and δ from the B table, A from the measured count, ln A = ln N27 + B·(27 + δ); the table's B and δ minimise each die's total error (curvature, quantisation, supply) | `logic` (counting rule); `model` (each error term apart, at tt, ss, ff) | met: trim_error 3.07 / 2.73 / 3.33 °C at tt / ss / ff (≤ 5), terms curvature 2.44 / 2.15 / 2.37, interpolation 0.61 / 0.31 / 0.44, supply 1.11 / 1.55 / 1.40, quantisation 0.27 / 0.44 / 0.17, noise (3 σ) 0.011 / 0.010 / 0.012 °C (`signoff sim` of `model`, commits 22a81e5 and 2defb3c); the ±3 °C stretch misses at tt and ff (pending `trim-error-3c`) |
| DR-2 synchroniser counts | counter enable delayed by the same two flops as cmp | `logic` (counting rule), `trip` (count_model against count_tran) | counting rule met in `logic` (0 failures, RTL and gates); trip_count_match 0 / 1 / 16 counts at 70 / 27 / 0 °C (stretch, ≤ 1: open at 0 °C, pending) |
| DR-3 C of the MIM alone | model integrates C_VC(u)/I_bank(u), C_VC swept on the sensing cell loaded by the comparator | `trip` (error_pct at 0, 27, 70 C) | met: trip_agreement 0.013 / 0.011 / 0.024 % at 0 / 27 / 70 °C (≤ 3) |
| DR-4 overflow margin at ss, 0 C, 1.62 V | cold ratio budget ≤ 14 | `conversion` (cold_ratio at every corner) | met: cold_ratio 10.2 / 12.8 / 7.3 at tt / ss / ff (≤ 14); no overflow at any point |
| DR-5 ring supply slope | nfet-limited ring, S_f measured before the reference was sized | `ring_f` (S_f at tt, ss, ff) | S_f 1.15 / 1.56 / 0.92 per V at tt / ss / ff, measured and compensated by the stack code (see DR-0) |
| DR-6 slow ring edges clocking cells | edge-restoring output stage in alsis_ring | `edges` (ss, 0 C, 1.62 V: CLK rise and fall at the flops' clock pins, and every edge of the loaded ring's CLK, replayed into the logic as kit cells, counted); `ring_f` (rise and fall at 50 fF, every corner) | met: CLK 10..90 % rise 1.70 ns, fall 1.61 ns at the flops' pins (ss, 0 °C, 1.62 V; ≤ 2 ns); 20 edges counted of 20 |
| DR-7 ring and logic current | f 0.3..1 MHz, sized stages | `supply` (idd_ua = analog core in a conversion + logic as kit cells at the ring's period), block currents of each block bench | met: supply_current 2.73 µA at tt (core 2.54, logic 0.20; ≤ 6.7); ring 1.74 µA |
| DR-8 asynchronous start | request flop clocked by start and held clear while busy, en_ring = request OR busy, 2-flop synchroniser, done and overflow gated by NOT request | `logic` (short start, start held past done twice in a row, start mid-conversion, start at reset release, done falling with start), on the RTL and on the synthesised netlist;; the second review's cases in "ALSIS design review: cases from the second review of the plan" | met: logic_failures 0 and logic_gates_failures 0 |
| DR-9 stop by count with nothing counting | runner stops at 1.2·(N_settle + 8192) measured periods, classifies done/overflow/failed; the trip bench bounds its transient at twice the model's time | fault `comparator_never_trips` (a comparator that never trips ends the trip bench as a failed run: "no trip") | met: the fault run fails with "no trip" (faults check passed) |
| DR-10 B table on its own corners | table of five processes (tt, ss, ff, sf, fs) built by `model/btable.py` from the model bench's entries; trim_error read with the corner's own entry left out; key and interpolation chosen by leave-one-out B error; CI rebuilds each entry and compares | `model` (b_error_pct, table_mismatches at tt, ss, ff), `model --entry-only` in signoff/alsis_cross.toml (sf, fs), fault `btable_typical_b` | met: leave-one-out B error −0.14 / −0.97 / −0.75 % at tt / ss / ff (≤ 4 %), every rebuilt entry equal to the committed one; the key referred to the stack code as well was scored and predicted B worse (ff −2.58 %), so the table keys on the count referred to unit width; the fault (typical B for every die) reads 6.3 / 8.4 °C at ss / ff when recomputed from those runs' counts, past the ±5 °C of trim_error |
| DR-11 simulation cost | conversions side by side, cores/3 workers, single-thread ngspice | CI's total time in the closing note | the clean-clone CI run of b28afb1 (first cut, schematics) took 28 min on 8 cores; that of 0bd8bf5 (three blocks extracted, cross corners and mismatch added) 67 min; that of eae9ff5 (model bench at five processes, the flow, the main job's trim, a third fault) 93 min |

## Review of the first cut (findings FC-1 to FC-6)

One line per finding of the design review's "Review of the first cut". Figures in the state column
name the run that printed them; the runs are those named in the README's results section (the clean-clone `.ci/run` of commit 0bd8bf5 unless said).

| finding | what handles it | shown by | state |
|---|---|---|---|
| FC-1 logic bench hangs when TERM is unset or dumb | every Yosys call gets a short TMPDIR of its own under /tmp (benches/logic.py, rtl/logic.mk), removed after the run | `.ci/run` on a clean clone with TERM unset, dumb and xterm | met for TERM unset, shown in part for dumb and xterm: the clean-clone `.ci/run` of 0bd8bf5 with TERM unset (empty HOME) was green in 67 minutes; the earlier clean-clone run of d4a48f6 with TERM=dumb passed the logic bench and its fault (red for the cross configuration only, mended since); on a clean clone of b3e7a60, `make logic` and `signoff sim signoff/alsis.toml logic` passed with TERM unset, dumb and xterm (610 and 609 checks, 0 failures, 5 s each); no whole `.ci/run` with TERM=xterm was made |
| FC-2 comparator wakes with a full-swing glitch | X held at VSS while disabled (M5 fully on at wake), the INP branch cut by its own switch XM16, the second-stage sink switched apart (XM9) | `comp_wake` (CMP's highest level from EN rise to reset release, VC charged to VDD before, as at a conversion's start; every corner), `comp_current` | met: CMP's highest level 0.029 / 0.088 / 0.106 % of VDD at tt / ss / ff, drawn comparator extracted (≤ 10 %); the first cut's cell read 100.5 / 100.9 / 99.7 % on the same bench |
| FC-3 reference sink ratios as `m` copies | one instance per sink unit (70 units, XNC1/XNC2 and XKi_j), drawn as a common-centroid double column with dummies | `mismatch` (every sample trimmed by the trim at 27 C), `ref_vstack` | met: eight tt_mm dice each trimmed into 312..483 counts (widths 4, stacks 4..5) with supply errors 0.48..0.63 °C (≤ 2.5) |
| FC-4 headline error unmeasured | the model bench and the B table | `model` at tt, ss, ff (error terms; error at points that built no entry: leave-one-out) | met: trim_error 3.07 / 2.73 / 3.33 °C with the corner's entry left out; the die's own best fit leaves 2.94 / 2.53 / 2.79 °C, the floor of an exponential fit |
| FC-5 "the lead" in configuration comments | comments say what each file is and what includes it | reading of signoff/*.toml and benches | met: no configuration or bench names a person's role |
| FC-6 trim ranges short of the cross corners | width code 0..10 on a two-device unit with a 0.8 pF MIM; stack span moved up one ratio step (3..17 units over 2) | `conversion` in signoff/alsis_cross.toml at sf and fs | fs met: width 0, stack 7, 364 counts, supply error 0.60 °C, 2237 counts at 0 °C, 1.62 V; sf: width 9, stack 3, 487 counts, supply error 0.38 °C, 7868 counts at 0 °C, 1.62 V, no overflow (`signoff sim signoff/alsis_cross.toml cross --corner sf`, commit b3e7a60); its cold ratio 16.16 misses the DR-4 budget of 14 (B 0.094 /K), 4 % under the counter's 8191 (pending `cross-cold-ratio-sf`) |
