* sense_cvc: capacitance on VC of alsis_sense against u = VDD - VC at codes 0, 3 and 10, and the
* charge the reset's release injects
.option gmin=1e-18 abstol=1e-18
.csparam vddc = {vdd}

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vrst rst 0 0
* u ramps at ~1.7 V/us: C_VC = I/(du/dt), the ramp's uA far above the bank's pA
Vu vdd vcs pwl(0 0.1 1u {vdd-0.05})
Va0 vcs vc0 0
Xs0 vdd 0 rst lo lo lo lo lo lo lo lo lo lo vc0 alsis_sense
Va3 vcs vc3 0
Xs3 vdd 0 rst hi hi hi lo lo lo lo lo lo lo vc3 alsis_sense
Va10 vcs vc10 0
Xs10 vdd 0 rst hi hi hi hi hi hi hi hi hi hi vc10 alsis_sense

* the MIM alone, sized as XCM in the cell
Vam vcs vcm 0
Xcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 mult=1

* injection: its own cell, RST falls in 1 ns at 1 us, code 0
Vrt rt 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Xsi vdd 0 rt lo lo lo lo lo lo lo lo lo lo vci alsis_sense

.control
set num_threads=1
let rate = (vddc - 0.15)/1u
tran 2n 1u 0 2n
let u = v(vdd) - v(vcs)
let c0 = abs(i(Va0))/rate
let c3 = abs(i(Va3))/rate
let c10 = abs(i(Va10))/rate
let cm = abs(i(Vam))/rate
* table for the model: u and C_VC at codes 0, 3 and 10, in F
wrdata sense_cvc_c0310.dat u c0 c3 c10
meas tran f0 find c0 when u=0.8
meas tran f3 find c3 when u=0.8
meas tran f10 find c10 when u=0.8
meas tran fm find cm when u=0.8
let f0 = f0*1e15
let f3 = f3*1e15
let f10 = f10*1e15
let fm = fm*1e15
* cl: enabled drains at code 10; il: idle segments, reset and unit 0, over the MIM
let cl = 100*(f10 - f0)/f0
let il = 100*(f0 - fm)/fm
* averages over 40 to 98 % of the ramp's time
meas tran a0 avg c0 from=0.4u to=0.98u
meas tran a3 avg c3 from=0.4u to=0.98u
meas tran a10 avg c10 from=0.4u to=0.98u
let a0 = a0*1e15
let a3 = a3*1e15
let a10 = a10*1e15
echo "cvc_c0_ff = $&f0"
echo "cvc_c3_ff = $&f3"
echo "cvc_c10_ff = $&f10"
echo "cvc_c0_avg_ff = $&a0"
echo "cvc_c3_avg_ff = $&a3"
echo "cvc_c10_avg_ff = $&a10"
echo "cmim_ff = $&fm"
echo "cload_c10_pct = $&cl"
echo "idle_load_pct = $&il"
* injection, in % of C*(VDD - 0.8 V), budget 0.2 %. Ends at 1.4 us: a run ending at 1.35 us
* stopped there on a too small time step (extracted, ss).
tran 1n 1.4u 0.5u
* VC 200 ns after the release, less the bank's own charging since: the 1.2 to 1.3 us slope taken
* back to the release (several mV at ff, 70 C, 1.98 V)
meas tran vbefore find v(vci) at=0.99u
meas tran vafter find v(vci) at=1.2u
meas tran vlate find v(vci) at=1.3u
let vrel = vafter - (vlate - vafter)*2
let inj = 100*abs(vrel - vbefore)/(vddc - 0.8)
let injmv = 1000*(vrel - vbefore)
echo "inj_mv = $&injmv"
echo "inj_pct = $&inj"
.endc
.end
