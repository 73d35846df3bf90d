# ALSIS design failures

Each failure met while building the sensor: what was seen, its cause, and the fix. Figures
name the bench that printed them (`signoff sim signoff/alsis.toml BENCH --corner C`, or the
block's own development configuration, which includes the same bench file).

## Sensing cell

**Bank unit of one device put the typical trim at the last width code.** With one pfet_01v8
W=0.64 L=0.15 a unit (18 pA at tt, 27 C, u = 0.8 V, bench `sense_ibank`) and a 2 pF MIM, one
co-simulated conversion at tt, 27 C, 1.8 V, width 7, stack 3 read 244 counts: the count window
256..512 lay beyond code 7, against the architecture's budget of code 3..4 at tt (a budget the
block bench showed wrong by ×16). Cause: the bank current per unit width is fixed by the device
the activation allows (L = 0.15 for B ≤ 0.085 /K at ss, W = 0.64 for a DIBL voltage that the stack
code can cancel). Fix: a unit of four devices in parallel and a 1 pF MIM; the same conversion at
width 3 then read 494 (width 4: 250).

**Reset injection over budget after the MIM shrank.** With the 1 pF MIM the reset stack
(two nfets W=0.42 L=0.5) left −2.07 mV on VC, 0.207 % of C·(VDD − 0.8 V) against the 0.2 % budget
(bench `sense_cvc`, tt). Cause: the channel charge of the VC-side switch is fixed while C halved.
Fix: the VC-side switch at L = 0.35: −1.79 mV, 0.179 %; its parasitic current stays 0.14 % of the
code-0 bank current (bench `sense_ibank`, tt, 27 C).

