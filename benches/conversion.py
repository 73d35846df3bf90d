"""Bench `conversion`: a die trimmed at 27 C by co-simulated conversions, then converted at
1.62, 1.8 and 1.98 V by 0, 27 and 70 C (the 27 C counts are the trim's own), at 22 and 32 C for
the local slope, and at tt once at 50 C for the main job's reading. The model's counts at the
trimmed codes (the model bench's block runs) are compared with the 1.8 V conversions, and every
point is read in degrees by both read-outs (print_readings). At tt the 70 C, 1.8 V conversion
runs on idle past done, beside the logic as kit cells idle after one."""
import concurrent.futures as cf
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (T_START, Conversion, ConversionFailed, Env,  # noqa: E402
                             bench_main, convert_logic_alone, convert_many)
from model import trim as trimmer  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
TEMPS = (0, 27, 70)
T_SLOPE = (22, 32)      # local slope around the trim temperature
T_MODEL = (0, 27, 70)   # the model against the conversions at 1.8 V
READ_TEMP = 50.0        # the main job: one conversion off every grid point, read in degrees
MAIN_JOB_PROCESS = "tt"
IDLE_PROCESS, IDLE_POINT = "tt", (1.8, 70)
IDLE_TAIL = 50e-6       # idle current: mean over the last 20 us of 50 us past done
ENERGY_PROCESS = "tt"   # the core's supply current and charge of the 1.8 V conversions
RUNS: list[Conversion] = []     # every conversion of the bench, for the comparator's V_DS


def converted(env: Env, convs: list[Conversion]) -> list[Conversion]:
    out = convert_many(env, convs)
    RUNS.extend(out)
    return out


def sim_measure(env: Env):
    """The trim's measure(): simulated conversions at 27 C, each stopped once its count reaches
    trimmer.STOP_COUNT (a reading the trim takes as "too high", as it takes an overflow): the
    first width step at sf reads ~26000 counts, which would otherwise run to 8192."""
    energy = env.process == ENERGY_PROCESS

    def measure(points):
        convs = converted(env, [Conversion(v, 27, w, s, stop_count=trimmer.STOP_COUNT,
                                           measure_idd=energy and v == 1.8)
                                for v, w, s in points])
        return [(c.count, c.over) for c in convs]
    return measure


def print_trim(env: Env, t: trimmer.Trim) -> None:
    """The trim's result and, per stack code it measured, its spread and net supply slope."""
    print(f"trim: process {env.process} wcode {t.wcode} scode {t.scode} count {t.count} "
          f"in_window {t.in_window}")
    for s, sp in sorted(t.spread.items()):
        slope = t.supply_ln[s] / (SUPPLIES[-1] - SUPPLIES[0])
        print(f"trim: scode {s} spread_ln {sp:.4f} net_supply_slope_pct_per_v {100 * slope:+.2f}")


def local_slope(lo: Conversion, hi: Conversion) -> float:
    """-d ln N/dT from the conversions at T_SLOPE[0] and T_SLOPE[1] (1/K)."""
    if lo.overflow or hi.overflow or lo.count < 1 or hi.count < 1:
        raise ConversionFailed("slope conversions overflowed or read zero")
    return math.log(lo.count / hi.count) / (T_SLOPE[1] - T_SLOPE[0])


def supply_error_c(n27: list[int], b_local: float) -> float:
    """ln-spread of the 27 C counts over the supplies, as temperature."""
    return math.log(max(n27) / min(n27)) / b_local


def print_shape(name: str, n: list[float], b_local: float) -> None:
    """The supply change split in two, as temperature: ends, ln N(1.98 V)/N(1.62 V) (signed);
    bow, ln of the 1.8 V count over the ends' geometric mean (the curvature the ends miss)."""
    print(f"supply_ends_{name}_c = {math.log(n[2] / n[0]) / b_local:+.4f}")
    print(f"supply_bow_{name}_c = {math.log(n[1] / math.sqrt(n[0] * n[2])) / b_local:+.4f}")


