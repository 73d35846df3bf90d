# ALSIS design failures

Each failure met while building the sensor: what was seen, its cause, the fix. Figures name the
bench that printed them (`signoff sim signoff/alsis.toml BENCH --corner C`, or the block's own
development configuration, which includes the same bench file) or the run.

## Sensing cell

**Bank unit of one device put the typical trim at the last width code.** Seen: with one pfet
W 0.64 L 0.15 a unit (18 pA at tt, 27 C, u = 0.8 V, `sense_ibank`) and a 2 pF MIM, a
co-simulated conversion at tt, 27 C, 1.8 V, width 7, stack 3 read 244 counts: the window
256..512 lay beyond code 7, against a budget of code 3..4 at tt. Cause: the current per unit
width is fixed by the device (L 0.15 for B ≤ 0.085 /K at ss, W 0.64 for a DIBL the stack code
cancels). Fix: four devices a unit and a 1 pF MIM; width 3 then read 494 (width 4: 250).

**Reset injection over budget after the MIM shrank.** Seen: with the 1 pF MIM the reset stack
(two nfets W 0.42 L 0.5) left −2.07 mV on VC, 0.207 % of C·(VDD − 0.8 V), budget 0.2 %
(`sense_cvc`, tt). Cause: the switch's channel charge is fixed while C halved. Fix: the VC-side
switch at L 0.35: −1.79 mV, 0.179 %; its parasitic current 0.14 % of the code-0 bank
(`sense_ibank`, tt, 27 C).

