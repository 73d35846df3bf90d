"""Bench `typical`, the main job: a die trimmed at 27 C, one conversion at 50 C read in degrees
(step 3 from the committed B table, all entries, as the tester's)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.conversion import (READ_TEMP, print_main_job, print_trim,  # noqa: E402
                                sim_measure)
from benches.convlib import Conversion, Env, bench_main, convert  # noqa: E402
from model import trim as trimmer  # noqa: E402


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print_trim(env, t)
    c = convert(env, Conversion(1.8, READ_TEMP, t.wcode, t.scode, tag="main_job"))
    print(f"ring_period_us = {c.period * 1e6:.4f}")
    print_main_job(env, t, c)
    return 0


if __name__ == "__main__":
    bench_main(main, "typical", (ValueError, OSError))
