* offset: input offset of alsis_comp alone, one mismatch sample a run

.param vcm = {vdd - 0.8}
.param inb = 100n
.param span = 25m

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
Vhalf half 0 {vdd/2}
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, from its own supply
Vnbs vnbs 0 {vdd}
Inb  vnbs nb {inb}
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INN at the typical VREF, VDD - 0.8 V
Vinn inn 0 {vcm}
* INP - INN: hold low, ramp up 50 mV over 2 ms (25 V/s), hold, ramp down over 2 ms
Vdif inp inn PWL(0 {-span} 100u {-span} 2.1m {span} 2.2m {span} 4.2m {-span} 4.3m {-span})

Xdut vdd vss en inp inn nb out alsis_comp
* load of one synchroniser flop input and its wire (estimate)
Cout out 0 5f

.control
set num_threads=1
tran 1u 4.3m 0 1u
let vd = v(inp) - v(inn)
meas tran t_up_s when v(out)=v(half) rise=1
meas tran t_dn_s when v(out)=v(half) fall=1
meas tran vup find vd at=t_up_s
meas tran vdn find vd at=t_dn_s
* mean of the two ramps' trip points: the delay, equal and opposite on them, drops out
let offset_mv = 500*(vup + vdn)
let hyst_mv = 1000*(vup - vdn)
echo "offset_mv = $&offset_mv"
echo "offset_ramp_hyst_mv = $&hyst_mv"
.endc
.end
