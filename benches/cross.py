"""Bench `cross`: a die at the kit's cross process corners (sf, fs), trimmed at 27 C as the
tester trims it, then read at the two ends of the specification's range (design review FC-6).

The same conversions as the conversion bench (model/trim.py steps 1, 2, 1'; the logic
co-simulated from the RTL), on fewer points: the question at sf and fs is whether the codes
reach the window, and whether the trimmed die overflows cold or reads too few counts hot:
  27 C at 1.62, 1.8, 1.98 V   (taken from the trim's own log where it measured them)
  0 C at 1.62 V               the highest count of the nine points (cold, least supply)
  70 C at 1.98 V              the lowest
  22 and 32 C at 1.8 V        the local slope for the supply error, as the conversion bench

Prints count_trimmed, count and overflow at the cold and hot points, supply_error_c and
cold_ratio (N(0 C, 1.62 V) / N(27 C, 1.8 V)). A failed conversion ends the bench non-zero
with no figure (design review DR-9).
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, bench_main,  # noqa: E402
                             convert_many)
from benches.conversion import SUPPLIES, T_SLOPE, sim_measure  # noqa: E402
from model import trim as trimmer  # noqa: E402

ENDS = ((1.62, 0), (1.98, 70))


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print(f"trim: process {env.process} wcode {t.wcode} scode {t.scode} count {t.count} "
          f"in_window {t.in_window}")
    for s, sp in sorted(t.spread.items()):
        slope = t.supply_ln[s] / (SUPPLIES[-1] - SUPPLIES[0])
        print(f"trim: scode {s} spread_ln {sp:.4f} net_supply_slope_pct_per_v {100 * slope:+.2f}")
    known = {(v, w, s): (n, over) for v, w, s, n, over in t.log}
    todo = [Conversion(v, 27, t.wcode, t.scode) for v in SUPPLIES
            if (v, t.wcode, t.scode) not in known]
    todo += [Conversion(v, T, t.wcode, t.scode) for v, T in ENDS]
    todo += [Conversion(1.8, T, t.wcode, t.scode) for T in T_SLOPE]
    pts = {(c.vdd, c.temp): c for c in convert_many(env, todo)}
    n27 = {}
    for v in SUPPLIES:
        n, over = known.get((v, t.wcode, t.scode)) or (pts[(v, 27)].count, pts[(v, 27)].over)
        if over or n < 1:
            raise ConversionFailed(f"27 C point at {v} V overflowed or read zero")
        n27[v] = n
        print(f"point: vdd {v} temp 27 count {n}")
    for v, T in ENDS:
        c = pts[(v, T)]
        print(f"point: vdd {v} temp {T} status {c.status} count {c.count} "
              f"period_ns {c.period * 1e9:.1f}")
    lo, hi = pts[(1.8, T_SLOPE[0])], pts[(1.8, T_SLOPE[1])]
    if lo.overflow or hi.overflow or lo.count < 1 or hi.count < 1:
        raise ConversionFailed("slope conversions overflowed or read zero")
    b_local = math.log(lo.count / hi.count) / (T_SLOPE[1] - T_SLOPE[0])
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {n27[1.8]}")
    for v, T in ENDS:
        print(f"count = {pts[(v, T)].count}")
        print(f"overflow = {1 if pts[(v, T)].overflow else 0}")
    print(f"b_local_per_k = {b_local:.5f}")
    print(f"supply_error_c = {math.log(max(n27.values()) / min(n27.values())) / b_local:.4f}")
    print(f"cold_ratio = {pts[ENDS[0]].count / n27[1.8]:.3f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "cross")
