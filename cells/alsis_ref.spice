* alsis_ref: trip level VREF = VDD - Vstack and the comparator's tail bias NB
.subckt alsis_ref VDD VSS EN SEL0 SEL1 SEL2 SEL3 VREF NB

* enable
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.5: pA while idle
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider in weak inversion, always on: a long pfet diode over two nfet diodes, ~2 nA at 27 C
XPC1 P1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 x L=20 in series: a weak pfet keeps the sink's rise with temperature near x5 over 0..70 C
XPC2 P2 A P1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3 P3 A P2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC4 P4 A P3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC5 P5 A P4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC6 P6 A P5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC7 P7 A P6 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC8 A A P7 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 A A NQ VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third diode: puts the divider below threshold at 1.98 V
XNC NQ NQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror input, one sink unit; its gate carries no sink, so A stays where the divider put it

* helper: N driven from A by five copies of XN1 at five times the divider's current
XHC1 VDD A HD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, lvt, two of W=2: holds the copies' V_DS near 0.15 V whatever VDD
XHC2 VDD A HD VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH1 HD A N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit copies of XN1: narrow-width Vth as XN1's
XH2 HD A N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH3 HD A N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 HD A N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5 HD A N VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB1 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ helper's load, five units: the one in the sink array's centre
XHB2 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=2.3: the copies' low V_DS costs them ~5 %, so the load gives up as much
XHB3 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB4 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB5 N N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCC EN N EN EN sky130_fd_pr__pfet_01v8 W=3.6 L=2 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ well on EN: gives N back the charge its sinks' sources take when EN rises
XCA VSS A VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ~0.9 pF on A: a kick of a few fC moves it by a few mV at most

* sink: 36 + 10 code units, one instance a unit; bits switched at the source
XK1 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ base, always on: code 0 trims the sf corner (~39 units)
XK2 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK3 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK6 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK7 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK8 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK9 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK10 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK11 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK12 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK13 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK14 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK15 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK16 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK17 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK18 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK19 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK20 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK21 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK22 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK23 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK24 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK25 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK26 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK27 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK28 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK29 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK30 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK31 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK32 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK33 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK34 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK35 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK36 VREF N CS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_1 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 0
XB0_2 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_3 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_4 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_5 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_6 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_7 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_8 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_9 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0_10 VREF N S0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_1 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 1
XB1_2 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_3 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_4 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_5 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_6 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_7 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_8 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_9 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_10 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_11 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_12 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_13 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_14 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_15 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_16 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_17 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_18 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_19 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1_20 VREF N S1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_1 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 2
XB2_2 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_3 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_4 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_5 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_6 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_7 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_8 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_9 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_10 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_11 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_12 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_13 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_14 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_15 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_16 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_17 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_18 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_19 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_20 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_21 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_22 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_23 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_24 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_25 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_26 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_27 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_28 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_29 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_30 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_31 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_32 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_33 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_34 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_35 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_36 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_37 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_38 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_39 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2_40 VREF N S2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_1 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 3
XB3_2 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_3 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_4 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_5 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_6 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_7 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_8 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_9 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_10 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_11 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_12 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_13 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_14 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_15 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_16 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_17 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_18 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_19 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_20 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_21 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_22 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_23 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_24 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_25 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_26 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_27 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_28 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_29 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_30 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_31 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_32 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_33 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_34 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_35 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_36 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_37 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_38 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_39 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_40 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_41 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_42 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_43 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_44 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_45 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_46 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_47 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_48 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_49 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_50 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_51 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_52 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_53 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_54 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_55 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_56 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_57 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_58 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_59 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_60 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_61 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_62 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_63 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_64 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_65 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_66 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_67 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_68 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_69 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_70 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_71 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_72 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_73 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_74 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_75 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_76 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_77 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_78 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_79 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3_80 VREF N S3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW0 S0 SEL0 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit switch: mV at <1 uA
XW1 S1 SEL1 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW2 S2 SEL2 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW3 S3 SEL3 CS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XE CS EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ no sink current while idle

* stack
XD VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow, long: moderate inversion, so its slope rises with the sink current; W=0.5: at 0.42 the idle operating point (all pins at VDD) failed at ss; body on VREF (deep n-well)
XPU VREF EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VREF at VDD while idle

* NB: comparator tail bias
XNS1 NS1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 x L=20: ~0.1 uA at full Vsg
XNS2 NS2 ENB NS1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS3 NS3 ENB NS2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS4 NS4 ENB NS3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS5 NB ENB NS4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the comparator's tail device, W=1 L=4
XNBPD NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends alsis_ref
