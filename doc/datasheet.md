# ALSIS datasheet: leakage-current temperature sensor macro, SKY130 (sky130A)

## Sources of the figures

Every figure below names the run it comes from. Two runs stand behind this datasheet:

- **Transistor run**: the clean-clone CI run (`.ci/run`, which runs `make test`) of commit
  0bd8bf5 on 2026-12-24, green in 67 minutes, with the sensing cell, comparator and reference
  drawn and extracted (capacitance only) and the ring oscillator as its schematic. These are the
  figures of the README, Results. Mismatch and cross-corner figures come from the same run's
  `mismatch` and `cross` benches; the sf die's cold conversion from a run of the cross bench at
  commit b3e7a60 (the README, Results, "Cross corners").
- **Model run**: the model bench (`benches/model.py`: block simulations of the same netlists,
  the first-order trip model, the trim on model counts, the reading's error) at tt, ss and ff
  (`signoff sim signoff/alsis.toml model`), and its B table entries at sf and fs (`signoff sim
  signoff/alsis_cross.toml model`), run on 2026-12-24: tt and ff, and sf and fs through
  `make btable`, on commit 22a81e5; ss on 2defb3c. Its figures are marked "model".

Where a figure was computed from others, not printed by a bench, the table says "computed".

## Description

ALSIS reads die temperature beside an image-sensor pixel array: 0 to 70 °C to ±5 °C after a
one-point trim at 27 °C, from a 1.62 to 1.98 V supply, with no bandgap and no external
reference. It is small and draws a few µA during a conversion, so it can repeat at several
sites.

A bank of off pfets charges a 0.8 pF MIM capacitor (node VC) from ground. A comparator trips
when VC reaches VREF = VDD − Vstack. A ring oscillator clocks a 13-bit counter for the charge
time. Leakage rises with temperature, so the count falls:

    count ≈ A·exp(−B·T)

The supply dependence cancels by ratio: the stack code sets how fast Vstack rises with VDD,
against the bank's DIBL and the ring's supply slope (the architecture, Principle). Two static
trim codes set the die: the width code (bank width 2^k units) and the stack code.

Status of this cut: the sensing cell, comparator and reference are drawn and every transistor
figure below is from them extracted. The ring oscillator is not drawn, and the core is not
joined in one layout (see Open items).

### Block diagram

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

| block | what it is | source |
|---|---|---|
| alsis_sense | off pfet_01v8 bank, two devices a unit, segments for width 2^k units (k = 0..10); 0.8 pF cap_mim_m3_1; two stacked nfet reset switches, VC to VSS | `cells/alsis_sense.spice` |
| alsis_ref | diode-connected nfet over a sink whose current rises with VDD; the stack code picks the sink's mirror ratio (1.5 to 8.5); VREF = VDD − Vstack; NB biases the comparator | `cells/alsis_ref.spice` |
| alsis_comp | long-channel nfet pair, pfet mirror load, inverter output; OUT high once VC > VREF | `cells/alsis_comp.spice` |
| alsis_ring | ring of two-stacked inverter stages, one a NAND with ENRING, and an edge-restoring output stage | `cells/alsis_ring.spice` |
| alsis_ctrl | conversion control, 13-bit counter, synchronisers, code decoders (SystemVerilog) | `rtl/alsis_ctrl.sv` |

## Pins

| pin | direction | function |
|---|---|---|
| VDD | power | supply, 1.62 to 1.98 V; the analog core and the logic share it |
| VSS | ground | ground |
| start | input | a rising edge requests a conversion. Caught by a latch with no clock, so a pulse shorter than a ring period is enough. Ignored during a conversion; a start held high past done does not restart: the next conversion needs the next rising edge |
| rst_n | input | asynchronous reset, active low: everything idle, count, done and overflow cleared |
| wcode[3:0] | input, static | bank width code 0..10 (width 2^k units); 11..15 act as 10. Set by the trim, held constant |
| scode[2:0] | input, static | reference stack code 0..7. Set by the trim, held constant |
| count[12:0] | output | rising ring-clock edges from the reset release of VC to the comparator's trip. Valid while done is high; held until the next start |
| done | output | high once a conversion has ended (trip or overflow); falls with the next rising start, before any clock edge |
| overflow | output | high with done when the count passed 8191: the die is colder than the counter holds; count reads 8191 |

Digital pins swing between VSS and VDD. The core's inner nets (RSTCAP, EN, ENRING, SEG1..SEG10,
SEL0..SEL7, CLK, CMP) join the logic to the analog core (`top/alsis_core.spice`); VC and VREF
come out for benches only.

