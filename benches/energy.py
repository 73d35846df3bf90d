"""Bench `energy`: the logic's supply charge and mean current over one conversion at 0, 27 and
70 C, tt, 1.8 V, at width code 4 and stack code 5 (the codes the conversion bench's trim picks
at tt), beside the analog core's current.

Per temperature a co-simulated conversion gives the count N, the ring period T and the core's
mean current from RSTCAP's fall to DONE. The logic as kit cells then runs m = min(N, 36) counts
at T (logic_charge); its charge from start to DONE, and its mean over t, the co-simulated
conversion's time from start to DONE, are

    Q = Q_m + (N - m) q        I = Q / t

with Q_m the run's own and q its charge per count over its first m - 4 counts, in whole
periods from a quarter period before the first counting edge (CMP and its synchroniser act
after that window). The charge is read from a meter in the same transient: VDD's current into
a capacitor, integrated by the rule that integrates every charge of the circuit (a mean of the
sampled i(vdd) is not, and read -0.077 uA). Breakpoints hold the step to 100 ps for 2 ns after
each clock edge. A run of 12 counts at 50 ps must agree within 2 % on the charge before
counting and per count over 8 counts, and every run must count what its ramp asks, or the
bench fails with no figure."""
import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (T_START, Conversion, ConversionFailed, Env, abort_all,  # noqa: E402
                             bench_main, convert, logic_charge)

VDD = 1.8
TEMPS = (0, 27, 70)
WCODE, SCODE = 4, 5


def point(env: Env, temp: float):
    core = convert(env, Conversion(VDD, temp, WCODE, SCODE, tag=f"core_{temp:g}C",
                                   measure_idd=True))
    if core.status != "done":
        raise ConversionFailed(f"conversion at {temp:g} C ended {core.status}")
    logic = logic_charge(env, VDD, temp, core.period, WCODE, SCODE, core.count,
                         tag=f"logic_{temp:g}C")
    if logic.m_read != logic.m or logic.k_read != logic.k:
        raise ConversionFailed(f"logic at {temp:g} C read {logic.m_read} for {logic.m} and "
                               f"{logic.k_read} for {logic.k} counts")
    return core, logic


def main() -> int:
    env = Env.from_signoff()
    with cf.ThreadPoolExecutor(max_workers=len(TEMPS)) as pool:
        futs = [pool.submit(point, env, t) for t in TEMPS]
        try:
            done = [f.result() for f in futs]
        except BaseException:
            abort_all()
            raise
    print(f"codes: wcode {WCODE} scode {SCODE}")
    for temp, (core, logic) in zip(TEMPS, done):
        tag = f"{temp:g}c"
        t_conv = core.t_done - T_START
        print(f"{temp:g} C: count {core.count}, ring period {core.period * 1e6:.4f} us, "
              f"conversion {t_conv * 1e3:.4f} ms (co-simulated, start to done; "
              f"{logic.t_s * 1e3:.4f} ms at the ring period); logic ran {logic.m} counts: "
              f"{logic.q_pre_pc:.4f} pC before counting, {logic.q_count_pc:.5f} pC a count over "
              f"{logic.w}; step check {logic.dev_pre:.2%} before counting, "
              f"{logic.dev_count:.2%} per count")
        print(f"count_{tag} = {core.count}")
        print(f"t_conv_{tag}_ms = {t_conv * 1e3:.4f}")
        print(f"q_logic_{tag}_pc = {logic.q_pc:.3f}")
        print(f"idd_logic_{tag}_ua = {logic.q_pc / t_conv * 1e-6:.4f}")
        print(f"e_logic_{tag}_nj = {VDD * logic.q_pc * 1e-3:.4f}")
        print(f"idd_core_ramp_{tag}_ua = {core.idd_ua:.4f}")
        print(f"step_dev_{tag}_pct = {100 * max(logic.dev_pre, logic.dev_count):.3f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "energy bench")