def after_trim(env: Env, t: trimmer.Trim, more: list[Conversion]) -> tuple[dict, dict]:
    """The trimmed die's 27 C counts at SUPPLIES, taken from the trim's log where it measured
    them and converted otherwise, beside the conversions `more`. Returns ({vdd: count at 27 C},
    {(vdd, temp): Conversion} of what was converted here); an overflowed or zero 27 C point fails."""
    known = {(v, w, s): (n, over) for v, w, s, n, over in t.log}
    todo = [Conversion(v, 27, t.wcode, t.scode) for v in SUPPLIES
            if (v, t.wcode, t.scode) not in known]
    pts = {(c.vdd, c.temp): c for c in converted(env, todo + more)}
    n27 = {}
    for v in SUPPLIES:
        n, over = known.get((v, t.wcode, t.scode)) or (pts[(v, 27)].count, pts[(v, 27)].over)
        if over or n < 1:
            raise ConversionFailed(f"27 C point at {v} V overflowed or read zero")
        n27[v] = n
        print(f"point: vdd {v} temp 27 count {n}")
    return n27, pts


def print_pair_vds(runs: list[Conversion]) -> None:
    """The least V_DS of the comparator's input pair as CMP rises, over the runs that tripped;
    none tripped prints no figure."""
    tripped = [c for c in runs if "vds_vc" in c.extra]
    if not tripped:
        print("comp_vds_trip: no conversion tripped", file=sys.stderr)
        return
    least = {}
    for side in ("vds_vc", "vds_vref"):
        c = min(tripped, key=lambda r: r.extra[side])
        least[side] = c.extra[side]
        print(f"pair: least {side} {c.extra[side]:.4f} V at vdd {c.vdd} temp {c.temp:g} "
              f"wcode {c.wcode} scode {c.scode} ({len(tripped)} conversions tripped)")
        print(f"comp_{side}_trip_v = {c.extra[side]:.4f}")
    print(f"comp_vds_trip_v = {min(least.values()):.4f}")


def print_idle(env: Env, core: Conversion) -> None:
    """Idle current after done: the core from the conversion's tail, the logic as kit cells
    idle after a conversion of the same count at the same clock period."""
    if core.status != "done":
        raise ConversionFailed(f"idle point ended {core.status}")
    logic = convert_logic_alone(env, core.vdd, core.temp, core.period, core.wcode, core.scode,
                                core.count, tail=IDLE_TAIL, step=None)
    if logic.status != "done":
        raise ConversionFailed(f"logic idle run ended {logic.status}")
    for what, c in (("core", core), ("logic", logic)):
        print(f"idle: {what} at {c.vdd} V, {c.temp:g} C, count {c.count}: "
              f"{c.extra['idle_early_na']:.3f} nA then {c.extra['idle_na']:.3f} nA")
    print(f"idle_core_na = {core.extra['idle_na']:.3f}")
    print(f"idle_logic_na = {logic.extra['idle_na']:.3f}")
    print(f"idle_current_na = {core.extra['idle_na'] + logic.extra['idle_na']:.3f}")


def print_energy(t: trimmer.Trim, pts: dict) -> None:
    """The analog core's supply current (reset release to done) and charge (start to done) in
    the 1.8 V conversions at the trimmed codes, 0, 27 and 70 C; the logic draws nothing here."""
    at27 = [c for c in RUNS if (c.vdd, c.temp, c.wcode, c.scode) == (1.8, 27, t.wcode, t.scode)
            and c.status == "done" and "q_conv_nc" in c.extra]
    for T, c in ((0, pts.get((1.8, 0))), (27, at27[0] if at27 else None), (70, pts.get((1.8, 70)))):
        if c is None or c.status != "done" or "q_conv_nc" not in c.extra:
            raise ConversionFailed(f"no measured supply current at {T} C, 1.8 V")
        t_conv = c.t_done - T_START
        print(f"energy: core at {T} C, 1.8 V, count {c.count}: {c.idd_ua:.4f} uA from reset "
              f"release to done, {c.extra['q_conv_nc']:.4f} nC from start to done in "
              f"{t_conv * 1e3:.4f} ms, {1.8 * c.extra['q_conv_nc']:.4f} nJ")
        print(f"idd_core_ua = {c.idd_ua:.4f}")
        print(f"energy_core_nj = {1.8 * c.extra['q_conv_nc']:.4f}")


