"""Bench `trip`: the model's trip time against a transistor transient, and the model's count
against one co-simulated conversion, at the corner's supply and temperature, fixed mid codes
width 3, stack 3 (rows trip_agreement and trip_count_match; design review DR-2, DR-3).

Block simulations for the model (model/alsis_model.py), all of the listed cells through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, EN high, RST low unless said:
  sweep    alsis_sense loaded by alsis_comp, alsis_ref biasing the comparator; VC forced from
           VDD by a source Vu (u = VDD - VC): a DC sweep of u gives I_bank(u), the net current
           into VC; an ac run at each DC point gives C_VC(u) = dQ/dV of everything on VC;
           Vstack = VDD - VREF at the operating point
  release  the same blocks, RST falling in 10 ns: VC_rel, VC a time T_VCREL after the release
           (the reset's injected charge plus the bank's first microsecond)
  tcomp    alsis_ref and alsis_comp, INP on an ideal ramp of the trip's own slope
           I_bank(Vstack)/C_VC(Vstack) from VREF - 0.1 V: the delay from the ramp crossing the
           operating point's VREF to OUT at VDD/2
The transistor run: alsis_sense + alsis_ref + alsis_comp (no logic, no ring), RST falling in
10 ns, from RST at VDD/2 to CMP at VDD/2.
The conversion: convlib.convert at the same codes, logic co-simulated; its count against the
model count floor(f * t_model + 1/2), f = 1/convlib.ring_period of that conversion.

Tolerances: the bank current is tens of pA at 0 C, so every deck here runs at gmin = 1e-18
(the kit's junctions carry gmin: at the default 1e-12 S each pfet of the bank adds about
1 pA per volt of u; this transient ran 2.8 % short at 27 C with it) and gshunt = 1e-15
(1 fA per volt on a node, 2e-5 of the ramp time at 27 C). The DC runs use abstol = 1e-18 and
reltol = 1e-5: at reltol = 1e-6, as sense_ibank, the operating points with the reference and the
comparator fail at 0 C and fall back to a pseudo-transient whose end point is not converged
(13 nA left in Vu), and at 27 C 1e-5 and 1e-6 give the same I_bank to 6 digits. A fallback to a
pseudo-transient fails the run. The transients use abstol = 1e-15 (1e-18 stops the time step
at the release), reltol = 1e-5, chgtol = 1e-20. The trip transient's largest step is
t_model/40000: at 0 C a step of t_model/10000 read 2.1 us (0.023 %) short, while /40000,
/100000 and /200000 agreed within 0.01 us; at 27 C reltol 1e-4 or 1e-6 or gear moved t_tran by
2 ppm. The comparator delay run gave the same t_comp at steps of 250, 50 and 10 ns (0 C).

Prints t_model_us, t_tran_us, error_pct = 100 |t_model - t_tran| / t_tran, t_comp_us,
vstack_v; the model's terms c_vc_trip_ff, i_bank_trip_pa, vc_rel_mv, vc_inj_mv (VC just after
the release, VC_rel traced back over T_VCREL on the tables) and grid_err_pct (the model's 10 mV
trapezoids against the 2.5 mV sweep grid); ring_period_us, count_model, count_conversion and
count_diff. A failed simulation exits non-zero with no figure.
"""
import concurrent.futures as cf
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, abort_all,  # noqa: E402
                             bench_main, convert, results, run_ngspice)
from model import alsis_model as model  # noqa: E402

WCODE, SCODE = 4, 3          # fixed mid codes (width 32 devices, as code 3 of the first cut)
DU_FINE = 0.0025             # sweep grid in u, V
MODEL_STEP = 4               # the model integrates on every 4th point: 10 mV
U_OVER = 0.02                # the sweep runs to u = VDD + 0.02: VC below 0 after the release
F_AC = 1e4                   # small-signal frequency for C_VC = dQ/dV: at 27 C, 1 kHz gives
                             # the same C within 0.1 % over the ramp, 100 kHz departs by 0.4 %
                             # near the trip (the comparator's inner poles)
T_REL = 2e-6                 # reset release (RST at VDD/2) in the release and transient runs
T_EDGE = 10e-9               # RST fall time
T_VCREL = 1e-6               # VC_rel is read this long after the release
# rshunt = 1e15 (1 fA per volt from every node to ground, as gshunt on the matrix): with the
# second cut's comparator and reference, 17 of the 729 operating points of the small-signal loop
# at tt, 0 C found no DC solution from scratch and fell back to a pseudo-transient (which fails
# the run); with it all 729 converge, and I_bank moves by 0.06 % (median, largest 0.4 %).
TOL_DC = ".option gmin=1e-18 abstol=1e-18 reltol=1e-5 gshunt=1e-15 rshunt=1e15\n"
TOL_TRAN = ".option gmin=1e-18 abstol=1e-15 reltol=1e-5 chgtol=1e-20 gshunt=1e-15\n"


