"""Bench `steps`: the count step between adjacent width codes on one die (kit tt_mm, a fixed seed a
sample), from the bank current at u = VDD - VC = 0.72 V and C_VC at every code of one run.
With --table VALUES_CSV it prints the population's figures per pair from `make steps`' rows."""
import csv
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.blocks import F_AC, TOL_DC, fixture, spice  # noqa: E402
from benches.convlib import ConversionFailed, Env, bench_main, results  # noqa: E402

U = 0.72                      # u = VDD - VC
SCODE = 8                     # the reference's code for the comparator's bias (the trip bench's)
CODES = range(11)             # width code k: segment 0 and segments 1..k, 2^k units
PAIRS = range(10)             # pair k: codes k and k + 1
USED = (0, 1, 3, 4, 6, 7, 9)  # pairs next to the codes the corners trim at (fs 0, ff 1, tt 4, ss 7, sf 10)
STEP_HIGH = 2.2
DRIFT = 1e-9                  # code 0's current before and after the other codes, relative


def deck(env: Env, vdd: float, temp: float) -> str:
    """One die: the sensing cell on VC loaded by the comparator, u held by Vu; every code by alter,
    then code 0 again."""
    segn = " ".join(f"seg{i}" for i in range(1, 11))
    lines = []
    for k in [*CODES, 0]:
        tag = "again" if len(lines) == len(CODES) else str(k)
        alters = "".join(f"alter vseg{i} dc = {vdd if i <= k else 0}\n" for i in range(1, 11))
        lines.append(alters + f"""op
let ib = i(vm)
echo "RESULT i{tag}=$&ib"
ac lin 1 {F_AC} {F_AC}
let c = -imag(i(vu)) / (2 * pi * {F_AC})
echo "RESULT c{tag}=$&c"
""")
    return ("* ALSIS steps: bank current and C_VC at every width code\n" + TOL_DC +
            fixture(env, vdd, temp, 0, SCODE, sense=False) +
            f"Vrst rst 0 0\nVu vdd vc dc {U} ac 1\nVm vcs vc 0\n"
            f"Xsense vdd 0 rst {segn} vcs alsis_sense\n"
            ".control\nset num_threads=1\n" + "".join(lines) + ".endc\n.end\n")


def gap(r: float) -> float:
    """Share of the octave that no code covers: the die's count at code k lies uniformly in log2
    over an octave; above 512 at code k and below 256 at k + 1 needs log2 N_k in (9, 8 + log2 r)."""
    return max(0.0, math.log2(r) - 1.0)


def die() -> int:
    env = Env.from_signoff()
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    log = spice(deck(env, vdd, temp), env.rundir, "steps")
    keys = [f"{q}{k}" for k in CODES for q in "ic"] + ["iagain", "cagain"]
    v = results(log, *keys)
    i = [v[f"i{k}"] for k in CODES]
    c = [v[f"c{k}"] for k in CODES]
    if min(i) <= 0 or min(c) <= 0:
        raise ConversionFailed(f"a bank current or C_VC is not positive: {i} {c}")
    if any(b <= a for a, b in zip(i, i[1:])):
        raise ConversionFailed(f"the bank current does not rise with the code: {i}")
    drift = abs(v["iagain"] / i[0] - 1)
    if drift > DRIFT:
        raise ConversionFailed(f"code 0 drew {i[0]} A first and {v['iagain']} A last: the draw moved")
    print(f"die: seed {os.environ.get('SIGNOFF_SEED', 'none')} vdd {vdd} temp {temp} u {U} "
          f"scode {SCODE}")
    print(f"draw_drift = {drift:.3e}")
    for k in CODES:
        print(f"ib_pa_c{k} = {i[k] * 1e12:.6g}")
        print(f"cvc_ff_c{k} = {c[k] * 1e15:.6g}")
    for k in PAIRS:
        r = (c[k] / i[k]) / (c[k + 1] / i[k + 1])
        print(f"ratio_k{k} = {r:.6f}")
        print(f"ratio_i_k{k} = {i[k + 1] / i[k]:.6f}")
        print(f"above_pct_k{k} = {100 if r > STEP_HIGH else 0}")
        print(f"gap_pct_k{k} = {100 * gap(r):.5f}")
    return 0


def table(path: Path) -> int:
    """The rows' statistics per pair, and the worst mean gap over the pairs the corners use."""
    with open(path, newline="") as f:
        rows = {r[0]: r for r in csv.reader(f) if r}
    stat = {}
    for k in PAIRS:
        for q in ("ratio_mean", "ratio_sigma", "current_mean", "current_sigma", "above_pct",
                  "gap_pct"):
            name = f"steps_{q}_k{k}"
            if name not in rows:
                raise ConversionFailed(f"{path} has no row {name}")
            stat[q, k] = float(rows[name][2])
    n = rows["steps_gap_pct_k0"][1]
    print(f"population: {n}")
    print("pair   count ratio     current ratio   >2.2 %  gap %")
    for k in PAIRS:
        print(f"{k:2d}-{k + 1:<2d} {stat['ratio_mean', k]:7.4f} {stat['ratio_sigma', k]:7.4f} "
              f"{stat['current_mean', k]:7.4f} {stat['current_sigma', k]:7.4f} "
              f"{stat['above_pct', k]:7.2f} {stat['gap_pct', k]:7.3f}" + " used" * (k in USED))
    for k in PAIRS:
        print(f"steps.ratio_mean_k{k} = {stat['ratio_mean', k]:.5f}")
        print(f"steps.ratio_sigma_k{k} = {stat['ratio_sigma', k]:.5f}")
        print(f"steps.current_mean_k{k} = {stat['current_mean', k]:.5f}")
        print(f"steps.current_sigma_k{k} = {stat['current_sigma', k]:.5f}")
        print(f"steps.above_pct_k{k} = {stat['above_pct', k]:.3f}")
        print(f"steps.gap_pct_k{k} = {stat['gap_pct', k]:.4f}")
    worst = max(USED, key=lambda k: stat["gap_pct", k])
    print(f"steps.gap_pct_worst = {stat['gap_pct', worst]:.4f}")
    print(f"steps.gap_worst_pair = {worst}")
    return 0


def main() -> int:
    if sys.argv[1:2] == ["--table"]:
        if len(sys.argv) != 3:
            raise ConversionFailed("--table takes the path of spec/values.csv")
        return table(Path(sys.argv[2]))
    return die()


if __name__ == "__main__":
    bench_main(main, "steps", (ValueError, OSError, KeyError))