**Earlier sizes of the cell rejected by its benches** (the cell's comments give the figures): a
W 0.42 unit has weak DIBL (V_D ≈ 0.9 V, beyond any stack code); W ≥ 0.84 takes B at ss to
0.085 /K and past it; L 0.16 gives B = 0.091 /K at ss, over 0.085; an L 4 reset switch on the
VSS side dumps charge that pulls the middle node to −0.26 V and turns the VC-side switch back on
(−4.4 mV on VC).

**Load on VC beyond the budget at the high width codes.** Seen: selected segments' drains add
65 % of the MIM at width 7 (`sense_cvc`, tt, `cload_c7_pct`), against a budget of ≤ 10 % of it
or idle segments cut from VC. Cause: drain capacitance over leakage is fixed by the device.
Left as measured: idle segments are cut (0.38 % at code 0), and the model integrates the
measured C_VC(u), so the trim measures the width step, less than ×2 at high codes. Drawn, the
drains' wiring adds about 0.17 fF a device: C_VC at code 10 is 1856 fF extracted against 1674 fF
on the schematic (u = 0.8 V, `sense_cvc`, tt).

**The width range did not reach the kit's cross corners (design review FC-6).** Seen: the first
cut trimmed at 27 C read 927 counts at sf on the widest code and 228 at fs on the narrowest, both
out of 256..512. Cause: sf and fs move the bank's leakage far more than ss and ff
(`sense_ibank`, 27 C, u = 0.8 V, a four-device unit: 2.5 pA at sf, 914 pA at fs, 66 at tt, 9.2
at ss, 519 at ff) while the ring stays within 1 % (`ring_f`: 0.523 / 0.513 MHz at sf / fs, 0.519
at tt). The count is f·(C_MIM + n·c_d)·swing/(n·i_d) for n devices, so at sf the drains set a
floor near 250 counts, and fs needs less than one unit. Fix: two devices a unit, a 0.8 pF MIM,
width codes 0..10 (2..2048 devices; wcode 11..15 act as 10). Conversion bench on the schematic
(session runs of 2026-12-24): fs trims at width 0, stack 7, 361 counts; sf reads 2048+ at code 4
(stopped), 1301 at code 7, 391 at code 9.

**Reset injection over budget again after the MIM went to 0.8 pF.** Seen: XR1 L 0.35, XR2 L 0.5
left 0.237 % of C·(VDD − 0.8 V) at tt and 0.274 % at ff, budget 0.2 % (`sense_cvc`); the first
cut had 0.212 % at ff with 1 pF. Cause: channel charge fixed while C shrank. Fix: XR1 L 0.15,
XR2 L 0.25: 0.150 / 0.127 / 0.123 % at tt / ss / ff; the stack's off current 0.26 / 0.75 /
0.08 % of the code-0 unit (`sense_leak`, 27 C).

**The trim's first width step ran a sf die to overflow for nine minutes.** Seen: at sf code 4
reads about 26,000 counts, so the conversion ran to 8191 before the trim read "too high"; at
about 8 simulated ring periods a second, over nine minutes of one core. Fix: the trim's
conversions stop at 2048 counts (`model/trim.py` STOP_COUNT, four times the window's top), read
as "too high"; the sign-off grid's conversions never stop. A test conversion at fs, width 1,
stopped at 64 counts: status stopped, count 64.

**Width steps over 2x under mismatch.** Seen: a tt_mm die (27 C, 1.8 V, stack code 5) counted 518
at width code 4 and 230 at code 5; no code put it in 256..512. `make steps` (200 tt_mm dice of the
extracted cell, 3142d2b): count ratio 2.10 ± 0.56 at codes 0-1, 2.02 ± 0.33 at 1-2, 1.97 ± 0.15
at 3-4, 1.95 ± 0.11 at 4-5; the share of the octave no code covers 15.1 / 8.8 / 3.4 / 1.6 % at
those pairs, 0.03 % or less from 6-7 up (budget 1 % at every pair a corner's trim uses). Cause:
one unit's current has a sigma of 0.33 in ln I (two fingers W 0.64 L 0.15 in weak inversion), so
a step of few units spreads by ±0.34 in log2; the gap share is s·φ(m/s) + m·Φ(m/s) for a
log2 step 1 + m ± s, under 1 % only for s < 0.025 at m = 0. Analysed first:
1. Larger units at L 0.15, wider fingers: the kit's spread scales as 1/sqrt(W·L·mult), so only
   the current per µm, which falls from 21.7 pA/µm at W 0.64 to about 4 at W 5 (a nominal
   device sweep, tt), helps: 5.2× the gate area for sigma/2.3, gaps 7.5 / 3.6 / 0.9 / 0.2 %,
   with V_D 0.45 to 0.30 V and B at tt 0.075 to 0.087 /K (past the 0.085 budget at ss). Longer
   L: 0.027 pA a device at L 0.25 against 13.9 at 0.15, and no DIBL left.
2. A count step below 2x from capacitance each segment adds: 1.47× at 0-1, 1.24× at 1-2,
   1.07× at 3-4, 1.036× at 4-5 (about 0.86 pF of switched MIM on the segments' drains) meets
   1 % everywhere but takes 0.95 octave of the code range, which has 1.41 octaves of slack (fs
   466 counts at code 0, sf 350 at code 10): sf would count about 675 at code 10, or fs dice
   would fall below 256 at code 0.
3. That capacitance switched out again at codes 8-10, whose steps are 1.78 / 1.61 / 1.35 from
   the drains alone: recovers about 0.98 octave, but pair 9-10 (sigma 0.073, from the segment
   switch's drop at u = 0.72 V) needs stronger switches first. Not measured.
Attempts, each `make steps` (200 tt_mm dice, tt, 27 °C) on an edited copy of the extracted
cell at 920b2ce (the copies are not committed; the edits are given here). The range is
N(code 0)/N(code 10), the product of the ten count ratios: 455 as drawn, where fs trims at code
0 (468 counts) and sf at code 10 (351); capacitance added at the codes above 0 raises sf's
count at code 10 by 455/range.
1. Every segment's units doubled (m × 2): gaps 9.3 / 4.8 / 3.8 / 2.0 / 0.6 % at pairs 0-1 to
   4-5; range 263 (the drains' capacitance doubles too).
2. Capacitors on the drains of segments 1 to 5 (475, 410, 320, 230, 180 fF, switched with their
   segments): 0.53 / 0.20 / 0.52 / 0.41 / 0.16 % at 0-1 to 4-5, 1.25 % at 5-6 (used by no
   corner), 0.34 % at 6-7: the budget met at every used pair; range 260, so sf would count about
   614 at code 10, above the window.
3. Half those capacitors: 2.78 / 1.21 / 1.46 / 0.80 / 0.34 % at 0-1 to 4-5; range 332 (sf about
   481 at code 10).
The gap and the code range trade against each other: meeting 1 % by capacitance needs about
0.8 octave more range than codes 0..10 leave, that is an eleventh segment (wcode 11, which the
logic now reads as 10) or option 3 above. Not fixed: pending `steps-window`. The trim keeps the
width code whose count lies nearer the window in ln N and flags the die (`in_window` false); row
trim_check_failures checks it on made-up dice just above 512 and just below 256.

## Comparator

Met by the comparator's benches (the cell's comments give them): a pull-down of X to VSS while
disabled closed VDD–M3–M1–M2(reversed)–X and drew 18 µA (`comp_current`); a W 2 L 0.5
second-stage pfet flipped 100 mV above the first stage's balance; in weak inversion the kit's
voff mismatch adds to vth0's, so the pair measured about 7.4 mV·µm/√(W·L), not 3.4 (`offset`,
tt, 30 samples at W·L = 4 and 8), hence 18 µm² a side.

**The comparator woke with a full-swing glitch on CMP (design review FC-2).** Seen: the first
cut tied X to the tail node TL while disabled; TL floats, and with VC high (power-up, after a
trip) M1 pulls it to about VC − Vgs. X parked there (1.43 V at tt), M5 was off at wake, and M8
pulled Y low once NB came up: CMP reached VDD about 1.1 µs after EN (`comp_wake`: 100.5 / 100.9
/ 99.7 % of VDD at tt / ss / ff). Fix: X held at VSS while disabled (M13); the path
VDD–M3–XD–M1–TL–M2–X–M13 broken by an nfet M16 between M1's drain and XD (gate EN); the sink M8
its own enable M9. `comp_wake` then read 0.0009 / 0.0014 / 0.0023 % on the schematic and 0.11 /
0.09 / 0.17 % extracted; an 80 µs run of the co-simulated conversion deck (tt, width 3, stack 3;
by hand, not a bench) kept CMP below 0.1 mV up to the reset release, where the first cut
reached 1.80 V.

**A pfet header on the mirror's sources (the first try at that fix) let CMP glitch at ff.**
Seen: with a header (gate ENB) cutting M3 and M4 from VDD in place of M16, M1 pulled XD to VSS
while disabled with INP high (the header's node at 0.68 V); at wake M4 mirrored XD's recharge
into X (1.95 V for about 150 ns) and M8 pulled Y low: CMP reached 1.98 V (`comp_current`, ff,
`out_wake_max_v`; `comp_wake` passed, its NB rising about 1 µs after EN). Fix: the series switch
M16, which leaves XD near VDD while disabled (`comp_current`, ff: 4e-5 V).

**The first drawn comparator was slower than its schematic by 2.5 to 6 times.** Seen: every bus
track ran the block's full width (80 µm), X, Y and OUT adjacent: slow-ramp delay 3.19 µs at tt
extracted against 0.55 µs, C_in on VC 63 against 40 fF (`comp_delay`, `comp_cin`, tt). Fix:
each track from its net's first riser to its last; X and Y each between quiet nets; M13, M16,
M15 beside the pair, the mirror over it. Extracted: 2.10 µs (0.042 % of the slowest t_trip,
budget 0.5 %), 46 fF; wiring on X 11 fF, on Y 10 fF (Magic, "c").

## Reference

Without its own p-well (body tied to VREF, over deep n-well) the diode's body effect added
≈ 0.15 V to Vstack, and VREF at ss, 0 C, 1.62 V fell below the 0.85 V floor at the upper codes
(`ref_vstack`); the layout keeps the body at VREF.

**VREF floor missed by 0.08 mV after the stack span moved up (design review FC-6).** Seen: sink
ratios 3..17 units over XNC's 2, XD W 0.42 L 8: lowest VREF 0.84992 V at ss, 0 C, 1.62 V, code 7
(`ref_vstack`). Cause: code 7's larger sink current adds overdrive to XD. Tried: XD W 0.5
(0.869 V, but code 7's slope at ss fell from 0.816 to 0.738: W 0.42..0.5 moves XD's threshold);
code 7 at 16 units (0.856 V, slope 0.793). Fix: XD W 0.44, 17 units: 0.855 V, slope 0.794.

**First drawing of the reference failed Magic DRC** (`layout/alsis_ref.tcl`, full rules). A
solid m1 plate over each sink column, wider than 3 um, made the generator's 0.05 um gate-to-pad
gap break met1.3b (0.28 um for wide metal): gate strips joined by a 1 um spine instead. A 1.3 um
row pitch broke licon.2 and mcon.2: 1.55 um. The turned code switches' unused gate strip was
under the m1 minimum area: grown to 0.32 x 0.32 um.

## Logic and co-simulation

**ngspice's d_cosim hung at time 0.** Seen: with one 33-bit output vector ngspice (Icarus
interface ivlng) never left the operating point, even with constant inputs; 32 bits ran in
0.02 s. Cause: ivlng does not handle vectors wider than 32 bits. Fix: two output vectors (20 +
13 bits); d_cosim lists ports in declaration order, so the nodes keep their order.

**Co-simulated conversions ran at half speed.** Seen: ngspice cuts trtol to 1 in a deck with
XSPICE devices: 22,647 time points for 200 µs against 7,040 with `set xtrtol=7`. Cause: the
default guards code models that cannot undo a rejected step. Fix: xtrtol = 7 in the runner; the
same conversion (tt, width 7, stack 3) read 244 counts either way (62 s against 31 s), and the
runner fails any run whose log shows d_cosim meeting an event in the past.

**Gate-level netlist: an output port was an input port.** Yosys drove `seg[4]` straight from
`wcode[2]`, so the SPICE writer had one net for two ports. Fix: `insbuf` buffers such
connections.

**Gate-level logic did not convert in SPICE.** Seen: the logic as sky130_fd_sc_hd cells clocked
by the ring never set busy, or set it on the first rising CLK edge after start instead of the
third and cleared it with no trip; flops toggled with CLK low or at the time step's rate
(ring-clocked runs at ss, 0 C, 1.62 V, 2026-12-23). The netlist was not at fault: written back to
Verilog and run against the logic bench with the kit's functional models, it passed all 505
checks (now part of the logic bench). Cause: the kit's cell netlists carry no junction or wiring
capacitance, so the flops' inner nodes hold far less charge than ngspice's chgtol, and the
ring's edges are no breakpoints: the run steps across an edge and master and slave resolve
wrongly. Tried on the ring-clocked run, wrong within 60 µs: default options; largest step
10 ns; gear (also maxord 2, largest step 20 ns, trtol 1); chgtol 1e-17 with trtol 1 looked right
for 30 µs but reached no DONE in 82 periods (17.7 min). Clocked by an ideal source the default
trapezoidal run is right (busy on the third edge, 40 of 40 edges counted; 75 periods, tt, 27 C,
1.8 V, 2026-12-23); gear is not (reset released 9 periods late). Fix: no bench clocks the
gate-level logic from the ring in one run. The supply bench runs the logic alone at the ring's
period through a kit buffer from VDD; the edges bench records the ring's CLK loaded by the flops'
clock pins and replays that period as a PWL source into the logic.

## Simulation accuracy

**Conversions counted short from gmin.** Seen: at tt, 27 C, 1.8 V, width 3, stack 3 the trip
bench's model (block runs at gmin 1e-18) read 507 counts and the co-simulated conversion 494
(`trip`, 2026-12-23). Cause: ngspice's default gmin of 1e-12 S across every junction leaked
about 1 pA per volt of VC from each bank pfet, against a bank current of 0.5 nA at 27 C and tens
of pA at 0 C. Fix: every conversion runs at gmin 1e-18 (`CONV_OPTIONS` in the runner); rerun
at 1e-18 and at 1e-15 it read 508 both times, as the trip bench's conversion has since
(clean-clone CI of 2026-12-24). Every conversion figure before this fix read too low at cold
and is void.

**Model and conversion counts differ by 16 at 0 C (stretch row trip_count_match, open).** Seen:
the trip bench at tt, 0 C, 1.8 V, width 3, stack 3 read 5210 (model) against 5226 (conversion)
(clean-clone CI of 2026-12-24), while the trip times agree within 0.013 %; 4923 against 4940 in
the clean-clone CI of cce8780. Cause: the ring's period is integrated to about 0.3 % only. In
the conversion, 5226 counts in about 9369 µs mean a period of 1.7928 µs against the 1.7981 µs of
the ring-period run the model uses. The same deck stopped at 400 µs gave 1.7944 µs over periods
60..160 at a largest step of T/10 (17 s), 1.7869 at 60 ns, 1.7986 at 20 ns (22 s), 1.7967 at
10 ns (36 s), 1.7963 at 5 ns (57 s); the ring alone at 20 ns 1.8000 µs. VC just after release
differs by 0.16 mV (about 2 counts). Not fixed: a count within one of 5000 asks 0.02 % of the
period, which no affordable step reached; the error is common to a conversion bench's points and
cancels in its ratios (supply error, cold ratio).

**The trip bench's small-signal loop lost operating points at 0 C.** Seen: with the second
cut's comparator and reference, 17 of the 729 operating points the loop computes from scratch
at tt, 0 C found no DC solution and fell back to a pseudo-transient, which fails the run
(sign-off run of 2026-12-24). itl1 = 300 or 1000 converged but ran past ten minutes; gshunt
1e-14 leaks 10 fA per volt on every node. Fix: rshunt = 1e15 in the bench's DC runs (1 fA per
volt): all 729 converge, I_bank moving 0.06 % (median; largest 0.4 %) where both converged.

**The injection figure read the bank's own charging at ff.** Seen: `sense_cvc` read VC 200 ns
after the reset release: 0.52 % of C·(VDD − 0.8 V) at ff, 70 C, 1.98 V, where the bank alone
(about 50 nA near VC = 0) lifts VC by several mV in 200 ns. Fix: the slope from 1.2 to 1.3 µs
extrapolated back to the release; ff then read 0.21 % (2.5 mV, still over 0.2 % until the reset
switches shrank) and tt 0.19 %.

**Negative logic current in the supply bench.** Seen: the clean-clone CI of f964c23 read the
logic's part of supply_current as −0.077 µA (kit cells at tt, 27 C, 1.8 V, clocked at 2.11 µs
for 264 counts; the row, 2.858 µA in all, passed); −0.054 µA in that of cce8780. Cause: the mean
of i(vdd) does not converge in the time step: trapezoidal −0.077 / 0.223 / 0.173 / 0.206 µA at
a largest step of T/10, T/30, T/100, T/200; gear 0.239 / 0.176 / 0.176 µA at T/10, T/30, T/100,
but gear at T/30 counted 280 for 264, and with 1 fF on every node (cshunt) gear counted 298 and
the trapezoidal runs reached no DONE by 2.8 ms. The core's current, mostly bias, reads within
1 % (2.935 / 2.927 µA trapezoidal, 2.894 / 2.909 µA gear). Cause found since: the kit cells
carry no junction or wiring capacitance, so the step control sees none of their transitions and
one 2 to 14 ns step crossed a whole clock edge; and the mean of the sampled i(vdd) is not the
charge the integration rule moved (the same run's meter read 23.64 pC where the sampled mean gave
3.23 pC). Fix: breakpoints every 100 ps for 2 ns after each clock edge, and the charge read from
a meter in the same transient (VDD's current into 1 nF); the logic runs 36 counts and its charge
per count scales the rest, a 12-count run at 50 ps agreeing within 2 % (0.43 / 0.46 % at tt,
27 C). The supply bench then reads 0.1996 µA for the logic (`signoff sim` of the supply bench at
56121c3). Whole conversions with the breakpoints agree with the scaling within 0.20 % (432 and
352 counts, 1694 and 1303 s each: too long for the tests).

**Logic lost 8 of 352 counts in SPICE (supply_count_match).** Seen: the logic as kit cells over a
whole conversion at tt, 27 C, codes 4 and 15, counted 344 where the co-simulated core counted 352
(clean-clone CI of cce8780). Cause: the same steps crossing a clock edge; the carry into bit 3
failed at 23 to 24. With the breakpoints above the run counted 352 of 352 (1303 s, outside the
tests). The supply bench keeps its whole-conversion count run at ngspice's own steps (344), a
listed miss (pending `supply-count-match`).

**Breakpoints of a repeating source dropped every other edge.** Seen: a periodic breakpoint
source (PWL with r=0) lost 8 counts again and took 648 s. Cause: it skipped the rising-edge
breakpoints in alternate periods. Fix: one explicit PWL over the run's edges.

**The step check's window caught CMP.** Seen: the check run's charge per count stood 3.57 % from
the main run's. Cause: its window ended where CMP rose, and the synchroniser's toggles fell in
it. Fix: each window ends 4 counts before its ramp's.

## Sensing cell layout

**Latch-up rule LU.3 on the first bank.** Seen: 32 units (66 fingers, 32 um) a row in one n-tap
ring: Magic found 84 points of p-diffusion over 15 um from an n-tap. Fix: each row two
34-finger halves either side of an n-tap column on VDD (2 um wider, 1947 um2); drc, lvs and pex
of `signoff/alsis_sense.toml` then passed.

**The outer ring wiped the bank's n-well.** The kit's guard-ring generator paints a ring's inside
with its substrate type; drawn last, the p-tap ring replaced the bank's n-well (75 problems
writing the GDS, 88 DRC errors). Fix: the outer ring first, the wells after it.

**The injection run of the extracted cell stopped at ss.** `sense_cvc` on the extracted cell at
ss stopped with "Timestep too small" at 1.34993 us, at the end of its 1.35 us transient, leaving
sense_idle_load_block without a value. Fix: the transient ends at 1.4 us, past its last measure
at 1.3 us; the schematic's figures did not move (ss: inj_pct 0.0898 %).

## Sign-off runs

**The second cut's first clean-clone CI run ended red after 103 minutes.** Seen: `.ci/run` of
d4a48f6 (8 cores): `signoff/alsis_cross.toml` failed twice over. Causes: a configuration of kind
models with no binding row fails signoff's liberty, logic, arcs and reference checks ("no
[[corner]] has a lib"); the cross bench's sf run, the longest chain (stopped width steps, then a
cold conversion of about 8000 counts, over 20 minutes of one core), ran beside the sensor's
20-odd ngspice processes into its 90-minute time-out, its buffered output lost. Fix: the trimmed
count's window is the cross configuration's binding row; the sensor's run niced; time-outs of
90 to 120 minutes; command benches unbuffered; the stack search from the mid codes. The
clean-clone run of 0bd8bf5 was green in 67 minutes ("ci: total 4013 s"), the same figures at sf
and fs.

**A bench that failed under its pending row.** Seen: in the clean-clone CI of 3af16dc the need
bench failed at every corner ("bank sweep read 171 points"): its sweep had gone to 10 mV steps
while its check still asked for 300 points; with ref_need_match in `signoff/pending` the run
ended SIGNOFF OPEN and CI green with the row unmeasured. Fix: the check asks for the sweep's own
count of points; CI run again (cce8780).

**The table's entry check failed after a netlist change.** Seen: the clean-clone CI of 56121c3
was stopped red after 22 minutes: cross_btable_current found 3 fields of the sf entry rebuilt
apart from the committed table (ln_s0, ln_s1, ln_s11 in the fifth digit), and tt 2. Cause: the
sensor's configurations took the comparator with its fingers merged after `make btable` had
run on the comparator one instance a finger; t_comp at each stack code moved. Fix: `make btable`
again (797e4e6: ln_s of tt and sf in the fifth digit; B, δ, E and the key choices unchanged).

## Cross corners

**The sf die's cold ratio is past its budget.** Seen: the cross bench at sf (commit b3e7a60,
beside one other four-worker bench on 8 cores: 54 minutes, 30 of them the cold conversion)
trimmed to width 9, stack 3, 487 counts and read 7868 counts at 0 °C, 1.62 V: no overflow, but a
cold ratio of 16.16 against 14, 4 % under the counter's 8191; 16.91 at width 10, stack 1 in the
clean-clone CI of cce8780. Cause: the sf bank's local B is 0.094 /K (785 and 307 counts at 22 and
32 °C) against the 0.085 /K at ss the budget assumes; e^(27·0.094) alone is 12.6. With octave
width steps and a 13-bit counter (both the specification's), an sf die trimmed above 507 counts
would overflow cold. Not fixed: the margin must come from the bank's activation at sf (pending
`cross-cold-ratio-sf`).

