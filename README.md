# ALSIS: leakage-current temperature sensor macro on SKY130

ALSIS is a hard macro that reads die temperature beside an image-sensor pixel array: 0 to 70 °C
to ±5 °C after a one-point trim at 27 °C, from 1.62 to 1.98 V, with no bandgap and no external
reference, small and frugal enough to repeat at several sites. A bank of off pfets charges a MIM
capacitor from ground; a comparator trips when the capacitor reaches VREF = VDD − Vstack; a ring
oscillator clocks a 13-bit counter for the charge time. Leakage rises with temperature, so the
count falls. Two read-outs share one trim: the specification's exponential, ln N = ln A − B·T,
and an Arrhenius one, ln N = a + E/(T + 273.15), whose curvature error is a sixth of the
exponential's or less.
The supply dependence is cancelled by ratio: the stack code picks how fast Vstack rises with VDD,
against the bank's DIBL and the ring's supply slope.

All four analog blocks are drawn (`layout/`, Magic with the kit's device generators), each with
its own sign-off (drc, lvs, pex and one row), and every bench simulates them extracted
(capacitance only). The conversion logic is hardened by OpenROAD-flow-scripts. A model of errors
and noise, fed by block simulations of the extracted blocks, trims each corner's die as the
tester does and gives the reading's error after the one-point trim. The reference's sixteen
stack codes (a binary bus) set a supply slope that rises with temperature as the count's need
does, so the codes trimmed at 27 °C hold the count's change between 1.62 and 1.98 V at 0 and
70 °C too; the count at 1.8 V still bows above both ends (see Supply compensation over
temperature). Between conversions the logic parks the bank at width code 0. Not built yet: the
core joined in one layout (`signoff/pending`, `layout-core`), and past the specification,
several sites on one counter. `doc/datasheet.md` is the datasheet.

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
`.ci/run` of commit 380d75a on 2026-12-26 (TERM unset, an empty HOME, CI=true, 8 cores),
green. Every drawn block, the comparator's configuration, the cross corners and the mismatch
population signed off (SIGNOFF PASS); the sensor ended SIGNOFF OPEN: its 16 specification rows
met and its 4 faults caught, and what failed stands in `signoff/pending`: the project's own
rows supply_error_cold and supply_error_hot (the 1.8 V count's bow, see Supply compensation over
temperature), ref_need_match at ss and ff, and ref_release_error at tt, ss and ff (0 °C,
1.62 V; see More results, Reference settling). It took 2156 s (36 min) of wall time and 278.8
CPU-minutes (the `ci:` lines). Also open: the core's layout; the project's stretch rows
supply_error_fine, trim_error_3c, btable_e_error at ss and ff, arr_error_supply,
trip_count_match at 0 °C, ref_vref_min at ff, supply_count_match and cross_cold_ratio at sf;
the width steps under mismatch; and CI's time.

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
| trimmed_count | ≥ 256 and ≤ 512 | counts | 431 |  |  |
| count_min | ≥ 5 | counts | 21 .. 4953 (8 points) | 12 .. 5420 (8 points) | 36 .. 3966 (9 points) |
| no_overflow | ≤ 0 | conversions | 0 | 0 | 0 |
| supply_error | ≤ 2.5 | degC | 0.7985 | 0.8824 | 0.8194 |
| supply_current | ≤ 6.7 | uA | 2.454 |  |  |
| offset_sigma | ≤ 4 | mV | 1.988 (sigma of 30 samples) |  |  |
| comparator_icmr | ≤ 0.8 | V |  | 0.37 |  |
| trip_agreement | ≤ 3 | % | 0 °C: 0.0953; 27 °C: 0.0098; 70 °C: 0.029 |  |  |
| trim_error | ≤ 5 | degC | 3.195 | 3.091 | 3.46 |
| trim_error_3c (stretch) | ≤ 3 | degC | 3.195 | 3.091 | 3.46 |
| untrimmed_error (stretch) | printed | degC | 2.769 | 25.32 | 29.87 |
| resolution (stretch) | ≤ 2 | degC/count | 0.585 |  |  |
| logic_failures | ≤ 0 | checks | 0 |  |  |
| flow_setup_slack | ≥ 0 | ns | 9.42 |  |  |
| flow_hold_slack | ≥ 0 | ns | 0.2119 |  |  |
| flow_drc | ≤ 0 | violations | 0 |  |  |
| flow_electrical | ≤ 0 | violations | 0 |  |  |
| sense_area (stretch) | printed | um2 | 1947 |  |  |
| comparator_area (stretch) | printed | um2 | 2184 |  |  |
| reference_area (stretch) | printed | um2 | 5138 |  |  |
| logic_area (stretch) | printed | um2 | 4692 |  |  |
| sense_ib0_t27 (stretch) | printed | pA | 33.11 | 4.609 | 259.3 |
| sense_vd (stretch) | printed | V | 0.4576 | 0.543 | 0.412 |
| sense_b (stretch) | ≤ 0.085 | 1/K | 0.07429 | 0.08287 | 0.06305 |
| sense_leak (stretch) | ≤ 2 | % | 0.103 | 0.594 | 0.07745 |
| sense_cvc (stretch) | printed | fF | 888 | 1093 | 798.1 |
| sense_idle_load (stretch) | ≤ 10 | % | 6.248 | 5.595 | 7.247 |
| sense_injection (stretch) | ≤ 0.2 | % | 0.1195 | 0.1057 | 0.1373 |
| ref_vref_min (stretch) | ≥ 0.85 | V | 0.9985 | 0.9828 | 0.7558 |
| ref_slope_lo (stretch) | printed | V/V | 0.4414 | 0.3929 | 0.5467 |
| ref_slope_hi (stretch) | printed | V/V | 0.8457 | 0.6524 | 1.17 |
| ref_inb (stretch) | ≥ 40 and ≤ 300 | nA | 110 | 62.38 | 171 |
| ref_current (stretch) | ≤ 1.5 | uA | 0.2906 |  |  |
| ref_settle (stretch) | ≤ 64 | us | 14.43 | 36.41 | 4.625 |
| comp_delay_slow (stretch) | ≤ 0.5 | % | 0.04197 | 0.03677 | 0.05027 |
| comp_current (stretch) | ≤ 1500 | nA | 301.4 |  |  |
| comp_noise_temp (stretch) | ≤ 100 | mK | 1.759 | 1.642 | 1.972 |
| comp_cin (stretch) | printed | fF | 45.76 | 51.19 | 45.21 |
| comp_wake (stretch) | ≤ 10 | % | 0.0851 | 0.2074 | 0.1858 |
| ring_f_mhz (stretch) | ≥ 0.3 and ≤ 1 | MHz | 0.4746 | 0.3195 | 0.629 |
| ring_sf (stretch) | printed | 1/V | 1.186 | 1.579 | 0.9217 |
| ring_idd (stretch) | ≤ 2 | uA | 1.733 |  |  |
| ring_clk_rise (stretch) | ≤ 2 | ns | 0.874 | 1.279 | 0.727 |
| ring_clk_fall (stretch) | ≤ 2 | ns | 0.528 | 0.655 | 0.43 |
| edges_missed (stretch) | ≤ 0 | edges |  | 0 |  |
| logic_gates_failures | ≤ 0 | checks | 0 |  |  |
| flow_routed_failures (stretch) | ≤ 0 | checks | 0 |  |  |
| ref_need_match | ≤ 0.02 | V/V | 0.0107 | 0.0573 | 0.0343 |
| ref_release_error | ≤ 1 | mV | 1.357 | 1.361 | 1.098 |
| trim_check_failures | ≤ 0 | cases | 0 |  |  |
| typical_count (stretch) | printed | counts | 78 |  |  |
| typical_reading (stretch) | printed | degC | 50.71 |  |  |
| typical_reading_error (stretch) | ≥ -5 and ≤ 5 | degC | 0.708 |  |  |
| cold_ratio (stretch) | ≤ 14 | ratio | 10.71 | 13.29 | 7.73 |
| supply_error_cold | ≤ 0.5 | degC | 0.8542 | 0.9856 | 0.9217 |
| supply_error_cold_counts (stretch) | printed | degC | 0.8644 | 1 | 0.9355 |
| supply_error_hot | ≤ 0.5 | degC | 0.7267 | 0.9466 | 0.8443 |
| supply_error_hot_counts (stretch) | printed | degC | 0.5742 | 0.8848 | 0.78 |
| supply_error_fine (stretch) | ≤ 0.3 | degC | 0.7985 | 0.8824 | 0.8194 |
| comp_vds_trip | ≥ 0.1 | V | 0.225 | 0.2508 | 0.1984 |
| idle_current | ≤ 20 | nA | 18.59 |  |  |
| energy_core (stretch) | printed | nJ | 0.5105 .. 39.55 (3 points) |  |  |
| supply_count_match (stretch) | ≤ 1 | counts | 8 |  |  |
| trip_count_match (stretch) | ≤ 1 | counts | 0 .. 17 (2 points) |  |  |
| icmr_upper (stretch) | printed | V | 0 °C: 1.28; 0 °C: 1.71; 70 °C: 1.33; 70 °C: 1.76 | 0 °C: 1.25; 0 °C: 1.68; 70 °C: 1.31; 70 °C: 1.73 | 0 °C: 1.31; 0 °C: 1.71; 70 °C: 1.37; 70 °C: 1.8 |
| icmr_upper_margin | ≥ 0 | V | 0 °C: 0.1631; 0 °C: 0.3759; 70 °C: 0.2799; 70 °C: 0.5355 | 0 °C: 0.1419; 0 °C: 0.3514; 70 °C: 0.2608; 70 °C: 0.4967 | 0 °C: 0.1862; 0 °C: 0.3741; 70 °C: 0.321; 70 °C: 0.5877 |
| btable_current | ≤ 0 | fields | 0 | 0 | 0 |
| btable_b_error (stretch) | ≥ -4 and ≤ 4 | % | 0.478 | -0.71 | 0.634 |
| model_conversion_match (stretch) | ≤ 0.5 | degC | 0 .. 0.0424 (2 points) | 0 .. 0.0163 (2 points) | 0 .. 0.0437 (2 points) |
| model_interp_check (stretch) | ≤ 0.1 | degC | 0.0373 | 0.0424 | 0.0263 |
| error_curvature (stretch) | printed | degC | 2.354 | 2.094 | 2.361 |
| error_interpolation (stretch) | printed | degC | 0.8856 | 0.2041 | 1.239 |
| error_supply (stretch) | printed | degC | 0.917 | 1.058 | 0.9667 |
| error_quantisation (stretch) | printed | degC | 0.2611 | 0.3962 | 0.1813 |
| error_noise (stretch) | ≤ 0.3 | degC | 0.0096 | 0.0152 | 0.0107 |
| trim_error_arrhenius | ≤ 2 | degC | 1.26 | 1.244 | 1.454 |
| trim_error_arrhenius_fine (stretch) | ≤ 1.5 | degC | 1.26 | 1.244 | 1.454 |
| btable_e_error (stretch) | ≥ -0.5 and ≤ 0.5 | % | -0.147 | 0.532 | -1.146 |
| arr_error_curvature (stretch) | printed | degC | 0.3623 | 0.131 | 0.3651 |
| arr_error_interpolation (stretch) | printed | degC | 0.8882 | 0.3149 | 1.086 |
| arr_error_supply (stretch) | ≤ 0.3 | degC | 0.9665 | 1.286 | 1.162 |
| arr_error_quantisation (stretch) | printed | degC | 0.3275 | 0.4952 | 0.2301 |
| arr_error_noise (stretch) | printed | degC | 0.0122 | 0.012 | 0.0138 |
| reading_error | ≤ 5 | degC | 3.185 | 2.848 | 3.425 |
| reading_error_arrhenius | ≤ 2 | degC | 1.213 | 0.9395 | 1.447 |

Rows with several points at one corner, by temperature (the conversion bench at tt, 1.8 V, trimmed codes): trip_count_match 17 / 0 / 0 counts at 0 / 27 / 70 °C (pending `trip-count-match-0C`), model_conversion_match 0.0424 / 0.0000 °C at 0 / 70 °C; the trip bench's trip_agreement as shown. The main job: 78 counts at 50 °C read as 50.71 °C.

### Supply compensation over temperature

Bench `need` (`benches/need.py`, the extracted blocks): at 0, 27 and 70 °C, the reference's
Vstack' over 1.62..1.98 V at every stack code beside the slope the count needs, from the bank's
I(u) and the ring's frequency at both supply ends. The code nearest the need at 27 °C, and its
Vstack' / need (V/V) at each temperature:

| corner | code | 0 °C | 27 °C | 70 °C | worst dev. at 0, 70 °C |
|---|---|---|---|---|---|
| tt | 5 | 0.515 / 0.526 | 0.607 / 0.617 | 0.763 / 0.771 | 0.0107 |
| ss | 11 | 0.595 / 0.564 | 0.711 / 0.711 | 0.906 / 0.849 | 0.0573 |
| ff | 2 | 0.471 / 0.458 | 0.544 / 0.555 | 0.669 / 0.703 | 0.0343 |

The conversions at the trimmed codes (bench `conversion`, counts before rounding at 0 and 70 °C,
rounded at 27 °C), as temperature: the ends, ln N(1.98 V)/N(1.62 V), and the bow of the 1.8 V
count above their geometric mean (°C):

| corner | ends 0 °C | bow 0 °C | ends 27 °C | bow 27 °C | ends 70 °C | bow 70 °C |
|---|---|---|---|---|---|---|
| tt | +0.128 | +0.790 | +0.091 | +0.753 | +0.055 | +0.699 |
| ss | -0.147 | +0.912 | -0.032 | +0.867 | -0.452 | +0.721 |
| ff | -0.224 | +0.810 | +0.124 | +0.757 | +0.325 | +0.682 |

The ends stay within 0.46 °C at every point (ss at 70 °C: −0.45 °C, on 13 and 12 counts); the
bow of the 1.8 V count, 0.68 to 0.91 °C at every point, is what holds supply_error at 27 °C and
the rows supply_error_cold and supply_error_hot (pending) over their limits: the sink's
current rises 18× across the supply range and Vstack' with it (0.44 / 0.61 / 0.85 V/V at 1.62 /
1.8 / 1.98 V, tt, 27 °C), while the need falls with the ring's S_f (ALSIS design failures,
"The stack's slope rises within the supply range").

