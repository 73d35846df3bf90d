* comp_wake: the comparator's output while it wakes, as a conversion sees it
* alsis_sense with width code 3 (SEG1..SEG3 rise with EN, as the logic applies it); alsis_ref with stack code 15 (SEL0..SEL3 high:
* the lowest VREF and its fastest fall from VDD); alsis_comp compares INP = VC with INN = VREF, biased
* from the reference's NB, OUT loaded by 5 fF (one synchroniser flop input and its wire).
* History: the deck starts from the operating point of a conversion run, in which the logic's
* rst_cap is low, so the bank has charged VC to VDD (as at power-up, or after a conversion ended
* with VC above VREF); RST rises at 0.5 us and holds VC at 0 from then on (idle). EN rises in
* 10 ns at 2 us; RST stays high until 2 us + 100 us, the settle of up to 32 ring periods at the
* slowest corner (ss: 92 us). Until RST falls VC < VREF, so CMP must stay low:
* cmp_wake_max_pct is CMP's highest level from EN rise to RST fall, in % of VDD.
* Largest step 5 ns, so a glitch of a few ns is resolved. Tolerances as every conversion's
* (benches/convlib.py, CONV_OPTIONS): at the default gmin of 1e-12 S the disabled comparator's
* floating nodes rest where gmin, not the devices' leakage, puts them.

.options gmin=1e-18 abstol=1e-15 gshunt=1e-15

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 PWL(0 0 2u 0 2.01u {vdd})
Vrst rst 0 PWL(0 0 0.5u 0 0.51u {vdd} 102u {vdd} 102.01u 0)
Vhi  hi  0 {vdd}
Vlo  lo  0 0

Xsense vdd vss rst en en en lo lo lo lo lo lo lo vc alsis_sense
Xref   vdd vss en hi hi hi hi vref nb alsis_ref
Xcomp  vdd vss en vc vref nb cmp alsis_comp
Ccmp cmp 0 5f

.control
set num_threads=1
save v(cmp) v(vc) v(vref) v(nb) v(vdd)
tran 1n 102u 0 5n
meas tran cmp_max max v(cmp) from=2u to=102u
meas tran vref_end find v(vref) at=102u
meas tran vc_end find v(vc) at=102u
meas tran vdd_v find v(vdd) at=102u
let cmp_wake_max_pct = 100*cmp_max/vdd_v
let cmp_wake_max_v = cmp_max
echo "cmp_wake_max_pct = $&cmp_wake_max_pct"
echo "cmp_wake_max_v = $&cmp_wake_max_v"
echo "cmp_wake_vref_end_v = $&vref_end"
echo "cmp_wake_vc_end_v = $&vc_end"
.endc
.end
