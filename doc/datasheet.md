# ALSIS: leakage-current temperature sensor macro, SKY130 (sky130A)

## Design

Reads die temperature beside a pixel array: 0 to 70 °C to ±5 °C after a one-point trim at 27 °C,
1.62 to 1.98 V, no bandgap, no external reference, a few µA while converting.

A bank of off pfets charges a 0.8 pF MIM (node VC) from ground; a comparator trips at VREF =
VDD − Vstack; a ring oscillator clocks a 13-bit counter over the charge time t_trip. Leakage
rises with temperature, so the count falls:

    N = floor(f_ring·t_trip + ½) ≈ A·exp(−B·T)

Two static codes trim the die: the width code k (2^k bank units) sets the count at 27 °C; the
stack code sets Vstack' = dVstack/dVDD against the bank's DIBL and the ring's supply slope, so
the supply dependence cancels. The four analog blocks are drawn, not yet joined (Open items).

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

| block | what it is | source |
|---|---|---|
| alsis_sense | off pfet bank, unit two W 0.64 L 0.15 devices (B ≤ 0.085 /K at ss), 2^k units (k = 0..10); 0.8 pF MIM; two stacked nfet reset switches | `cells/alsis_sense.spice` |
| alsis_ref | nfet diode in moderate inversion over a sink of 36 + 10·scode units, mirrored from a subthreshold divider rising with VDD and temperature; the divider always on, a follower at five times its current on the sink's gates, so VREF settles within the settle window; NB biases the comparator | `cells/alsis_ref.spice` |
| alsis_comp | long-channel nfet pair, pfet mirror load, inverter output; OUT high once VC > VREF | `cells/alsis_comp.spice` |
| alsis_ring | five two-stacked stages (one a NAND with ENRING), L = 18 nfet stacks into 0.2 pF MIMs: the nfet sets the supply slope; an edge-restoring stage | `cells/alsis_ring.spice` |
| alsis_ctrl | conversion control, 13-bit counter, synchronisers, code decoders | `rtl/alsis_ctrl.sv` |

## Pins

| pin | direction | function |
|---|---|---|
| VDD | power | supply, 1.62 to 1.98 V, shared by the analog core and the logic |
| VSS | ground | ground |
| start | input | rising edge requests a conversion (a latch with no clock: a pulse shorter than a ring period is enough); ignored during a conversion; held high, no restart |
| rst_n | input | asynchronous reset, active low; clears count, done, overflow |
| wcode[3:0] | input, static | bank width code 0..10 (2^k units); 11..15 act as 10 |
| scode[3:0] | input, static | reference stack code 0..15, Vstack' rising with the code |
| count[12:0] | output | rising ring-clock edges from VC's release to the trip; valid while done is high |
| done | output | high once a conversion has ended; falls with the next start |
| overflow | output | high with done when the count passed 8191; count reads 8191 |

Digital pins swing VSS to VDD. Inner nets (RSTCAP, EN, ENRING, SEG1..10, SEL0..3, CLK, CMP) join
the logic to the core (`top/alsis_core.spice`); VC and VREF come out for benches only.

### Conversion sequence

