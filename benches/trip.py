"""Bench `trip`: the model's trip time against a transistor transient, and the model's count
against one co-simulated conversion, at the corner's supply and temperature, fixed mid codes
width 4, stack 3 (rows trip_agreement and trip_count_match; design review DR-2, DR-3).

Block simulations for the model (model/alsis_model.py), run by benches/blocks.py (shared with
the model bench, which says what each is and why its tolerances are what they are): sweep
(I_bank(u), C_VC(u), Vstack), release (VC_rel) and tcomp (the comparator's delay on a ramp of
the trip's own slope).
The transistor run: alsis_sense + alsis_ref + alsis_comp (no logic, no ring), RST falling in
10 ns, from RST at VDD/2 to CMP at VDD/2.
The conversion: convlib.convert at the same codes, logic co-simulated; its count against the
model count floor(f * t_model + 1/2), f = 1/convlib.ring_period of that conversion.

Tolerances are those of benches/blocks.py. The trip transient's largest step is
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
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import blocks  # noqa: E402
from benches.blocks import T_EDGE, T_REL, T_VCREL, TOL_TRAN, spice  # noqa: E402
from benches.convlib import (Conversion, ConversionFailed, Env, abort_all,  # noqa: E402
                             bench_main, convert, results)
from model import alsis_model as model  # noqa: E402

WCODE, SCODE = 4, 3          # fixed mid codes (width 32 devices, as code 3 of the first cut)
DU_FINE = 0.0025             # sweep grid in u, V
MODEL_STEP = 4               # the model integrates on every 4th point: 10 mV


def fixture(env: Env, vdd: float, temp: float, sense: bool = True) -> str:
    return blocks.fixture(env, vdd, temp, WCODE, SCODE, sense)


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
    folder = env.rundir / "model"
    fine, vstack = blocks.sweep(env, folder, vdd, temp, WCODE, SCODE, DU_FINE)
    tab = fine.every(MODEL_STEP)
    vc_rel = blocks.release(env, folder, vdd, temp, WCODE, SCODE)
    u0 = vdd - vc_rel
    t_comp = blocks.comp_delay(env, folder, vdd, temp, SCODE, vdd - vstack, tab.slope_at(vstack))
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
