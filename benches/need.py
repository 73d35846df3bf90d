"""Bench `need`: the stack's supply slope Vstack' at every stack code beside the slope the count
needs, at 0, 27 and 70 C.

need = (Vs_hi - Vs_lo)/0.36 such that f(1.98)*t(1.98, Vs_hi) = f(1.62)*t(1.62, Vs_lo), with
t(V, Vs) = integral[Vs .. V] du/I(u) (the bank at code 0, C taken constant) and Vs_lo the
code's Vstack at 1.62 V: the exact form of x + S_f*V_D*(1 - x). The code nearest the need at
27 C stands for the trimmed one; need_dev_cold and need_dev_hot are its Vstack' less the need at
0 and 70 C. Writes need_curve.csv (temperature, code, Vstack', need) to the run's folder.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (SEL_BITS, WORKERS, ConversionFailed, Env, abort_all,  # noqa: E402
                             bench_main, results, ring_period, run_ngspice)
from model import alsis_model as model  # noqa: E402
from model.btable import N_SCODE  # noqa: E402

TEMPS = (0, 27, 70)
V_LO, V_HI = 1.62, 1.98
CODES = range(N_SCODE)
DU = 0.01
TOL_BANK = ".option gmin=1e-18 abstol=1e-18 reltol=1e-5 gshunt=1e-15 rshunt=1e15\n"
# the references alone: at the bank's tolerances the sixteen weak dividers found a wrong operating
# point (Vstack 0.564 V for 0.622 V at code 4, tt, 27 C, 1.62 V, against a 600 us transient)
TOL_REF = ".option gmin=1e-15\n"


def head(env: Env, title: str, temp: float, tol: str) -> str:
    return f"* {title}\n.include {env.header}\n.temp {temp}\n.include {env.netlist}\n" + tol


def bank(env: Env, temp: float, folder: Path) -> model.VcTables:
    """I(u) of the bank at code 0 on a 2 V supply, u from 0.3 to 2.0 V (C taken as 1)."""
    deck = head(env, f"bank I(u), {temp} C", temp, TOL_BANK) + f"""\
Vb vb 0 2.0
Vlo lo 0 0
Vu vb vc 0.8
Xs vb 0 lo lo lo lo lo lo lo lo lo lo lo vc alsis_sense
.control
set num_threads=1
dc Vu 0.3 2.0 {DU}
let ib = -i(Vu)
let k = 0
while k < length(ib)
  let x = v(vb)[k] - v(vc)[k]
  let y = ib[k]
  echo "IB $&x $&y"
  let k = k + 1
end
.endc
.end
"""
    log = run_ngspice(deck, folder, "bank")
    pts = [tuple(map(float, ln.split()[1:3])) for ln in log.splitlines() if ln.startswith("IB ")]
    want = round((2.0 - 0.3) / DU) + 1
    if len(pts) != want:
        raise ConversionFailed(f"bank sweep read {len(pts)} of {want} points")
    return model.VcTables([p[0] for p in pts], [1.0] * len(pts), [p[1] for p in pts])


def stacks(env: Env, temp: float, folder: Path) -> dict:
    """Vstack at V_LO and V_HI for every code."""
    lines = []
    for k in CODES:
        bits = " ".join("hi" if (k >> b) & 1 else "lo" for b in range(SEL_BITS))
        lines.append(f"Xr{k} vdd 0 hi {bits} vref{k} nb{k} alsis_ref")
    meas = "".join(f"""let vs = v(vdd) - v(vref{k})
let a = vs[0]
let b = vs[1]
echo "RESULT lo{k}=$&a"
echo "RESULT hi{k}=$&b"
""" for k in CODES)
    deck = head(env, f"Vstack at every code, {temp} C", temp, TOL_REF) + \
        "Vdd vdd 0 1.8\nVhi hi vdd 0\nVlo lo 0 0\n" + "\n".join(lines) + f"""
.control
set num_threads=1
dc Vdd {V_LO} {V_HI} {V_HI - V_LO}
{meas}.endc
.end
"""
    log = run_ngspice(deck, folder, "stacks")
    r = results(log, *(f"{s}{k}" for k in CODES for s in ("lo", "hi")))
    return {k: (r[f"lo{k}"], r[f"hi{k}"]) for k in CODES}


def need(tab: model.VcTables, f_lo: float, f_hi: float, vs_lo: float) -> float:
    """The average Vstack' over V_LO..V_HI that keeps f*t; t = integral[Vs .. V] du/I(u)."""
    target = model.ramp_time(tab, vs_lo, V_LO) * f_lo / f_hi
    a, b = max(vs_lo - 0.3, tab.u[0]), vs_lo + 0.6           # within the bank's sweep
    if not model.ramp_time(tab, b, V_HI) < target < model.ramp_time(tab, a, V_HI):
        raise ConversionFailed(f"need outside {(a - vs_lo) / (V_HI - V_LO):.2f}.."
                               f"{(b - vs_lo) / (V_HI - V_LO):.2f} V/V at Vs = {vs_lo:.4f} V")
    for _ in range(60):
        m = (a + b) / 2
        if model.ramp_time(tab, m, V_HI) > target:
            a = m
        else:
            b = m
    return (a - vs_lo) / (V_HI - V_LO)


def main() -> int:
    env = Env.from_signoff()
    pool = cf.ThreadPoolExecutor(max_workers=WORKERS)
    jobs = {}
    for t in TEMPS:
        jobs[("bank", t)] = pool.submit(bank, env, t, env.rundir / f"bank_{t}")
        jobs[("stacks", t)] = pool.submit(stacks, env, t, env.rundir / f"stacks_{t}")
        for v in (V_LO, V_HI):
            jobs[("ring", t, v)] = pool.submit(ring_period, env, v, t, env.rundir / f"ring_{t}_{v}")
    cf.wait(list(jobs.values()), return_when=cf.FIRST_EXCEPTION)
    for f in jobs.values():
        if f.done() and f.exception():
            abort_all()
            raise f.exception()
    dev = {}
    rows = []
    for t in TEMPS:
        tab = jobs[("bank", t)].result()
        f_lo = 1 / jobs[("ring", t, V_LO)].result()
        f_hi = 1 / jobs[("ring", t, V_HI)].result()
        print(f"sf_avg_t{t} = {math.log(f_hi / f_lo) / (V_HI - V_LO):.4f}")
        i1, i2 = (tab.i_at(u) for u in (0.75, 0.85))
        print(f"vd_t{t} = {0.1 / math.log(i2 / i1):.4f}")
        for k, (lo, hi) in jobs[("stacks", t)].result().items():
            slope = (hi - lo) / (V_HI - V_LO)
            nd = need(tab, f_lo, f_hi, lo)
            dev[(t, k)] = slope - nd
            rows.append(f"{t},{k},{slope:.5f},{nd:.5f}\n")
            print(f"vsa_t{t}_c{k} = {slope:.4f}")
            print(f"need_t{t}_c{k} = {nd:.4f}")
    (env.rundir / "need_curve.csv").write_text("temp,scode,vsa,need\n" + "".join(rows))
    k27 = min(CODES, key=lambda k: abs(dev[(27, k)]))
    print(f"code_27 = {k27}")
    print(f"need_dev_27 = {dev[(27, k27)]:.4f}")
    print(f"need_dev_cold = {dev[(0, k27)]:.4f}")
    print(f"need_dev_hot = {dev[(70, k27)]:.4f}")
    print(f"need_dev = {max(abs(dev[(0, k27)]), abs(dev[(70, k27)])):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "need")
