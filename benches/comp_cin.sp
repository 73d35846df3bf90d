* comp_cin: small-signal input capacitance of alsis_comp on INP, the load it puts on VC

.param vcm = {vdd - 0.8}
.param inb = 100n

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, from its own supply
Vnbs vnbs 0 {vdd}
Inb  vnbs nb {inb}
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INN at the typical VREF, VDD - 0.8 V
Vinn inn 0 {vcm}
Vinp inp 0 DC 0 AC 1
Xdut vdd vss en inp inn nb out alsis_comp
Cout out 0 5f

.control
set num_threads=1
op
* loop vectors live in the const plot, which every later plot sees
setplot const
let vtop = op1.v(vdd)
let vref = op1.v(inn)
let n = floor(vtop/0.05 + 1e-6) + 1
let vin = vector(n)
let cin = vector(n)
* INP in 50 mV steps, 0 to VDD; at each an ac run at 100 kHz, between the slow ramps (t_trip 25 us
* to 5 ms) and the comparator's internal poles: C_in = -Im(I(Vinp)) / (2 pi f)
let k = 0
while k < n
  let vi = 0.05*k
  alter vinp dc = vi
  ac lin 1 100k 100k
  let c = -imag(i(vinp))/(2*pi*100e3)
  let vin[k] = vi
  let cin[k] = c
  let k = k + 1
end
setplot const
let cin_ff = cin*1e15
* table for the model's C_VC(u)
wrdata cin.csv vin cin_ff
let c0 = cin_ff[0]
let cmax = vecmax(cin_ff)
* the ramp before the trip: INP from 0 to INN
let kref = floor(vref/0.05)
let cb = cin_ff[0,kref]
let cbmean = mean(cb)
let cbmax = vecmax(cb)
alter vinp dc = $&vref
op
let iin = -i(vinp)*1e12
echo "cin_reset_ff = $&c0"
echo "cin_ramp_mean_ff = $&cbmean"
echo "cin_ramp_max_ff = $&cbmax"
echo "cin_max_ff = $&cmax"
echo "iin_at_vref_pa = $&iin"
.endc
.end