### Conversion sequence

| phase | what happens | ring periods |
|---|---|---|
| idle | VC held at VSS, reference, comparator and ring off; only leakage flows | — |
| request | rising start sets the request latch, which starts the ring; the request crosses two flops; the third rising edge sets busy and clears count, done, overflow | 3 |
| settle | reference and comparator biased, VC still held | 32 |
| ramp | VC released on a falling clock edge (the count rounds); the counter counts every rising edge until the comparator trips | N (the count) |
| stop | the trip, seen through two flops (the counter's enable passes through the same two, so they add no count), ends the conversion: count held, done high, core powered down | about 2 |

Conversion time, start to done, is therefore about (N + 38) ring periods (computed from the
sequence above, `rtl/alsis_ctrl.sv`).

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V | |
| die temperature, specified reading | 0 | | 70 | °C | |
| trim temperature | | 27 | | °C | one point, 1.62, 1.8 and 1.98 V |
| process | | | | | sky130A tt, ss, ff (the specification's corners); the kit's cross corners sf and fs trimmed and converted in the cross-corner bench |

The sign-off run takes its single-point block benches at tt, 27 °C, 1.8 V; ss, 0 °C, 1.62 V;
and ff, 70 °C, 1.98 V. The conversion rows run each process at 1.62, 1.8 and 1.98 V by 0, 27 and
70 °C, with the codes trimmed at 27 °C.

## Electrical characteristics

Transistor run (clean-clone CI of commit 0bd8bf5, 2026-12-24; sensing cell, comparator and
reference extracted). Typical is tt; min and max are over tt, ss and ff and, where the row says
so, over 1.62 to 1.98 V and 0 to 70 °C.

| parameter | conditions | min | typ | max | unit | limit |
|---|---|---|---|---|---|---|
| trimmed count | 27 °C, 1.8 V, trimmed codes | 312 (ss) | 386 | 446 (ff) | counts | 256..512 at typical |
| count at 0 °C | largest of 1.62 / 1.8 / 1.98 V | 3220 (ff) | 3971 | 4094 (ss) | counts | no overflow (8191) |
| count at 70 °C | least of 1.62 / 1.8 / 1.98 V | 12 (ss) | 21 | 38 (ff) | counts | ≥ 5 |
| overflows | 9 points a corner | | 0 | 0 | conversions | 0 |
| cold ratio N(0 °C, 1.62 V)/N(27 °C, 1.8 V) | trimmed codes | 7.22 (ff) | 10.17 | 13.12 (ss) | | ≤ 14 (design review DR-4, stretch) |
| supply error | count change 1.62 → 1.98 V at 27 °C, as temperature | | 0.548 | 0.609 (ss) | °C | ≤ 2.5 |
| supply current | averaged over a conversion, tt, 27 °C, 1.8 V, trimmed codes | | 2.733 | | µA | ≤ 6.7 |
| of which analog core / logic | same conversion | | 2.539 / 0.195 | | µA | |
| ring / comparator / reference | block benches, tt, 27 °C, 1.8 V | | 1.742 / 0.301 / 0.992 | | µA | budgets 2.0 / 1.5 / 1.5 |
| comparator offset, sigma | 30 mismatch samples, tt | | 1.949 | | mV | ≤ 4 |
| comparator input common mode, lowest | decides ±10 mV, ss, 0 °C, 1.62 V | | | 0.37 | V | ≤ 0.8 |
| comparator noise, as temperature | one sigma, block bench | 1.642 (ss) | 1.759 | 1.972 (ff) | mK | ≤ 100 (stretch) |
| ring frequency | tt 27 °C 1.8 V; ss 0 °C 1.62 V; ff 70 °C 1.98 V | 0.349 (ss) | 0.519 | 0.689 (ff) | MHz | 0.3..1 (stretch) |
| ring supply slope d ln f/dVDD | same | 0.925 (ff) | 1.151 | 1.557 (ss) | 1/V | |
| clock rise / fall | 10..90 %, 50 fF load | | 0.678 / 0.442 | 0.962 / 0.544 (ss) | ns | ≤ 2 (stretch) |
| lowest VREF over the stack codes | ss, 0 °C, 1.62 V | 0.855 | | | V | ≥ 0.85 at ss, 0 °C, 1.62 V |
| reference settling | block bench | 0.82 (ff) | 1.62 | 4.17 (ss) | µs | ≤ 64 (stretch) |
| bank B = ln(I(70 °C)/I(0 °C))/70 | u = 0.8 V | 0.0631 (ff) | 0.0743 | 0.0829 (ss) | 1/K | ≤ 0.085 |
| model against transistor trip time | tt, 1.8 V, 0 / 27 / 70 °C | | 0.052 / 0.037 / 0.074 (clean-clone CI of eae9ff5) | | % | ≤ 3 |
| logic checks failed | RTL bench; gate-level netlist | | 0; 0 | | checks | 0 |

**Mismatch** (transistor run, bench `mismatch`): eight dice of the kit's tt mismatch models,
each trimmed by the trim's steps 1, 2, 1′: trimmed counts 312 to 483, stack code 4 or 5,
width code 4, supply error 0.48 to 0.63 °C.

**Cross corners** (transistor run, bench `cross`; sf cold point from commit b3e7a60):

| corner | width, stack | count at 27 °C, 1.62 / 1.8 / 1.98 V | supply error | 0 °C, 1.62 V | 70 °C, 1.98 V |
|---|---|---|---|---|---|
| fs | 0, 7 | 355 / 364 / 351 | 0.598 °C | 2237 (cold ratio 6.15) | 37 |
| sf | 9, 3 | 475 / 487 / 470 | 0.379 °C | 7868, no overflow (cold ratio 16.16) | 15 |

The sf die is 4 % under the counter's 8191 at 0 °C, 1.62 V: an sf die that trims above 507
counts would overflow cold (Open items).

### Conversion time and energy

At tt, 1.8 V, trimmed codes. Conversion time, start to done, is (N + 38) ring periods (see
Conversion sequence); energy = VDD × current × time.

| temperature | count N | ring period | conversion time | current | energy |
|---|---|---|---|---|---|
| 0 °C | 3962 (model run) | 1.798 µs (ring run of the model bench, model run) | 7.19 ms, computed | 2.733 µA, taken from 27 °C | 35 nJ, computed |
| 27 °C | 386 (transistor run, conversion) | 1.928 µs (transistor run, 1/0.5188 MHz, ring_f) | 817 µs, computed | 2.733 µA, measured (transistor run, supply bench) | 4.0 nJ, computed |
| 70 °C | 23 (model run) | 2.108 µs (ring run of the model bench, model run) | 129 µs, computed | 2.733 µA, taken from 27 °C | 0.63 nJ, computed |

Only the 27 °C current is measured: the supply bench averages the analog core's current from the
reset release to done in a co-simulated conversion (2.539 µA) and adds the logic's as kit cells
at that conversion's ring period (0.195 µA). No run measured the current of a conversion at 0 or
70 °C, so the energies there take the 27 °C current; they scale with the current. The ramp alone
(N periods) is 7.12 ms, 744 µs and 48 µs; the 38 periods of request, settle and stop are about
70 µs. The idle current (everything off, only leakage) was not measured.

## Trim

The tester trims each die at 27 °C with the procedure of `model/trim.py` (the architecture, Trim
and model; the specification's three steps, with step 1 repeated). The benches and the model run
the same code.

| step | what | conversions |
|---|---|---|
| 1 | at stack code 4, walk the width code from 4 until the count at 1.8 V is in 256..512; each code halves the count, so the next code is predicted from log2 of the count's distance to the window. A conversion may be stopped at 2048 counts; an overflow or a stopped conversion reads "too high" | 1 to 11 |
| 2 | at that width, measure 1.62, 1.8 and 1.98 V at stack codes 4 and 5, then walk one code at a time toward the sign change of g(s) = ln N(1.98 V)/N(1.62 V); keep the measured code with the least ln(max/min) over the three supplies | 6 to 12 |
| 1′ | re-pick the width code at that stack code, as in step 1 | 1 or more |
| 3 | from the count N27 at 27 °C, 1.8 V and the codes, look up B and δ in the B table; then ln A = ln N27 + B·(27 + δ) | none |

The trim's result is four numbers: the width and stack codes, held on wcode and scode, and ln A
and B, kept by the host that reads the count. The host reads a count N as

    T = (ln A − ln N)/B = 27 + δ + ln(N27/N)/B      (°C)

A count of 0 reads nothing. An overflow means the die is colder than the counter holds (below the
range). δ centres the curvature of the exponential fit, so the error after trim spreads about
zero over 0..70 °C instead of falling to one side of the trim point (design review DR-1). At
27 °C itself the die therefore reads about 27 + δ (δ is 1.8 to 2.1 °C in the table below).

Trim figures at 27 °C: the transistor run's trims (benches `conversion` and `cross`,
co-simulated conversions) and the model run's (the same steps on model counts):

| corner | width, stack code, count: transistor run | width, stack code, count: model run |
|---|---|---|
| tt | 4, 4, 386 | 4, 4, 385 |
| ss | 7, 6, 312 | 7, 6, 311 |
| ff | 1, 3, 446 | 1, 4, 405 |
| sf (cross) | 9, 3, 487 | 9, 3, 485 |
| fs (cross) | 0, 7, 364 | 0, 7, 363 |

At ff the two trims pick neighbouring stack codes either side of the slope's sign change, where
their spreads are close (model: +9.28 %/V at code 3, −7.85 %/V at code 4; transistor run's
conversions: +7.66 and −9.13 %/V).

### Net supply slope against stack code

![Net supply slope of the count at 27 °C against stack code, per corner](supply_slope_vs_scode.png)

Generated by `doc/plots.py` from the model bench's `stack_curve.csv` of the model run (model:
counts at every stack code at the trimmed width). The circled point at each corner is the stack
code its trim picked. The stack code moves the net slope through zero at all five process
corners; the trimmed code leaves +7.40 (tt), −7.01 (ss), −7.85 (ff), −2.41 (sf) and −1.94 (fs)
%/V. The transistor run's own conversions (README, Results, "The compensation law") measured
the same sign change: at tt +6.68 %/V at code 4 and −14.08 %/V at code 5 (model +7.40 and
−13.85).

### The B table

Step 3 looks B and δ up in `model/btable.csv`, generated by `model/btable.py` from the model
bench's entries (`make btable`), one entry a process: the die trimmed at that process, its N27,
and the B and δ that make its worst reading error over 0..70 °C at 1.62, 1.8 and 1.98 V least.

The generator scores four candidates leave-one-out (each of tt, ss and ff read with its own
entry taken out) and keeps the one with the least worst B error. The keys:

    width:        key = ln N27 + wcode·ln 2
    width_stack:  key = ln N27 + wcode·ln 2 − s(scode)

(the room count referred to unit width, and also to stack code 4; s(scode) is the mean over the
table's entries of ln N27(scode) − ln N27(4) at the entry's width). The interpolations of B and
δ in the key: linear (piecewise, between the neighbouring entries; the end segment beyond the
ends) and line (one least-squares line through all entries). The trim_error row is judged the
same way: at each corner the model bench drops that corner's entry before step 3 (design review
DR-10).

