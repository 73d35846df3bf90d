"""Bench `mismatch`: one die of the mismatch population (kit tt_mm, a fixed seed a sample),
trimmed at 27 C as the tester trims it; its supply error as temperature by the B its read-out
takes from the table. A failed conversion ends it non-zero with no figure.
With --read (bench `readings`, make readings) the die is also converted at 0 and 70 C at both
supply ends, and its six points are read in degrees by both read-outs (the committed table,
all entries, as the tester's)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import convlib  # noqa: E402
from benches.convlib import Conversion, ConversionFailed, Env, bench_main  # noqa: E402
from benches.conversion import (after_trim, print_readings, sim_measure,  # noqa: E402
                                supply_error_c)
from model import trim as trimmer  # noqa: E402

READ_POINTS = [(v, T) for T in (0, 70) for v in (1.62, 1.98)]


def main() -> int:
    convlib.BACKGROUND = True
    read = "--read" in sys.argv[1:]
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"trim: process {env.process} seed {seed} wcode {t.wcode} scode {t.scode} "
          f"count {t.count} in_window {t.in_window}")
    # counts the trim already measured at its codes come from its log
    more = [Conversion(v, T, t.wcode, t.scode) for v, T in READ_POINTS] if read else []
    n27, pts = after_trim(env, t, more)
    cal = trimmer.calibrate(t.count, t.wcode, t.scode)
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {t.count}")
    print(f"b_table_per_k = {cal.b:.5f}")
    # ln-spread of the 27 C counts over 1.62..1.98 V, as temperature by the B the die reads with
    print(f"supply_error_c = {supply_error_c(list(n27.values()), cal.b):.4f}")
    if read:
        if not t.in_window:
            print(f"trim: flagged, no width code put the count in the window; read at the "
                  f"nearest, {t.count}")
        counts = {(v, 27): n27[v] for v in (1.62, 1.98)}
        for k in READ_POINTS:
            c = pts[k]
            if c.status != "done" or c.count < 1:
                raise ConversionFailed(f"the point at {k[0]} V, {k[1]} C ended {c.status}")
            counts[k] = c.count
        print_readings(t, counts)
    return 0


if __name__ == "__main__":
    bench_main(main, "mismatch", (ValueError, OSError))
