"""Bench `supply`: trim at the corner's process (the row judges tt), then the supply current of
one conversion at 27 C, 1.8 V, trimmed codes, with the logic in transistors.

The current is taken in two runs, both averaged from RSTCAP's fall (reset release) to DONE:
  core   the analog core (sensing cell, reference, comparator, ring) in one conversion with the
         logic co-simulated from the RTL, which draws nothing from VDD
  logic  the logic alone as sky130_fd_sc_hd cells, clocked at the ring period measured for that
         conversion by an ideal source through a kit clock buffer fed from VDD (it stands in
         for the ring's edge stage that charges the clock net in the core; the edge stage's own
         current is counted in both runs), CMP rising as many periods after RSTCAP's fall as
         the co-simulated conversion counted
The logic is not clocked by the ring in this bench: ngspice integrated no ring-clocked
gate-level run correctly (ALSIS design failures, "Gate-level logic did not convert in SPICE"); the
edges bench replays the loaded ring's clock into the logic instead.

Prints (row supply_current of the specification):
  idd_core_ua     analog core
  idd_logic_ua    logic as kit cells
  idd_ua          idd_core_ua + idd_logic_ua
  count_cosim     the co-simulated conversion's count
  count_gates     the count of the logic as kit cells, CMP placed from count_cosim
  count_diff      |count_gates - count_cosim|, expected 0
A failed run ends the bench non-zero with no figure (design review DR-9).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.conversion import sim_measure  # noqa: E402
from benches.convlib import (Conversion, ConversionFailed, Env, bench_main,  # noqa: E402
                             convert, convert_logic_alone)
from model import trim as trimmer  # noqa: E402

VDD, TEMP = 1.8, 27


def main() -> int:
    env = Env.from_signoff()
    t = trimmer.trim(sim_measure(env))
    print(f"trim: process {env.process} wcode {t.wcode} scode {t.scode} count {t.count}")
    core = convert(env, Conversion(VDD, TEMP, t.wcode, t.scode, tag="core_idd"),
                   measure_idd=True)
    if core.status != "done":
        raise ConversionFailed(f"supply conversion ended {core.status}")
    logic = convert_logic_alone(env, VDD, TEMP, core.period, t.wcode, t.scode, core.count)
    if logic.status != "done":
        raise ConversionFailed(f"logic run ended {logic.status}")
    print(f"idd_core_ua = {core.idd_ua:.4f}")
    print(f"idd_logic_ua = {logic.idd_ua:.4f}")
    print(f"idd_ua = {core.idd_ua + logic.idd_ua:.4f}")
    print(f"count_cosim = {core.count}")
    print(f"count_gates = {logic.count}")
    print(f"count_diff = {abs(logic.count - core.count)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "supply bench")
