* alsis_sense: leakage sensing cell of ALSIS (sky130A, 1.8 V devices)
* bank units: pfet W=0.64 L=0.15, gate, source and well at VDD; one unit is two devices
* junctions as drawn: a 0.33 x 0.64 um drain or source column is shared by two fingers
.subckt alsis_sense VDD VSS RST SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 VC

* ---- segment 0: one unit, always on, drain on VC
XU0  VC VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=2 mult=2 $ L=0.15: B 0.083 /K at ss (L=0.16: 0.091); W=0.64: V_D ~0.46 V at tt

* ---- segments 1..10: 2^(i-1) units on Di, one instance a segment (m = mult); the trim measures
* every code it picks, so their mismatch never enters a reading
XU1  D1 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=2 mult=2 $ 1 unit
XU2  D2 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=4 mult=4 $ 2 units
XU3  D3 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=8 mult=8 $ 4 units
XU4  D4 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=16 mult=16 $ 8 units
XU5  D5 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=32 mult=32 $ 16 units
XU6  D6 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=64 mult=64 $ 32 units
XU7  D7 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=128 mult=128 $ 64 units
XU8  D8 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=256 mult=256 $ 128 units
XU9  D9 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=512 mult=512 $ 256 units
XU10 D10 VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=1024 mult=1024 $ 512 units

* switches Di to VC, on while SEGi is high: Vgs > 0.6 V passes pA with no drop; off, Vgs = -VC
XS1 D1 SEG1 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, L=1: ~4 fF on VC when on (L=4: ~14 fF); off leakage well under a unit's
XS2 D2 SEG2 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS3 D3 SEG3 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS4 D4 SEG4 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS5 D5 SEG5 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS6 D6 SEG6 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS7 D7 SEG7 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS8 D8 SEG8 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS9 D9 SEG9 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS10 D10 SEG10 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1

* idle clamps: hold Di at VDD while SEGi is low (units at Vds = 0)
XC1 D1 SEG1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, L=1: off leakage ~500x below a unit's
XC2 D2 SEG2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC3 D3 SEG3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC4 D4 SEG4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC5 D5 SEG5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC6 D6 SEG6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC7 D7 SEG7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC8 D8 SEG8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC9 D9 SEG9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC10 D10 SEG10 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1

* ---- reset: VC - RM - VSS, on while RST is high; both short for little injection at release
XR1 VC RST RM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.15: injection 0.150 % of C*(VDD - 0.8 V) at tt, budget 0.2 % (sense_cvc)
XR2 RM RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.25 for a lower off current: the stack's is 0.26 % of a unit at tt (sense_leak, 27 C)

* ---- MIM: top plate on VC
XCM VC VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1 $ ~0.8 pF: fs near 400 counts at code 0, sf in the window at code 10

.ends alsis_sense
