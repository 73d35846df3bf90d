* ref_vstack: Vstack and its supply slope for every stack code of alsis_ref, I_NB, currents, settling
* Eight cells, one per code (SELi high, EN high), each on its own supply source so each code's
* block current is read alone. The corner's temperature; VDD swept by one common offset source.
* I_NB is read through a bench copy of the comparator tail (nfet W=1 L=4, gate NB, drain 0.9 V).
* Stack codes 0..7 are sink ratios 1.5, 2, 2.5, 3, 4, 5.5, 7, 8.5 (3..17 units over XNC's 2;
* design review FC-6 moved the span up one step). Cross corners: signoff sim signoff/alsis_cross.toml
* ref_vstack --corner fs (or sf).
* Figures:
*   vstack_cI        Vstack = VDD - VREF at the corner's vdd, code I (V)
*   vsp_cI           local slope dVstack/dVDD from vdd-20 mV to vdd+20 mV
*   vsa_cI           average slope over 1.62..1.98 V
*   vref_min         lowest VREF over the codes at the corner's vdd (ss: the 0.85 V floor)
*   inb_na           I_NB at the corner's vdd;  inb_lo_na, inb_hi_na at 1.62 and 1.98 V
*   idd_cI_ua        block supply current at the corner's vdd, code I, NB branch included
*   idd_off_na       block supply current with EN low, code 7 selected
*   settle_c0_us, settle_c7_us   time from EN rising until VREF is within 5 mV of its final value
*   under_c0_mv, under_c7_mv     how far VREF goes below its final value while settling (0: from above)
.option gmin=1e-15
.csparam vddc = {vdd}

Vdd vdd 0 {vdd}
Vsw vddx vdd 0
Vhi hi vddx 0
Vlo lo 0 0
Vd0 vddx vd0 0
Xr0 vd0 0 hi hi lo lo lo lo lo lo lo vref0 nb0 alsis_ref
Vd1 vddx vd1 0
Xr1 vd1 0 hi lo hi lo lo lo lo lo lo vref1 nb1 alsis_ref
Vd2 vddx vd2 0
Xr2 vd2 0 hi lo lo hi lo lo lo lo lo vref2 nb2 alsis_ref
Vd3 vddx vd3 0
Xr3 vd3 0 hi lo lo lo hi lo lo lo lo vref3 nb3 alsis_ref
Vd4 vddx vd4 0
Xr4 vd4 0 hi lo lo lo lo hi lo lo lo vref4 nb4 alsis_ref
Vd5 vddx vd5 0
Xr5 vd5 0 hi lo lo lo lo lo hi lo lo vref5 nb5 alsis_ref
Vd6 vddx vd6 0
Xr6 vd6 0 hi lo lo lo lo lo lo hi lo vref6 nb6 alsis_ref
Vd7 vddx vd7 0
Xr7 vd7 0 hi lo lo lo lo lo lo lo hi vref7 nb7 alsis_ref
* comparator-tail copy on code 0's NB
Vt tl 0 0.9
Xt tl nb0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN low, code 7 selected
Vdo vddx vdo 0
Xro vdo 0 lo lo lo lo lo lo lo lo hi vrefo nbo alsis_ref
* settling: EN rises at 2 us in 10 ns, codes 0 and 7
Ven en 0 pwl(0 0 2u 0 2.01u {vdd})
Xs0 vdd 0 en hi lo lo lo lo lo lo lo vrs0 nbs0 alsis_ref
Xs7 vdd 0 en lo lo lo lo lo lo lo hi vrs7 nbs7 alsis_ref

