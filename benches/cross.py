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
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import Conversion, Env, bench_main  # noqa: E402
from benches.conversion import (T_SLOPE, after_trim, local_slope, print_trim,  # noqa: E402
                                sim_measure, supply_error_c)
from model import trim as trimmer  # noqa: E402

ENDS = ((1.62, 0), (1.98, 70))


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print_trim(env, t)
    more = [Conversion(v, T, t.wcode, t.scode) for v, T in ENDS]
    more += [Conversion(1.8, T, t.wcode, t.scode) for T in T_SLOPE]
    n27, pts = after_trim(env, t, more)
    for v, T in ENDS:
        c = pts[(v, T)]
        print(f"point: vdd {v} temp {T} status {c.status} count {c.count} "
              f"period_ns {c.period * 1e9:.1f}")
    b_local = local_slope(pts[(1.8, T_SLOPE[0])], pts[(1.8, T_SLOPE[1])])
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {n27[1.8]}")
    for v, T in ENDS:
        print(f"count = {pts[(v, T)].count}")
        print(f"overflow = {1 if pts[(v, T)].overflow else 0}")
    print(f"b_local_per_k = {b_local:.5f}")
    print(f"supply_error_c = {supply_error_c(list(n27.values()), b_local):.4f}")
    print(f"cold_ratio = {pts[ENDS[0]].count / n27[1.8]:.3f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "cross")
