"""Bench `mismatch`: one die of the mismatch population (kit tt_mm, a fixed seed a sample),
trimmed at 27 C as the tester trims it; a failed conversion ends it non-zero with no figure."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import convlib  # noqa: E402
from benches.convlib import Conversion, Env, bench_main  # noqa: E402
from benches.conversion import (T_SLOPE, after_trim, local_slope, sim_measure,  # noqa: E402
                                supply_error_c)
from model import trim as trimmer  # noqa: E402


def main() -> int:
    convlib.BACKGROUND = True
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"trim: process {env.process} seed {seed} wcode {t.wcode} scode {t.scode} "
          f"count {t.count} in_window {t.in_window}")
    # counts the trim already measured at its codes come from its log
    n27, pts = after_trim(env, t, [Conversion(1.8, T, t.wcode, t.scode) for T in T_SLOPE])
    b_local = local_slope(pts[(1.8, T_SLOPE[0])], pts[(1.8, T_SLOPE[1])])
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {t.count}")
    print(f"b_local_per_k = {b_local:.5f}")
    # ln-spread of the 27 C counts over 1.62..1.98 V, over the local slope from 22 and 32 C
    print(f"supply_error_c = {supply_error_c(list(n27.values()), b_local):.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "mismatch")