## Model bench

**Block runs of the model stopped at points the trip bench never visits.** Seen: the model
bench runs the trip bench's block simulations at 27 supply and temperature points a code pair on
five processes; on the way to the first B table the release run stopped ("timestep too small" at
the RST edge) at tt, 54 and 50 C and ff, 62 C; the small-signal loop's operating point at
u = 1.64 V at ss, 9 and 0 C; the comparator delay run's at fs, 9 C and ss, 0 C (1.62 V). A
pseudo-transient fallback fails the run. Fix
(`benches/blocks.py`): the transients' operating points take rshunt = 1e15 and itl1 = 300; the
release runs at a largest step of 0.5 ns, by gear where the step still collapses; the loop runs
at itl1 = 300 and holds C_VC past u = VDD. Where both ran, values agreed to 1e-5 (VC_rel 15.4272
against 15.4273 mV; t_comp to 6 digits).

**The noise runs took minutes each.** Seen: the comparator's noise run swept INP − INN in 1 µV
steps over ±5 mV for the linear point: 10,001 operating points, over four minutes a run, 27
runs a process. Fix: 100 µV steps over ±5 mV, then 1 µV over ±120 µV of the crossing, at 0, 27
and 70 C only: 7 to 39 s a run at tt (model bench, 22a81e5, beside two others on 8 cores).

