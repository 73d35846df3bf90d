"""Bench `trip`: the first-order model's trip time against a transistor transient, at the
corner's temperature and supply, fixed mid codes (row trip_agreement; design review DR-3).

Block simulations for the model (sense + reference + comparator, VC forced by a source):
  I_bank(u)   DC sweep of VC, u = VDD - VC
  C_VC(u)     small-signal capacitance on VC at each DC point (MIM, bank drains, comparator)
  Vstack      VDD - VREF at the operating point
  t_comp      comparator delay on a ramp of the trip's own slope I_bank/C_VC at u = Vstack
The transistor run: the same three blocks, reset released after the reference settled, the
time from reset release to the comparator output at VDD/2.

Prints error_pct = 100 |t_model - t_tran| / t_tran, and the model's count against one
co-simulated conversion's count at the same codes (design review DR-2: within one).
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, convert,  # noqa: E402
                             results, run_ngspice)
from model import alsis_model as model  # noqa: E402

WCODE, SCODE = 3, 3          # fixed mid codes
T_SETTLE = 100e-6            # reference and comparator settled before reset release
F_AC = 1e5                   # small-signal frequency for C_VC: far above I_bank/(C*V_D)
DU = 0.02                    # VC sweep step


def fixture(vdd: float, temp: float, env: Env) -> str:
    seg = " ".join(f"{vdd if i <= WCODE else 0}" for i in range(1, 8))
    sel = " ".join(f"{vdd if i == SCODE else 0}" for i in range(8))
    sources = "".join(f"Vseg{i} seg{i} 0 {v}\n" for i, v in enumerate(seg.split(), 1))
    sources += "".join(f"Vsel{i} sel{i} 0 {v}\n" for i, v in enumerate(sel.split()))
    segn = " ".join(f"seg{i}" for i in range(1, 8))
    seln = " ".join(f"sel{i}" for i in range(8))
    return (f".include {env.header}\n.temp {temp}\n.include {env.netlist}\n"
            f"Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + sources +
            f"Xsense vdd 0 rst {segn} vc alsis_sense\n"
            f"Xref vdd 0 en {seln} vref nb alsis_ref\n"
            f"Xcomp vdd 0 en vc vref nb cmp alsis_comp\n")


def sweep(env: Env, vdd: float, temp: float) -> tuple[list, list, list, float]:
    n = round(vdd / DU)
    deck = f"* ALSIS trip model sweeps\n" + fixture(vdd, temp, env) + f"""\
Vrst rst 0 0
Vvc vc 0 dc 0 ac 1
.control
set num_threads=1
op
let vs = v(vdd) - v(vref)
echo "RESULT vstack=$&vs"
let k = 0
while k <= {n}
  let vx = {vdd} - k * {DU}
  alter vvc dc = $&vx
  ac lin 1 {F_AC} {F_AC}
  let cc = imag(i(vvc)) / (2 * pi * {F_AC})
  echo "SWEEP $&vx $&cc"
  op
  let idc = i(vvc)
  echo "IDC $&vx $&idc"
  let k = k + 1
end
.endc
.end
"""
    log = run_ngspice(deck, env.rundir / "model", "sweep")
    vstack = results(log, "vstack")["vstack"]
    cap = {round(float(a), 6): float(b) for a, b in re.findall(r"^SWEEP (\S+) (\S+)", log, re.M)}
    cur = {round(float(a), 6): float(b) for a, b in re.findall(r"^IDC (\S+) (\S+)", log, re.M)}
    if len(cap) != n + 1 or len(cur) != n + 1:
        raise ConversionFailed(f"sweep read {len(cap)}/{len(cur)} of {n + 1} points")
    # u = VDD - VC increasing; the source takes the bank current (flowing into VC): I = i(vvc)
    vcs = sorted(cap, reverse=True)
    u = [vdd - x for x in vcs]
    c_vc = [abs(cap[x]) for x in vcs]
    i_bank = [cur[x] for x in vcs]
    if min(i for x, i in zip(u, i_bank) if x >= vstack - DU) <= 0:
        raise ConversionFailed("bank current not positive over the ramp")
    return u, c_vc, i_bank, vstack


def comp_delay(env: Env, vdd: float, temp: float, vref: float, slope: float) -> float:
    """Comparator delay on a ramp of the trip's slope, starting 50 mV below VREF."""
    v0 = vref - 0.05
    tend = T_SETTLE + 0.3 / slope
    deck = f"* ALSIS trip comparator delay\n" + fixture(vdd, temp, env) + f"""\
Vrst rst 0 {vdd}
.param vsup={vdd}
Xcd vdd 0 en vcr vref nb cmpd alsis_comp
Vramp vcr 0 PWL(0 {v0} {T_SETTLE} {v0} {tend} {v0 + slope * (tend - T_SETTLE)})
.control
set num_threads=1
save v(cmpd) v(vcr) v(vref)
tran {(tend) / 4000} {tend} 0 {(tend - T_SETTLE) / 2000}
meas tran tx when v(vcr)=v(vref) rise=1
meas tran to when v(cmpd)={vdd / 2} rise=1
let td = to - tx
echo "RESULT tcomp=$&td"
.endc
.end
"""
    log = run_ngspice(deck, env.rundir / "model", "tcomp")
    return results(log, "tcomp")["tcomp"]


def transient(env: Env, vdd: float, temp: float, t_bound: float) -> float:
    tstop = T_SETTLE + t_bound
    deck = f"* ALSIS trip transistor transient\n" + fixture(vdd, temp, env) + f"""\
Vrst rst 0 PWL(0 {vdd} {T_SETTLE} {vdd} {T_SETTLE + 10e-9} 0)
.control
set num_threads=1
save v(rst) v(cmp) v(vc)
tran {t_bound / 5000} {tstop} 0 {t_bound / 2000}
meas tran trel when v(rst)={vdd / 2} fall=1
meas tran ttrip when v(cmp)={vdd / 2} rise=1
let tt = ttrip - trel
echo "RESULT ttran=$&tt"
.endc
.end
"""
    log = run_ngspice(deck, env.rundir / "tran", "trip")
    return results(log, "ttran")["ttran"]


def main() -> int:
    env = Env.from_signoff()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    u, c_vc, i_bank, vstack = sweep(env, vdd, temp)
    slope = model.interp(vstack, u, i_bank) / model.interp(vstack, u, c_vc)
    t_comp = comp_delay(env, vdd, temp, vdd - vstack, slope)
    t_model = model.trip_time(u, c_vc, i_bank, vstack, vdd, t_comp)
    t_tran = transient(env, vdd, temp, 3 * t_model)
    err = 100 * abs(t_model - t_tran) / t_tran
    conv = convert(env, Conversion(vdd, temp, WCODE, SCODE, tag="conversion"))
    if conv.status != "done":
        raise ConversionFailed(f"conversion ended {conv.status}")
    n_model = model.count(1 / conv.period, t_model)
    print(f"vstack_v = {vstack:.4f}")
    print(f"t_comp_us = {t_comp * 1e6:.4f}")
    print(f"c_vc_trip_ff = {model.interp(vstack, u, c_vc) * 1e15:.2f}")
    print(f"t_model_us = {t_model * 1e6:.3f}")
    print(f"t_tran_us = {t_tran * 1e6:.3f}")
    print(f"error_pct = {err:.3f}")
    print(f"count_model = {n_model}")
    print(f"count_tran = {conv.count}")
    print(f"count_diff = {abs(n_model - conv.count)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ConversionFailed, ValueError) as e:
        print(f"trip bench failed: {e}", file=sys.stderr)
        sys.exit(1)