The table of the model run: key **width**, interpolation **linear**. The model bench at tt,
ss and ff rebuilt its own entry and found it equal to the table's (no field differs).

| process | wcode | scode | N27 (counts) | B (1/K) | δ (°C) | key ln N27 + wcode·ln 2 |
|---|---|---|---|---|---|---|
| tt | 4 | 4 | 385 | 0.072949 | 2.0172 | 8.726 |
| ss | 7 | 6 | 311 | 0.082064 | 1.7809 | 10.592 |
| ff | 1 | 4 | 405 | 0.062830 | 2.1215 | 6.697 |
| sf | 9 | 3 | 485 | 0.089424 | 1.7912 | 12.422 |
| fs | 0 | 7 | 363 | 0.058174 | 1.7675 | 5.894 |

Leave-one-out B error of each candidate (the table's header, the model run):

| key, interpolation | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| width, linear (kept) | −0.14 % | −0.97 % | −0.74 % | +1.77 % | +1.12 % |
| width, line | −0.92 % | −1.20 % | −0.40 % | +2.28 % | +2.21 % |
| width_stack, linear | −0.81 % | +0.42 % | −2.58 % | −0.55 % | +3.65 % |
| width_stack, line | −1.63 % | +0.25 % | −2.08 % | +1.12 % | +4.28 % |

The architecture (Trim and model) asks B within about ±4 % for ±5 °C. The key is the width-only
one: on these five entries the stack code's reference moved the worst judged error from 0.97 to
2.58 %. B rises with the key: a die whose bank leaks less per unit width (slow pfets) needs a
wider bank and has a larger B.

## Count and error against temperature

![Count against temperature, per corner and supply](count_vs_temp.png)

![Error after the one-point trim against temperature, per corner and supply](error_vs_temp.png)

Both generated by `doc/plots.py` from the model bench's `model_curves.csv` of the model run
(model: the die trimmed on model counts, read with the B table leave-one-out, every supply,
0..70 °C by 1 K). The error plot is the reading minus the temperature, without the noise term.

Model counts at the trimmed codes (the model run), 1.62 / 1.8 / 1.98 V:

| corner | 0 °C | 27 °C | 70 °C |
|---|---|---|---|
| tt | 3909 / 3962 / 3745 | 369 / 385 / 378 | 21 / 23 / 24 |
| ss | 4062 / 3980 / 3508 | 303 / 311 / 295 | 12 / 13 / 13 |
| ff | 3008 / 2916 / 2672 | 401 / 405 / 389 | 35 / 37 / 37 |

### Error after trim

Model, the model run. Each figure is its worst over 0..70 °C (1 K grid) at 1.62, 1.8 and
1.98 V. The error after trim is the worst |reading − T| plus three sigma of the comparator
noise; B and δ come from the table with the corner's own entry taken out.

| figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|
| error after trim (°C) | 3.07 | 2.73 | 3.33 | ≤ 5 (specification); ≤ 3 stretch |
| worst point | −3.06 at 1.8 V, 0 °C | −2.72 at 1.62 V, 0 °C | −3.31 at 1.62 V, 0 °C | |
| curvature: the die's own best B and δ on its continuous 1.8 V counts (°C) | 2.44 | 2.15 | 2.37 | ±2.0 (architecture, Budgets) |
| interpolation: the table's B and δ against the die's own (°C) | 0.61 | 0.31 | 0.44 | ≤ 0.3 |
| supply: continuous counts at 1.62 and 1.98 V against 1.8 V, as read (°C) | 1.11 | 1.55 | 1.40 | ≤ 0.5 at 0 and 70 °C |
| quantisation: rounded against continuous counts (°C) | 0.27 | 0.44 | 0.17 | ≤ 0.9 |
| noise: one sigma / three sigma of the trip jitter (°C) | 0.0036 / 0.011 | 0.0034 / 0.010 | 0.0042 / 0.012 | ≤ 0.1 sigma |
| B from the table against the die's own (%) | −0.14 | −0.97 | −0.75 | about ±4 |
| model counts at 14 and 50 °C simulated apart against the grid's interpolation (°C) | 0.019 | 0.017 | 0.035 | ≤ 0.1 (stretch) |
| untrimmed: the die read with the typical die's codes and calibration (°C) | 2.94 | 27.3 | 31.0 | printed |
| count at 70 °C, 1.8 V | 23 | 13 | 37 | |
| resolution at 70 °C, 1.8 V: 1/(B·N) (°C/count) | 0.60 | 0.95 | 0.43 | ≤ 2 at typical (stretch) |

The error after trim is within the specification's ±5 °C at tt, ss and ff in the model. The
±3 °C stretch is met at ss and missed at tt (3.07 °C) and ff (3.33 °C); the worst point is at
0 °C every time. The terms do not add to the total: each is its own worst over the grid, at its
own point. Three terms are over the architecture's budgets: curvature (2.15 to 2.44 °C against
±2.0), supply (1.11 to 1.55 °C, the worst over 0..70 °C, where the transistor run's supply error
at 27 °C, which the stack code trims, is 0.55 to 0.61 °C) and interpolation at tt and ff. The
untrimmed error at tt is the typical die read with its own table entry; at ss and ff it shows
what the trim removes.

