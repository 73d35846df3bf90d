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
The ring oscillator is not drawn yet; the model, the B table, the logic's flow and the datasheet
are not built (`signoff/pending`).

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

Every figure below comes from one run: the clean-clone CI run (`.ci/run`, which runs `make test`)
of commit b28afb1 on 2026-12-24, verdict SIGNOFF OPEN, 28 min 1 s in all. All rows are judged on the
schematic: nothing is drawn yet. The table is written by `docs/results_table.py` from that run's
`build/signoff/alsis/spec/values.csv` (generated; regenerate it after a run that moves a figure).
Rows marked stretch are the project's own block budgets; they gate nothing. Where a corner has
several points the range is given; the conversion rows hold at 1.62, 1.8 and 1.98 V by 0, 27 and
70 °C after the trim at 27 °C (where two points read the same count, the
run lists it once).

| row | limit | unit | tt | ss | ff |
|---|---|---|---|---|---|
| trimmed_count | ≥ 256 and ≤ 512 | counts | 444 |  |  |
| count_min | ≥ 5 | counts | 25 .. 4572 (9 points) | 14 .. 4854 (9 points) | 22 .. 1880 (8 points) |
| no_overflow | ≤ 0 | conversions | 0 | 0 | 0 |
| supply_error | ≤ 2.5 | degC | 0.4744 | 0.5647 | 0.5421 |
| supply_current | ≤ 6.7 | uA | 2.731 |  |  |
| offset_sigma | ≤ 4 | mV | 2.47 (sigma of 30 samples) |  |  |
| comparator_icmr | ≤ 0.8 | V |  | 0.34 |  |
| trip_agreement | ≤ 3 | % | 0 °C: 0.0129; 27 °C: 0.0112; 70 °C: 0.0235 |  |  |
| logic_failures | ≤ 0 | checks | 0 |  |  |
| sense_ib0_t27 (stretch) | printed | pA | 66.21 | 9.204 | 518.7 |
| sense_vd (stretch) | printed | V | 0.4575 | 0.542 | 0.4122 |
| sense_b (stretch) | ≤ 0.085 | 1/K | 0.07431 | 0.08299 | 0.06305 |
| sense_leak (stretch) | ≤ 2 | % | 0.1355 | 0.5033 | 0.03638 |
| sense_cvc (stretch) | printed | fF | 1155 | 1300 | 962.7 |
| sense_idle_load (stretch) | ≤ 10 | % | 0.3766 | 0.3622 | 0.7301 |
| sense_injection (stretch) | ≤ 0.2 | % | 0.1869 | 0.1598 | 0.2123 |
| ref_vref_min (stretch) | ≥ 0.85 | V | 0.9035 | 0.8682 | 0.8708 |
| ref_slope_lo (stretch) | printed | V/V | 0.3397 | 0.3372 | 0.3384 |
| ref_slope_hi (stretch) | printed | V/V | 0.7967 | 0.7451 | 0.8579 |
| ref_inb (stretch) | ≥ 40 and ≤ 300 | nA | 110 | 62.38 | 171 |
| ref_current (stretch) | ≤ 1.5 | uA | 0.8574 |  |  |
| ref_settle (stretch) | ≤ 64 | us | 0.9806 | 2.52 | 0.5151 |
| comp_delay_slow (stretch) | ≤ 0.5 | % | 0.02501 | 0.02187 | 0.03011 |
| comp_current (stretch) | ≤ 1500 | nA | 300.7 |  |  |
| comp_noise_temp (stretch) | ≤ 100 | mK | 1.743 | 1.626 | 1.961 |
| comp_cin (stretch) | printed | fF | 38.25 | 43.13 | 37.68 |
| ring_f_mhz (stretch) | ≥ 0.3 and ≤ 1 | MHz | 0.5188 | 0.3492 | 0.6892 |
| ring_sf (stretch) | printed | 1/V | 1.151 | 1.557 | 0.9249 |
| ring_idd (stretch) | ≤ 2 | uA | 1.742 |  |  |
| ring_clk_rise (stretch) | ≤ 2 | ns | 0.678 | 0.962 | 0.575 |
| ring_clk_fall (stretch) | ≤ 2 | ns | 0.442 | 0.544 | 0.366 |
| edges_missed (stretch) | ≤ 0 | edges |  | 0 |  |
| logic_gates_failures | ≤ 0 | checks | 0 |  |  |
| typical_count (stretch) | printed | counts | 508 |  |  |
| cold_ratio (stretch) | ≤ 14 | ratio | 10.24 | 12.78 | 7.259 |
| supply_count_match (stretch) | ≤ 1 | counts | 0 |  |  |
| trip_count_match (stretch) | ≤ 1 | counts | 0 °C: 16; 27 °C: 1; 70 °C: 0 |  |  |

Not measured by this run: trim_error, trim_error_3c, untrimmed_error, resolution, flow_setup_slack, flow_hold_slack, flow_drc, flow_electrical, sense_area, comparator_area, reference_area, logic_area.

What the run does not yet measure stands in `signoff/pending` with its reason: the model bench
(trim_error and its stretch rows), the logic's OpenROAD flow (flow_* and logic_area) and the
layouts (areas, extracted rows).

**Supply current.** `supply` takes it in two runs from reset release to done at tt, 27 °C,
1.8 V, trimmed codes: the analog core in a co-simulated conversion (2.535 µA) and the logic
as kit cells at that conversion's ring period, clocked through a kit clock buffer fed from VDD
(0.196 µA). ngspice integrated no run of the ring clocking the gate-level logic correctly
(ALSIS design failures, "Gate-level logic did not convert in SPICE"), so no bench clocks the kit
cells from the ring in one run; `edges` records the ring's CLK with the flops' clock pins as its
load at ss, 0 °C, 1.62 V (rise 1.70 ns, fall 1.61 ns) and replays that period into the logic,
which counted all 20 edges of 20.

