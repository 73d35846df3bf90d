* alsis_ring: ring oscillator of the ALSIS conversion clock (sky130A, 1.8 V devices)
* EN low: ring at rest, n0 high, CLK low
.subckt alsis_ring VDD VSS EN CLK

* ---- stage 0: NAND(n4, EN), two-stacked on the ring input
XN0a n0 n4 x0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ min W, L=18: longest valid L (the ss bin has a negative Pclm at 20); sets f and the current
XN0b x0 n4 e0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ second of the stack, as XN0a
XN0e e0 EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ EN switch: ~1e-3 of the stack's resistance
XP0a n0 n4 p0 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 85x the nfet stack's W/L: short rising edges even at ss
XP0b p0 n4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ second of the stack, as XP0a
XP0e n0 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ EN low holds n0 high (ring at rest); small: no load on n0
XC0 n0 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ 0.2 pF: sets the stage delay (f ~0.5 MHz at tt); top plate on the node

* ---- stages 1..4: two-stacked inverters, sized as stage 0
XN1a n1 n0 x1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ as XN0a
XN1b x1 n0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XN0a
XP1a n1 n0 p1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as XP0a
XP1b p1 n0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XP0a
XC1 n1 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ as XC0

XN2a n2 n1 x2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ as XN0a
XN2b x2 n1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XN0a
XP2a n2 n1 p2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as XP0a
XP2b p2 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XP0a
XC2 n2 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ as XC0 (the edge stage's input adds < 1 %)

XN3a n3 n2 x3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ as XN0a
XN3b x3 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XN0a
XP3a n3 n2 p3 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as XP0a
XP3b p3 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XP0a
XC3 n3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ as XC0

XN4a n4 n3 x4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ as XN0a
XN4b x4 n3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as XN0a
XP4a n4 n3 p4 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ as XP0a
XP4b p4 n3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XP0a
XC4 n4 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10                                                $ as XC0

* ---- edge stage: n2 falls over ~400 ns, e1 over ~17 ns, e2 over ~2 ns, CLK in under 1 ns
XE1n e1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ long: limits the crowbar on the slow ring edge to ~1 uA peak
XE1p e1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ ~1/4 of k'n per W/L: trip point near mid-rail with XE1n
XE2n e2 e1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ moderate: 17 ns in, ~2 ns out, crowbar ~0.02 pC
XE2p e2 e1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 2x the nfet: balanced edges
XE3n CLK e2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives ~20..60 fF of clock pins in < 1 ns
XE3p CLK e2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18    $ 2x the nfet: balanced edges
.ends alsis_ring
