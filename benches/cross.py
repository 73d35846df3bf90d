"""Bench `cross`: a die at the kit's cross corners (sf, fs), trimmed at 27 C as the tester trims
it, then read at the ends of the range: do the codes reach the window, does the trimmed die
overflow cold or count too few hot, and how far do its points read off by either read-out. A
failed conversion ends it non-zero with no figure."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import Conversion, Env, bench_main  # noqa: E402
from benches.conversion import (after_trim, print_readings, print_trim,  # noqa: E402
                                sim_measure, supply_error_c)
from model import trim as trimmer  # noqa: E402

ENDS = ((1.62, 0), (1.98, 70))   # (vdd, temp): the highest count of the nine points, the lowest


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print_trim(env, t)
    more = [Conversion(v, T, t.wcode, t.scode) for v, T in ENDS]
    n27, pts = after_trim(env, t, more)
    for v, T in ENDS:
        c = pts[(v, T)]
        print(f"point: vdd {v} temp {T} status {c.status} count {c.count} "
              f"period_ns {c.period * 1e9:.1f}")
    # as temperature by the B the die reads with (this process's table entry left out)
    b = trimmer.calibrate(t.count, t.wcode, t.scode, exclude=env.process).b
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {n27[1.8]}")
    for v, T in ENDS:
        print(f"count = {pts[(v, T)].count}")
        print(f"overflow = {1 if pts[(v, T)].overflow else 0}")
    print(f"b_table_per_k = {b:.5f}")
    print(f"supply_error_c = {supply_error_c(list(n27.values()), b):.4f}")
    # N(0 C, 1.62 V) / N(27 C, 1.8 V)
    print(f"cold_ratio = {pts[ENDS[0]].count / n27[1.8]:.3f}")
    points = {(v, 27): n for v, n in n27.items()}
    points.update({(v, T): None if pts[(v, T)].overflow else pts[(v, T)].count for v, T in ENDS})
    print_readings(t, points, env.process)
    return 0


if __name__ == "__main__":
    bench_main(main, "cross", (ValueError, OSError))
