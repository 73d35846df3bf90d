* ALSIS analog core: sensing cell, reference, comparator and ring oscillator joined.
* The level above the leaf blocks: benches .include it; it is never listed as a cell.
* The conversion logic (rtl/alsis_ctrl.sv) sits outside, co-simulated or as kit cells.
*
* Ports
*   VDD VSS            supply, 1.62..1.98 V
*   RSTCAP             high: sensing node VC held at VSS (idle, settle)
*   EN                 high: reference and comparator biased (busy)
*   ENRING             high: ring oscillator runs
*   SEG1..SEG10        bank segments enabled (width code k sets SEG1..SEGk)
*   SEL0..SEL7         one-hot stack code of the reference
*   CLK                ring clock to the logic
*   CMP                comparator output, high once VC > VREF
*   VC VREF            sensing node and trip level, brought out for benches only
.subckt alsis_core VDD VSS RSTCAP EN ENRING SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CLK CMP VC VREF
Xsense VDD VSS RSTCAP SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 VC alsis_sense
Xref   VDD VSS EN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 VREF NB alsis_ref
Xcomp  VDD VSS EN VC VREF NB CMP alsis_comp
Xring  VDD VSS ENRING CLK alsis_ring
.ends alsis_core