### Readings

Each point of the conversion bench (tt, ss, ff: 1.62, 1.8, 1.98 V by 0, 27, 70 °C) and of the
cross bench (sf, fs: the three supplies at 27 °C, 0 °C at 1.62 V, 70 °C at 1.98 V) read in degrees
by both read-outs, on transistors with the blocks extracted, step 3 with the corner's own table
entry left out; the worst |reading − T| (°C):

| corner | bench | exponential | Arrhenius | B (1/K), E (K) from the table |
|---|---|---|---|---|
| tt | conversion | 3.19 | 1.21 | 0.07770, 7192.8 |
| ss | conversion | 2.85 | 0.94 | 0.08560, 8063.3 |
| ff | conversion | 3.43 | 1.45 | 0.06679, 6102.8 |
| sf | cross | 3.81 | 1.98 | 0.09374, 8459.9 |
| fs | cross | 3.42 | 1.80 | 0.06136, 5937.0 |

The mismatch population read the same way (`make readings` at 15c1b07, 2026-12-25: `signoff sim
dev/alsis_readings.toml readings --corner tt --samples 8`, 26.7 min of wall time, 138.8
CPU-minutes on 6 cores): each die of the kit's tt_mm models trimmed at 27 °C, converted at 0 and
70 °C at 1.62 and 1.98 V, its six points read with the committed table, all entries, as the
tester's. Worst |reading − T| of each die (°C), and where:

| die | width, stack, N27 | exponential (≤ 5) | Arrhenius (≤ 2.0) |
|---|---|---|---|
| 1 | 4, 5, 392 | 2.70 (70 °C, 1.62 V) | 0.70 (27 °C, 1.62 V) |
| 2 | 4, 4, 453 | 2.52 (27 °C, 1.62 V) | 0.73 (27 °C, 1.62 V) |
| 3 | 4, 4, 379 | 3.05 (70 °C, 1.62 V) | 1.02 (70 °C, 1.62 V) |
| 4 | 4, 4, 463 | 2.76 (70 °C, 1.62 V) | 0.77 (27 °C, 1.62 V) |
| 5 | 4, 5, 403 | 3.04 (70 °C, 1.62 V) | 1.09 (70 °C, 1.62 V) |
| 6 | 4, 4, 434 | 2.86 (70 °C, 1.62 V) | 0.79 (70 °C, 1.62 V) |
| 7 | 4, 4, 406 | 2.96 (70 °C, 1.62 V) | 0.91 (70 °C, 1.62 V) |
| 8 | 4, 6, 457 | 2.54 (27 °C, 1.98 V) | 0.75 (27 °C, 1.98 V) |

Every die meets both limits. At 27 °C the ends of the supply range read 0.7 to 0.8 °C high by
the Arrhenius read-out: the 1.8 V count's bow (Supply compensation over temperature), which the
trim's count at 1.8 V does not see.