**The ±3 °C stretch row missed at tt and ff.** Seen: trim_error 3.07 / 2.73 / 3.33 °C at tt /
ss / ff (model bench, 22a81e5 and 2defb3c); 3.37 / 3.05 / 3.26 °C, all three missed, in the
clean-clone CI of cce8780. Cause: the die's own best B and δ already leave 2.94 / 2.53 / 2.79 °C:
the exponential's curvature against an Arrhenius-like current (2.44 / 2.15 / 2.37 °C on the
continuous 1.8 V counts) and the supply residual away from 27 °C (1.11 / 1.55 / 1.40 °C), so the
table's own error (0.12 / 0.19 / 0.52 °C over that floor) leaves no room. Attempt 1, the B
table's key also referred to stack code (width_stack, key ln N27 + wcode·ln 2 − s(scode), s the
entries' mean of ln N27(scode) − ln N27(4)), leave-one-out B error at tt / ss / ff / sf / fs
(`make btable`, 936bea4):

| key, interpolation | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| width, linear (kept) | −1.33 % | −2.00 % | −0.12 % | +3.82 % | +0.17 % |
| width, line | −2.76 % | −2.78 % | +0.81 % | +5.77 % | +3.83 % |
| width_stack, linear | −1.47 % | −1.12 % | −2.19 % | +2.12 % | +3.15 % |
| width_stack, line | −3.00 % | −1.69 % | −0.89 % | +4.58 % | +5.42 % |