def model_counts(env: Env, wcode: int, scode: int) -> dict:
    """The model's counts at 1.8 V, T_MODEL, from the model bench's block simulations."""
    from benches.model import Blocks          # noqa: E402 (the model bench's block runs)
    bl = Blocks(env)
    try:
        pts = bl.points([(1.8, T, wcode, scode) for T in T_MODEL])
        return {T: pts[(1.8, T, wcode, scode)].count(1.8) for T in T_MODEL}
    finally:
        bl.pool.shutdown(wait=False, cancel_futures=True)


def read_main_job(t: trimmer.Trim, c: Conversion):
    """Both calibrations from the committed table (all entries, as the tester's) and the
    readings of c by each: (cal, arrhenius, reading, reading_arrhenius)."""
    if not t.in_window:
        raise ConversionFailed(f"no width code put the count in the window ({t.count})")
    if c.status != "done":
        raise ConversionFailed(f"the conversion at {c.temp:g} C ended {c.status}")
    cal, arr = trimmer.calibrate_both(t.count, t.wcode, t.scode)
    return cal, arr, trimmer.reading(c.count, cal), trimmer.reading_arrhenius(c.count, arr)


def print_readings(t: trimmer.Trim, counts: dict, exclude: str | None = None) -> None:
    """Each point {(vdd, temp): count} read by both read-outs, step 3 with `exclude`'s table
    entry left out; the worst |reading - T| of each. An overflowed or zero count fails."""
    cal, arr = trimmer.calibrate_both(t.count, t.wcode, t.scode, exclude=exclude)
    worst = {"exp": 0.0, "arr": 0.0}
    for (v, T), n in sorted(counts.items(), key=lambda kv: (kv[0][1], kv[0][0])):
        if n is None or n < 1 or n >= 8191:
            raise ConversionFailed(f"the point at {v} V, {T:g} C reads no temperature ({n})")
        r_exp, r_arr = trimmer.reading(n, cal), trimmer.reading_arrhenius(n, arr)
        worst["exp"] = max(worst["exp"], abs(r_exp - T))
        worst["arr"] = max(worst["arr"], abs(r_arr - T))
        print(f"reading: vdd {v} temp {T:g} count {n} exponential {r_exp:.3f} C "
              f"arrhenius {r_arr:.3f} C")
    print(f"reading: B {cal.b:.5f} /K delta {cal.delta:+.3f} C; E {arr.e:.1f} K delta "
          f"{arr.delta:+.3f} C (table without {exclude or 'any entry'})")
    print(f"reading_error_c = {worst['exp']:.4f}")
    print(f"reading_error_arrhenius_c = {worst['arr']:.4f}")


