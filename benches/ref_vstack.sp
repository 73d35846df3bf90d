ALSIS reference: Vstack, its supply slope, currents and settling at every stack code
.option gmin=1e-15
.csparam vddc = {vdd}

* 16 references, one a code, each on its own 0 V source; VDD = vdd + Vsw
Vdd vdd 0 {vdd}
Vsw vddx vdd 0
Vhi hi vddx 0
Vlo lo 0 0
Vd0 vddx vd0 0
Xr0 vd0 0 hi lo lo lo lo vref0 nb0 alsis_ref
Vd1 vddx vd1 0
Xr1 vd1 0 hi hi lo lo lo vref1 nb1 alsis_ref
Vd2 vddx vd2 0
Xr2 vd2 0 hi lo hi lo lo vref2 nb2 alsis_ref
Vd3 vddx vd3 0
Xr3 vd3 0 hi hi hi lo lo vref3 nb3 alsis_ref
Vd4 vddx vd4 0
Xr4 vd4 0 hi lo lo hi lo vref4 nb4 alsis_ref
Vd5 vddx vd5 0
Xr5 vd5 0 hi hi lo hi lo vref5 nb5 alsis_ref
Vd6 vddx vd6 0
Xr6 vd6 0 hi lo hi hi lo vref6 nb6 alsis_ref
Vd7 vddx vd7 0
Xr7 vd7 0 hi hi hi hi lo vref7 nb7 alsis_ref
Vd8 vddx vd8 0
Xr8 vd8 0 hi lo lo lo hi vref8 nb8 alsis_ref
Vd9 vddx vd9 0
Xr9 vd9 0 hi hi lo lo hi vref9 nb9 alsis_ref
Vd10 vddx vd10 0
Xr10 vd10 0 hi lo hi lo hi vref10 nb10 alsis_ref
Vd11 vddx vd11 0
Xr11 vd11 0 hi hi hi lo hi vref11 nb11 alsis_ref
Vd12 vddx vd12 0
Xr12 vd12 0 hi lo lo hi hi vref12 nb12 alsis_ref
Vd13 vddx vd13 0
Xr13 vd13 0 hi hi lo hi hi vref13 nb13 alsis_ref
Vd14 vddx vd14 0
Xr14 vd14 0 hi lo hi hi hi vref14 nb14 alsis_ref
Vd15 vddx vd15 0
Xr15 vd15 0 hi hi hi hi hi vref15 nb15 alsis_ref
* comparator tail copy on code 0's NB
Vt tl 0 0.9
Xt tl nb0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EN low, top code
Vdo vddx vdo 0
Xro vdo 0 lo hi hi hi hi vrefo nbo alsis_ref
* settling from EN rising at 2 us, codes 0 and 15
Ven en 0 pwl(0 0 2u 0 2.01u {vdd})
Vhs hs 0 {vdd}
Xs0 vdd 0 en lo lo lo lo vrs0 nbs0 alsis_ref
Xs15 vdd 0 en hs hs hs hs vrs15 nbs15 alsis_ref

.control
set num_threads=1
* references: VDD over 1.58..2.02 V, 20 mV steps (1.62, 1.8 and 1.98 V on the grid)
let lo = 1.58 - vddc
let hi = 2.02 - vddc
dc Vsw $&lo $&hi 0.02
let vv = v(vddx)
let worst = 0
let vsmax = 0
let vsmin = 10
let k = 0
while k < 16
  let vs = vv - v(vref$&k)
  meas dc a find vs when vv=$&vddc
  meas dc l find vs when vv=1.62
  meas dc h find vs when vv=1.98
  meas dc ia find i(Vd$&k) when vv=$&vddc
  let sa = (h - l)/0.36
  let iu = ia*1e6
  echo "vstack_c$&k = $&a"
  echo "vsa_c$&k = $&sa"
  echo "idd_ua_c$&k = $&iu"
  if a > vsmax
    let vsmax = a
  end
  if a < vsmin
    let vsmin = a
  end
  let k = k + 1
end
let vrm = vddc - vsmax
let vrx = vddc - vsmin
echo "vref_min = $&vrm"
echo "vref_max = $&vrx"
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
* settling from EN rising at 2 us: the weak divider charges the sink's gates in 100..150 us at tt
tran 200n 500u 0 200n
meas tran f0 find v(vrs0) at=499u
meas tran f15 find v(vrs15) at=499u
meas tran n0 min v(vrs0) from=2u to=500u
meas tran n15 min v(vrs15) from=2u to=500u
let u0 = 1000*(f0 - n0)
let u15 = 1000*(f15 - n15)
echo "under_c0_mv = $&u0"
echo "under_c15_mv = $&u15"
let e0 = f0 + 0.005
let e15 = f15 + 0.005
meas tran t0 when v(vrs0)=$&e0 fall=last
meas tran t15 when v(vrs15)=$&e15 fall=last
let s0 = (t0 - 2u)*1e6
let s15 = (t15 - 2u)*1e6
echo "settle_c0_us = $&s0"
echo "settle_c15_us = $&s15"
.endc
.end