**Earlier sizes of the cell rejected by its benches** (the cell's comments give the figures):
a W = 0.42 unit has weak DIBL (V_D ≈ 0.9 V, which no stack code compensates); L = 0.16 gives
B = 0.091 /K at ss, over the 0.085 limit of the architecture; an L = 4 reset switch on the VSS side
dumps enough charge to pull the middle node to −0.26 V and turn the VC-side switch back on
(−4.4 mV on VC).

**Load on VC beyond the budget at the high width codes.** Selected segments' drains add 65 % of
the MIM at width 7 (bench `sense_cvc`, tt, `cload_c7_pct`), against "≤ 10 % of it, or idle
segments cut from VC" in the architecture's budgets. Cause: the drain capacitance per device over
its leakage is fixed by the device; more current per unit brings proportionally more drain. The
budget's second branch holds (idle segments are cut from VC: 0.38 % at code 0), and the model
integrates the measured C_VC(u), so the width step at high codes is less than ×2 and the trim
measures it. Left as measured.

**The width range did not reach the kit's cross corners (design review FC-6).** Each die of the
first cut trimmed by the project's trim at 27 C: at sf the widest code read 927 counts at 1.8 V,
out of 256..512, and at fs the narrowest read 228. Cause: sf and fs move the bank's pfet leakage
far more than ss and ff do (sense_ibank, 27 C, u = 0.8 V, one 4-device unit: 2.5 pA at sf and
914 pA at fs against 66 pA at tt, 9.2 at ss and 519 at ff), while the nfet-limited ring's
frequency stays within 1 % (ring_f: 0.523 / 0.513 MHz at sf / fs against 0.519 at tt). The count
is f·(C_MIM + n·c_d)·swing/(n·i_d) for n devices, so at sf the drains' own capacitance sets a floor
near 250 counts, approached only where C_MIM/n is small, and fs needs less width than one unit.
Fix: a unit of two devices, a 0.8 pF MIM, and width codes 0..10 (2..2048 devices; the logic's
wcode is four bits, codes 11..15 act as 10). Result (conversion bench at sf and fs, schematic,
session runs of 2026-12-24): fs trims at width 0, stack 7, 361 counts; sf's width step reads
2048+ at code 4 (stopped), 1301 at code 7 and 391 at code 9.

**Reset injection over budget again after the MIM went to 0.8 pF.** The reset stack (XR1 L = 0.35,
XR2 L = 0.5) left 0.237 % of C·(VDD − 0.8 V) at tt and 0.274 % at ff against the 0.2 % budget
(bench sense_cvc), as the first cut had 0.212 % at ff with the 1 pF MIM (pending
sense-injection-ff). Cause: the switches' channel charge is fixed while C shrank. Fix: XR1 L = 0.15
and XR2 L = 0.25: 0.150 / 0.127 / 0.123 % at tt / ss / ff, the stack's off current 0.26 / 0.75 /
0.08 % of the code-0 unit (sense_leak, 27 C).

**The trim's first width step ran a sf die to overflow for nine minutes.** At sf the first
step (code 4) reads about 26,000 counts, so the conversion ran to the counter's 8191 before it
told the trim "too high"; at about 8 simulated ring periods per second of run time that cost
more than nine minutes of one core before the trim could move. Fix: the trim's conversions stop
once their count reaches 2048 (model/trim.py STOP_COUNT, four times the window's top), a reading
the trim takes as "too high" and bounds from below as it does an overflow; the conversions of the
sign-off grid are never stopped. Checked on a test conversion at fs, width 1, stopped at 64
counts: status stopped, count 64.

## Comparator

Failures met by the comparator's benches are in the cell's comments: a pull-down of X to VSS
while disabled closed a path VDD–M3–M1–M2(reversed)–X that drew 18 µA (bench `comp_current`);
a W=2 L=0.5 second-stage pfet flipped 100 mV above the first stage's balance.

**The comparator woke with a full-swing glitch on CMP (design review FC-2).** The first cut tied X to
the tail node TL while disabled. TL floats: while VC is high and the comparator is disabled (at
power-up, where a conversion run's operating point has rst_cap low and VC at VDD, and after a trip),
M1 pulls it up to about VC − Vgs. X parked there (1.43 V at tt in a conversion deck of the first
cut), so M5 (Vsg ≈ 0.4 V) was off at wake and M8 pulled Y low once NB came up: CMP reached VDD
about 1.1 µs after EN rose (bench `comp_wake`, which starts from that operating point: 100.5 /
100.9 / 99.7 % of VDD at tt / ss / ff).
Fix: X held at VSS while disabled (M13 to VSS), so M5 is fully on at wake; the path this opens,
VDD–M3–XD–M1–TL–M2–X–M13, is broken by an nfet switch M16 between M1's drain and XD (gate EN), and
the sink M8 got its own enable switch M9. `comp_wake` then read 0.0009 / 0.0014 / 0.0023 % on the
schematic and 0.11 / 0.09 / 0.17 % extracted. An 80 µs run of the conversion runner's co-simulated
deck (tt, width 3, stack 3; run by hand, not a bench) kept CMP below 0.1 mV from EN rise to reset
release, where the first cut reached 1.80 V.

**A pfet header on the mirror's sources (the first try at that fix) let CMP glitch at ff.** With
the header cutting M3 and M4 from VDD (gate ENB) in place of M16, M1 pulled XD to VSS while
disabled with INP high, the header's node floating down with it (0.68 V). At wake M4 mirrored the
diode's recharge of XD into X, X rose to 1.95 V for about 150 ns, and with NB biased M8 pulled Y
low: CMP reached 1.98 V (bench `comp_current`, ff, `out_wake_max_v`; `comp_wake` passed, since there
NB rises about 1 µs after EN). Fix: the series switch M16, which leaves XD at the diode's level
near VDD while disabled (`comp_current` ff: 4e-5 V).

**The first drawn comparator was slower than its schematic by 2.5 to 6 times.** With every bus
track of the layout running the block's full width (80 µm) and X, Y and OUT on adjacent tracks,
the extracted slow-ramp delay was 3.19 µs at tt against 0.55 µs on the schematic, and C_in on VC
rose from 40 to 63 fF (benches `comp_delay`, `comp_cin`, extracted, tt). Fix: each track runs only
from its net's first riser to its last; X and Y each between quiet nets; M13, M16 and M15 drawn
beside the pair and the mirror drawn over the pair. Extracted: 2.10 µs (0.042 % of the slowest
t_trip, budget 0.5 %) and 46 fF, wiring on X 11 fF and on Y 10 fF (Magic, "c").

## Reference

Without its own p-well (body tied to VREF, deep n-well) the diode's body effect added ≈ 0.15 V to
Vstack and VREF at ss, 0 C, 1.62 V fell below the 0.85 V floor for the upper stack codes (bench
`ref_vstack`); the cell's layout note keeps the body at VREF.

**VREF floor missed by 0.08 mV after the stack span moved up (design review FC-6).** With the sink
ratios at 3..17 units over XNC's 2 and XD at W=0.42 L=8, the lowest VREF at ss, 0 C, 1.62 V read
0.84992 V against the 0.85 V floor (bench `ref_vstack`, ss, code 7). Cause: code 7's larger sink
current adds overdrive to XD. Tried: XD W=0.5 (0.869 V, but the code-7 slope at ss fell from 0.816
to 0.738: W=0.42..0.5 moves XD's threshold, not only its W/L); code 7 at 16 units (0.856 V, slope
0.793). Fix: XD W=0.44 with 17 units kept: 0.855 V, code-7 slope 0.794 at ss.

**First drawing of the reference failed Magic DRC** (`layout/alsis_ref.tcl`, Magic's full rules):
a solid m1 plate over each sink column joining the gates was wider than 3 um, so the generator's
0.05 um gap between gate strip and source pad broke met1.3b (0.28 um for wide metal); fix: gate strips
joined row to row with a 1 um spine. At a 1.3 um row pitch (abutting poly) the gate contacts of
neighbouring rows broke licon.2 and mcon.2; fix: 1.55 um pitch. The turned code switches left their
unused gate strip under the m1 minimum area; fix: grown to 0.32 x 0.32 um.

## Logic and co-simulation

**ngspice's d_cosim hung at time 0.** The first co-simulation wrapper had one 33-bit output
vector; ngspice (Icarus interface ivlng) never advanced past the operating point, even with
constant inputs, while a 32-bit vector ran in 0.02 s. Cause: ivlng does not handle a vector wider
than 32 bits. Fix: the wrapper's outputs split in two vectors (20 + 13 bits); d_cosim lists ports
in declaration order, so the nodes keep their order.

**Co-simulated conversions ran at half speed.** ngspice cuts trtol to 1 in a deck with XSPICE
devices, which took 22,647 time points for 200 µs against 7,040 with `set xtrtol=7`. Cause: the
default guards code models that cannot undo a rejected step. Fix: xtrtol = 7 in the runner; the
same conversion (tt, width 7, stack 3) read 244 counts either way (62 s against 31 s), and the
runner fails any run whose log shows d_cosim meeting an event in the past.

**Gate-level netlist: an output port was an input port.** Yosys drove `seg[4]` straight from
`wcode[2]`, so the SPICE writer had one net for two ports. Fix: `insbuf` places a buffer cell on
such connections.

**Gate-level logic did not convert in SPICE.** With the logic as sky130_fd_sc_hd cells clocked
by the ring, busy was never set, or set on the first rising CLK edge after start instead of the
third, and cleared with no trip; flops toggled with CLK low, or at the rate of the time step
(ring-clocked runs at ss, 0 C, 1.62 V, 2026-12-23). The synthesised netlist was not at fault:
written back to Verilog and run against the logic bench with the kit's functional cell models
and no delays, it passed all 505 checks (now part of the logic bench). Cause: the kit's cell
netlists carry no junction or wiring capacitance, so the flops' inner nodes hold far less charge
than ngspice's default chgtol, and CLK's edges, made by the ring and not by a source, are no
time-step breakpoints: the run steps across an edge and master and slave resolve wrongly. Tried
on the ring-clocked run and wrong within 60 µs: default options, largest step 10 ns, gear (also
maxord 2, largest step 20 ns, trtol 1); chgtol 1e-17 with trtol 1 looked right for 30 µs but
reached no DONE in 82 periods (17.7 min). Clocked by an ideal source, whose edges are
breakpoints, the default trapezoidal run is right (busy on the third edge, 40 edges counted of
40: a 75-period deck of the logic alone at tt, 27 C, 1.8 V, 2026-12-23); gear is not (reset released 9 periods late). Fix: no bench clocks the gate-level logic from
the ring in one run. The supply bench measures the logic alone at the ring's period, clocked
through a kit buffer from VDD; the edges bench records the ring's CLK with the flops' clock
pins as its load and replays that period, repeated, as a PWL source into the logic.

## Simulation accuracy

**Conversions counted short from gmin.** The trip bench's model (block simulations at gmin
1e-18) read 507 counts at tt, 27 C, 1.8 V, width 3, stack 3, and the co-simulated conversion 494
(`signoff sim signoff/alsis.toml trip --corner tt --at temp=27`, 2026-12-23).
Cause: ngspice's default gmin of 1e-12 S sits across every junction of the kit's devices, so
each pfet of the bank leaked about 1 pA per volt of VC into VC, on top of a bank current of
0.5 nA at 27 C and tens of pA at 0 C. Fix: every conversion runs at gmin 1e-18 (`CONV_OPTIONS`
in the runner); that run's conversion deck, rerun with gmin 1e-18 and with 1e-15, read 508 both
times, as the trip bench's conversion has since (clean-clone CI run of 2026-12-24). Every conversion figure earlier than this
fix (counts, trim codes, cold ratio, supply error) was read too low at cold and is void.

**Model and conversion counts differ by 16 at 0 C (stretch row trip_count_match, open).** The
trip bench at tt, 0 C, 1.8 V, width 3, stack 3 read a model count of 5210 and a conversion count
of 5226 (clean-clone CI run of 2026-12-24), while the model's trip time and the transistor
transient's agree within 0.013 %. The conversion's own times agree too: DONE came 9374 µs after
the reset release, the trip about 2.5 periods earlier, so 5226 counts in about 9369 µs mean a
ring period of 1.7928 µs in the conversion, against the 1.7981 µs of the ring-period run that
the model uses. Cause: the ring's period is integrated to about 0.3 % only. The same conversion
deck, stopped at 400 µs, gave a period over ring periods 60..160 of 1.7944 µs at its largest step
of T/10 (17 s), 1.7869 µs at 60 ns, 1.7986 µs at 20 ns (22 s), 1.7967 µs at 10 ns (36 s) and
1.7963 µs at 5 ns (57 s); the ring alone at 20 ns gives 1.8000 µs over periods 10..60. VC just
after the release differs by only 0.16 mV between the conversion and the trip transient (about 2
counts). Not fixed: a count within one of 5000 asks the ring's period to 0.02 %, which no step
tried reached at an affordable cost; the count error is common to every point of a conversion
bench and cancels in its ratios (supply error, cold ratio).

**The trip bench's small-signal loop lost operating points at 0 C.** With the second cut's
comparator (X held at VSS, the INP branch switch) and reference (70 sink units), 17 of the 729
operating points that the trip bench's loop computes from scratch at tt, 0 C (one per u, for
C_VC) found no DC solution and fell back to a pseudo-transient, which fails the run ("sweep: an
operating point did not converge"; sign-off run of 2026-12-24). More iterations
(itl1 = 300, 1000) converged but ran past ten minutes; gshunt 1e-14 converged but leaks 10 fA per
volt on every node. Fix: rshunt = 1e15 in the bench's DC runs (1 fA per volt, the same size as
the gshunt every run already has): all 729 points converge, and I_bank moves by 0.06 % (median;
largest 0.4 %) against the run without it where both converged.

**The injection figure read the bank's own charging at ff.** `sense_cvc` read VC 200 ns after
the reset release as the injected step: 0.52 % of C·(VDD − 0.8 V) at ff, 70 C, 1.98 V, where the
bank alone (about 50 nA at VC near 0) lifts VC by several mV in 200 ns. Fix: the bench takes
the slope from 1.2 to 1.3 µs back to the release; ff then reads 0.21 % (2.5 mV, still over the
0.2 % budget, pending) and tt 0.19 %.

**Negative logic current in the supply bench.** The clean-clone CI of f964c23 read the logic's
part of supply_current as −0.077 µA: charge flowing back into VDD (the logic as kit cells at
tt, 27 C, 1.8 V, clocked at the conversion's 2.11 µs for its 264 counts; the row, 2.858 µA in
all, passed). Cause: the mean of i(vdd) does not converge in the time step. The same deck read
−0.077 / 0.223 / 0.173 / 0.206 µA with the trapezoidal rule at a largest step of T/10, T/30,
T/100 and T/200, and 0.239 / 0.176 / 0.176 µA with gear at T/10, T/30 and T/100; but gear at
T/30 counted 280 where the logic must count 264 (`signoff sim` of the supply bench), and with
1 fF on every node (cshunt, standing in for the cells' missing junction and wiring capacitance)
gear counted 298 and the trapezoidal runs had not reached DONE at 2.8 ms. The core's run, whose
current is mostly bias, read 2.935 / 2.927 µA (trapezoidal, T/10 and T/100) and 2.894 / 2.909 µA
(gear), within 1 %. Not fixed: the bench keeps the trapezoidal T/10 run, whose count is right,
and the logic's current stays open (pending `supply-logic-current`); the converged gear figure
of 0.18 µA, and the largest read, 0.25 µA, would put supply_current near 3.1 to 3.2 µA, within
its 6.7 µA.

## Sensing cell layout

**Latch-up rule LU.3 on the first bank.** The first drawing (layout/alsis_sense.tcl) put 32 units
(66 fingers, 32 um) in one row inside an n-tap ring: signoff's drc (Magic) found 84 points of
p-diffusion more than 15 um from an n-tap, in the middle of the rows. Fix: each row is two
34-finger halves either side of an n-tap column on VDD (2 um wider, 1947 um2 in all);
`signoff run signoff/alsis_sense.toml` then passed drc, lvs and pex.

**The outer ring wiped the bank's n-well.** The kit's guard-ring generator paints the inside of
a ring with its substrate type; drawn last around the block, the p-tap ring replaced the n-well
that the script had painted (Magic reported 75 problems writing the GDS and 88 DRC errors).
Fix: the outer ring is drawn first, the wells after it.

**The injection run of the extracted cell stopped at ss.** sense_cvc on the extracted cell at
ss stopped with "Timestep too small" at 1.34993 us, right at the end (1.35 us) of its injection
transient, so sense_idle_load_block had no value there. Fix: that transient ends at 1.4 us, past
its last measure at 1.3 us; the schematic's figures did not move (ss: inj_pct 0.0898 %).

## Sign-off runs

**The second cut's first clean-clone CI run ended red after 103 minutes.** `.ci/run` of commit
d4a48f6 (TERM=dumb, empty HOME, 8 cores): the three block configurations passed and the sensor's
ended SIGNOFF OPEN, but `signoff/alsis_cross.toml` failed twice over. Causes: (1) a configuration
of kind models with no binding row fails signoff's liberty, logic, arcs and reference checks ("no
[[corner]] has a lib"); every row there was a stretch row. (2) The sf run of the cross bench is the
run's longest chain (the trim's stopped width steps, then a cold conversion of about 8000 counts,
one core for over 20 minutes), and it ran beside the sensor's 20-odd ngspice processes on 8 cores,
so it was still in that conversion at its 90-minute time-out; the command bench's output, held in
Python's buffer, was lost with it. Fix: the trimmed count's window is the cross configuration's
binding row; the sensor's run is niced so the sf chain keeps its cores; bench time-outs of 90 to
120 minutes; command benches run unbuffered; the trim's stack search walks from the mid codes
(2 to 4 codes measured instead of 5, fewer conversions in every trim). The next clean-clone run, of
commit 0bd8bf5 (TERM unset, empty HOME), was green in 67 minutes ("ci: total 4013 s"); the cross
configuration's spec check took 2468 s of it and read the same figures at sf and fs.


## Cross corners

**The sf die's cold ratio is past its budget.** The cross bench at sf (`signoff sim
signoff/alsis_cross.toml cross --corner sf`, commit b3e7a60, run to its end beside one
other four-worker bench on 8 cores: 54 minutes, 30 of them the cold conversion) trims the die
to width 9, stack 3 and 487 counts, and reads 7868 counts at 0 °C, 1.62 V: no overflow, but a cold ratio of 16.16
against the budget of 14 (design review DR-4) and only 4 % under the counter's 8191. Cause: the
sf bank's local B is 0.094 /K (785 and 307 counts at 22 and 32 °C) against the 0.085 /K at ss
that the budget assumes; e^(27·0.094) alone is 12.6. With width steps of an octave and a 13-bit
counter (both the specification's), an sf die that trims above 507 counts would overflow cold.
Fix: none yet; the margin has to come from the bank's activation at sf (pending
`cross-cold-ratio-sf`).

## Model bench

**Block runs of the model stopped at points the trip bench never visits.** The model bench
(`benches/model.py`) runs the trip bench's block simulations at 27 supply and temperature points
a code pair, on all five processes, and some stopped on the way to the first B table
(`make btable`): the reset release at tt, 54 C, 1.8 V ("timestep too small" at
the end of the RST edge), the small-signal loop's operating point at u = 1.64 V at ss, 9 C,
1.62 V, codes 7 and 6 (no solution from scratch), the comparator delay run's operating point at
fs, 9 C, 1.62 V, code 7 and at ss, 0 C, 1.62 V, code 6, then the release at tt, 50 C and at ff,
62 C (codes 4 and 4) and the loop at u = 1.64 V at ss, 0 C (codes 4 and 4). A fallback to a
pseudo-transient fails the run, so each stopped the bench. Fix (`benches/blocks.py`, whose
docstring gives each figure): the transients take the DC runs' rshunt = 1e15 and itl1 = 300 for
their operating point; the release runs at a largest step of 0.5 ns, and where its step still
collapses at the edge the same deck runs by gear; the small-signal loop runs at itl1 = 300 and
holds C_VC past u = VDD, where VC is below ground. Where both were run, the values agreed to
1e-5 (VC_rel 15.4272 against 15.4273 mV; t_comp to 6 digits).

**The noise runs took minutes each.** The comparator's noise run first swept INP − INN in 1 µV
steps over ±5 mV to find the linear point: 10,001 operating points, over four minutes a run on a
loaded machine, 27 runs a process. Fix: 100 µV steps over ±5 mV, then 1 µV steps over ±120 µV
of that crossing, at 0, 27 and 70 C only: 7 to 39 s a run at tt (model bench, commit 22a81e5,
beside two other model benches on 8 cores).

**The ±3 °C stretch row missed at tt and ff.** The model bench reads trim_error 3.07 / 2.73 /
3.33 °C at tt / ss / ff (`signoff sim` of `model`, commits 22a81e5 and 2defb3c). Cause: the die's
own best B and δ already leave 2.94 / 2.53 / 2.79 °C, the exponential's curvature against an
Arrhenius-like current (2.44 / 2.15 / 2.37 °C on the continuous 1.8 V counts) plus the supply
residual away from 27 °C (1.11 / 1.55 / 1.40 °C: the stack code is trimmed for the least spread
at 27 °C, and the bank's V_D moves with temperature), so the table's own error (0.12 / 0.19 /
0.52 °C over that floor) leaves no room at tt. Not fixed: pending `trim-error-3c`, one attempt
recorded.

## Ring oscillator layout

Met while drawing `layout/alsis_ring.tcl` against `signoff run signoff/alsis_ring.toml`.

**MIM too close to a track.** Magic's DRC: the m3 track above VSS stood 1.2 µm from a MIM's
capm, against 1.34 µm (capm.11). Fix: the MIMs moved down 0.2 µm.

**Risers of one net too close.** An edge pfet's n2 riser stood 0.45 µm from the nfet's n2 riser,
the same net but not touching (met2.2). Fix: risers of one net overlap or stand 0.6 µm apart.

**CLK track under minimum area.** A 0.47 µm m3 stub (met3.6). Fix: CLK runs to the block's right
edge, where it is labelled.

**VDD shorted to EN.** After a reorder of the tracks, the n-tap's VDD tie crossed the EN riser
of the enable pfet (lvs). Fix: the n-tap ties sit on the outermost VDD risers.

**Slow CLK rise extracted.** 2.19 ns at ss, 0 C against 0.96 ns on the schematic, over the 2 ns
edge budget (row `ring_clk_rise`): 4 to 6 fF of riser on e1 and e2, through the track band.
Fix: the edge stage's nfets under their pfets, wired locally without tracks: 1.28 ns.

**Stage nodes coupled.** Adjacent tracks coupled n0 to n4 and n1 to n2 by 2.7 fF each. Fix:
tracks ordered so that no two stage nodes run side by side: about 1.8 fF.

**Extracted ring 8 to 9 % slower than its schematic.** `ring_f` at 0, 27 and 70 C, tt, ss, ff
(`signoff sim signoff/alsis_ring.toml ring_f --corner C --at temp=T`, with and without
`--schematic`): 0.4746 against 0.5188 MHz at tt, 27 C; 0.3195 against 0.3492 at ss, 0 C, leaving
6.5 % over the 0.3 MHz budget there, and 0.2827 MHz at ss, 70 C, off the sign-off corners,
below it. About half of the loss is the 9.5 fF that Magic's extraction puts between each MIM's m4
top plate and its m3 bottom plate besides the device's own capacitance (a lone 10 x 10 MIM
extracted alone shows it; the sensing cell's MIM has the same); whether that is counted twice was
not checked. Fix: none; the counts and the trim follow the extracted ring.

## CI time

**CI took 93 minutes of its 120 on 8 cores.** The clean-clone run of eae9ff5 took 93 minutes;
the measured baseline of b4f3313 took 65.7 minutes and 444 CPU-minutes, against an aim of 30
minutes and 160 CPU-minutes (a machine may have 2 cores). Causes: 17 to 20 ngspice processes on 8
cores (each command bench took cores/2 workers, and two configurations ran side by side); the
same simulations run by several benches (a tt die trimmed by the conversion, supply and typical
benches; the trim's repeated points; the conversion bench's 27 C points, already in its trim's
log; the trip bench's conversions beside the conversion bench's); and block runs that took far
finer steps than their figures need. Three attempts, each keeping every row, corner, sample
count and fault:

1. Scheduling and duplicates. One ngspice a core of the CPU affinity across every bench and
   configuration (a lock file a core, `benches/convlib.py`), the mismatch population only on
   cores no other run waits for; the trim reads each point once; the conversion bench takes its
   27 C counts from its trim, reads the main job at tt and compares the model's counts at 0, 27
   and 70 C (row trip_count_match), so the typical bench (now the main job's own configuration,
   outside the sign-off) and the trip bench's conversions go; the supply bench converts at width
   4 and the top stack code, the reference's largest current, with no trim. The conversion bench
   at tt then trimmed in 7 conversions and read the same counts (386 at 27 C, 21 to 3971,
   supply_error 0.5475 C; `signoff sim` of the conversion bench at tt with the ring as its
   schematic, beside other runs: 3929 s of CPU, 1413 s wall).
2. Cheaper simulations. Every device of a block ran its model at every time point: the
   reference's 70 sink units merged one instance a code outside the mismatch population, and
   dummies dropped (a 27 C conversion at tt, codes 4 and 4: 143 s of CPU against 201 s, the same
   count, 386); C_VC in the block sweep every 40 mV, linear between (the trip bench's model time
   at tt, 27 C moved 0.04 %); the release run from 0.1 us before the edge instead of 2 us
   (2600 steps of 0.5 ns instead of 6400); t_comp at ramp/1000 (the same t_comp to 6 digits as
   ramp/4000). The model bench at tt took 2116 s of CPU and 986 s wall before (`signoff sim`,
   beside other runs).
3. Solver and step settings, and the faults' aim. Each setting tried on the 27 C conversion at
   tt, codes 4 and 4 (386 counts), and each left: reltol 2e-3 or 3e-3 moved the count (379 and
   388); gear took twice the steps; a step limit of a tenth of a ring period and abstol 1e-12
   changed nothing, since the ring's own edges set the steps (73 a period); the count's bridges
   kept digital saved 5 % of the time points and no CPU. Kept: the trim-table fault runs the
   model bench at ff alone, beside its clean run, where it reran trim_error at tt, ss and ff
   (1021 ngspice seconds, 213 s for the sensor's faults check, in the clean-clone CI of
   f964c23; 191 s for that check in the clean-clone CI of 52562b9, whose fault runs in a copy
   out of the run's folders).

Result: the clean-clone CI of f964c23 (attempts 1 and 2) took 1641 s (27 min) and 207.8
CPU-minutes on 8 cores; that of 52562b9 (attempt 3 too) took 1405 s (23 min) and 182.3
CPU-minutes. Most of that difference is the machine's: the benches that did not change ran 8 to
12 % faster in the later run (conversion 3475 against 3179 ngspice seconds, mismatch 2782
against 2542, edges 899 against 793), with the same figures in every row. The wall time is
within its 30 minutes; the CPU time is not within its 160 (pending `ci-time`). What holds it is
the transistor-level conversion itself: 69 % of the ngspice seconds are conversions of the
whole core (the conversion bench's trims and cold points at tt, ss and ff, the mismatch
population's eight trims, the cross corners' trims and cold points); a conversion at 0 C runs
2000 to 7200 ring periods at about 73 steps a period, 120 to 440 s on one core, and cannot be
split. The rows that need them (count_min, no_overflow, supply_error and cold_ratio at each
corner, the cross corners' cold ratio, the mismatch population's trimmed counts) are the
specification's or its own budgets, and stay.

## Reference over temperature

**Vstack' nearly constant in temperature.** With the stack codes trimmed at 27 °C the count's
supply error returned at 0 and 70 °C: 0.71 / 1.72 / 1.79 °C at 0 °C and 1.23 / 1.00 / 0.93 °C at
70 °C (tt / ss / ff, conversion bench on the previous reference, rounded counts). The count's need,
computed from the bank's I(u) and the ring's frequency at both supply ends, rises with the bank's
V_D: 0.54 / 0.64 / 0.79 V/V at 0 / 27 / 70 °C at tt, about 1.4·V_D at every corner; the previous
reference gave 0.58 / 0.59 / 0.62 at its trimmed code (its subthreshold divider's current rose 1.3×
from 0 to 70 °C and its diode sat in moderate inversion). Attempts, each judged by the supply
error at 0 and 70 °C of the code that zeroes it at 27 °C (a script on the bank's and ring's
tables, not a bench):
1. The same topology resized (divider pfet L = 16 to 60, diode L = 4 to 20, mirror ratios 2 to
   512): the temperature ratio of Vstack' reached 1.13 at the slopes needed, against 1.46.
2. A stack set by DIBL: a short pfet mirror in weak inversion whose output V_SD moves by
   V_D·ln(I_out/I_in). Its V_D at a few nA of gate bias was 0.6 V and fell with temperature
   instead of rising: the mirror's gate drive weakens DIBL. Dropped.
3. A divider below threshold at every supply (a long pfet diode over two nfet diodes, a few nA,
   current ×5 from 0 to 70 °C) over a diode in moderate inversion: its slope rises as the
   current does. One pfet of L = 20 gave too much rise (supply error at 70 °C −1.1 °C at ss);
   eight in series and a mirror of L = 2 units brought it to +0.01 / −0.05, −0.11 / −0.43 and
   −0.35 / +0.22 °C at 0 / 70 °C (tt, ss, ff, the same script). Kept. On transistors (the
   conversion bench, make test of int13) the ends hold: 4615 and 4634 counts at 1.62 and
   1.98 V at tt, 0 °C (3573 and 3431 with the previous reference); the need bench puts the
   trimmed code within 0.007 V/V of the need at 0 and 70 °C at tt, 0.060 at ss, 0.033 at ff.
The ring side was weighed too: a need flat in temperature would want S_f to fall to 0.62× of
its 0 °C value at 70 °C; the ring's falls to 0.91×.

**The stack's slope rises within the supply range.** The script judged only the ends, 1.62 and
1.98 V. The divider's current rises 18× over that range and the diode's slope with it:
Vstack' 0.44 / 0.61 / 0.85 V/V at 1.62 / 1.8 / 1.98 V (tt, 27 °C, code 5), while the need falls
as the ring's S_f does (1.5 to 1.0 per V). The 1.8 V count stands about 7 % above the ends at
every temperature: supply_error 0.86 / 0.89 / 0.79 °C at 27 °C (0.60 / 0.62 / 0.59 before) and
the rows at 0 and 70 °C miss by this bow, 0.8 to 1.5 °C. Not fixed: a sink whose supply slope
does not grow across the range (fewer e-folds over 0.36 V, the rise with temperature kept by the
diode's inversion) is the next step; pending `alsis:spec:supply_error_cold`, `_hot`,
`ref_need_match`, `supply-error-fine`.

**Sixteen references at the bank's tolerances.** At gmin 1e-18, abstol 1e-18, reltol 1e-5 with
gshunt and rshunt, sixteen references in one DC run converged to Vstack 0.564 V at code 4, tt,
27 °C, 1.62 V; a 600 µs transient of one reference gives 0.622 V, as the DC run at gmin 1e-15
alone does. Fix: the need bench's reference runs at gmin 1e-15 only.

**Small-signal operating points with the weak divider.** In the model bench's block sweep, the
operating points of the C_VC loop (each from scratch) fell back to a pseudo-transient at tt, 0
and 9 °C (seven sweeps of 38). Fix: the sweep takes Vstack and NB from one operating point of
the whole fixture and then holds VREF and NB as sources.

**Idle operating point at ss.** The disabled reference (EN low, VREF pulled to VDD) left XD, W =
0.42 L = 20, with every pin at VDD; at ss the operating point failed ("timestep too small")
in ref_vstack. W = 0.5 converges (L = 16 too).

**Settling.** The mirror node carries the gates of 186 sink units and is charged by the
divider's nA: VREF settles to 5 mV in 156..221 µs at tt and 471 µs at ss (0 °C, where the divider
carries a few tenths of a nA) against the 64 µs settle window (ref_settle, stretch; clean-clone
CI of 3af16dc). The settling is slowest where the conversions are longest: at 70 °C the divider
carries five times its 27 °C current. Not fixed: pending `ref-settle`.

## Comparator headroom

**icmr's sweep clipped the upper limit.** It stepped down from a fixed 1.75 V, while at ff,
70 °C, 1.98 V the comparator decides up to 1.80 V. Fix: the staircase starts at VDD.
ngspice's `meas` results vanish once `linearize` makes a new plot ("RHS invalid"): the
reference's figures are read before it.

**A bench that failed under its pending row.** In the clean-clone CI of 3af16dc the need bench
ended failed at every corner ("bank sweep read 171 points"): its sweep had gone to 10 mV steps
while its check still asked for at least 300 points. The row ref_need_match stood in
`signoff/pending`, so the run ended SIGNOFF OPEN and CI green with the row unmeasured. Fix: the
check asks for the sweep's own count of points; CI run again (cce8780).

**CI time with the redesigned reference.** The clean-clone CI of cce8780 took 2293 s (38 min) and
284.0 CPU-minutes on 8 cores, against 23 min and 182.3 for 52562b9: the need bench and the
sixteen-code reference benches are cheap (ref_vstack went from about 7 min to 16 s a corner once
its DC ran at 20 mV steps and its settling at 200 ns steps), but every conversion of the core
runs slower with the weak divider, and the mismatch population's conversions carry the 186
sink units one instance each (its ngspice seconds rose about threefold in the make test of
int13). Trims start at the typical die's stack codes, 5 and 6, so a typical trim measures two
codes. Not within the aims: pending `ci-time`.