| phase | what happens | ring periods |
|---|---|---|
| idle | VC at VSS; comparator, ring and the reference's sink off, its divider and follower on (holding the sink's gates at their operating point); bank at width code 0 | — |
| request | start sets the request latch and starts the ring; the third rising edge sets busy, clears count, done, overflow | 3 |
| settle | reference and comparator biased, width code applied, VC held | 32 |
| ramp | VC released on a falling edge; every rising edge counted until the trip | N |
| stop | the trip, through two flops (as the counter's enable), holds count, sets done, powers the core down | about 2 |

Start to done: about N + 38 ring periods (computed).

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V | |
| die temperature, specified | 0 | | 70 | °C | |
| trim temperature | | 27 | | °C | one point, 1.62, 1.8 and 1.98 V |
| power-up to the first start | 3 | | | ms | the reference's divider settles (node A within 0.5 mV: 2.53 ms at ss, 0 °C, 1.62 V; bench `ref_release`) |
| process | | | | | sky130A tt, ss, ff; sf and fs in the cross-corner bench |

Block benches: tt, 27 °C, 1.8 V; ss, 0 °C, 1.62 V; ff, 70 °C, 1.98 V. Conversions: each process
at 1.62, 1.8, 1.98 V by 0, 27, 70 °C, codes trimmed at 27 °C.

## Electrical characteristics

Run, for every figure from here on unless another is named: the clean-clone CI (`.ci/run`,
`make test`) of 380d75a, 2026-12-26, green. From: ext. = transistor-level bench on the four
blocks extracted (capacitance only); model = the model bench (the trip model on block runs of
the extracted netlists); computed = printed by no bench. Typical is tt; min and max over tt,
ss, ff and, where given, 1.62..1.98 V and 0..70 °C.

| parameter | conditions | from | min | typ | max | unit | limit |
|---|---|---|---|---|---|---|---|
| trimmed count | 27 °C, 1.8 V, trimmed codes | ext. | 378 (ss) | 431 | 489 (ff) | counts | 256..512 at typical |
| count at 0 °C | largest of 1.62 / 1.8 / 1.98 V | ext. | 3966 (ff) | 4953 | 5420 (ss) | counts | no overflow (8191) |
| count at 70 °C | least of 1.62 / 1.8 / 1.98 V | ext. | 12 (ss) | 21 | 36 (ff) | counts | ≥ 5 |
| overflows | 9 points a corner | ext. | | 0 | 0 | conversions | 0 |
| cold ratio N(0 °C, 1.62 V)/N(27 °C, 1.8 V) | trimmed codes | ext. | 7.73 (ff) | 10.72 | 13.29 (ss) | | ≤ 14 (stretch) |
| supply error | count change 1.62 → 1.98 V at 27 °C, as temperature | ext. | | 0.799 | 0.882 (ss) | °C | ≤ 2.5; ≤ 0.3 stretch |
| supply error at 0 °C / 70 °C | 27 °C codes, counts before rounding | ext. | | 0.854 / 0.727 | 0.986 / 0.947 (ss) | °C | ≤ 0.5 (missed) |
| reading error, exponential / Arrhenius | the 9 points read, step 3 leave-one-out | ext. | | 3.19 / 1.21 | 3.43 (ff) / 1.45 (ff) | °C | ≤ 5 / ≤ 2.0 |
| supply current | mean, release to done, tt, 27 °C, 1.8 V, codes 4 and 15 | ext. | | 2.454 | | µA | ≤ 6.7 |
| of which analog core / logic | same conversion; logic as kit cells, 36 counts scaled | ext. | | 2.255 / 0.200 | | µA | |
| ring / comparator / reference | block benches, tt, 27 °C, 1.8 V, code 15 | ext. | | 1.733 / 0.301 / 0.291 | | µA | 2.0 / 1.5 / 1.5 |
| comparator offset, sigma | 30 mismatch samples, tt | ext. | | 1.988 | | mV | ≤ 4 |
| comparator input common mode, lowest | decides ±10 mV; ss, 0 °C, 1.62 V | ext. | | | 0.37 | V | ≤ 0.8 |
| comparator noise, as temperature | one sigma, block bench | ext. | 1.642 (ss) | 1.759 | 1.972 (ff) | mK | ≤ 100 (stretch) |
| ring frequency | tt 27 °C 1.8 V; ss 0 °C 1.62 V; ff 70 °C 1.98 V | ext. | 0.320 (ss) | 0.475 | 0.629 (ff) | MHz | 0.3..1 (stretch) |
| ring supply slope d ln f/dVDD | same | ext. | 0.922 (ff) | 1.186 | 1.579 (ss) | 1/V | |
| clock rise / fall | 10..90 %, 50 fF load | ext. | | 0.874 / 0.528 | 1.279 / 0.655 (ss) | ns | ≤ 2 (stretch) |
| lowest VREF over the stack codes | ss, 0 °C, 1.62 V (tt, 27 °C, 1.8 V; ff, 70 °C, 1.98 V) | ext. | 0.982 | 0.998 (tt) | | V | ≥ 0.85 at ss; 0.757 at ff |
| comparator common-mode margin at the top | upper limit less highest VREF and 50 mV; 0, 70 °C, 1.62, 1.98 V | ext. | 0.142 (ss, 0 °C, 1.62 V) | | | V | ≥ 0 |
| input pair V_DS at the trip | least over the conversions | ext. | 0.199 (ff) | 0.225 | | V | ≥ 0.1 |
| idle current | after done, tt, 70 °C, 1.8 V: analog core / logic | ext. | | 16.78 / 1.80 | | nA | ≤ 20 (18.59 in all) |
| of which the reference's divider and follower | idle, 70 °C, 1.8 V (at 1.98 V: 22.8 tt, 31.5 ff); an operating point of the extracted block, a probe deck, not a bench | ext. | | 10.1 | 14.5 (ff) | nA | |
| reference settling | block bench, to 5 mV, code 15 | ext. | 4.6 (ff) | 14.4 | 36.4 (ss) | µs | ≤ 64 (stretch) |
| VREF at the reset release, less DC | 32 ring periods after EN, comparator as load; 0, 70 °C; 1.62, 1.98 V; codes 0 and 15 | ext. | 1.10 (ff) | 1.36 | 1.36 (ss) | mV | ≤ 1 (missed at 0 °C, 1.62 V) |
| bank B = ln(I(70 °C)/I(0 °C))/70 | u = 0.8 V | ext. | 0.0631 (ff) | 0.0743 | 0.0829 (ss) | 1/K | ≤ 0.085 |
| model against transistor trip time | tt, 1.8 V, 0 / 27 / 70 °C | model, ext. | | 0.0953 / 0.0098 / 0.0290 | | % | ≤ 3 |
| model against conversion count | tt, 1.8 V, trimmed codes, 0 / 27 / 70 °C | model, ext. | | 17 / 0 / 0 | | counts | ≤ 1 (stretch; 0.042 °C at 0 °C) |
| logic checks failed | RTL; gate-level; routed netlist | logic benches | | 0; 0; 0 | | checks | 0 |

**Mismatch** (bench `mismatch`, ext.): eight dice of the kit's tt mismatch models (sink bits and
comparator fingers merged, the kit's spread 1/sqrt(l·w·mult)), trimmed by steps 1, 2, 1′: counts
381 to 465, width code 4 on every die, stack codes 4 to 6, supply error 0.83 to 0.88 °C (by the
table's B). Read at 0, 27, 70 °C and both supply ends (`make readings` at 15c1b07): worst
2.52 to 3.05 °C exponential, 0.70 to 1.09 °C Arrhenius.

**Cross corners** (bench `cross`, ext.):

| corner | width, stack | supply error (table's B) | 0 °C, 1.62 V | 70 °C, 1.98 V | reading error, exp. / Arr. |
|---|---|---|---|---|---|
| fs | 0, 15 | 1.494 °C | 2861 (cold ratio 6.11) | 38 | 3.42 / 1.80 °C |
| sf | 10, 1 | 0.691 °C | 5950, no overflow (cold ratio 16.95) | 9 | 3.81 / 1.98 °C |

### Conversion time and energy

tt, 1.8 V, trimmed codes, start to done. Analog core: the conversion bench's 1.8 V conversions
(charge integrated; mean current from release to done). Logic: `make energy` at bccb313, the
logic as kit cells at each ring period, 36 counts with breakpoints after every clock edge, the
charge per count scaling the rest (a 12-count run at half the step within 0.84 %). Energy =
VDD × charge.

| temperature | count | time | core current | core energy | logic energy | energy |
|---|---|---|---|---|---|---|
| 0 °C | 4953 | 9.797 ms | 2.244 µA | 39.55 nJ | 3.69 nJ | 43.2 nJ |
| 27 °C | 431 | 0.986 ms | 2.171 µA | 3.83 nJ | 0.356 nJ | 4.18 nJ |
| 70 °C | 22 | 0.137 ms | 2.168 µA | 0.510 nJ | 0.046 nJ | 0.56 nJ |

Idle, after done: 18.59 nA (table above), most of it the reference's divider and follower,
which stay on so that VREF settles within the settle window.

## Trim

At 27 °C by `model/trim.py`, which the benches and the model run.

| step | what | conversions |
|---|---|---|
| 1 | stack code 6: walk the width code from 4 until N(1.8 V) is in 256..512, next code from log2 of the distance; a conversion stops at 2048; stopped or overflowed reads "too high" | 1 to 11 |
| 2 | that width, 1.62 / 1.8 / 1.98 V at stack codes 5 and 6; jump to the zero of the line through g(s) = ln N(1.98 V)/N(1.62 V), walk until two measured codes straddle it; keep the one with least ln(max/min) | 6 to 15 |
| 1′ | step 1 again at that stack code | 1 or more |
| 3 | the read-out's constants from N27 (27 °C, 1.8 V) and the codes | none |

Where no width code puts N(1.8 V) in 256..512 (a width step above 2× on a mismatch die), step 1
keeps the code whose count lies nearest the window in ln N and flags the die (`in_window`
false); bench `trim_check` covers both directions (row trim_check_failures).

Codes and N27 (ext.: benches `conversion`, `cross`; model: the same steps on model counts):

| corner | width, stack, count: conversions | width, stack, count: model |
|---|---|---|
| tt | 4, 5, 431 | 4, 5, 430 |
| ss | 7, 11, 377 | 7, 11, 376 |
| ff | 1, 2, 488 | 1, 2, 487 |
| sf (cross) | 10, 1, 350 | 10, 1, 350 |
| fs (cross) | 0, 15, 466 | 0, 15, 466 |

Both read-outs take the same codes and N27. Key: the room count referred to unit width,
k = ln N27 + wcode·ln 2, for B and δ; referred also to stack code 8, k − s(scode), for E and δE
(s: the entries' mean of ln N27(scode) − ln N27(8)). A count of 0 reads nothing; an overflow
reads below range.

### Exponential read-out

    ln N = ln A − B·T
    ln A = ln N27 + B·(27 + δ)
    T = (ln A − ln N)/B = 27 + δ + ln(N27/N)/B      (°C)

Step 3 looks B and δ up in the table at the key. The tester stores the codes, ln A and B; the
host reads N by the last line. δ centres the curvature error about zero over 0..70 °C, so at
27 °C the die reads about 27 + δ.

### Arrhenius read-out

    ln N = a + E/(T + 273.15)
    a = ln N27 − E/(27 + δE + 273.15)
    T = E/(ln N − a) − 273.15      (°C)

Step 3a looks E and δE up in the same table and takes a from N27. The tester stores the codes,
a and E; the host reads N by the last line.

### The table

Entries from `make btable` at d975557 with the block runs' DC decks at itl1 = 300 (committed
with the table at fd5ca50), the table generated from them at 920b2ce: an entry a process, the
die trimmed there, the B, δ and E, δE with the least worst error over 0..70 °C at the three
supplies. B, δ, E and δE are each a least-squares quadratic in their key over the entries, the
end segments extended; of six candidates (two keys; piecewise linear, one line or a quadratic)
B's has the least worst leave-one-out error at tt, ss, ff (0.71 % against 2.00 % for the
linear), E's the least worst at all five entries (2.03 % against 2.14 % for a quadratic in the
unit-width key, which at tt, ss, ff alone led by 1.08 % against 1.15 %). Each model bench of the
run rebuilt its entry and found it equal.

| process | codes | N27 | B (1/K) | δ (°C) | B error, leave-one-out | E (K) | δE (°C) | E error, leave-one-out |
|---|---|---|---|---|---|---|---|---|
| tt | 4, 5 | 431 | 0.077332 | 1.760 | +0.48 % | 7203.4 | −0.181 | −0.15 % |
| ss | 7, 11 | 377 | 0.086205 | 1.425 | −0.71 % | 8019.8 | −0.706 | +0.53 % |
| ff | 1, 2 | 488 | 0.066356 | 1.772 | +0.63 % | 6172.3 | −0.155 | −1.15 % |
| sf | 10, 1 | 350 | 0.091846 | 1.676 | +2.05 % | 8562.6 | −0.561 | −1.21 % |
| fs | 0, 15 | 467 | 0.062127 | 1.146 | −1.26 % | 5817.8 | −0.640 | +2.03 % |

±5 °C asks B within about ±4 %; each 1 % of E is about 0.5 °C at 70 °C (budget ±0.5 %, missed
at ss and ff: open items).

### Error after trim

Model: worst over 0..70 °C (1 K grid) at the three supplies, the corner's table entry left out;
the error adds three sigma of noise. Each term is its own worst, at its own point.

| figure (°C unless given) | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| error after trim, exponential | 3.19 | 3.09 | 3.46 | ≤ 5; ≤ 3 stretch |
| worst point | −3.19 at 1.8 V, 70 °C | +3.08 at 1.98 V, 36 °C | −3.45 at 1.8 V, 70 °C | |
| curvature: own best B, δ, continuous 1.8 V counts | 2.35 | 2.09 | 2.36 | ±2.0 |
| interpolation: table's B, δ against own | 0.89 | 0.20 | 1.24 | ≤ 0.3 |
| supply: 1.62, 1.98 against 1.8 V, continuous | 0.92 | 1.06 | 0.97 | ≤ 0.5 at 0, 70 °C |
| quantisation: rounded against continuous | 0.26 | 0.40 | 0.18 | ≤ 0.9 |
| error after trim, Arrhenius | 1.26 | 1.24 | 1.45 | ≤ 2.0; ≤ 1.5 stretch |
| worst point | −1.25 at 1.8 V, 68 °C | +1.23 at 1.98 V, 61 °C | −1.44 at 1.8 V, 0 °C | |
| curvature: own best E, δE | 0.36 | 0.13 | 0.37 | |
| interpolation: table's E, δE against own | 0.89 | 0.31 | 1.09 | E ±0.5 % |
| supply | 0.97 | 1.29 | 1.16 | ≤ 0.3 |
| quantisation | 0.33 | 0.50 | 0.23 | |
| noise, three sigma (exp. / Arr.) | 0.010 / 0.012 | 0.015 / 0.012 | 0.011 / 0.014 | ≤ 0.1 sigma |
| own best over all supplies (exp. / Arr.) | 2.77 / 0.83 | 2.51 / 0.83 | 2.76 / 0.84 | |
| 14, 50 °C simulated against the grid | 0.037 | 0.042 | 0.026 | ≤ 0.1 (stretch) |
| untrimmed: tt die's codes and constants | 2.77 | 25.3 | 29.9 | printed |
| resolution at 70 °C, 1.8 V, 1/(B·N) (°C/count) | 0.59 (22) | 0.90 (13) | 0.39 (38) | ≤ 2 at tt (stretch) |

Main job (conversion bench, tt, ext.): the trimmed die (431 counts; B 0.07750 /K, δ +1.652 °C;
E 7199.1 K, δE −0.335 °C, all entries) at 50 °C, 1.8 V: 78 counts, read as 50.71 °C (+0.71 °C)
by the exponential read-out and 49.65 °C (−0.35 °C) by the Arrhenius one.

## Typical curves

By `doc/plots.py` from the clean-clone CI of 920b2ce.

![Net supply slope of the count at 27 °C against stack code, per corner](supply_slope_vs_scode.png)

Model bench: counts at every stack code, trimmed width, the trim's code circled; the codes step
the net slope by 6 to 8 %/V at tt.

![Vstack' against stack code at 0, 27 and 70 °C beside the count's need, per corner](stack_slope_vs_scode.png)

Need bench (ext.): Vstack' over 1.62..1.98 V at every code (solid), the count's need (dashed).
Inside the range Vstack' rises with VDD (0.44 / 0.61 / 0.85 V/V at 1.62 / 1.8 / 1.98 V, tt,
27 °C, code 5) while the need falls: the 1.8 V count bows about 7 % above the ends.

