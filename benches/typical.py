"""Bench `typical`, the README's main job: a die at the corner's process trimmed at 27 C as the
tester trims it, then one conversion at READ_TEMP read in degrees.

1. Trim (model/trim.py steps 1, 2, 1'): co-simulated conversions at 27 C, as the conversion
   bench's trim (benches/conversion.sim_measure).
2. Step 3 (model/trim.calibrate): B and delta from the committed B table (model/btable.csv, all
   entries: the tester's table) at the die's key; ln A = ln N27 + B·(27 + delta).
3. One conversion at READ_TEMP and 1.8 V with the trimmed codes, logic co-simulated from the RTL;
   the host's reading T = (ln A - ln N)/B.

Prints the trim, the conversion's count, reading_c beside temp_c (the simulated temperature) and
reading_error_c = reading - temperature. A failed conversion or a missing table exits non-zero
with no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.conversion import print_trim, sim_measure  # noqa: E402
from benches.convlib import Conversion, ConversionFailed, Env, bench_main, convert  # noqa: E402
from model import trim as trimmer  # noqa: E402

READ_TEMP = 50.0          # C: a temperature away from the trim's 27 C and off every grid point
VDD = 1.8


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print_trim(env, t)
    if not t.in_window:
        raise ConversionFailed(f"no width code put the count in the window ({t.count})")
    cal = trimmer.calibrate(t.count, t.wcode, t.scode)
    c = convert(env, Conversion(VDD, READ_TEMP, t.wcode, t.scode, tag="typical"))
    if c.status != "done":
        raise ConversionFailed(f"the conversion at {READ_TEMP} C ended {c.status}")
    reading = trimmer.reading(c.count, cal)
    print(f"typical: process {env.process} trimmed at 27 C: wcode {t.wcode} scode {t.scode} "
          f"N27 {t.count}; B {cal.b:.5f} /K, delta {cal.delta:+.3f} C from the table")
    print(f"typical: conversion at {READ_TEMP:g} C, {VDD} V: status {c.status}, count {c.count}, "
          f"done at {c.t_done * 1e3:.4f} ms; reads {reading:.2f} C")
    print(f"ring_period_us = {c.period * 1e6:.4f}")
    print(f"count = {c.count}")
    print(f"overflow = {1 if c.overflow else 0}")
    print(f"temp_c = {READ_TEMP:g}")
    print(f"reading_c = {reading:.3f}")
    print(f"reading_error_c = {reading - READ_TEMP:+.3f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "typical", (ValueError, OSError))