### Energy

The energy of a conversion, start to done, at tt, 1.8 V, the trimmed codes: the analog core's
charge from the conversion bench's own 1.8 V conversions (the logic co-simulated draws nothing),
the logic's from `make energy` at bccb313 (2026-12-25: the logic as kit cells at each
temperature's ring period, 36 counts at 100 ps breakpoints after every clock edge, the charge per
count scaling the rest, a 12-count run at 50 ps within 0.84 % of it; codes 4 and 5, counts 4940 /
432 / 22). Energy is VDD times charge.

| temperature | count | start to done | analog core: mean current (release to done), charge, energy | logic: charge, energy | macro energy |
|---|---|---|---|---|---|
| 0 °C | 4953 | 9.797 ms | 2.244 µA, 21.970 nC, 39.55 nJ | 2.0514 nC, 3.693 nJ | 43.24 nJ |
| 27 °C | 431 | 0.986 ms | 2.171 µA, 2.127 nC, 3.83 nJ | 0.1980 nC, 0.356 nJ | 4.18 nJ |
| 70 °C | 22 | 0.137 ms | 2.168 µA, 0.284 nC, 0.51 nJ | 0.0257 nC, 0.046 nJ | 0.56 nJ |

Idle, after done: idle_current above (tt, 70 °C): 16.78 nA in the analog core, most of it the
reference's divider and follower, which stay on (see More results, Reference settling), and
1.80 nA in the logic.

## Commands

The main job: a typical die trimmed at 27 °C (steps 1, 2, 1′ by co-simulated conversions of the
extracted blocks, steps 3 and 3a from the table), then one conversion at 50 °C read in degrees
by both read-outs beside the simulated temperature (`dev/alsis_main.toml`):

    make convert

Its run (`make convert` at 0e26d69, 2026-12-25, 79 s of wall time on 6 cores): the die trimmed
to width code 4, stack code 5, N27 = 431; 78 counts at 50 °C read 50.73 °C by the exponential
read-out and 49.75 °C by the Arrhenius one.

The tests: every configuration in `signoff/` side by side, each report printed whole (`.ci/run`
installs what else it uses, calls this, and prints its wall and CPU time, then the pending
list):

    make test