def fixture(env: Env, vdd: float, temp: float, sense: bool = True) -> str:
    """Supply, codes and the three blocks; VC, RST and EN are left to the deck."""
    seg = "".join(f"Vseg{i} seg{i} 0 {vdd if i <= WCODE else 0}\n" for i in range(1, 11))
    sel = "".join(f"Vsel{i} sel{i} 0 {vdd if i == SCODE else 0}\n" for i in range(8))
    segn = " ".join(f"seg{i}" for i in range(1, 11))
    seln = " ".join(f"sel{i}" for i in range(8))
    deck = (f".include {env.header}\n.temp {temp}\n.include {env.netlist}\n"
            f"Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + seg + sel +
            f"Xref vdd 0 en {seln} vref nb alsis_ref\n"
            f"Xcomp vdd 0 en vc vref nb cmp alsis_comp\n"
            "Ccmp cmp 0 5f\n")                    # one synchroniser flop input and its wire
    if sense:
        deck += f"Xsense vdd 0 rst {segn} vc alsis_sense\n"
    return deck


def spice(deck: str, folder: Path, name: str, trip: str | None = None) -> str:
    """run_ngspice, and a failed operating point is a failed run: ngspice then falls back to a
    pseudo-transient whose end point is not converged (at 0 C it left 13 nA in the VC source).
    `trip` names the measure of CMP's rise: when it found no crossing, the run fails as a run
    with no trip within its bound (design review DR-9)."""
    try:
        log = run_ngspice(deck, folder, name)
    except ConversionFailed:
        logfile = folder / f"{name}.log"
        text = logfile.read_text() if logfile.is_file() else ""
        if trip and re.search(rf"measure\s+{trip}\s.*out of interval", text):
            raise ConversionFailed(f"{name}: no trip, CMP never rose past VDD/2 within the "
                                   f"run's bound") from None
        raise
    if "Transient op started" in log:
        raise ConversionFailed(f"{name}: an operating point did not converge (transient op)")
    return log


def _table(log: str, tag: str) -> list[tuple[float, float]]:
    return [(float(a), float(b)) for a, b in re.findall(rf"^{tag} (\S+) (\S+)$", log, re.M)]


def sweep(env: Env, vdd: float, temp: float) -> tuple[model.VcTables, float]:
    """I_bank(u), C_VC(u) on the fine grid, and Vstack."""
    n = math.ceil((vdd + U_OVER) / DU_FINE)
    umax = n * DU_FINE
    deck = "* ALSIS trip: I_bank(u), C_VC(u), Vstack\n" + TOL_DC + fixture(env, vdd, temp) + f"""\
Vrst rst 0 0
Vu vdd vc dc 0.8 ac 1
.control
set num_threads=1
op
let vs = v(vdd) - v(vref)
echo "RESULT vstack=$&vs"
dc Vu 0 {umax} {DU_FINE}
setplot const
let ib = -dc1.i(vu)
let uu = dc1.v(vdd) - dc1.v(vc)
let k = 0
while k < length(ib)
  let x = uu[k]
  let y = ib[k]
  echo "IB $&x $&y"
  let k = k + 1
end
let k = 0
while k < length(ib)
  let x = uu[k]
  alter vu dc = $&x
  ac lin 1 {F_AC} {F_AC}
  let c = -imag(i(vu)) / (2 * pi * {F_AC})
  echo "CV $&x $&c"
  let k = k + 1
end
.endc
.end
"""
    log = spice(deck, env.rundir / "model", "sweep")
    vstack = results(log, "vstack")["vstack"]
    ib, cv = _table(log, "IB"), _table(log, "CV")
    if len(ib) != n + 1 or len(cv) != n + 1:
        raise ConversionFailed(f"sweep read {len(ib)}/{len(cv)} of {n + 1} points")
    for (u1, _), (u2, _) in zip(ib, cv):
        if abs(u1 - u2) > 1e-9:
            raise ConversionFailed(f"sweep grids differ at u = {u1}/{u2}")
    tab = model.VcTables([u for u, _ in ib], [c for _, c in cv], [i for _, i in ib])
    return tab, vstack


def release(env: Env, vdd: float, temp: float) -> float:
    """VC at T_VCREL after RST crosses VDD/2 falling."""
    tstop = T_REL + T_VCREL + 0.2e-6
    deck = "* ALSIS trip: reset release\n" + TOL_TRAN + fixture(env, vdd, temp) + f"""\
Vrst rst 0 PWL(0 {vdd} {T_REL - T_EDGE / 2} {vdd} {T_REL + T_EDGE / 2} 0)
.control
set num_threads=1
save v(rst) v(vc)
tran 1n {tstop} 0 2n
meas tran trel when v(rst)={vdd / 2} fall=1
let t1 = trel + {T_VCREL}
meas tran vcrel find v(vc) at=$&t1
echo "RESULT vcrel=$&vcrel"
.endc
.end
"""
    log = spice(deck, env.rundir / "model", "release")
    return results(log, "vcrel")["vcrel"]


