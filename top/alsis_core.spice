* ALSIS analog core, the four leaf blocks joined: benches .include it, it is never a listed cell
* SEL0..SEL3: stack code, binary, SEL0 the LSB; VC and VREF are brought out for benches only
.subckt alsis_core VDD VSS RSTCAP EN ENRING SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10
+ SEL0 SEL1 SEL2 SEL3 CLK CMP VC VREF
Xsense VDD VSS RSTCAP SEG1 SEG2 SEG3 SEG4 SEG5 SEG6 SEG7 SEG8 SEG9 SEG10 VC alsis_sense
Xref   VDD VSS EN SEL0 SEL1 SEL2 SEL3 VREF NB alsis_ref
Xcomp  VDD VSS EN VC VREF NB CMP alsis_comp
Xring  VDD VSS ENRING CLK alsis_ring
.ends alsis_core