def print_main_job(env: Env, t: trimmer.Trim, c: Conversion, prefix: str = "") -> None:
    cal, arr, reading, reading_arr = read_main_job(t, c)
    print(f"main job: process {env.process} trimmed at 27 C: wcode {t.wcode} scode {t.scode} "
          f"N27 {t.count}; B {cal.b:.5f} /K, delta {cal.delta:+.3f} C; E {arr.e:.1f} K, "
          f"delta {arr.delta:+.3f} C from the table")
    print(f"main job: conversion at {c.temp:g} C, {c.vdd} V: count {c.count}, "
          f"done at {c.t_done * 1e3:.4f} ms; reads {reading:.2f} C (exponential), "
          f"{reading_arr:.2f} C (Arrhenius)")
    print(f"{prefix}count = {c.count}")
    print(f"{prefix}reading_c = {reading:.3f}")
    print(f"{prefix}reading_error_c = {reading - c.temp:+.3f}")
    print(f"{prefix}reading_arrhenius_c = {reading_arr:.3f}")
    print(f"{prefix}reading_arrhenius_error_c = {reading_arr - c.temp:+.3f}")


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print_trim(env, t)
    idle = IDLE_POINT if env.process == IDLE_PROCESS else None
    energy = env.process == ENERGY_PROCESS
    more = [Conversion(v, T, t.wcode, t.scode, idle_tail=IDLE_TAIL if (v, T) == idle else None,
                       measure_idd=energy and v == 1.8)
            for T in TEMPS if T != 27 for v in SUPPLIES]
    more += [Conversion(1.8, T, t.wcode, t.scode) for T in T_SLOPE]
    if env.process == MAIN_JOB_PROCESS:
        more.append(Conversion(1.8, READ_TEMP, t.wcode, t.scode, tag="main_job"))
    with cf.ThreadPoolExecutor(max_workers=1) as pool:
        fut_model = pool.submit(model_counts, env, t.wcode, t.scode)
        n27, pts = after_trim(env, t, more)
        n_model = fut_model.result()
    counts = {(v, T): n27[v] if T == 27 else pts[(v, T)].count for T in TEMPS for v in SUPPLIES}
    for T in TEMPS:
        for v in SUPPLIES:
            if T != 27:
                c = pts[(v, T)]
                print(f"point: vdd {v} temp {T} status {c.status} count {c.count} "
                      f"period_ns {c.period * 1e9:.1f}")
    print(f"count_trimmed = {n27[1.8]}")
    for T in TEMPS:
        for v in SUPPLIES:
            print(f"count = {counts[(v, T)]}")
            print(f"overflow = {1 if T != 27 and pts[(v, T)].overflow else 0}")
    b_local = local_slope(pts[(1.8, T_SLOPE[0])], pts[(1.8, T_SLOPE[1])])
    print(f"b_local_per_k = {b_local:.5f}")
    print(f"supply_error_c = {supply_error_c(list(n27.values()), b_local):.4f}")
    print_shape("27", [n27[v] for v in SUPPLIES], b_local)
    for name, T in (("cold", 0), ("hot", 70)):
        if any(pts[(v, T)].overflow or pts[(v, T)].count < 1 for v in SUPPLIES):
            print(f"supply_error_{name}: a {T} C point overflowed or read zero", file=sys.stderr)
            continue
        err = supply_error_c([counts[(v, T)] for v in SUPPLIES], b_local)
        print(f"supply_error_{name}_c = {err:.4f}")
        # the same from trip time over ring period, free of the count's quantum
        cont = [(pts[(v, T)].extra["t_cmp"] - pts[(v, T)].extra["t_rst"]) / pts[(v, T)].period
                for v in SUPPLIES]
        print(f"supply_error_{name}_cont_c = {supply_error_c(cont, b_local):.4f}")
        print_shape(name, cont, b_local)
    print(f"cold_ratio = {counts[(1.62, 0)] / n27[1.8]:.3f}")
    print_readings(t, {k: (None if k[1] != 27 and pts[k].overflow else n)
                       for k, n in counts.items()}, env.process)
    for T in T_MODEL:
        n = counts[(1.8, T)]
        print(f"model_count = {n_model[T]}")
        print(f"model_count_diff = {abs(n_model[T] - n)}")
        if T != 27:
            print(f"model_conversion_diff_c = {abs(math.log(n_model[T] / n)) / b_local:.4f}")
    if env.process == MAIN_JOB_PROCESS:
        print_main_job(env, t, pts[(1.8, READ_TEMP)], prefix="main_job_")
    print_pair_vds(RUNS)
    if idle:
        print_idle(env, pts[idle])
    if env.process == ENERGY_PROCESS:
        print_energy(t, pts)
    return 0


if __name__ == "__main__":
    bench_main(main, "conversion", (ValueError, OSError))
