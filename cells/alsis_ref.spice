* alsis_ref: trip-level reference of ALSIS (sky130A, 1.8 V devices)
*
* VREF = VDD - Vstack. A diode-connected nfet XD hangs from VDD; a sink pulls its current from
* VREF. The sink is a mirror of a two-device supply divider (pfet diode XPC over nfet diode XNC):
* that divider's current rises steeply with VDD (its overdrive is VDD - |Vtp| - Vtn, ~0.1 V at
* 1.62 V and ~0.5 V at 1.98 V), so the diode's overdrive, and Vstack, rise with VDD.
* The stack code picks the mirror ratio m/2 (SELi, one-hot): the diode overdrive scales as
* sqrt(m), so its supply slope Vstack' = dVstack/dVDD rises with the code, while both mirror
* halves track each other over process. Average slope over 1.62..1.98 V (bench ref_vstack):
* see the sink section for the figures per corner.
*
* Ports
*   VDD VSS     supply 1.62..1.98 V and ground
*   EN          high (VDD): biased. Low: no current, VREF held at VDD, NB pulled to VSS
*   SEL0..SEL7  one-hot stack code (high = selected); code i sets mirror ratio m_i/2 with
*               m = 3, 4, 5, 6, 8, 11, 14, 17 unit sinks over XNC's 2: Vstack' rises with i
*   VREF        trip level, to the comparator's INN; settles from above after EN rises
*   NB          gate-drain of a diode-connected nfet W=1 L=4 carrying I_NB (~100 nA, tt):
*               bias for the comparator tail
*
* Layout (layout/alsis_ref.tcl): XD sits in its own p-well over deep n-well (body tied to its
* source, VREF); without that, body effect adds ~0.15 V to Vstack and VREF at ss, 0 C, 1.62 V drops
* below 0.85 V for the upper codes. The 70 sink units (XNC1, XNC2, XK*) stand in two columns of a
* common-centroid array with a dummy at each column end.
*
.subckt alsis_ref VDD VSS EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VREF NB

* ---- enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ENB driver; L=0.5 keeps idle leakage at pA
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* ---- supply divider: pfet diode over nfet diode, current rising steeply with VDD
XPS PT ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable switch, on while EN is high; wide/short: mV drop
XPC N N PT VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: |Vtp| ~1 V puts the divider near threshold at 1.62 V and keeps its current ~0.1 uA
XNC1 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input, unit 1 of 2; L=4 for matching and low gate load; one instance a unit
XNC2 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input, unit 2 of 2 (each unit its own mismatch draw, design review FC-3)
XNPD N ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds N (sink gates) at VSS while EN is low, so VREF settles from above

* ---- sinks: one per stack code, m units of the mirror input's unit, switched at the source.
* Every unit is its own instance (design review FC-3), so a mismatch run draws each unit apart and
* samples the ratio error. m = 3, 4, 5, 6, 8, 11, 14, 17 over XNC's 2 units (FC-6: the span moved
* up one ratio step from 2..14, so the fs corner's top code reaches a steeper Vstack').
XK0_1 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 0: ratio 1.5 (3 units), lowest Vstack'
XK0_2 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK0_3 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1_1 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 1: ratio 2 (4 units)
XK1_2 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1_3 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1_4 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2_1 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 2: ratio 2.5 (5 units)
XK2_2 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2_3 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2_4 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2_5 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3_1 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 3: ratio 3 (6 units)
XK3_2 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3_3 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3_4 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3_5 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3_6 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_1 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 4: ratio 4 (8 units)
XK4_2 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_3 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_4 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_5 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_6 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_7 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4_8 VREF N S4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_1 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 5: ratio 5.5 (11 units)
XK5_2 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_3 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_4 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_5 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_6 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_7 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_8 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_9 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_10 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5_11 VREF N S5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_1 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 6: ratio 7 (14 units)
XK6_2 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_3 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_4 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_5 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_6 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_7 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_8 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_9 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_10 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_11 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_12 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_13 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6_14 VREF N S6 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_1 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ code 7: ratio 8.5 (17 units), highest Vstack'
XK7_2 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_3 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_4 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_5 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_6 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_7 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_8 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_9 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_10 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_11 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_12 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_13 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_14 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_15 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_16 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7_17 VREF N S7 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW0 S0 SEL0 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ code switch: short and wide, mV at <1 uA
XW1 S1 SEL1 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW2 S2 SEL2 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW3 S3 SEL3 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW4 S4 SEL4 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW5 S5 SEL5 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW6 S6 SEL6 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XW7 S7 SEL7 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
XE CS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ common enable switch: no sink current while EN is low, whatever SEL holds

* ---- the stack: one diode-connected nfet, VREF = VDD - Vgs
XD VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 W=0.44 L=8 ad=0.1276 as=0.1276 pd=1.46 ps=1.46 $ narrow/long: moderate inversion at 0.1..1 uA so its overdrive follows the sink ratio; W=0.44, not 0.42: with code 7 at 17 units VREF at ss, 0 C, 1.62 V read 0.8499 V at W=0.42 and 0.855 V at 0.44 (ref_vstack, ss); W=0.5 gave 0.869 V but cut the top slope to 0.74; body at VREF (deep n-well)
XPU VREF EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds VREF at VDD while EN is low

* ---- NB: comparator tail bias, a branch whose current changes far less with VDD than the sink's
XNS1 NS1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source on at full Vsg = VDD: current ~ (VDD - |Vtp|)^2; a 100 um stack sets ~0.1 uA (40 um gave 275 nA)
XNS2 NS2 ENB NS1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2nd of 5 in series
XNS3 NS3 ENB NS2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3rd of 5
XNS4 NS4 ENB NS3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4th of 5
XNS5 NB ENB NS4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5th of 5, drain on NB
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the interface device fixed for the comparator: W=1 L=4 diode
XNBPD NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NB to VSS while EN is low

.ends alsis_ref
