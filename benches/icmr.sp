* icmr: input common-mode range of alsis_comp deciding +-10 mV
* INN (VREF in use) steps down from VDD to 0.20 V in 10 mV steps, one step each 75 us.
* At each step INP = INN - 10 mV for 25 us, INN + 10 mV for 25 us, INN - 10 mV for 25 us. A decision
* is right when OUT has settled to the right rail (below 10 % or above 90 % of VDD) at the end of its
* 25 us window (25 us = 0.5 % of the slowest conversion, 5 ms). Starting from the typical VREF,
* VDD - 0.8 V, the run of steps with all three decisions right is followed down and up:
* cm_low_v is its lowest INN (every step from there up to the typical VREF right too),
* icmr_high_v its highest. If the typical VREF itself fails, cm_low_v = 99 (fails the row).
* icmr_upper_need_v: the highest VREF a conversion sets (alsis_ref at its end codes, the lower
* Vstack of the two) plus 50 mV; icmr_upper_margin_v = icmr_high_v - icmr_upper_need_v.
* NB: an ideal 100 nA sink into the reference's diode nfet W=1 L=4, from its own supply.

.param inb = 100n
.param tstep = 75u
.csparam vddc = {vdd}
* the .control block repeats the step (75 us)

Vdd  vdd 0 {vdd}
Vss  vss 0 0
Ven  en  0 {vdd}
Vnbs vnbs 0 {vdd}
Inb  vnbs nb {inb}
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* staircase: INN = VDD - 10 mV * k during step k (it steps while INP - INN is negative)
Vcm0 s0 0 {vdd}
Bstep inn s0 V = -0.01*floor(time/{tstep})
Vdif inp inn PULSE(-10m 10m 25u 100n 100n 24.9u {tstep})

Xdut vdd vss en inp inn nb out alsis_comp
* load of one synchroniser flop input and its wire (estimate)
Cout out 0 5f

* the reference at its bottom and top stack codes, biased, VREF unloaded
Xrb vdd vss en vss vss vss vss vrefb nbb alsis_ref
Xrt vdd vss en en en en en vreft nbt alsis_ref

.control
set num_threads=1
let nstep = floor((vddc - 0.2)/0.01 + 0.5) + 1
let tst = nstep*75u
let t9 = tst - 50u
tran 0.5u $&tst 0 0.5u
meas tran vref_bot_v avg v(vrefb) from=$&t9 to=$&tst
meas tran vref_top_v avg v(vreft) from=$&t9 to=$&tst
let vrmax = vref_bot_v
if vref_top_v > vref_bot_v
  let vrmax = vref_top_v
end
let vsmin = vddc - vrmax
let need = vrmax + 0.05
echo "vstack_min_v = $&vsmin"
echo "icmr_upper_need_v = $&need"
set need = $&need
linearize v(out) v(vdd) v(inn)
let vh = 0.9*v(vdd)[0]
let vl = 0.1*v(vdd)[0]
let dt = 0.5u
let pass = vector(nstep)
let cmv = vector(nstep)
let k = 0
while k < nstep
  let i1 = floor((k*75u + 24.5u)/dt + 0.5)
  let i2 = floor((k*75u + 49.5u)/dt + 0.5)
  let i3 = floor((k*75u + 74.5u)/dt + 0.5)
  let o1 = v(out)[i1]
  let o2 = v(out)[i2]
  let o3 = v(out)[i3]
  let pass[k] = 0
  if o1 < vl
    if o2 > vh
      if o3 < vl
        let pass[k] = 1
      end
    end
  end
  let cmv[k] = v(inn)[i1]
  let k = k + 1
end
* step of the typical VREF, VDD - 0.8 V
let k0 = floor((vddc - (v(vdd)[0] - 0.8))/0.01 + 0.5)
let cm_low = 99
let cm_high = 0
if pass[k0] > 0.5
  let k = k0
  while k < nstep
    if pass[k] < 0.5
      break
    end
    let cm_low = cmv[k]
    let k = k + 1
  end
  let k = k0
  while k >= 0
    if pass[k] < 0.5
      break
    end
    let cm_high = cmv[k]
    let k = k - 1
  end
end
let nwrong = nstep - nstep*mean(pass)
echo "cm_low_v = $&cm_low"
echo "icmr_high_v = $&cm_high"
let cmtop = cmv[0]
echo "icmr_sweep_top_v = $&cmtop"
let margin = cm_high - $need
echo "icmr_upper_margin_v = $&margin"
echo "icmr_wrong_steps = $&nwrong"
.endc
.end