The mismatch population read in degrees by both read-outs (`dev/alsis_readings.toml`, too long
for the tests):

    make readings

The logic's charge and current over a conversion at 0, 27 and 70 °C (`dev/alsis_energy.toml`,
too long for the tests; figures under Energy):

    make energy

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
| cross_trimmed_count | ≥ 256 and ≤ 512 | counts | 351 | 468 |
| cross_count_min (stretch) | ≥ 5 | counts | 9 .. 5950 (2 points) | 38 .. 2861 (2 points) |
| cross_no_overflow (stretch) | ≤ 0 | conversions | 0 | 0 |
| cross_supply_error (stretch) | ≤ 2.5 | degC | 0.6905 | 1.494 |
| cross_cold_ratio (stretch) | ≤ 14 | ratio | 16.95 | 6.113 |
| cross_reading_error (stretch) | ≤ 5 | degC | 3.812 | 3.42 |
| cross_reading_error_arrhenius (stretch) | ≤ 2 | degC | 1.979 | 1.796 |
| cross_wcode (stretch) | printed | code | 10 | 0 |
| cross_scode (stretch) | printed | code | 1 | 15 |
| cross_btable_current | ≤ 0 | fields | 0 | 0 |

Both trim into the window with no overflow cold; fs trims to the top stack code, 15. sf's
cold ratio misses the project's budget of 14 (pending `cross-cold-ratio-sf`): its bank's local
B is past the 0.085 /K the budget assumes.

**Mismatch** (`signoff/alsis_mismatch.toml`: eight dice of the kit's tt_mm models, signoff's
fixed seed a sample; the kit draws each instance's mismatch with a spread of 1/sqrt(l·w·mult), so
the reference's sink bits and the comparator's fingers run merged, one draw a group; each die
trimmed at 27 °C by `model/trim.py`; its supply error as temperature by the table's B):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| width, stack | 4, 4 | 4, 5 | 4, 6 | 4, 5 | 4, 5 | 4, 5 | 4, 6 | 4, 5 |
| count_trimmed (256..512) | 400 | 455 | 381 | 465 | 402 | 438 | 406 | 461 |
| mismatch_supply_error (°C, ≤ 2.5, stretch) | 0.871 | 0.847 | 0.883 | 0.856 | 0.832 | 0.852 | 0.857 | 0.835 |

**The drawn blocks**, each by its own configuration (`signoff/alsis_sense.toml`,
`alsis_comp.toml`, `alsis_ref.toml`, `alsis_ring.toml`: drc and lvs clean, pex, and one row on
the extracted block alone; pictures generated from each GDS by `doc/layout_png.py`):

| block | area (µm²) | its row | tt | ss | ff | layout |
|---|---|---|---|---|---|---|
| alsis_sense (bank of 2048 fingers in 34 rows, 0.8 pF MIM over the upper rows) | 1947 | sense_idle_load_block | 6.248 | 5.595 | 7.247 | `doc/alsis_sense_layout.png` |
| alsis_comp (pair and mirror ABBA with dummies) | 2184 | comp_icmr_block |  | 0.37 |  | `doc/alsis_comp_layout.png` |
| alsis_ref (186 sink units in 8 columns of 24, bits spread point-symmetric about the centre in a ring of dummies; the eight pfets of the divider side by side; the diode in its own p-well over deep n-well; the follower's nfets in a row over the buses, A's capacitor right of the array) | 5138 | ref_vref_min_block |  | 0.9828 |  | `doc/alsis_ref_layout.png` |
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
its own rebuilt entry with the committed one, row btable_current). B and δ: a least-squares
quadratic in the room count referred to unit width, ln N27 + wcode·ln 2; E and δE: a quadratic
in the room count referred to unit width and stack code 8; each chosen among six candidates by
the least worst leave-one-out error, B's at tt, ss and ff, E's at all five (at the three alone
the E key flipped between candidates 0.07 % apart and left sf and fs 2.7 °C off, clean-clone CI
of fd5ca50).

| process | width, stack | N27 | B (1/K) | δ (°C) | E (K) | δE (°C) |
|---|---|---|---|---|---|---|
| tt | 4, 5 | 431 | 0.077332 | 1.760 | 7203.4 | -0.181 |
| ss | 7, 11 | 377 | 0.086205 | 1.425 | 8019.8 | -0.706 |
| ff | 1, 2 | 488 | 0.066356 | 1.772 | 6172.3 | -0.155 |
| sf | 10, 1 | 350 | 0.091846 | 1.676 | 8562.6 | -0.561 |
| fs | 0, 15 | 467 | 0.062127 | 1.146 | 5817.8 | -0.640 |

**Net supply slope of the count**, ln(N(1.98 V)/N(1.62 V))/0.36 V at 27 °C, for each stack code
the trim measured (the trims of `conversion` at tt, ss, ff and `cross` at sf, fs, at the width
of step 1), %/V, and the code each trim kept:

