* offset: input offset of alsis_comp alone, one mismatch sample per run
* INN sits at the typical VREF common mode, VDD - 0.8 V (1.0 V at 1.8 V). INP ramps slowly up
* through INN and back down (50 mV over 2 ms each way, 25 V/s). The input difference at which
* OUT crosses VDD/2 is read on both ramps; their mean is the offset with the comparator's
* delay (equal and opposite on the two ramps to first order) removed.
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, fed from its own supply.

.param vcm = {vdd - 0.8}
.param inb = 100n
.param span = 25m

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
Vhalf half 0 {vdd/2}
Vnbs vnbs 0 {vdd}
Inb  vnbs nb {inb}
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

Vinn inn 0 {vcm}
* input difference INP - INN: hold low, ramp up over 2 ms, hold, ramp down over 2 ms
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
let offset_mv = 500*(vup + vdn)
let hyst_mv = 1000*(vup - vdn)
echo "offset_mv = $&offset_mv"
echo "offset_ramp_hyst_mv = $&hyst_mv"
.endc
.end
