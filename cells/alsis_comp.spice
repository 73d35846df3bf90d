* alsis_comp: continuous-time comparator of ALSIS (sky130A, 1.8 V devices)
* one instance a drawn device, dummies not listed; wire loads come from extraction
* junctions: ad = as = 0.29*W, pd = ps = 2*(W + 0.29), one finger

.subckt alsis_comp VDD VSS EN INP INN NB OUT

* ---- input pair, weak inversion at 100 nA a side (W/L = 2) for the largest gm/I.
* W*L = 18 um^2: 2.24 mV of offset in all, 1.95 mV extracted (bench offset, tt, 30 samples); L = 3
* for low DIBL. Two W=3 units a side, drawn A B B A between dummies; one instance a unit.
XM1A D1 INP TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1B D1 INP TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2A X  INN TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2B X  INN TL VSS sky130_fd_pr__nfet_01v8 W=3 L=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- pfet mirror load, diode XD on the INP side. W/L = 4, weak inversion: Vsg 1.01 V at ss, 0 C,
* so the input range reaches 1.25 V at ss, 0 C, 1.62 V (bench icmr); W*L = 16 um^2: ~1.4 mV of
* offset. Two W=4 units a side, drawn A B B A between dummies; one instance a unit.
XM3A XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B XD XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A X  XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B X  XD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- tail, 2 I_NB: unit mirror devices of NB (the reference's diode nfet W=1 L=4, ~100 nA at tt)
* drawn M6A M8 M6B between dummies
XM6A TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6B TL NB TS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- second stage: class-A pfet over a sink of I_NB; Y falls as X rises
* W=0.42 L=1: Vsg within 5 mV of M4's at 100 nA (tt, ss, ff), so Y flips at the first stage's
* balance; offset without mismatch -0.11 / -0.14 / -0.06 mV (bench offset, tt / ss / ff)
XM5 Y  X  VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sink: slews Y down at ~7 V/us with the wiring extraction adds to Y (estimate)
XM8 Y  NB T2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- enable: a switch each for the tail and the sink, L = 0.5 for a low off current;
* W/L = 4 and 2: under 1 mV of drop at 200 and 100 nA
XM7 TS EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 T2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INP branch switch: cuts VDD-M3-XD-M1-TL-M2-X-M13 while disabled (18 uA without it, bench
* comp_current) and leaves XD high, so M4 is off at wake; W/L = 4: ~0.2 mV of drop (estimate)
XM16 XD EN D1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ENB inverter: minimum devices at L = 0.5
XM11 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM12 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* X held at VSS while disabled, its untripped level: at wake M5 is fully on and holds Y high.
* L = 1: off, its leakage is 1e-5 of the branch current.
XM13 X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y held high while disabled, so OUT is low
XM10 Y EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- output inverter, drives one synchroniser flop: L = 0.5 limits the crowbar while Y slews;
* pfet twice the nfet's width for a threshold near VDD/2
XM14 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends alsis_comp