| stack code | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 |  |  |  | +9.29 |  |
| 1 |  |  |  | -1.64 |  |
| 2 |  |  | +2.39 |  |  |
| 3 |  |  | -5.61 |  |  |
| 5 | +2.06 | +27.41 | -20.78 | -38.91 | +47.12 |
| 6 | -4.23 | +22.29 | -27.66 | -47.70 | +43.66 |
| 10 |  | +4.68 |  |  |  |
| 11 |  | -0.79 |  |  |  |
| 15 |  |  |  |  | +10.10 |
| trimmed (width, stack, count) | 4, 5, 431 | 7, 11, 378 | 1, 2, 489 | 10, 1, 351 | 0, 15, 468 |

**Reference settling** (bench `ref_release`, `benches/ref_release.py`, the extracted block:
VREF at the reset release, 32 ring periods after EN, less its DC value; codes 0 and 15; limit
1 mV; each reference drives and biases its extracted comparator, VC at VSS). The divider now
runs while idle and a follower at five times its current drives the
sink's gates, so only the sinks' own kick at EN is left to settle (ALSIS design failures,
"Settling"). Worst |error| at each point (mV; clean-clone CI of 380d75a):

| corner | 0 °C, 1.62 V | 0 °C, 1.98 V | 70 °C, 1.62 V | 70 °C, 1.98 V |
|---|---|---|---|---|
| tt | 1.36 | 0.23 | 0.15 | 0.07 |
| ss | 1.36 | 0.23 | 0.16 | 0.07 |
| ff | 1.10 | 0.22 | 0.15 | 0.06 |

Missed at 0 °C, 1.62 V at every corner (pending `alsis:spec:ref_release_error`): the kick grows
with the units on the sink's source line (36 at code 0, 186 at code 15) and the compensation
XCC is fixed. After power-up the divider's node A takes 1.83 / 2.53 / 1.27 ms at tt / ss / ff
(0 °C, 1.62 V) to come within 0.5 mV of its final value: the wait before a first conversion. The 70 °C conversions at the trimmed codes, before (counts: the conversion bench's
decks of e36118d rerun; supply_error_hot: clean-clone CI of 797e4e6) and after (clean-clone CI
of 380d75a):

| corner | counts at 1.62 / 1.8 / 1.98 V, before | after | supply_error_hot, before | after |
|---|---|---|---|---|
| tt | 21 / 22 / 21 | 21 / 22 / 21 | 0.708 °C | 0.727 °C |
| ss | 14 / 13 / 12 | 13 / 13 / 12 | 1.568 °C | 0.947 °C |
| ff | 36 / 38 / 37 | 36 / 38 / 37 | 0.803 °C | 0.844 °C |

At ss the 70 °C trip no longer comes while VREF is still 17 mV high; at tt and ff
supply_error_hot moves by 0.02 and 0.04 °C, with the follower's offset (VREF within −1.4 to
+3.3 mV of the previous reference's over 0..70 °C and the supply range: a DC probe deck of both
schematics at tt, ss, ff, codes 0 and 15, not a bench).

**Width steps under mismatch** (`make steps`, `dev/alsis_steps.toml`: 200 dice of the kit's
tt_mm models, signoff's fixed seed a die; each die's extracted sensing cell, loaded by the
comparator, at u = 0.72 V, 27 °C, 1.8 V, with its bank current and C_VC at every width code of
one run; 3142d2b, 63 s of wall time on 4 workers, 3.2 CPU-minutes). The count ratio of codes
k and k + 1 is (C_k/I_k)/(C_k+1/I_k+1); a die whose count at code k falls anywhere in an octave
has no code in 256..512 over a share max(0, log2 r − 1) of it, the gap, averaged here over the
dice. Pairs that a trim at tt, ss, ff, sf or fs uses are marked:

| codes | count ratio | current ratio | steps over 2.2× | gap | used by |
|---|---|---|---|---|---|
| 0-1 | 2.101 ± 0.563 | 2.112 ± 0.566 | 34.0 % | 15.07 % | fs, ff |
| 1-2 | 2.015 ± 0.331 | 2.028 ± 0.334 | 26.5 % | 8.83 % | ff |
| 2-3 | 2.006 ± 0.237 | 2.021 ± 0.239 | 18.0 % | 6.42 % |  |
| 3-4 | 1.971 ± 0.153 | 1.994 ± 0.154 | 9.5 % | 3.43 % | tt |
| 4-5 | 1.947 ± 0.108 | 1.988 ± 0.110 | 2.0 % | 1.63 % | tt |
| 5-6 | 1.926 ± 0.073 | 1.996 ± 0.075 | 0 | 0.41 % |  |
| 6-7 | 1.872 ± 0.052 | 1.990 ± 0.055 | 0 | 0.03 % | ss |
| 7-8 | 1.776 ± 0.032 | 1.991 ± 0.035 | 0 | 0 | ss |
| 8-9 | 1.608 ± 0.030 | 1.985 ± 0.027 | 0 | 0 |  |
| 9-10 | 1.355 ± 0.073 | 1.963 ± 0.022 | 0 | 0 | sf |