![Count against temperature, per corner and supply](count_vs_temp.png)

![Error after the one-point trim against temperature, per corner and supply](error_vs_temp.png)

![The same, Arrhenius read-out](error_arrhenius_vs_temp.png)

Model bench: die trimmed on model counts, table leave-one-out, 0..70 °C by 1 K; error without
the noise term.

## Layout and area

Magic and the kit's device generators; each block signed off by its own configuration (drc,
lvs, pex, one row); pictures from the GDS by `doc/layout_png.py`.

| block | area (µm²) | what is drawn |
|---|---|---|
| alsis_sense | 1947 | 2048 fingers, 34 rows, halves either side of an n-tap column; MIM above |
| alsis_comp | 2184 | pair and mirror ABBA, dummies; NB row D M6A M8 M6B D |
| alsis_ref | 5138 | 186 sink units in 8 columns of 24, bits point-symmetric about the centre, ring of dummies; diode in its own p-well; a row of the follower's nfets over the buses; A's capacitor right of the array |
| alsis_ring | 2785 | stages in slices 0 4 1 3 2, each under its MIM; edge stage beside stage 2 |
| alsis_ctrl | 4692 (core) | sky130_fd_sc_hd, OpenROAD-flow-scripts, bench `flow` |

Drawn blocks 12054 µm² (computed); the macro's area waits for the core's layout.