## Layout and area

Drawn blocks (transistor run; Magic with the kit's device generators; the pictures are generated
from each block's GDS by `doc/layout_png.py`, `make plots`):

| block | area (µm²) | what is drawn |
|---|---|---|
| alsis_sense | 1947 | bank of 2048 fingers in 34 rows, two halves a row either side of an n-tap column; 0.8 pF MIM over the upper rows |
| alsis_comp | 2184 | pair and mirror ABBA with dummies; NB row D M6A M8 M6B D |
| alsis_ref | 3114 | 70 sink units in a mirrored double column; the diode in its own p-well over deep n-well |
| alsis_ring | not drawn | |
| alsis_ctrl (logic) | 4692 (core) | sky130_fd_sc_hd cells placed and routed by OpenROAD-flow-scripts (`flow/config.mk`); `signoff sim` of bench `flow` on the files of commit 9f3b5aa, 2026-12-24 |

The three drawn blocks total 7245 µm², the routed logic's core 4692 µm² more. The macro's area
is not known until the ring is drawn and the core joined.

The logic's flow (same run): clocked in its SDC at 300 ns, four times faster than the ring's
fastest period (1.208 µs at ff, 1.98 V, 0 °C), it leaves 9.42 ns of setup slack at the slow
library corner (ss, 1.60 V, −40 and 100 °C) and 0.215 ns of hold slack at the fast one (ff,
1.95 V, −40 °C), with no slew, capacitance, fanout or antenna violation, no violation of the
kit's KLayout deck (FEOL, BEOL and OFFGRID groups), and its routed netlist passes the logic's
test bench (609 checks, 0 failures).

![alsis_sense layout](alsis_sense_layout.png)

![alsis_comp layout](alsis_comp_layout.png)

![alsis_ref layout](alsis_ref_layout.png)

## Open items

What the project's pending list (`signoff/pending`) holds, in plain words:

- **Error after trim, ±3 °C stretch.** Missed in the model at tt (3.07 °C) and ff (3.33 °C), met
  at ss (2.73 °C). The die's own best B and δ already leave 2.94 / 2.53 / 2.79 °C at tt / ss / ff
  (curvature and supply residual), so the table adds only 0.12 to 0.52 °C. The specification's
  ±5 °C row is met at all three.
- **Ring oscillator and core layout.** The ring is not drawn; every bench simulates its
  schematic beside the extracted sensing cell, comparator and reference. The core as a whole,
  the four blocks joined with the logic, is not drawn, so the macro's area and pin placement are
  not known.
- **Model against conversion count at 0 °C.** The project's own stretch row misses at tt, 0 °C:
  the model counts 4302, the conversion 4313 at fixed mid codes (11 counts against a limit of 1;
  0.034 °C as temperature), while the trip times agree within 0.052 % (clean-clone CI of eae9ff5). The conversion integrates
  the ring's period to about 0.3 % only (ALSIS design failures, "Model and conversion counts
  differ by 16 at 0 C").
- **VREF floor at ff.** The project's own budget VREF ≥ 0.85 V at every stack code misses at ff:
  0.821 V at code 7, 1.98 V, 70 °C. The architecture sets the floor at ss, 0 °C, 1.62 V, where it
  holds (0.855 V); the comparator decides down to 0.2 V common mode at ff, and the code ff trims
  to leaves VREF near 1.0 V.
- **Cold ratio at sf.** The design review's DR-4 budget of 14 misses at the kit's sf corner:
  16.16 (7868 counts at 0 °C, 1.62 V, no overflow). The sf bank's B is 0.094 /K against the
  0.085 the budget assumes, so an sf die trimmed above 507 counts would overflow cold. The
  counter's width and the width code's octave steps are the specification's; the margin has to
  come from the bank's activation at sf, not yet attempted (ALSIS design failures, "Cross
  corners").
- **Not in the transistor run.** The model bench, the B table and the logic's OpenROAD flow
  were built after it: the error figures here are from the model run, the logic's from the flow
  bench's run named above. Idle current and the current of a conversion at 0 and 70 °C were not
  measured.