def comp_delay(env: Env, vdd: float, temp: float, vref: float, slope: float) -> float:
    """Comparator delay on a ramp of the trip's slope from VREF - 0.1 V to VREF + 0.1 V."""
    t0 = 20e-6                           # settled at VREF - 0.1 V, then the ramp
    tx = t0 + 0.1 / slope                # the ramp meets the operating point's VREF here
    tend = t0 + 0.2 / slope
    deck = "* ALSIS trip: comparator delay\n" + TOL_TRAN + \
        fixture(env, vdd, temp, sense=False) + f"""\
Vramp vc 0 PWL(0 {vref - 0.1} {t0} {vref - 0.1} {tend} {vref + 0.1})
.control
set num_threads=1
save v(cmp)
stop when v(cmp) > {vdd / 2}
tran {(tend - t0) / 20000} {tend} 0 {(tend - t0) / 20000}
meas tran to when v(cmp)={vdd / 2} rise=1
let td = to - {tx}
echo "RESULT tcomp=$&td"
.endc
.end
"""
    log = spice(deck, env.rundir / "model", "tcomp", trip="to")
    return results(log, "tcomp")["tcomp"]


def transient(env: Env, vdd: float, temp: float, t_bound: float) -> float:
    """Transistor trip time: RST at VDD/2 falling to CMP at VDD/2 rising."""
    tstop = T_REL + t_bound
    tmax = t_bound / 80000
    deck = "* ALSIS trip: transistor transient\n" + TOL_TRAN + fixture(env, vdd, temp) + f"""\
Vrst rst 0 PWL(0 {vdd} {T_REL - T_EDGE / 2} {vdd} {T_REL + T_EDGE / 2} 0)
.control
set num_threads=1
save v(rst) v(cmp)
stop when v(cmp) > {vdd / 2}
tran {tmax} {tstop} 0 {tmax}
meas tran trel when v(rst)={vdd / 2} fall=1
meas tran ttrip when v(cmp)={vdd / 2} rise=1
let tt = ttrip - trel
echo "RESULT ttran=$&tt"
.endc
.end
"""
    log = spice(deck, env.rundir / "tran", "trip", trip="ttrip")
    return results(log, "ttran")["ttran"]


def vc_injected(tab: model.VcTables, vdd: float, vc_rel: float) -> float:
    """VC just after the release: the VC from which the ramp reaches VC_rel in T_VCREL."""
    u_rel = vdd - vc_rel
    lo, hi = u_rel, tab.u[-1]
    if model.ramp_time(tab, u_rel, hi) < T_VCREL:
        raise ConversionFailed(f"VC_rel = {vc_rel} V not traced back within the sweep")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if model.ramp_time(tab, u_rel, mid) < T_VCREL else (lo, mid)
    return vdd - (lo + hi) / 2


def main() -> int:
    env = Env.from_signoff()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    with cf.ThreadPoolExecutor(max_workers=1) as pool:
        # the conversion is the long run: it goes beside the model and the transient, and a
        # failure of either ends the other at once (abort_all)
        fut = pool.submit(convert, env, Conversion(vdd, temp, WCODE, SCODE, tag="conversion"))
        try:
            return _model_and_transient(env, vdd, temp, fut)
        except BaseException:
            abort_all()
            raise


def _model_and_transient(env: Env, vdd: float, temp: float, fut: cf.Future) -> int:
    """Model terms, transistor trip transient, then the conversion's count; prints figures."""
    fine, vstack = sweep(env, vdd, temp)
    tab = fine.every(MODEL_STEP)
    vc_rel = release(env, vdd, temp)
    u0 = vdd - vc_rel
    t_comp = comp_delay(env, vdd, temp, vdd - vstack, tab.slope_at(vstack))
    t_model = model.trip_time(tab, vstack, vdd, vc_rel, T_VCREL, t_comp)
    vc_inj = vc_injected(fine, vdd, vc_rel)
    grid_err = 100 * abs(model.ramp_time(tab, vstack, u0) -
                         model.ramp_time(fine, vstack, u0)) / model.ramp_time(fine, vstack, u0)
    t_tran = transient(env, vdd, temp, 2 * t_model)     # bound: twice the model's time
    conv = fut.result()
    if conv.status != "done":
        raise ConversionFailed(f"conversion ended {conv.status}")
    err = 100 * abs(t_model - t_tran) / t_tran
    n_model = model.count(1 / conv.period, t_model)
    print(f"vstack_v = {vstack:.5f}")
    print(f"c_vc_trip_ff = {tab.c_at(vstack) * 1e15:.2f}")
    print(f"i_bank_trip_pa = {tab.i_at(vstack) * 1e12:.3f}")
    print(f"vc_rel_mv = {vc_rel * 1e3:.4f}")
    print(f"vc_inj_mv = {vc_inj * 1e3:.4f}")
    print(f"t_comp_us = {t_comp * 1e6:.4f}")
    print(f"grid_err_pct = {grid_err:.5f}")
    print(f"t_model_us = {t_model * 1e6:.4f}")
    print(f"t_tran_us = {t_tran * 1e6:.4f}")
    print(f"error_pct = {err:.4f}")
    print(f"ring_period_us = {conv.period * 1e6:.5f}")
    print(f"count_model = {n_model}")
    print(f"count_conversion = {conv.count}")
    print(f"count_diff = {abs(n_model - conv.count)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "trip bench", (ValueError,))
