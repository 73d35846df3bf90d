* alsis_comp: continuous-time comparator of the ALSIS leakage temperature sensor.
* OUT goes high when INP (VC, the ramp) rises above INN (VREF); levels 0/VDD.
* EN high: running. EN low: tail, second stage and the pair's INP branch cut (no static current,
* whatever INP and INN hold), X held at VSS and Y at VDD, so OUT is low and the comparator wakes in
* the untripped state (X low is the untripped level: M5 fully on holds Y high against M8).
*
* Topology (three stages, currents all mirrored from NB):
*   1. nfet pair M1 (INP) / M2 (INN), pfet mirror M3 (diode, INP side) / M4 (output X).
*      INP > INN: M1 takes more than M2, M4 sources more than M2 sinks, X rises.
*   2. class-A pfet M5 (gate X) over an nfet sink M8: X rises -> M5 off -> Y falls.
*      Its current is bounded by the sink, so a slow ramp through the trip costs no crowbar.
*   3. inverter M14/M15 restores Y to full-swing, OUT = not Y.
* Bias: NB is the gate-drain node of the reference's diode nfet W=1 L=4 carrying I_NB
* (about 100 nA at tt, 27 C, 1.8 V). Unit mirror devices are the same W=1 L=4, one instance
* each. Tail = 2 I_NB, second stage = 1 I_NB: about 300 nA from VDD at tt.
*
* Junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (single finger).
* Drawn by layout/alsis_comp.tcl (one instance here for each drawn device; its dummies are not listed);
* signed off extracted by signoff/alsis_comp.toml. No wire-load capacitors: extraction gives them.

.subckt alsis_comp VDD VSS EN INP INN NB OUT

* ---- input pair: weak inversion at 100 nA each (W/L = 2) for the largest gm/I. In weak inversion
* the kit's voff mismatch adds to vth0's: the pair measured about 7.4 mV*um/sqrt(W*L) (bench offset,
* tt, 30 samples at W*L = 4 and 8), not 3.4. W*L = 18 um^2 gives about 1.8 mV from the pair and
* 2.2 to 2.5 mV in all (bench offset, tt, 30 samples: 2.24 mV schematic, 1.95 mV extracted); L = 3
* keeps DIBL low for gain. The area costs C_in on VC (bench comp_cin).
* Each side is two W=3 units, drawn common-centroid A B B A with a dummy at each end; one instance
* a unit, each its own mismatch draw.
XM1A D1 INP TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1B D1 INP TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2A X  INN TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2B X  INN TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- pfet mirror load: the pfet's |Vt| (1.0..1.16 V at ss, 0 C) sets the balance level of X at
* VDD - Vsg, and so the top of the common-mode range (X - TL must keep about 0.1 V). W/L = 4 keeps it
* in weak inversion (Vsg 1.01 V at ss, 0 C, against 1.16 V at W/L = 1/8): the range reaches 1.25 V
* at ss, 0 C, 1.62 V (bench icmr, schematic and extracted). W*L = 16 um^2 holds its share of the
* offset to about 1.4 mV.
* The mirror's gate capacitance (about 270 fF) sits on the low-impedance diode node XD.
* Each side is two W=4 units, drawn common-centroid A B B A with dummies, one instance a unit.
XM3A XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A X  XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B X  XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- tail: two unit L = 4 mirror devices of NB, 2 I_NB; sources on the tail's EN switch M7.
* Drawn in one row with the sink M8 between them (M6A M8 M6B) and a dummy at each end.
XM6A TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- second stage: M5 needs the same Vsg at I_NB as M4 at I_NB, so that Y flips with X at the first
* stage's balance (no systematic offset, least swing of X). Narrow pfets here have a lower |Vt|: W=0.42
* L=1 matches M4 within 5 mV at tt, ss and ff (0.945/1.014/0.844 V against 0.945/1.010/0.849 V at
* 100 nA), with a gate of 0.42 um^2 on X (W=2 L=0.5 flipped 100 mV above balance). With the mirror
* in W=4 units the offset without mismatch is -0.11 / -0.14 / -0.06 mV (bench offset, tt / ss / ff).
XM5 Y  X  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink: one unit mirror device, I_NB; slews Y down at I_NB/C_Y (estimate: about 20 V/us on the
* schematic, about 7 V/us with the 10 fF of wiring that extraction adds to Y).
XM8 Y  NB T2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- enable switches, nfets at L = 0.5 for a low off current. The tail (M7) and the sink (M9) have
* a switch each: on one shared source node a biased NB closed VDD-M5-Y-M8-TS-M6(reversed)-TL-M2-X-M13
* while disabled, now that X is held at VSS. W/L = 4 and 2: drops under 1 mV at 200 and 100 nA.
XM7 TS EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 T2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INP branch switch, M1's drain to the mirror diode XD, gate EN: while disabled it breaks the chain
* VDD-M3-XD-M1-TL-M2-X-M13, whatever INP and INN hold (with a plain X pull-down and no switch it drew
* 18 uA, bench comp_current), and leaves XD near VDD, so M4 is off at wake. A pfet header on the
* mirror's sources also broke the chain but let M1 pull XD to VSS while INP was high: at wake M4
* mirrored the diode's recharge into X and CMP rose to VDD (bench comp_current, ff, NB biased).
* W/L = 4 on the low-impedance node: about 0.2 mV drop at 100 nA (estimate), a few uV of offset
* through M1's Vds.
XM16 XD EN D1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ENB inverter, minimum devices at L = 0.5 (no static current, low leakage).
XM11 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* X held at VSS while disabled: at wake M5 is fully on (Vsg = VDD) and holds Y high against M8, and
* the first stage only has to keep X low, its untripped level (design review FC-2). The first cut
* tied X to the tail node TL instead, which floats up to VC - Vgs(M1) while VC is high and disabled
* (at power-up, after a trip): X parked there, M5 was off at wake and CMP rose to VDD about 1 us
* after EN (bench comp_wake: 100.5 / 100.9 / 99.7 % of VDD at tt / ss / ff).
* Minimum width, L = 1: off, its leakage (pA) is 1e-5 of the branch current.
XM13 X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y held high while disabled, so OUT is low; minimum device.
XM10 Y EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverter: L = 0.5 limits the brief crowbar while Y slews through mid-rail; pfet
* twice the nfet width for a threshold near VDD/2; drives one synchroniser flop input.
XM14 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends alsis_comp
