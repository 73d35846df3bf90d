"""Bench `typical`, the README's main job: one conversion at the corner's supply and
temperature with the mid codes (width 4, stack 3), logic co-simulated from the RTL.

Prints the ring period, how the conversion ended and its count. The reading in degrees needs
the B table of the trim's step 3, which is not built yet (signoff/pending), so the reading
printed is the count.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import Conversion, Env, bench_main, convert  # noqa: E402


def main() -> int:
    env = Env.from_signoff()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    c = convert(env, Conversion(vdd, temp, 4, 3, tag="typical"))
    print(f"typical: process {env.process} vdd {vdd} temp {temp} wcode 4 scode 3 "
          f"status {c.status} done at {c.t_done * 1e3:.4f} ms")
    print(f"ring_period_us = {c.period * 1e6:.4f}")
    print(f"count = {c.count}")
    print(f"overflow = {1 if c.overflow else 0}")
    return 0


if __name__ == "__main__":
    bench_main(main, "conversion")
