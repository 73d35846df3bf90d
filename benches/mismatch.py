"""Bench `mismatch`: one die of a mismatch population, trimmed at 27 C as the tester trims it.

Run once per sample by signoff (rows with `samples`, the kit's tt_mm section, a fixed seed per
sample): the complete core (sensing cell, reference, comparator, ring) with the logic
co-simulated from the RTL, trimmed by model/trim.py (steps 1, 2 and 1'), then read at 27 C.

Prints, per sample:
  wcode, scode       the trimmed codes
  count_trimmed      count at 27 C, 1.8 V, trimmed codes (window 256..512)
  supply_error_c     ln-spread of the 27 C counts over 1.62..1.98 V at the trimmed codes, as
                     temperature: divided by the local slope -d ln N/dT from conversions at
                     22 and 32 C, 1.8 V (the same definition as the conversion bench)
Counts the trim already measured at the trimmed codes are taken from its log, not run twice.
A failed conversion ends the bench non-zero with no figure (design review DR-9).
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, bench_main,  # noqa: E402
                             convert_many)
from benches.conversion import SUPPLIES, T_SLOPE, sim_measure  # noqa: E402
from model import trim as trimmer  # noqa: E402


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"trim: process {env.process} seed {seed} wcode {t.wcode} scode {t.scode} "
          f"count {t.count} in_window {t.in_window}")
    known = {(v, w, s): (n, ovf) for v, w, s, n, ovf in t.log}
    todo = [Conversion(v, 27, t.wcode, t.scode) for v in SUPPLIES
            if (v, t.wcode, t.scode) not in known]
    todo += [Conversion(1.8, T, t.wcode, t.scode) for T in T_SLOPE]
    done = {(c.vdd, c.temp): c for c in convert_many(env, todo)}
    n27 = {}
    for v in SUPPLIES:
        if (v, t.wcode, t.scode) in known:
            n, ovf = known[(v, t.wcode, t.scode)]
        else:
            n, ovf = done[(v, 27)].count, done[(v, 27)].overflow
        if ovf or n < 1:
            raise ConversionFailed(f"27 C point at {v} V overflowed or read zero")
        n27[v] = n
        print(f"point: vdd {v} temp 27 count {n}")
    lo, hi = done[(1.8, T_SLOPE[0])], done[(1.8, T_SLOPE[1])]
    if lo.overflow or hi.overflow or lo.count < 1 or hi.count < 1:
        raise ConversionFailed("slope conversions overflowed or read zero")
    b_local = math.log(lo.count / hi.count) / (T_SLOPE[1] - T_SLOPE[0])
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {t.count}")
    print(f"b_local_per_k = {b_local:.5f}")
    print(f"supply_error_c = {math.log(max(n27.values()) / min(n27.values())) / b_local:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "mismatch")