The width key keeps the least worst error at tt, ss and ff (2.00 % against 2.19 %). Not fixed:
pending `trim-error-3c`.

**E outside ±0.5 % leave-one-out.** Seen: the Arrhenius read-out's E from the table with the
corner's own entry left out stands −0.78 / −2.54 / −0.93 % from the die's own best E at tt / ss /
ff (model bench, `make btable` of bd67672; the budget is ±0.5 %, about 0.5 °C at 70 °C each 1 %).
Cause: five entries, one a kit corner; leaving ss out leaves only sf beyond it, and E falls
with the room count along a curve, not a line (E 5850 / 6156 / 7200 / 8149 / 8563 K at fs / ff /
tt / ss / sf). Attempts, each judged leave-one-out at tt / ss / ff (a script on the table's
entries): 1. the generator's four key and interpolation candidates: best width_stack, linear
(above); 2. a least-squares quadratic in the key: +1.71 / −1.20 / −0.44 %, the least worst, now a
candidate of the generator and kept (2f37763; for B too, 0.70 % against 2.00 %); 3. E through
the ratio E/(B·300.15²) (1.030..1.050 over the entries) times the table's B: −0.72 / −3.39 /
+1.18 %. Not fixed; the read-out meets ±2.0 °C at the three corners (1.38 / 1.32 / 1.27 °C,
clean-clone CI of 797e4e6). Pending `arr-e-error`.

