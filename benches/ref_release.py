"""Bench `ref_release`: VREF at the reset release against its DC value, lowest and highest
stack code.

EN rises at T_EN on a reference that has been idle (its operating point with EN low); the
release comes N_SETTLE ring periods later (the ring's period at the same supply and
temperature). Each reference drives and biases its comparator, VC at VSS. The DC value is a
second pair with EN held high. Points: 0 and 70 C, 1.62
and 1.98 V. Prints each point's error and the worst, error_mv, and the power-up wait at the
slowest point (0 C, 1.62 V).
"""
from __future__ import annotations

import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (N_SETTLE, SEL_BITS, WORKERS, Env, abort_all,  # noqa: E402
                             bench_main, results, ring_period, run_ngspice)
from model.btable import N_SCODE  # noqa: E402

TEMPS = (0, 70)
VDDS = (1.62, 1.98)
CODES = (0, N_SCODE - 1)
T_EN = 2e-6


def deck(env: Env, temp: float, vdd: float, t_rel: float) -> str:
    lines = []
    for k in CODES:
        bits = " ".join("vdd" if (k >> b) & 1 else "0" for b in range(SEL_BITS))
        for x, e in (("s", "en"), ("d", "vdd")):
            # each reference loaded by its comparator, VC held at VSS as in the settle window
            lines.append(f"X{x}{k} vdd 0 {e} {bits} v{x}{k} nb{x}{k} alsis_ref\n"
                         f"Xc{x}{k} vdd 0 {e} 0 v{x}{k} nb{x}{k} cmp{x}{k} alsis_comp\n"
                         f"Cc{x}{k} cmp{x}{k} 0 5f")
    meas = "".join(f"""meas tran s{k} find v(vs{k}) at={t_rel}
meas tran d{k} find v(vd{k}) at={t_rel}
let e = 1000*(s{k} - d{k})
echo "RESULT err{k}=$&e"
""" for k in CODES)
    return (f"* VREF at the release, {temp} C, {vdd} V\n.include {env.header}\n.temp {temp}\n"
            f".include {env.netlist}\n.option gmin=1e-15\n"
            f"Vdd vdd 0 {vdd}\nVen en 0 pwl(0 0 {T_EN} 0 {T_EN + 1e-8} {vdd})\n"
            + "\n".join(lines) + f"""
.control
set num_threads=1
tran 100n {t_rel + 2e-6} 0 100n
{meas}.endc
.end
""")


def powerup(env: Env, temp: float, vdd: float) -> float:
    """Time from VDD's ramp (10 us) until the divider's node A is within 0.5 mV of its value
    5 ms later, EN low: the wait before a first conversion."""
    folder = env.rundir / f"powerup_t{temp}_v{vdd}"
    deck = (f"* power-up, {temp} C, {vdd} V\n.include {env.header}\n.temp {temp}\n"
            f".include {env.netlist}\n.option gmin=1e-15\n"
            f"Vdd vdd 0 pwl(0 0 10u {vdd})\nXr vdd 0 0 0 0 0 0 vr nb alsis_ref\n" + """
.control
set num_threads=1
tran 1u 6m 0 2u uic
meas tran af find v(xr.a) at=6m
let lo = af - 0.0005
meas tran tp when v(xr.a)=$&lo cross=last
echo "RESULT tp=$&tp"
.endc
.end
""")
    log = run_ngspice(deck, folder, "powerup")
    return results(log, "tp")["tp"]


def point(env: Env, temp: float, vdd: float) -> dict:
    folder = env.rundir / f"t{temp}_v{vdd}"
    period = ring_period(env, vdd, temp, folder)
    t_rel = T_EN + N_SETTLE * period
    log = run_ngspice(deck(env, temp, vdd, t_rel), folder, "release")
    r = results(log, *(f"err{k}" for k in CODES))
    return {"period": period, **{k: r[f"err{k}"] for k in CODES}}


def main() -> int:
    env = Env.from_signoff()
    pool = cf.ThreadPoolExecutor(max_workers=WORKERS)
    jobs = {(t, v): pool.submit(point, env, t, v) for t in TEMPS for v in VDDS}
    jobs["powerup"] = pool.submit(powerup, env, TEMPS[0], VDDS[0])
    cf.wait(list(jobs.values()), return_when=cf.FIRST_EXCEPTION)
    for f in jobs.values():
        if f.done() and f.exception():
            abort_all()
            raise f.exception()
    print(f"powerup_us_t{TEMPS[0]}_v{VDDS[0]} = {jobs.pop('powerup').result() * 1e6:.0f}")
    worst = 0.0
    for (t, v), f in jobs.items():
        r = f.result()
        print(f"window_us_t{t}_v{v} = {N_SETTLE * r['period'] * 1e6:.2f}")
        for k in CODES:
            print(f"err_mv_t{t}_v{v}_c{k} = {r[k]:.4f}")
            worst = max(worst, abs(r[k]))
    print(f"error_mv = {worst:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "ref_release")
