* alsis_ctrl_cosim: the conversion logic (rtl/alsis_ctrl.sv) under ngspice's d_cosim (Icarus),
* with the port order of the gate-level netlist alsis_ctrl_gates.
* Needs `make logic` (build/logic/alsis_ctrl_cosim.vvp) and, from the bench, `.param vsup` and
*   .model alsis_ctrl_vvp d_cosim simulation="ivlng" sim_args=["<root>/build/logic/alsis_ctrl_cosim.vvp"] delay=1e-10
* Inputs read at vsup/2 against 0 V (VSS must be the bench's ground); outputs 0..vsup, 1 ns
* edges; bridge and model delays 100 ps. VDD and VSS carry no current.

.subckt alsis_ctrl_cosim VDD VSS CLK RSTN START CMP WC0 WC1 WC2 WC3 SC0 SC1 SC2 SC3 RSTCAP EN ENRING
+ SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEL0 SEL1 SEL2 SEL3 DONE OVF
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 CNT10 CNT11 CNT12
Ain [CLK RSTN START CMP WC0 WC1 WC2 WC3 SC0 SC1 SC2 SC3]
+ [d_clk d_rstn d_start d_cmp d_wc0 d_wc1 d_wc2 d_wc3 d_sc0 d_sc1 d_sc2 d_sc3] alsis_ctrl_adc
Actl [d_clk d_rstn d_start d_cmp d_wc0 d_wc1 d_wc2 d_wc3 d_sc0 d_sc1 d_sc2 d_sc3]
+ [d_rstcap d_en d_enring d_seg1 d_seg2 d_seg3 d_seg4 d_seg5 d_seg6 d_seg7 d_seg8 d_seg9 d_seg10
+  d_sel0 d_sel1 d_sel2 d_sel3 d_done d_ovf
+  d_cnt0 d_cnt1 d_cnt2 d_cnt3 d_cnt4 d_cnt5 d_cnt6 d_cnt7 d_cnt8 d_cnt9 d_cnt10 d_cnt11 d_cnt12]
+ alsis_ctrl_vvp
Aout [d_rstcap d_en d_enring d_seg1 d_seg2 d_seg3 d_seg4 d_seg5 d_seg6 d_seg7 d_seg8 d_seg9 d_seg10
+  d_sel0 d_sel1 d_sel2 d_sel3 d_done d_ovf
+  d_cnt0 d_cnt1 d_cnt2 d_cnt3 d_cnt4 d_cnt5 d_cnt6 d_cnt7 d_cnt8 d_cnt9 d_cnt10 d_cnt11 d_cnt12]
+ [RSTCAP EN ENRING SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 SEL0 SEL1 SEL2 SEL3
+  DONE OVF CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 CNT10 CNT11 CNT12] alsis_ctrl_dac
.model alsis_ctrl_adc adc_bridge (in_low={0.5*vsup} in_high={0.5*vsup} rise_delay=1e-10 fall_delay=1e-10)
.model alsis_ctrl_dac dac_bridge (out_low=0 out_high={vsup} out_undef={0.5*vsup} input_load=1e-15
+ t_rise=1e-9 t_fall=1e-9)
.ends alsis_ctrl_cosim