.control
set num_threads=1
* DC: sweep the offset source so VDD = vdd + Vsw covers 1.55..2.05 V: the point slope at vdd
* reads VDD at vdd +- 20 mV, which at ss (1.62 V) must lie inside the sweep with room (a
* sweep from 1.595 V left 1.60 V "out of interval" for the measure at ss)
let lo = 1.55 - vddc
let hi = 2.05 - vddc
let vm = vddc - 0.02
let vp = vddc + 0.02
dc Vsw $&lo $&hi 0.005
let vv = v(vddx)
let vs0 = vv - v(vref0)
meas dc a0 find vs0 when vv=$&vddc
meas dc m0 find vs0 when vv=$&vm
meas dc p0 find vs0 when vv=$&vp
meas dc l0 find vs0 when vv=1.62
meas dc h0 find vs0 when vv=1.98
meas dc ia0 find i(Vd0) when vv=$&vddc
let sp0 = (p0 - m0)/0.04
let sa0 = (h0 - l0)/0.36
let iu0 = ia0*1e6
echo "vstack_c0 = $&a0"
echo "vsp_c0 = $&sp0"
echo "vsa_c0 = $&sa0"
echo "idd_c0_ua = $&iu0"
let vs1 = vv - v(vref1)
meas dc a1 find vs1 when vv=$&vddc
meas dc m1 find vs1 when vv=$&vm
meas dc p1 find vs1 when vv=$&vp
meas dc l1 find vs1 when vv=1.62
meas dc h1 find vs1 when vv=1.98
meas dc ia1 find i(Vd1) when vv=$&vddc
let sp1 = (p1 - m1)/0.04
let sa1 = (h1 - l1)/0.36
let iu1 = ia1*1e6
echo "vstack_c1 = $&a1"
echo "vsp_c1 = $&sp1"
echo "vsa_c1 = $&sa1"
echo "idd_c1_ua = $&iu1"
let vs2 = vv - v(vref2)
meas dc a2 find vs2 when vv=$&vddc
meas dc m2 find vs2 when vv=$&vm
meas dc p2 find vs2 when vv=$&vp
meas dc l2 find vs2 when vv=1.62
meas dc h2 find vs2 when vv=1.98
meas dc ia2 find i(Vd2) when vv=$&vddc
let sp2 = (p2 - m2)/0.04
let sa2 = (h2 - l2)/0.36
let iu2 = ia2*1e6
echo "vstack_c2 = $&a2"
echo "vsp_c2 = $&sp2"
echo "vsa_c2 = $&sa2"
echo "idd_c2_ua = $&iu2"
let vs3 = vv - v(vref3)
meas dc a3 find vs3 when vv=$&vddc
meas dc m3 find vs3 when vv=$&vm
meas dc p3 find vs3 when vv=$&vp
meas dc l3 find vs3 when vv=1.62
meas dc h3 find vs3 when vv=1.98
meas dc ia3 find i(Vd3) when vv=$&vddc
let sp3 = (p3 - m3)/0.04
let sa3 = (h3 - l3)/0.36
let iu3 = ia3*1e6
echo "vstack_c3 = $&a3"
echo "vsp_c3 = $&sp3"
echo "vsa_c3 = $&sa3"
echo "idd_c3_ua = $&iu3"
let vs4 = vv - v(vref4)
meas dc a4 find vs4 when vv=$&vddc
meas dc m4 find vs4 when vv=$&vm
meas dc p4 find vs4 when vv=$&vp
meas dc l4 find vs4 when vv=1.62
meas dc h4 find vs4 when vv=1.98
meas dc ia4 find i(Vd4) when vv=$&vddc
let sp4 = (p4 - m4)/0.04
let sa4 = (h4 - l4)/0.36
let iu4 = ia4*1e6
echo "vstack_c4 = $&a4"
echo "vsp_c4 = $&sp4"
echo "vsa_c4 = $&sa4"
echo "idd_c4_ua = $&iu4"
let vs5 = vv - v(vref5)
meas dc a5 find vs5 when vv=$&vddc
meas dc m5 find vs5 when vv=$&vm
meas dc p5 find vs5 when vv=$&vp
meas dc l5 find vs5 when vv=1.62
meas dc h5 find vs5 when vv=1.98
meas dc ia5 find i(Vd5) when vv=$&vddc
let sp5 = (p5 - m5)/0.04
let sa5 = (h5 - l5)/0.36
let iu5 = ia5*1e6
echo "vstack_c5 = $&a5"
echo "vsp_c5 = $&sp5"
echo "vsa_c5 = $&sa5"
echo "idd_c5_ua = $&iu5"
let vs6 = vv - v(vref6)
meas dc a6 find vs6 when vv=$&vddc
meas dc m6 find vs6 when vv=$&vm
meas dc p6 find vs6 when vv=$&vp
meas dc l6 find vs6 when vv=1.62
meas dc h6 find vs6 when vv=1.98
meas dc ia6 find i(Vd6) when vv=$&vddc
let sp6 = (p6 - m6)/0.04
let sa6 = (h6 - l6)/0.36
let iu6 = ia6*1e6
echo "vstack_c6 = $&a6"
echo "vsp_c6 = $&sp6"
echo "vsa_c6 = $&sa6"
echo "idd_c6_ua = $&iu6"
let vs7 = vv - v(vref7)
meas dc a7 find vs7 when vv=$&vddc
meas dc m7 find vs7 when vv=$&vm
meas dc p7 find vs7 when vv=$&vp
meas dc l7 find vs7 when vv=1.62
meas dc h7 find vs7 when vv=1.98
meas dc ia7 find i(Vd7) when vv=$&vddc
let sp7 = (p7 - m7)/0.04
let sa7 = (h7 - l7)/0.36
let iu7 = ia7*1e6
echo "vstack_c7 = $&a7"
echo "vsp_c7 = $&sp7"
echo "vsa_c7 = $&sa7"
echo "idd_c7_ua = $&iu7"
let vrm = vddc - a7
echo "vref_min = $&vrm"
meas dc inb find i(Vt) when vv=$&vddc
meas dc inbl find i(Vt) when vv=1.62
meas dc inbh find i(Vt) when vv=1.98
meas dc ioff find i(Vdo) when vv=$&vddc
let inbn = -inb*1e9
let inbln = -inbl*1e9
let inbhn = -inbh*1e9
let ioffn = ioff*1e9
echo "inb_na = $&inbn"
echo "inb_lo_na = $&inbln"
echo "inb_hi_na = $&inbhn"
echo "idd_off_na = $&ioffn"
* settling from EN rising at 2 us
tran 20n 150u 0 20n
meas tran f0 find v(vrs0) at=149u
meas tran f7 find v(vrs7) at=149u
meas tran n0 min v(vrs0) from=2u to=150u
meas tran n7 min v(vrs7) from=2u to=150u
let u0 = 1000*(f0 - n0)
let u7 = 1000*(f7 - n7)
echo "under_c0_mv = $&u0"
echo "under_c7_mv = $&u7"
let e0 = f0 + 0.005
let e7 = f7 + 0.005
meas tran t0 when v(vrs0)=$&e0 fall=last
meas tran t7 when v(vrs7)=$&e7 fall=last
let s0 = (t0 - 2u)*1e6
let s7 = (t7 - 2u)*1e6
echo "settle_c0_us = $&s0"
echo "settle_c7_us = $&s7"
.endc
.end
