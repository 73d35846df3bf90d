* comp_current: supply current of alsis_comp enabled and disabled, and its wake-up

.param vcm = {vdd - 0.8}

Vdd  vdd 0 {vdd}
Vss  vss 0 0
* EN high from 20 to 300 us; NB stays biased while EN is low
Ven  en  0 PWL(0 0 20u 0 20.1u {vdd} 300u {vdd} 300.1u 0)
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, from its own supply
Vnbs vnbs 0 {vdd}
Inb  vnbs nb 100n
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* INN at the typical VREF, VDD - 0.8 V; INP 200 mV under it (untripped) until 160 us, over it after
Vinn inn 0 {vcm}
Vdif inp inn PWL(0 -200m 160u -200m 161u 200m)
Xdut vdd vss en inp inn nb out alsis_comp
* load of one synchroniser flop input and its wire (estimate)
Cout out 0 5f

.control
set num_threads=1
tran 20n 400u 0 100n
* currents over quiet windows; OUT must stay low through the wake-up and after EN falls
meas tran i_off0 avg i(vdd) from=5u to=18u
meas tran i_pre avg i(vdd) from=100u to=150u
meas tran i_trip avg i(vdd) from=250u to=290u
meas tran i_off avg i(vdd) from=360u to=400u
meas tran out_wake max v(out) from=20u to=155u
meas tran out_trip min v(out) from=200u to=295u
meas tran out_dis max v(out) from=310u to=400u

* wake-up: from the EN edge to the current's first reaching 90 % of its untripped value
meas tran t_90 when i(vdd)=0.9*i_pre fall=1 from=20u
let idd_untripped_na = -i_pre*1e9
let idd_tripped_na = -i_trip*1e9
let idd_off_pa = -i_off*1e12
let idd_off_start_pa = -i_off0*1e12
let t_wake_us = (t_90 - 20u)*1e6
echo "idd_untripped_na = $&idd_untripped_na"
echo "idd_tripped_na = $&idd_tripped_na"
echo "idd_off_pa = $&idd_off_pa"
echo "idd_off_start_pa = $&idd_off_start_pa"
echo "t_wake_us = $&t_wake_us"
echo "out_wake_max_v = $&out_wake"
echo "out_tripped_min_v = $&out_trip"
echo "out_disabled_max_v = $&out_dis"
.endc
.end
