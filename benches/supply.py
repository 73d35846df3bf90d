"""Bench `supply`: the supply current of one conversion at 27 C, 1.8 V, averaged from reset
release to done, at width code 4 and the highest stack code (the reference's largest sink: an
upper bound over the codes a trim picks; the ramp's length does not enter an average of
currents that the bank does not carry).

  core   the analog core in one conversion, logic co-simulated (it draws nothing from VDD)
  logic  the logic alone as kit cells at that conversion's ring period, through a kit clock
         buffer fed from VDD, CMP placed as many periods after release as the core counted
The logic is not clocked by the ring here: no ring-clocked gate-level run integrated correctly
(ALSIS design failures, "Gate-level logic did not convert in SPICE"); bench edges replays the
loaded ring's clock into the logic instead."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, bench_main,  # noqa: E402
                             convert, convert_logic_alone)
from model import trim as trimmer  # noqa: E402

VDD, TEMP = 1.8, 27
WCODE, SCODE = trimmer.W_START, max(trimmer.SCODES)


def main() -> int:
    env = Env.from_signoff()
    core = convert(env, Conversion(VDD, TEMP, WCODE, SCODE, tag="core_idd"), measure_idd=True)
    if core.status != "done":
        raise ConversionFailed(f"supply conversion ended {core.status}")
    logic = convert_logic_alone(env, VDD, TEMP, core.period, WCODE, SCODE, core.count)
    if logic.status != "done":
        raise ConversionFailed(f"logic run ended {logic.status}")
    print(f"codes: wcode {WCODE} scode {SCODE}")
    print(f"idd_core_ua = {core.idd_ua:.4f}")
    print(f"idd_logic_ua = {logic.idd_ua:.4f}")
    print(f"idd_ua = {core.idd_ua + logic.idd_ua:.4f}")
    print(f"count_cosim = {core.count}")
    print(f"count_gates = {logic.count}")
    print(f"count_diff = {abs(logic.count - core.count)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "supply bench")