Logic (bench `flow`): SDC clock 300 ns, a quarter of the ring's fastest period (1.208 µs at ff,
1.98 V, 0 °C, schematic); setup slack 9.42 ns (ss, 1.60 V, −40 and 100 °C), hold slack 0.215 ns
(ff, 1.95 V, −40 °C); no slew, capacitance, fanout, antenna or KLayout (FEOL, BEOL, OFFGRID)
violation; routed netlist 609 checks, 0 failures.

![alsis_sense layout](alsis_sense_layout.png)

![alsis_comp layout](alsis_comp_layout.png)

![alsis_ref layout](alsis_ref_layout.png)

![alsis_ring layout](alsis_ring_layout.png)

## Open items

Pending keys (`signoff/pending`); figures from the clean-clone CI of 380d75a.

- `alsis:spec:supply_error_cold`, `_hot`: 0.85 / 0.99 / 0.92 °C at 0 °C, 0.73 / 0.95 / 0.84 °C at 70 °C (tt / ss / ff), limit 0.5: the 1.8 V count's bow.
- `supply-error-fine`, `arr-supply`: the same bow at 27 °C (0.80 to 0.88 °C) and in the Arrhenius supply term (0.97 to 1.29 °C).
- `alsis:spec:ref_need_match`: within 0.02 V/V at tt, not at ss, ff.
- `alsis:spec:ref_release_error`: VREF 1.36 / 1.36 / 1.10 mV off its DC value at the reset release at tt / ss / ff (0 °C, 1.62 V), limit 1 mV.
- `arr-e-error`: E +0.53 / −1.15 % leave-one-out at ss / ff, budget ±0.5 %.
- `trim-error-3c`: 3.09 to 3.46 °C in the model against the ±3 °C stretch.
- `steps-window`: a width step above 2× leaves 15.1 / 8.8 / 3.4 / 1.6 % of dice with no code in 256..512 at pairs 0-1 / 1-2 / 3-4 / 4-5 (`make steps` at 3142d2b), budget 1 %; the trim keeps the nearer code and flags the die.
- `layout-core`: the core is not drawn as a whole.
- `trip-count-match-0C`: model 4936 against conversion 4953 counts at tt, 0 °C (limit 1).
- `ref-vref-min-ff`: lowest VREF 0.756 V at ff, code 15, 1.98 V, 70 °C, against 0.85 V.
- `cross-cold-ratio-sf`: cold ratio 16.95 at sf against 14, no overflow.
- `supply-count-match`: logic as kit cells 344 counts against 352 over a whole conversion at ngspice's own steps (352 with breakpoints, outside the tests).
- `ci-time`: 278.8 CPU-minutes against 160 and 36 min against 30 (README, More results, "CI time").
