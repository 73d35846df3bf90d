* comp_delay: delay of alsis_comp from INP crossing INN to OUT at VDD/2, on the slowest and fastest
* conversion ramps

.param vcm = {vdd - 0.8}

Vss  vss 0 0
Ven  en  0 {vdd}
Vnbs vnbs 0 {vdd}
* INN at the typical VREF, VDD - 0.8 V
Vinn inn 0 {vcm}
Vhalf half 0 {vdd/2}

* NB: ideal sinks into the reference's diode nfet W=1 L=4, 100 nA (tt) and 40 nA (low end of its
* range), so the figures bound what each corner can meet
Inb1 vnbs nb1 100n
XMN1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Inb2 vnbs nb2 40n
XMN2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramps of 1 V over t_trip, each from the settled untripped state
* slow ramp, t_trip 5 ms at 0 C: INN - 50 mV at t = 0, 200 V/s, crosses INN at 250 us
Vrs inps inn PWL(0 -50m 500u 50m)
* fast ramp, t_trip 25 us at 70 C: INN - 200 mV until 200 us, 40 kV/s, crosses INN at 205 us
Vrf inpf inn PWL(0 -200m 200u -200m 210u 200m)

* a supply each: the slow ramp's peak current and its charge around the trip show any crowbar
Vdd1 vdd1 0 {vdd}
Xs1 vdd1 vss en inps inn nb1 outs1 alsis_comp
Vdd2 vdd2 0 {vdd}
Xf1 vdd2 vss en inpf inn nb1 outf1 alsis_comp
Vdd3 vdd3 0 {vdd}
Xs2 vdd3 vss en inps inn nb2 outs2 alsis_comp
Vdd4 vdd4 0 {vdd}
Xf2 vdd4 vss en inpf inn nb2 outf2 alsis_comp
* load of one synchroniser flop input and its wire (estimate)
C1 outs1 0 5f
C2 outf1 0 5f
C3 outs2 0 5f
C4 outf2 0 5f

.control
set num_threads=1
tran 10n 420u 0 50n
meas tran tx_s when v(inps)=v(inn) rise=1
meas tran tx_f when v(inpf)=v(inn) rise=1
meas tran to_s1 when v(outs1)=v(half) rise=1
meas tran to_f1 when v(outf1)=v(half) rise=1
meas tran to_s2 when v(outs2)=v(half) rise=1
meas tran to_f2 when v(outf2)=v(half) rise=1
meas tran ib_s1 avg i(vdd1) from=200u to=240u
meas tran ipk_s1 min i(vdd1) from=240u to=420u
meas tran ia_s1 avg i(vdd1) from=380u to=420u
meas tran q_s1 integ i(vdd1) from=245u to=265u
let t_comp_slow_us = (to_s1 - tx_s)*1e6
let t_comp_fast_ns = (to_f1 - tx_f)*1e9
let t_comp_slow_nb40_us = (to_s2 - tx_s)*1e6
let t_comp_fast_nb40_ns = (to_f2 - tx_f)*1e9
let slow_frac_pct = t_comp_slow_us/5000*100
let fast_frac_pct = t_comp_fast_ns/25000*100
let idd_slow_peak_na = -ipk_s1*1e9
let idd_before_na = -ib_s1*1e9
let idd_after_na = -ia_s1*1e9
* charge drawn over the 20 us around the trip beyond the resting currents before and after it
let q_excess_pc = (-q_s1 + ib_s1*(to_s1 - 245u) + ia_s1*(265u - to_s1))*1e12
echo "t_comp_slow_us = $&t_comp_slow_us"
echo "t_comp_fast_ns = $&t_comp_fast_ns"
echo "t_comp_slow_nb40_us = $&t_comp_slow_nb40_us"
echo "t_comp_fast_nb40_ns = $&t_comp_fast_nb40_ns"
echo "slow_frac_pct = $&slow_frac_pct"
echo "fast_frac_pct = $&fast_frac_pct"
echo "idd_before_trip_na = $&idd_before_na"
echo "idd_after_trip_na = $&idd_after_na"
echo "idd_slow_peak_na = $&idd_slow_peak_na"
echo "trip_excess_charge_pc = $&q_excess_pc"
.endc
.end
