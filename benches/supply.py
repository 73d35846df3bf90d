"""Bench `supply`: trim at the corner's process (the row judges tt), then one conversion at
27 C, 1.8 V with the logic as sky130_fd_sc_hd cells in SPICE, fed from the same supply as the
analog core.

Prints (row supply_current of the specification):
  idd_ua          supply current averaged from reset release to done, logic in transistors
  count_gates     that conversion's count
  count_cosim     the co-simulated conversion's count at the same codes
  count_diff      |count_gates - count_cosim|, expected within one
A failed conversion ends the bench non-zero with no figure (design review DR-9).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.conversion import sim_measure  # noqa: E402
from benches.convlib import Conversion, ConversionFailed, Env, convert, convert_many  # noqa: E402
from model import trim as trimmer  # noqa: E402


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print(f"trim: process {env.process} wcode {t.wcode} scode {t.scode} count {t.count}")
    (cos,) = convert_many(env, [Conversion(1.8, 27, t.wcode, t.scode)])
    gat = convert(env, Conversion(1.8, 27, t.wcode, t.scode, tag="gates"), logic="gates",
                  measure_idd=True)
    if gat.status != "done" or cos.status != "done":
        raise ConversionFailed(f"supply conversion ended {gat.status}/{cos.status}")
    print(f"idd_ua = {gat.idd_ua:.4f}")
    print(f"count_gates = {gat.count}")
    print(f"count_cosim = {cos.count}")
    print(f"count_diff = {abs(gat.count - cos.count)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConversionFailed as e:
        print(f"conversion failed: {e}", file=sys.stderr)
        sys.exit(1)
