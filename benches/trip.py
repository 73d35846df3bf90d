"""Bench `trip`: the model's trip time against a transistor transient at the corner's supply and
temperature, fixed mid codes width 4, stack 8 (row trip_agreement).

The model's terms come from the block runs of benches/blocks.py (sweep on a 2.5 mV grid,
release, tcomp); the transient is alsis_sense, alsis_ref and alsis_comp (no ring, no logic),
from RST at VDD/2 falling to CMP at VDD/2, its largest step t_model/40000 (at 0 C /10000 read
0.023 % short; /40000, /100000 and /200000 agreed within 0.01 us). The model's count against a
conversion's is the conversion bench's (model_count_diff)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import blocks  # noqa: E402
from benches.blocks import T_EDGE, T_REL, T_VCREL, TOL_TRAN, spice  # noqa: E402
from benches.convlib import ConversionFailed, Env, bench_main, results  # noqa: E402
from model import alsis_model as model  # noqa: E402

WCODE, SCODE = 4, 8          # fixed mid codes (width 32 devices, as code 3 of the first cut)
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
    err = 100 * abs(t_model - t_tran) / t_tran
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
    return 0


if __name__ == "__main__":
    bench_main(main, "trip bench", (ValueError,))