The budget, under 1 % at every used pair, is missed at the four lowest (pending `steps-window`):
one unit's current spreads by 0.33 in ln I, and the drains' capacitance brings the count step
below 2 only from code 5 up. Three attempts on edited copies of the extracted cell (ALSIS design
failures, "Width steps over 2x under mismatch"): capacitors switched with segments 1 to 5 meet
the budget at every used pair (0.53 % worst) but shrink the code range from 455× to 260×, past
what codes 0..10 leave for sf and fs. A die left with no code in the window keeps the code whose count lies
nearer it in ln N and is flagged (`in_window` false); bench `trim_check` tests that on made-up
dice just above 512 and just below 256 (row trim_check_failures).

### CI time

The aim: at most 30 minutes of wall time on 8 cores, 160 CPU-minutes in all and 15 minutes
of one-core stages. This run: 36 min of wall time and 278.8 CPU-minutes (both missed, pending
`ci-time`: on 2 cores that is at least 139 minutes, over CI's 120); one-core stages about 4 min
(met: the flow bench 125 s, the four blocks' drc, lvs and pex 82 s, the logic, layouts and
extractions before the tests). The clean-clone run of 920b2ce, the same but for the reference bench's load, took
35 min and 277.4 CPU-minutes; that of fd5ca50, the same but for the B table's E key, 33 min
and 255.4; that of 797e4e6 27 min and 216.5; cce8780 38 min and 284.0; 52562b9,
before the reference's redesign, 23 min and 182.3. On this machine the typical 27 °C
conversion deck of fd5ca50 runs in 43.3 s, and 41.8 s and 42.5 s in two runs with the previous
reference's extracted netlist in its place (35 113 and 35 118 time points): the reference adds
at most about 4 % to a conversion. The conversion bench's ngspice seconds at tt were 1760 in the
run of fd5ca50 and 1883 in this one, on the same decks: the machine's speed moves the figures
by as much as the design does.

The mismatch population runs the reference's sink bits and the comparator's fingers merged (the
kit draws each instance's mismatch with a spread of 1/sqrt(l·w·mult)), about half its ngspice
seconds; the cross corners and the mismatch population take their supply error as temperature by
the table's B, with no conversions at 22 and 32 °C. Added: the Arrhenius read-out's fault (a
model run at tt) and the supply bench's converged logic runs. 66 % of the ngspice seconds
below are conversions of the whole core (the conversion bench's trims and cold points at tt, ss,
ff, the mismatch population's eight trims, the cross corners'); a conversion costs about 56
accepted and 24 rejected time steps a ring period, set by the ring's edges (an ideal reference in
place of alsis_ref costs the same a period). Attempts are recorded in ALSIS design failures, "CI
took 93 minutes of its 120 on 8 cores" and "CI time with the redesigned reference".

Each configuration's checks, and each bench's wall span at each corner (first to last file
written in its run folder; runs overlap and wait for core slots, so the spans add to more than
the wall time). Written by `doc/ci_times.py` from the run's folders (generated):

| configuration | verdict | check seconds |
|---|---|---|
| alsis | OPEN | spec 1665, faults 411 |
| alsis_comp | PASS | drc 12, lvs 4, pex 4, spec 35 |
| alsis_cross | PASS | spec 1696, faults 212 |
| alsis_mismatch | PASS | spec 2141 |
| alsis_ref | PASS | drc 13, lvs 5, pex 4, spec 43, faults 4 |
| alsis_ring | PASS | drc 12, lvs 2, pex 2, spec 41 |
| alsis_sense | PASS | drc 15, lvs 7, pex 6, spec 12 |

| configuration | bench or fault | corner: wall span / ngspice seconds | ngspice seconds |
|---|---|---|---|
| alsis | comp_cin | ff: 1 / 1; ss: 0 / 0; tt: 0 / 0 | 1 |
| alsis | comp_current | tt: 1 / 1 | 1 |
| alsis | comp_delay | ff: 4 / 4; ss: 4 / 4; tt: 3 / 3 | 11 |
| alsis | comp_noise | ff: 6 / 6; ss: 10 / 10; tt: 8 / 8 | 24 |
| alsis | comp_wake | ff: 9 / 9; ss: 11 / 11; tt: 10 / 10 | 29 |
| alsis | conversion | ff: 1053 / 1869; ss: 1652 / 2420; tt: 1106 / 1899 | 6187 |
| alsis | edges | ss: 991 / 810 | 810 |
| alsis | flow | tt: 125 / 0 | 0 |
| alsis | icmr | 13 samples: 17..43 / 17..43 | 403 |
| alsis | logic | tt: 3 / 0 | 0 |
| alsis | model | ff: 1476 / 437; ss: 1475 / 470; tt: 1463 / 283 | 1191 |
| alsis | need | ff: 229 / 11; ss: 267 / 11; tt: 532 / 12 | 34 |
| alsis | offset | 30 samples: 1..2 / 1..2 | 44 |
| alsis | ref_release | ff: 55 / 13; ss: 25 / 13; tt: 207 / 11 | 36 |
| alsis | ref_vstack | ff: 28 / 28; ss: 24 / 24; tt: 28 / 27 | 79 |
| alsis | ring_f | ff: 15 / 15; ss: 23 / 23; tt: 17 / 17 | 55 |
| alsis | sense_cvc | ff: 3 / 3; ss: 3 / 3; tt: 2 / 2 | 8 |
| alsis | sense_ibank | ff: 3 / 3; ss: 2 / 2; tt: 2 / 2 | 7 |
| alsis | supply | tt: 578 / 1073 | 1073 |
| alsis | trim_check | tt: 0 / 0 | 0 |
| alsis | trip | tt_temp_0: 39 / 38; tt_temp_27: 44 / 44; tt_temp_70: 92 / 50 | 132 |
| alsis | fault arrhenius_celsius | arrhenius_celsius: 158 / 0 | 0 |
| alsis | fault btable_typical_b | btable_typical_b: 170 / 0 | 0 |
| alsis | fault comparator_never_trips | comparator_never_trips: 44 / 0 | 0 |
| alsis | fault counter_enable_undelayed | counter_enable_undelayed: 5 / 0 | 0 |
| alsis_comp | icmr | ss: 31 / 31 | 31 |
| alsis_cross | cross | fs: 1367 / 686; sf: 1683 / 1691 | 2377 |
| alsis_cross | model | fs: 1446 / 214; sf: 1507 / 328 | 543 |
| alsis_cross | fault sense_mim_narrow | sense_mim_narrow: 212 / 438 | 438 |
| alsis_mismatch | mismatch | tt_sample_1: 2082 / 380; tt_sample_2: 2029 / 277; tt_sample_3: 2023 / 256; tt_sample_4: 2083 / 281; tt_sample_5: 2127 / 387; tt_sample_6: 2036 / 264; tt_sample_7: 2029 / 265; tt_sample_8: 2081 / 288 | 2399 |
| alsis_ref | ref_vstack | ss: 39 / 39 | 39 |
| alsis_ref | fault ref_diode_on_source | ref_diode_on_source: 4 / 0 | 0 |
| alsis_ring | ring_f | ff: 28 / 28; ss: 40 / 40; tt: 30 / 30 | 98 |
| alsis_sense | sense_cvc | ff: 5 / 5; ss: 5 / 5; tt: 5 / 5 | 16 |

ngspice seconds in all: 16064 (267.7 CPU-minutes).

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | the four analog leaf blocks, hand-written SPICE with the reason of each size beside it |
| `top/` | `alsis_core.spice`, the level above (included by benches, never listed as a cell) |
| `rtl/` | `alsis_ctrl.sv` (conversion control and counter), its d_cosim wrapper, its test bench, the wrapper that runs that bench on the synthesised netlist; `logic.mk` |
| `flow/` | Yosys synthesis to kit cells and the gate-level SPICE writer; the logic's OpenROAD-flow-scripts configuration and its per-corner timing script |
| `layout/` | one Magic drawing script a drawn block (`alsis_sense.tcl`, `alsis_comp.tcl`, `alsis_ref.tcl`, `alsis_ring.tcl`); `merged.mk` and `merge_parallel.py`, the project's extracted netlists (dummies dropped, parallel fingers merged) |
| `model/` | `trim.py` (the tester's trim, steps 1, 2, 1′, 3 and 3a, and the readings by both read-outs), `alsis_model.py` (the conversion model, the B and E fits), `btable.py` and `btable.csv` (trim step 3's table, B and E, and its generator) |
| `benches/` | ngspice decks and command benches; `convlib.py` runs conversions (one ngspice a core of the CPU affinity), `blocks.py` the block simulations that feed the model |
| `signoff/` | the configurations `make test` runs: `alsis.toml` (the sensor), `alsis_cross.toml` (cross corners), `alsis_mismatch.toml` (mismatch population), `alsis_sense.toml`, `alsis_comp.toml`, `alsis_ref.toml`, `alsis_ring.toml` (each drawn block); the locked limits, block parts, `pending` |
| `dev/` | working configurations outside the sign-off: the main job's (`make convert`) and the mismatch population's readings (`make readings`) |
| `tests/faults/` | deliberate test bugs, applied by the sign-off run to a copy of the project |
| `doc/` | `datasheet.md`, `failures.md` (design failures, cause and fix), `design_review.rst` (the review's findings, one row each), `results_table.py` and `ci_times.py` (generators of the tables above), `plots.py`, `layout_png.py` and the pictures they generate |
