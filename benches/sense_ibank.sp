* sense_ibank: dc bank current of alsis_sense against u = VDD - VC, at 0, 27 and 70 C
.option gmin=1e-18 abstol=1e-18 reltol=1e-6
.csparam vddc = {vdd}

Vdd vdd 0 {vdd}
Vrst rst 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* one swept source sets u for all three; 0 V sources measure each current
Vu vdd vcs 0.8
* code 0
Va0 vcs vc0 0
Xs0 vdd 0 rst lo lo lo lo lo lo lo lo lo lo vc0 alsis_sense
* code 3
Va3 vcs vc3 0
Xs3 vdd 0 rst hi hi hi lo lo lo lo lo lo lo vc3 alsis_sense
* bare unit as XU0: code 0 less this is the parasitic into VC (idle switches, reset, MIM)
Vab vcs vcb 0
Xub vcb vdd vdd vdd sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1056 as=0.1056 pd=0.97 ps=0.97 m=2 mult=2

.control
set num_threads=1
let umax = vddc - 0.05
foreach t 0 27 70
  reset
  option temp=$t
  dc Vu 0.05 $&umax 0.01
  let u = v(vdd) - v(vcs)
  let ib0 = -i(Va0)
  let ib3 = -i(Va3)
  let ibb = -i(Vab)
  * figures in pA at u = 0.8 V; vd = 1/(d ln I/du) at code 0 from u = 0.75 and 0.85
  meas dc i0a find ib0 when u=0.8
  meas dc i0l find ib0 when u=0.75
  meas dc i0h find ib0 when u=0.85
  meas dc i06l find ib0 when u=0.55
  meas dc i06h find ib0 when u=0.65
  meas dc i3a find ib3 when u=0.8
  meas dc iba find ibb when u=0.8
  wrdata sense_ibank_t{$t}.dat ib0 ib3 ibb
  * parasitic in % of the unit, at u = 0.8 V and worst over u = 0.6 .. VDD - 0.05
  let rel = abs(ib0 - ibb)/ibb
  let sel = u ge 0.6
  let relw = rel * sel
  let leakw = 100*vecmax(relw)
  let leak = 100*(i0a - iba)/iba
  let ib0p = i0a*1e12
  let ib3p = i3a*1e12
  let vd = 0.1/ln(i0h/i0l)
  let vd6 = 0.1/ln(i06h/i06l)
  echo "ib0_t$t = $&ib0p"
  echo "ib3_t$t = $&ib3p"
  echo "vd_t$t = $&vd"
  echo "leak_pct_t$t = $&leak"
  echo "leakw_pct_t$t = $&leakw"
  if $t = 0
    set i0c = "$&i0a"
    set i3c = "$&i3a"
  end
  if $t = 27
    let r3 = i3a/i0a
    echo "ratio3_t27 = $&r3"
    echo "vd6_t27 = $&vd6"
  end
  if $t = 70
    * b: ln(I(70)/I(0))/70 at u = 0.8 V, code 0 and code 3
    let b = ln(i0a/$i0c)/70
    let b3 = ln(i3a/$i3c)/70
    echo "b_per_k = $&b"
    echo "b3_per_k = $&b3"
  end
end
.endc
.end