## Ring oscillator layout

Met drawing `layout/alsis_ring.tcl` against `signoff run signoff/alsis_ring.toml`.

**MIM too close to a track.** The m3 track above VSS stood 1.2 µm from a MIM's capm, against
1.34 µm (capm.11). Fix: the MIMs 0.2 µm lower.

**Risers of one net too close.** An edge pfet's n2 riser stood 0.45 µm from the nfet's n2
riser, not touching (met2.2). Fix: risers of one net overlap or stand 0.6 µm apart.

**CLK track under minimum area.** A 0.47 µm m3 stub (met3.6). Fix: CLK runs to the block's
right edge, where it is labelled.

**VDD shorted to EN.** After a reorder of the tracks, the n-tap's VDD tie crossed the enable
pfet's EN riser (lvs). Fix: the n-tap ties on the outermost VDD risers.

**Slow CLK rise extracted.** 2.19 ns at ss, 0 C against 0.96 ns on the schematic, over the 2 ns
budget (`ring_clk_rise`): 4 to 6 fF of riser on e1 and e2 through the track band. Fix: the edge
stage's nfets under their pfets, wired locally without tracks: 1.28 ns.

**Stage nodes coupled.** Adjacent tracks coupled n0 to n4 and n1 to n2 by 2.7 fF each. Fix:
no two stage nodes side by side: about 1.8 fF.

**Extracted ring 8 to 9 % slower than its schematic.** Seen: `ring_f` at 0, 27, 70 C, tt, ss,
ff (`signoff sim signoff/alsis_ring.toml ring_f --corner C --at temp=T`, with and without
`--schematic`): 0.4746 against 0.5188 MHz at tt, 27 C; 0.3195 against 0.3492 at ss, 0 C, 6.5 %
over the 0.3 MHz budget; 0.2827 MHz at ss, 70 C, off the sign-off corners, below it. Cause:
about half is the 9.5 fF Magic's extraction puts between each MIM's m4 top plate and its m3
bottom plate besides the device's own capacitance (a lone 10 x 10 MIM shows it; the sensing
cell's MIM too); whether that is counted twice was not checked. Not fixed: the counts and the
trim follow the extracted ring.

## CI time

**CI took 93 minutes of its 120 on 8 cores.** Seen: the clean-clone run of eae9ff5 took 93
minutes; the baseline of b4f3313 65.7 minutes and 444 CPU-minutes, against aims of 30 minutes
and 160 CPU-minutes. Causes: 17 to 20 ngspice processes on 8 cores; the same simulations run by
several benches; block runs at far finer steps than their figures need. Three attempts, each
keeping every row, corner, sample count and fault:

1. Scheduling and duplicates: one ngspice a core of the CPU affinity across all benches (a lock
   file a core, `benches/convlib.py`); the trim reads each point once; the conversion bench
   takes its 27 C counts from its trim and compares the model's counts (trip_count_match), so
   the typical bench and the trip bench's conversions go; the supply bench converts at width 4
   and the top stack code, untrimmed. Conversion bench at tt: 7 conversions to trim, the same
   counts (386 at 27 C, 21 to 3971, supply_error 0.5475 C), 3929 s of CPU, 1413 s wall.
2. Cheaper simulations: the reference's sink units merged one instance a code outside the
   mismatch population, dummies dropped (a 27 C conversion at tt, codes 4 and 4: 143 s of CPU
   against 201 s, 386 counts both); C_VC every 40 mV, linear between (model time at tt, 27 C
   moved 0.04 %); the release run from 0.1 us before the edge (2600 steps, not 6400); t_comp at
   ramp/1000 (the same to 6 digits as ramp/4000). Model bench at tt before: 2116 s CPU, 986 s wall.
