"""Bench `supply`: the supply current of one conversion at 27 C, 1.8 V, averaged from reset
release to done, at width code 4 and the highest stack code (the reference's largest sink: an
upper bound over the codes a trim picks; the ramp's length does not enter an average of
currents that the bank does not carry).

  core   the analog core in one conversion, logic co-simulated (it draws nothing from VDD)
  logic  the logic alone as kit cells at that conversion's ring period, through a kit clock
         buffer fed from VDD: a run of 36 counts, whose charge per count over its first 32
         scales the rest to the core's count, and a run of 12 counts at half the step that must
         agree within 2 % (logic_charge); count_window_diff is their counts read back against
         those their ramps ask for
  count  the logic as kit cells over the whole count, CMP placed as many periods after release
         as the core counted, at ngspice's own steps (breakpoints after every edge would take
         about half an hour): count_diff against the co-simulated count
The logic is not clocked by the ring here: no ring-clocked gate-level run integrated correctly
(ALSIS design failures, "Gate-level logic did not convert in SPICE"); bench edges replays the
loaded ring's clock into the logic instead."""
import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (Conversion, ConversionFailed, Env, bench_main,  # noqa: E402
                             convert, convert_logic_alone, logic_charge)
from model import trim as trimmer  # noqa: E402

VDD, TEMP = 1.8, 27
WCODE, SCODE = trimmer.W_START, max(trimmer.SCODES)


def main() -> int:
    env = Env.from_signoff()
    core = convert(env, Conversion(VDD, TEMP, WCODE, SCODE, tag="core_idd", measure_idd=True))
    if core.status != "done":
        raise ConversionFailed(f"supply conversion ended {core.status}")
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        f_q = pool.submit(logic_charge, env, VDD, TEMP, core.period, WCODE, SCODE, core.count)
        f_n = pool.submit(convert_logic_alone, env, VDD, TEMP, core.period, WCODE, SCODE,
                          core.count, step=None, tag="logic_whole")
        logic, whole = f_q.result(), f_n.result()
    if whole.status != "done":
        raise ConversionFailed(f"logic run over the whole count ended {whole.status}")
    print(f"codes: wcode {WCODE} scode {SCODE}")
    print(f"logic: {logic.m_read} counts of {logic.m} and {logic.k_read} of {logic.k} read back, "
          f"{logic.q_count_pc:.5f} pC a count; step check {logic.dev_pre:.2%} before counting, "
          f"{logic.dev_count:.2%} per count")
    print(f"idd_core_ua = {core.idd_ua:.4f}")
    print(f"idd_logic_ua = {logic.idd_ramp_ua:.4f}")
    print(f"idd_ua = {core.idd_ua + logic.idd_ramp_ua:.4f}")
    print(f"count_window_diff = {max(abs(logic.m_read - logic.m), abs(logic.k_read - logic.k))}")
    print(f"count_cosim = {core.count}")
    print(f"count_gates = {whole.count}")
    print(f"count_diff = {abs(whole.count - core.count)}")
    return 0


if __name__ == "__main__":
    bench_main(main, "supply bench")
