* alsis_sense: leakage sensing cell of ALSIS (sky130A, 1.8 V devices)
*
* A binary-weighted bank of off pfet_01v8 units (gate, source and n-well at VDD) charges the
* MIM capacitor on VC upward from ground; a stacked nfet switch holds VC at VSS while RST is high.
* The bank's drain-source voltage is u = VDD - VC, so its current depends on u and temperature only.
*
* Ports
*   VDD VSS     supply 1.62..1.98 V and ground
*   RST         high (VDD): VC held at VSS (idle, settle); falls to start the ramp
*   SEG1..SEG10 high (VDD): segment i (2^(i-1) units) joins VC; width code k sets SEG1..SEGk,
*               so the width is 2^k units, k = 0..10 (segment 0, one unit, is always on)
*   VC          sensing node, to the comparator's INP
*
* Device: pfet_01v8 W=0.64 L=0.15 (figures from the sense_ibank bench, u = 0.8 V):
*   L = 0.15 is the only length whose activation keeps B <= 0.085 /K at ss (L = 0.16 gives 0.091);
*   W = 0.64 is where DIBL is strong (V_D ~0.46 V tt, 0.55 ss, 0.42 ff) while B stays
*   0.074 tt / 0.083 ss / 0.062 ff; W = 0.42 has weak DIBL (V_D ~0.9 V, no stack code can
*   compensate it) and W >= 0.84 pushes B at ss to 0.085 and beyond.
* Unit and range (design review FC-6): the kit's cross corners move this device's leakage far more
*   than tt/ss/ff do: 2.5 pA (sf) and 914 pA (fs) per four devices against 66 pA at tt (27 C,
*   sense_ibank), while the ring's frequency stays within 1 %. The count is
*   f_ring*(C_MIM + n*c_d)*swing/(n*i_d) for n devices: at sf the drains' own capacitance c_d sets a
*   floor near 250 counts, reached only where C_MIM/n is small, and at fs one 4-device unit on the
*   1 pF MIM read 228 counts, under the window. So the unit is two devices, the MIM 0.8 pF and the
*   code 0..10 (2 .. 2048 devices): fs trims at the narrow end, sf at the wide end, tt near code 4.
* Segment i units share one instance with m = mult = 2*2^(i-1): identical parallel devices, and the
*   kit scales their mismatch by 1/sqrt(mult). They are not a matched pair: the trim measures the
*   count at each picked code, so their mismatch never enters a reading.
* Junction sizes: ad/as/pd/ps of the bank devices are those of the drawing (layout/alsis_sense.tcl):
*   each drain and source column, 0.33 x 0.64 um, is shared by two fingers, so Magic gives every
*   finger ad = as = 0.1056 um2 and pd = ps = 0.97 um (a lone device would have 0.1856 / 1.86).
* Drawn (layout/alsis_sense.tcl, signoff/alsis_sense.toml): the drains' wiring adds about 0.17 fF
*   per device (d10: 185 fF, mostly to the VDD source columns beside each drain), so the extracted
*   C_VC at code 10 is 1856 fF against 1674 fF here at u = 0.8 V (sense_cvc, tt), and about
*   1800 fF against 1340 fF once the switches are on (u > 1.2 V).
* Idle segment: its drain node Di is clamped to VDD (units at Vds = 0, no current) and cut from VC
*   by an off nfet switch whose gate-source voltage goes negative as soon as VC rises.
*
.subckt alsis_sense VDD VSS RST SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 VC

* ---- segment 0: one unit, always on, drain straight on VC
XU0  VC VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=2 mult=2 $ 1 unit of 2 devices: min L for low activation and strong DIBL, W=0.64 for V_D ~0.46 V with B(ss) < 0.085

* ---- segments 1..10: 1, 2, 4 .. 512 units on Di, Di to VC through an nfet switch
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

* Segment switches: nfet, gate at SEGi. On: Vgs >= VDD - VREF > 0.6 V passes pA with no drop.
* Off: its leakage matters only near VC ~ 0; once VC rises its Vgs = -VC.
XS1 D1 SEG1 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, L=1: ~4 fF of channel on VC when on (L=4 gave ~14 fF); off leakage well under a unit's
XS2 D2 SEG2 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS3 D3 SEG3 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS4 D4 SEG4 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS5 D5 SEG5 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS6 D6 SEG6 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS7 D7 SEG7 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS8 D8 SEG8 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS9 D9 SEG9 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1
XS10 D10 SEG10 VC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XS1

* Idle clamps: pfet Di to VDD, on while SEGi is low. When the segment is on, the clamp is an off
* pfet in parallel with the units: L = 1 keeps its leakage ~500x below one unit's.
XC1 D1 SEG1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, L=1: negligible leakage when off, strong enough to hold Di at VDD when on
XC2 D2 SEG2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC3 D3 SEG3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC4 D4 SEG4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC5 D5 SEG5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC6 D6 SEG6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC7 D7 SEG7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC8 D8 SEG8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC9 D9 SEG9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1
XC10 D10 SEG10 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XC1

* ---- reset: two stacked nfets VC - RM - VSS, on while RST is high. At release the channel charge
* of XR2 lands on the small node RM; the more there is, the further RM goes below VSS and the more
* charge XR1 then pulls off VC, so both devices are kept short. Injection on VC at release, share of
* C*(VDD - 0.8 V) (bench sense_cvc, budget 0.2 %): L = 0.35 / 0.5 on the 0.8 pF MIM left 0.237 % at
* tt and 0.274 % at ff; L = 0.15 / 0.25 leaves 0.150 / 0.127 / 0.123 % at tt / ss / ff, while the
* stack's off current stays 0.26 / 0.75 / 0.08 % of the code-0 unit (sense_leak, 27 C).
XR1 VC RST RM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VC side: least channel charge; its leakage is cut by XR2 in series
XR2 RM RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VSS side: short, so little charge pulls RM below VSS (an L=4 device gave -4.4 mV on VC); L=0.25 > XR1 for a lower off current

* ---- capacitor: top plate (c0) on VC, bottom plate on VSS
XCM VC VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1 $ ~0.8 pF: with the 2-device unit, fs lands near 400 counts at code 0 and sf in the window at code 10 (FC-6)

.ends alsis_sense