3. Solver and step settings, and the faults' aim, each on the same 27 C conversion (386 counts):
   reltol 2e-3 and 3e-3 moved the count (379, 388); gear took twice the steps; a step limit of
   T/10 and abstol 1e-12 changed nothing (the ring's edges set the steps, 73 a period); the
   count's bridges kept digital saved 5 % of time points and no CPU. Kept: the trim-table fault
   runs the model bench at ff alone (the sensor's faults check 213 s in the clean-clone CI of
   f964c23, 191 s in that of 52562b9).

Result: the clean-clone CI of f964c23 (attempts 1 and 2) took 1641 s (27 min) and 207.8
CPU-minutes on 8 cores; that of 52562b9 (all three) 1405 s (23 min) and 182.3 CPU-minutes, much
of the difference the machine's (unchanged benches 8 to 12 % faster, the same figures). Wall
time within 30 minutes; CPU time not within 160 (pending `ci-time`). 69 % of the ngspice seconds
are conversions of the whole core (trims and cold points at tt, ss, ff, the mismatch trims, the
cross corners); a 0 C conversion runs 2000 to 7200 ring periods at about 73 steps a period, 120
to 440 s on one core, and cannot be split; the rows that need them stay.

**CI time with the redesigned reference.** Seen: the clean-clone CI of cce8780 took 2293 s
(38 min) and 284.0 CPU-minutes on 8 cores, against 23 min and 182.3 for 52562b9. Cause: the need
bench and the sixteen-code reference benches are cheap (ref_vstack from about 7 min to 16 s a
corner at 20 mV DC steps and 200 ns settling steps), but every conversion of the core runs
slower with the weak divider, and the mismatch population carries the 186 sink units one
instance each (its ngspice seconds about threefold in the make test of int13). Trims start at
stack codes 5 and 6, so a typical trim measures two codes. Not within the aims: pending
`ci-time`. Attempt (797e4e6): the mismatch population on the reference's
sink bits and the comparator's fingers merged (the kit scales each draw by 1/sqrt(l·w·mult), so
a merged group draws its units' sum): 49.6 CPU-minutes for its 8 dice against about 108; the
comparator's fingers merged in every sensor configuration; no 22 and 32 °C conversions in the
cross and mismatch benches (supply error as temperature by the table's B). Measured and not kept
on a 27 °C conversion: KLU 5 % faster; device bypass 38 % faster but 441 counts for 432; gear
twice the time; an ideal reference in place of alsis_ref the same time a ring period (56
accepted and 24 rejected steps: the ring's edges). Result: 1662 s (27 min, within 30) and 216.5
CPU-minutes (not within 160, nor the 182.3 of 52562b9), with the Arrhenius fault's model run and
the supply bench's converged logic runs added.

**Where a conversion's time goes.** Seen: the typical 27 °C conversion (tt, 1.8 V, codes 4 and
5, 431 counts) takes 32 s of CPU: 34 868 time points and 176 739 Newton
iterations, five a point. Measured on that deck (the conversion bench's deck at e36118d, run alone with ngspice): with an ideal
clock in place of the ring, 21 197 points and 52 476 iterations, 9 s; with the ring's edge stage
replaced by an ideal inverter, 160 233 iterations: the ring's five slow stages cost three
quarters of a conversion. Tolerances move the count before they save time: chgtol 1e-13 426
counts in 24 s, xtrtol 12 425 in 22 s, chgtol 1e-15 432 in 38 s, reltol 5e-4 430 in 46 s;
abstol 1e-12..1e-15, vntol 1e-5, itl4 30, newtrunc, KLU changed neither count nor time by more
than 5 %. Not kept: the count's numerical spread at the default settings is about one count in
431, and every setting that saves time moves it further. Pending `ci-time`.

## Reference over temperature

**Vstack' nearly constant in temperature.** Seen: with the stack codes trimmed at 27 °C, the
supply error returned at 0 and 70 °C: 0.71 / 1.72 / 1.79 °C and 1.23 / 1.00 / 0.93 °C (tt / ss /
ff, conversion bench, previous reference, rounded counts); the model's supply term 1.15 to
1.57 °C. Cause: the count's need, from the bank's I(u) and the ring's frequency at both supply
ends, rises with V_D, 0.54 / 0.64 / 0.79 V/V at 0 / 27 / 70 °C at tt (about 1.4·V_D at every
corner); the previous reference gave 0.58 / 0.59 / 0.62 at its trimmed code. Attempts, each
judged by the supply error at 0 and 70 °C of the code that zeroes it at 27 °C (a script on the
bank's and ring's tables, not a bench):
1. The same topology resized (divider pfet L 16 to 60, diode L 4 to 20, mirror ratios 2 to
   512): Vstack's temperature ratio reached 1.13 at the slopes needed, against 1.46.
2. A stack set by DIBL, a short pfet mirror in weak inversion (output V_SD moving by
   V_D·ln(I_out/I_in)): V_D 0.6 V at a few nA, falling with temperature. Dropped.
3. A divider below threshold at every supply (a long pfet diode over two nfet diodes, a few nA,
   ×5 from 0 to 70 °C) over a diode in moderate inversion. One L 20 pfet rose too much (−1.1 °C
   at 70 °C, ss); eight in series and an L 2 mirror gave +0.01 / −0.05, −0.11 / −0.43 and
   −0.35 / +0.22 °C at 0 / 70 °C (tt, ss, ff). Kept. On transistors (conversion bench, make test
   of int13) the ends hold: 4615 and 4634 counts at 1.62 and 1.98 V at tt, 0 °C (3573 and 3431
   before); the need bench puts the trimmed code within 0.007 V/V of the need at 0 and 70 °C at
   tt, 0.060 at ss, 0.033 at ff.

The ring side: a need flat in temperature would want S_f at 70 °C to fall to 0.62× its 0 °C
value; the ring's falls to 0.91×.

**The stack's slope rises within the supply range.** Seen: the script judged only 1.62 and
1.98 V. The divider's current rises 18× over the range and the diode's slope with it: Vstack'
0.44 / 0.61 / 0.85 V/V at 1.62 / 1.8 / 1.98 V (tt, 27 °C, code 5), while the need falls with the
ring's S_f (1.5 to 1.0 per V). The 1.8 V count stands about 7 % above the ends at every
temperature: supply_error 0.86 / 0.89 / 0.79 °C at 27 °C (0.60 / 0.62 / 0.59 before), the rows
at 0 and 70 °C missed by 0.8 to 1.5 °C, the model's supply term 0.92 to 1.10 °C. Not fixed: next,
a sink whose supply slope does not grow across the range (fewer e-folds over 0.36 V, the rise
with temperature kept by the diode's inversion); pending `alsis:spec:supply_error_cold`,
`_hot`, `ref_need_match`, `supply-error-fine`.

**Sixteen references at the bank's tolerances.** Seen: at gmin 1e-18, abstol 1e-18, reltol
1e-5 with gshunt and rshunt, sixteen references in one DC run converged to Vstack 0.564 V at
code 4, tt, 27 °C, 1.62 V; a 600 µs transient of one gives 0.622 V, as DC at gmin 1e-15 alone
does. Fix: the need bench's reference runs at gmin 1e-15 only.

**Small-signal operating points with the weak divider.** Seen: the model bench's C_VC loop
(each point from scratch) fell back to a pseudo-transient at tt, 0 and 9 °C (seven sweeps of
38). Fix: Vstack and NB from one operating point of the whole fixture, then VREF and NB held as
sources.

**Idle operating point at ss.** Seen: disabled (EN low, VREF pulled to VDD), XD at W 0.42 L 20
had every pin at VDD, and at ss the operating point failed ("timestep too small", `ref_vstack`).
Fix: W 0.5 (L 16 converges too).

**Settling.** Seen: VREF settles to 5 mV in 156..221 µs at tt and 471 µs at ss (0 °C) against
the 64 µs settle window (`ref_settle`, stretch; clean-clone CI of 3af16dc); the conversion
bench's own decks, rerun with VREF saved, put a 70 °C trip 2.2 mV (tt) and 17 mV (ss) above DC
VREF. Cause: the mirror node carries the gates of 186 sink units and is charged by the divider's
nA, a few tenths of a nA at ss, 0 °C; the divider's own node A carries the gates of the long
pfet (8 × L 20). Judged by VREF less its DC value at the reset release, 32 ring periods after EN
(bench `ref_release`, codes 0 and 15, 0 and 70 °C, 1.62 and 1.98 V; limit 1 mV). Attempts:
1. A follower (five copies of XN1, biased by five sink units) drives the sink's gates, the whole
   divider still switched by EN (schematic, probe decks): the follower charges the gates in a
   few µs, but A starts from ground and its pfet gates charge from the divider's 0.07..0.1 nA:
   VREF 600 mV off 30 µs after EN and 10..20 mV off at 150 µs, tt and ss, 0 °C, 1.62 V.
2. The divider always on (A and its mirror input never move), the follower on the sink's gates
   N, also always on. At EN the sinks' sources fall from about 0.35 V to ground and VREF from
   VDD, kicking N by 50..100 mV; the follower's current, 5× the divider's, is what the 20 nA
   idle budget leaves (the idle reference: 7.5 nA at tt, 70 °C, 1.8 V), too little at 0 °C:
   12 mV at the release (extracted; 0.8 mV on the schematic with a compensating capacitor).
   The drawing had put A's and NQ's lines beside EN's and ENB's: their edges moved A by 7 mV,
   which recovers with A's own slow constant.
3. Buses reordered (A between quiet lines, NQ only between XN1 and XNC), a pfet capacitor from
   EN to N (XCC, well on EN) giving back the sources' charge, and 0.9 pF on A (XCA): 1.36 /
   1.36 / 1.10 mV at tt / ss / ff with each reference loaded by its extracted comparator
   (clean-clone CI of 380d75a; 0 °C, 1.62 V; every 70 °C point and every 1.98 V point within
   0.23 mV). With a 5 fF load in place of the comparator (about 45 fF of input) the bench had
   read 1.20 / 1.49 / 0.98 mV (clean-clone CI of 920b2ce). The kick grows with the units on CS, 36 at code 0 and 186 at code
   15, while XCC is fixed: XCC W 3.4 gives −1.22 / +1.56 mV at codes 0 / 15 (ss), W 4.0 −2.02 /
   +0.37 (ref_release with the 5 fF load, run while tuning); W 3.6 kept. Not met: pending `alsis:spec:ref_release_error`; next, a compensation
   per code bit (switched with its SEL line).

## Comparator headroom

**icmr's sweep clipped the upper limit.** Seen: the sweep stepped down from a fixed 1.75 V,
while at ff, 70 °C, 1.98 V the comparator decides up to 1.80 V. Fix: the staircase starts at
VDD. ngspice's `meas` results vanish once `linearize` makes a new plot ("RHS invalid"): the
reference's figures are read before it.