### The compensation law (design review DR-0, DR-5)

Measured by the block benches and the trims of the same run:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| ring S_f = d ln f / dVDD (1/V) | 1.151 | 1.557 | 0.925 | `ring_f`, at the corner's supply |
| ring f (MHz) | 0.519 | 0.349 | 0.689 | `ring_f` |
| bank V_D = 1/(d ln I/du) at u = 0.8 V, 27 °C (V) | 0.458 | 0.542 | 0.412 | `sense_ibank` |
| bank V_D at 0 / 70 °C (V) | 0.395 / 0.582 | 0.482 / 0.658 | 0.341 / 0.535 | `sense_ibank` |
| bank B = ln(I(70 °C)/I(0 °C))/70 (1/K) | 0.0743 | 0.0830 | 0.0631 | `sense_ibank` |

Reference (`ref_vstack`): Vstack at the corner's supply, and Vstack′, its mean slope over
1.62..1.98 V, for every stack code.

| stack code | Vstack tt, 1.8 V (V) | Vstack′ tt | Vstack ss, 1.62 V (V) | Vstack′ ss | Vstack ff, 1.98 V (V) | Vstack′ ff |
|---|---|---|---|---|---|---|
| 0 | 0.667 | 0.340 | 0.623 | 0.337 | 0.716 | 0.338 |
| 1 | 0.700 | 0.394 | 0.644 | 0.386 | 0.769 | 0.401 |
| 2 | 0.727 | 0.444 | 0.661 | 0.430 | 0.815 | 0.458 |
| 3 | 0.751 | 0.489 | 0.675 | 0.470 | 0.855 | 0.510 |
| 4 | 0.772 | 0.532 | 0.686 | 0.508 | 0.891 | 0.559 |
| 5 | 0.808 | 0.609 | 0.706 | 0.576 | 0.955 | 0.647 |
| 6 | 0.856 | 0.709 | 0.731 | 0.666 | 1.038 | 0.760 |
| 7 | 0.896 | 0.797 | 0.752 | 0.745 | 1.109 | 0.858 |

Net supply slope of the count, ln(N(1.98 V)/N(1.62 V))/0.36 V at 27 °C, for each stack code the
trim's search measured (`conversion`, the trim's own conversions at the width of its step 1):

| stack code | tt (%/V) | ss (%/V) | ff (%/V) |
|---|---|---|---|
| 0 | +60.03 | +74.72 | +48.21 |
| 3 | +29.15 | +48.30 | +14.57 |
| 4 |  |  | +5.50 |
| 5 | +3.87 | +25.55 | -12.13 |
| 6 | -18.07 | +5.35 |  |
| 7 | -36.67 | -11.68 | -53.44 |
| trimmed (width, stack, count) | 3, 5, 444 | 6, 6, 378 | 1, 4, 259 |

The stack code moves the net slope through zero at every corner, so the law of the plan closes:
the trim picks the code of least spread and the supply error at 27 °C stays at 0.47, 0.56, 0.54 °C
(tt, ss, ff) against 2.5 °C. The net slope is not linear in VDD near its zero (tt, code 5: 428,
444, 434 counts at 1.62, 1.8, 1.98 V), so the least spread is left by curvature, not by the code
step.

## Commands

The main job, one conversion at typical (tt, 27 °C, 1.8 V, width code 4, stack code 3), with the
drawn blocks extracted, and its count (the reading in degrees waits for the trim's B table, step 3):

    make convert

The tests: the three drawn blocks' own sign-off (drc, lvs, pex and one row each), then the cross
corners and the whole sensor side by side, each run's report, then the pending list:

    make test

`make test` needs `signoff`, the project's sign-off command (on this machine's PATH), and
ngspice, Icarus Verilog, Verilator, Yosys, Magic, netgen and KLayout; `.ci/run` installs what else
it uses and calls `make test`. The last line of each `signoff run` decides: only SIGNOFF PASS is
signed off; SIGNOFF OPEN means everything that failed stands in `signoff/pending` with its reason.
`make plots` redraws the layout pictures in `docs/` from the GDS.

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | the four analog leaf blocks, hand-written SPICE with the reason of each size beside it |
| `top/` | `alsis_core.spice`, the level above (included by benches, never listed as a cell) |
| `rtl/` | `alsis_ctrl.sv` (conversion control and counter), its d_cosim wrapper, its test bench, the wrapper that runs that bench on the synthesised netlist; `logic.mk` |
| `flow/` | Yosys synthesis to kit cells and the gate-level SPICE writer |
| `layout/` | one Magic drawing script a drawn block (`alsis_sense.tcl`, `alsis_comp.tcl`, `alsis_ref.tcl`), the sensing cell's extraction rule (`sense.mk`) and the script that merges its parallel bank fingers (`merge_parallel.py`) |
| `model/` | `trim.py` (the tester's trim, steps 1, 2, 1′), `alsis_model.py` (the first-order trip model) |
| `benches/` | ngspice decks and command benches; `convlib.py` is the shared conversion runner |
| `signoff/` | `alsis.toml` (the sensor's configuration), `alsis_cross.toml` (the cross corners), `alsis_sense.toml`, `alsis_comp.toml`, `alsis_ref.toml` (each drawn block's own sign-off), the locked limits, block parts, `pending` |
| `tests/faults/` | deliberate test bugs, applied by the sign-off run to a copy of the project |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (the design review's findings and what shows each handled), `design_review.rst` (cases of the second review that held), `results_table.py` (writes the results table from a run), `layout_png.py` and the layout pictures it generates |
