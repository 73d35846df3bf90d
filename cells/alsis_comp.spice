* alsis_comp: continuous-time comparator of the ALSIS leakage temperature sensor.
* OUT goes high when INP (VC, the ramp) rises above INN (VREF); levels 0/VDD.
* EN high: running. EN low: tail and second stage cut (no static current), X tied to the tail node,
* Y held high, so OUT is low and the comparator wakes in the untripped state.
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

.subckt alsis_comp VDD VSS EN INP INN NB OUT

* ---- input pair: weak inversion at 100 nA each (W/L = 2) for the largest gm/I. In weak inversion
* the kit's voff mismatch adds to vth0's: the pair measured about 7.4 mV*um/sqrt(W*L) (bench offset,
* tt, 30 samples at W*L = 4 and 8), not 3.4. W*L = 18 um^2 gives about 1.8 mV from the pair and
* 2.5 mV in all; L = 3 keeps DIBL low for gain. The area costs C_in on VC (bench comp_cin).
XM1 XD INP TL VSS sky130_fd_pr__nfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 X  INN TL VSS sky130_fd_pr__nfet_01v8 W=6 L=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- pfet mirror load: the pfet's |Vt| (1.0..1.16 V at ss, 0 C) sets the balance level of X at
* VDD - Vsg, and so the top of the common-mode range (X - TL must keep about 0.1 V). W/L = 4 keeps it
* in weak inversion (Vsg 1.01 V at ss, 0 C, against 1.16 V at W/L = 1/8): the range reaches 1.22 V
* at ss, 0 C, 1.62 V (bench icmr). W*L = 16 um^2 holds its share of the offset to about 1.4 mV.
* The mirror's gate capacitance (about 270 fF) sits on the low-impedance diode node XD.
XM3 XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 X  XD VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- tail: two unit L = 4 mirror devices of NB, 2 I_NB; sources on the shared EN switch.
XM6A TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- second stage: M5 needs the same Vsg at I_NB as M4 at I_NB, so that Y flips with X at the first
* stage's balance (no systematic offset, least swing of X). Narrow pfets here have a lower |Vt|: W=0.42
* L=1 matches M4 within 5 mV at tt, ss and ff (0.945/1.014/0.844 V against 0.945/1.010/0.849 V at
* 100 nA), with a gate of 0.42 um^2 on X (W=2 L=0.5 flipped 100 mV above balance).
XM5 Y  X  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink: one unit mirror device, I_NB; slews Y down at I_NB/C_Y (about 20 V/us).
XM8 Y  NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- enable: one nfet switch under all three mirror devices; W/L = 4 keeps its drop under 1 mV
* at 300 nA; L = 0.5 for a low off current.
XM7 TS EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ENB inverter, minimum devices at L = 0.5 (no static current, low leakage).
XM11 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* X tied to the tail node TL while disabled: X rests one Vgs below the inputs, M5 is on and Y stays
* high, so the comparator wakes untripped with no race between X and Y. Tied to TL, not VSS: a pull-down
* to VSS closed a path VDD-M3-M1-M2(reversed)-X that drew 18 uA while disabled (bench comp_current).
* Minimum width, L = 1: off, its leakage (pA) is 1e-5 of the branch current.
XM13 X ENB TL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y held high while disabled, so OUT is low; minimum device.
XM10 Y EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverter: L = 0.5 limits the brief crowbar while Y slews through mid-rail; pfet
* twice the nfet width for a threshold near VDD/2; drives one synchroniser flop input.
XM14 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- wire loads: estimates until the block is drawn
CWX X VSS 2f
CWY Y VSS 2f
.ends alsis_comp
