"""Bench `model`: block simulations -> model -> trim -> the reading's error over 0..70 C and
1.62..1.98 V at the corner's process (rows trim_error, trim_error_3c, untrimmed_error,
resolution).

1. Block simulations (benches/blocks.py; the listed cells through $SIGNOFF_HEADER and
   $SIGNOFF_NETLIST, extracted where drawn) give the model (model/alsis_model.py) its
   parameters at each supply of SUPPLIES and each temperature of T_GRID: I_bank(u) and C_VC(u)
   (sweep), Vstack, VC_rel (release), t_comp (comparator delay on the trip's own slope), the
   ring period, and the comparator's input noise at the trip (.noise, Sparse solver; at T_NOISE
   only, the worst taken). Between
   grid temperatures the model interpolates (cubic in 1/T); T_CHECK are simulated apart and
   compared with the interpolation (interp_check_c).
2. The die is trimmed by model/trim.py (steps 1, 2, 1', the tester's code path) on model counts
   at 27 C, each count exactly as the RTL counts: floor(f_ring·t_trip + 1/2), 8191 and over
   reading as an overflow.
3. Its table entry (model/btable.py) is the die's codes, its count N27 at 27 C, 1.8 V, its own
   best B and delta over the 1 K grid of 0..70 C at the three supplies, and its count at every
   stack code. The entry is written to btable_entry.csv in the run's folder and compared with the
   committed table's row for this process: table_mismatches counts the fields that differ, plus
   one if the committed file is not what model/btable.py writes from its entries.
4. Step 3 with this process's own entry taken out of the committed table (leave-one-out)
   gives B, delta and A; the die then reads every count of the grid. error_c is the worst
   |reading - T| plus three sigma of the comparator noise (trim_error, trim_error_3c). Its terms
   apart, each a worst over the grid:
     curvature_c      the die's continuous 1.8 V counts read with the B and delta that fit them
                      best: the exponential's floor against an Arrhenius-like current
     interpolation_c  the same counts read with the table's B and delta instead
     supply_c         continuous counts at 1.62 and 1.98 V against 1.8 V, read with the table's
     quantisation_c   rounded counts (and the rounded N27 of the trim) against continuous ones
     noise_c          three sigma of the trip's jitter as temperature (noise_sigma_c is one sigma)
   b_error_pct is the table's B against the die's own.
4a. The Arrhenius read-out (step 3a) the same way, leave-one-out: error_arrhenius_c with the
   terms arr_curvature_c, arr_interpolation_c, arr_supply_c, arr_quantisation_c, arr_noise_c
   (the jitter at each noise point over the read-out's local slope E/(T + 273.15)^2), and
   e_error_pct, the table's E against the die's own.
5. error_untrimmed_c: the die read with the typical die's codes and calibration (the committed
   table's tt entry: its codes, N27, B and delta), no trim. resolution_c: 1/(B·N) at 70 C, 1.8 V.
The model against co-simulated conversions is the conversion bench's (model_count_*,
model_conversion_diff_c at 0 and 70 C) and the trip bench's.

With --entry-only (the kit's cross corners sf and fs, signoff/alsis_cross.toml), steps 1 to 3
only: those dice give the table entries beyond the sign-off corners.

Writes model_curves.csv (every grid point: supply, temperature, exact and rounded count, reading
and error) and stack_curve.csv (counts and net supply slope at every stack code, 27 C, trimmed
width) to the run's folder for the datasheet's plots. A failed simulation, a missing table or
an unread value exits non-zero with no figure.
"""
from __future__ import annotations

import concurrent.futures as cf
import csv
import math
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import blocks  # noqa: E402
from benches.convlib import WORKERS, ConversionFailed, Env, abort_all, bench_main  # noqa: E402
from model import alsis_model as model  # noqa: E402
from model import btable  # noqa: E402
from model import trim as trimmer  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
T_GRID = (0, 9, 18, 27, 36, 45, 54, 62, 70)     # block simulations; cubic in 1/T between
T_CHECK = (14, 50)                              # simulated apart: the interpolation's check
T_READ = tuple(range(0, 71))                    # the reading's grid, 1 K
T_NOISE = (0, 27, 70)                           # the comparator's noise: the range's ends and
                                                # the trim point
DU = 0.02                 # sweep grid in u, V (trip bench: 10 mV trapezoids read 0.022 % of the
                          # ramp time from 2.5 mV; 20 mV, about 0.09 %, 0.012 C as temperature)
U_LO = 0.3                # sweep from here: the ramp ends at Vstack >= 0.6 V at every code
TCOMP_STEPS = 1000        # t_comp's largest step, ramp / 1000: the same t_comp to 6 digits as
                          # /4000 and /500 at tt, 27 C, 1.8 V, and 0.03 % apart at 0 C, 1.62 V
N_MAX = 8191              # the counter stops here with overflow
NOISE_SIGMAS = 3


class Blocks:
    """Block simulations of one process, each run once (memoised) and side by side."""

    def __init__(self, env: Env):
        self.env = env
        self.pool = cf.ThreadPoolExecutor(max_workers=WORKERS)
        self.futs: dict = {}
        self.lock = threading.Lock()

    def _sim(self, key: tuple, fn, *args) -> cf.Future:
        with self.lock:
            if key not in self.futs:
                folder = self.env.rundir / "_".join(str(k) for k in key)
                self.futs[key] = self.pool.submit(fn, self.env, folder, *args)
            return self.futs[key]

    def sweep(self, v, t, w, s):
        return self._sim(("sweep", v, t, w, s), blocks.sweep, v, t, w, s, DU, U_LO)

    def release(self, v, t, w, s):
        return self._sim(("release", v, t, w, s), blocks.release, v, t, w, s)

    def ring(self, v, t):
        return self._sim(("ring", v, t), blocks.ring, v, t)

    def vstacks(self, v, t):
        return self._sim(("vstacks", v, t), blocks.vstacks, v, t)

    def tcomp(self, v, t, s, vref, slope):
        return self._sim(("tcomp", v, t, s, f"{slope:.6g}"), blocks.comp_delay, v, t, s, vref,
                         slope, TCOMP_STEPS)

    def noise(self, v, t, s, f_lo, f_hi):
        return self._sim(("noise", v, t, s), blocks.comp_noise, v, t, s, f_lo, f_hi)

    def prefetch(self, cases: list[tuple[float, float, int, int]]) -> None:
        """Starts the first simulations of Points that will be asked for later."""
        for c in cases:
            self.sweep(*c), self.release(*c), self.ring(c[0], c[1])

    def points(self, cases: list[tuple[float, float, int, int]]) -> dict:
        """model.Point at each (vdd, temp, wcode, scode), simulations side by side."""
        firsts = [(self.sweep(*c), self.release(*c), self.ring(c[0], c[1])) for c in cases]
        wait_all([f for trio in firsts for f in trio])
        later = []
        for (v, t, w, s), (fs, _, _) in zip(cases, firsts):
            tab, vstack = fs.result()
            later.append(self.tcomp(v, t, s, v - vstack, tab.slope_at(vstack)))
        wait_all(later)
        out = {}
        for c, (fs, fr, fg), ft in zip(cases, firsts, later):
            tab, vstack = fs.result()
            out[c] = model.Point(tab, vstack, fr.result(), blocks.T_VCREL, ft.result(),
                                 1 / fg.result())
        return out


def wait_all(futs: list[cf.Future]) -> None:
    """Waits for every future; the first failure ends the bench's other runs and is raised."""
    cf.wait(futs, return_when=cf.FIRST_EXCEPTION)
    for f in futs:
        if f.done() and f.exception():
            abort_all()
            raise f.exception()
    cf.wait(futs)


def clamp(n: int) -> tuple[int, bool]:
    """The counter's reading of a model count: it stops at N_MAX with overflow."""
    return (N_MAX, True) if n >= N_MAX else (n, False)


class Die:
    """The model of one die at fixed codes over the supplies and the reading's grid."""

    def __init__(self, bl: Blocks, w: int, s: int, temps=T_GRID):
        self.w, self.s = w, s
        cases = [(v, t, w, s) for v in SUPPLIES for t in temps]
        pts = bl.points(cases)
        self.grid = {v: [pts[(v, t, w, s)] for t in temps] for v in SUPPLIES}
        self.temps = temps
        self._cache: dict = {}

    def point(self, v: float, t: float) -> model.Point:
        if (v, t) not in self._cache:
            self._cache[(v, t)] = model.point_at(t, self.temps, self.grid[v])
        return self._cache[(v, t)]

    def exact(self, v: float, t: float) -> float:
        return self.point(v, t).count_exact(v)

    def count(self, v: float, t: float) -> int:
        return clamp(self.point(v, t).count(v))[0]


def model_measure(bl: Blocks):
    """The trim's measure(): model counts at 27 C."""
    def measure(points):
        pts = bl.points([(v, 27, w, s) for v, w, s in points])
        return [clamp(pts[(v, 27, w, s)].count(v)) for v, w, s in points]
    return measure


def own_fit(die: Die, n27: int) -> tuple[float, float, float]:
    """The die's own best B and delta over the whole grid, rounded counts (the table entry)."""
    pts = [(t, die.count(v, t)) for v in SUPPLIES for t in T_READ]
    return model.fit_b_delta(pts, n27)


def own_fit_e(die: Die, n27: int) -> tuple[float, float, float]:
    """The die's own best E and delta of the Arrhenius read-out, rounded counts."""
    pts = [(t, die.count(v, t)) for v in SUPPLIES for t in T_READ]
    return model.fit_e_delta(pts, n27)


def stack_curve(bl: Blocks, die: Die, folder: Path) -> list[float]:
    """The die's 27 C counts at every stack code (trimmed width; Vstack of each code from the
    reference, t_comp at each code's slope; I_bank and C_VC of the trimmed codes' sweep), its
    net supply slope per code (stack_curve.csv); returns ln N27(s) - ln N27(S_REF) at 1.8 V."""
    vs = {v: bl.vstacks(v, 27) for v in SUPPLIES}
    wait_all(list(vs.values()))
    base = {v: die.point(v, 27) for v in SUPPLIES}
    tcs = {(v, s): bl.tcomp(v, 27, s, v - vs[v].result()[s],
                            base[v].tab.slope_at(vs[v].result()[s]))
           for v in SUPPLIES for s in trimmer.SCODES}
    wait_all(list(tcs.values()))
    n = {}
    for (v, s), f in tcs.items():
        p = base[v]
        q = model.Point(p.tab, vs[v].result()[s], p.vc_rel, p.t_rel, f.result(), p.f_ring)
        n[(v, s)] = q.count_exact(v)
    with open(folder / "stack_curve.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["scode", "count_1v62", "count_1v80", "count_1v98", "net_slope_pct_per_v"])
        for s in trimmer.SCODES:
            slope = 100 * math.log(n[(1.98, s)] / n[(1.62, s)]) / (1.98 - 1.62)
            w.writerow([s, f"{n[(1.62, s)]:.2f}", f"{n[(1.8, s)]:.2f}", f"{n[(1.98, s)]:.2f}",
                        f"{slope:.3f}"])
            print(f"stack: scode {s} vstack_1v8 {vs[1.8].result()[s]:.4f} "
                  f"net_supply_slope_pct_per_v {slope:+.2f}")
    ref = math.log(n[(1.8, btable.S_REF)])
    return [math.log(n[(1.8, s)]) - ref for s in trimmer.SCODES]


def compare_entry(entry: btable.Entry, table: btable.Table | None) -> int:
    """Fields of the rebuilt entry that differ from the committed table's row."""
    if table is None:
        return len(btable.FIELDS)
    try:
        committed = table.entry(entry.process)
    except KeyError:
        print(f"table: no committed entry for {entry.process}")
        return len(btable.FIELDS)
    diff = [(f, a, b) for f, a, b in zip(btable.FIELDS, entry.row(), committed.row()) if a != b]
    for f, a, b in diff:
        print(f"table: {f} rebuilt {a} committed {b}")
    # the file as a whole: what its generator writes from the committed entries (the choice of
    # key and interpolation, the header)
    if btable.generate(table.entries)[0] != btable.TABLE.read_text():
        print("table: the committed file is not what model/btable.py writes from its entries")
        return len(diff) + 1
    return len(diff)


def error_terms(die: Die, rd, cal, cal_x, own_x) -> tuple[float, float, float, dict]:
    """The reading's terms by the read-out rd (a worst over the grid each) and its errors:
    interpolation (the table's constants against the die's own, continuous 1.8 V counts), supply
    (continuous counts at 1.62 and 1.98 V against 1.8 V), quantisation (rounded against
    continuous), and every rounded count's reading less T."""
    interp = max(abs(rd(die.exact(1.8, T), cal_x) - rd(die.exact(1.8, T), own_x)) for T in T_READ)
    supply = max(abs(rd(die.exact(v, T), cal_x) - rd(die.exact(1.8, T), cal_x))
                 for v in SUPPLIES for T in T_READ)
    quant = max(abs(rd(die.count(v, T), cal) - rd(die.exact(v, T), cal_x))
                for v in SUPPLIES for T in T_READ)
    errs = {(v, T): rd(die.count(v, T), cal) - T for v in SUPPLIES for T in T_READ}
    return interp, supply, quant, errs


def write_curves(path: Path, process: str, die: Die, rd, cal, errs: dict) -> None:
    """Every grid point: supply, temperature, exact and rounded count, reading and error."""
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["process", "vdd", "temp", "count_exact", "count", "reading_c", "error_c"])
        for v in SUPPLIES:
            for T in T_READ:
                w.writerow([process, v, T, f"{die.exact(v, T):.3f}", die.count(v, T),
                            f"{rd(die.count(v, T), cal):.3f}", f"{errs[(v, T)]:.3f}"])


def main() -> int:
    env = Env.from_signoff()
    entry_only = "--entry-only" in sys.argv[1:]
    bl = Blocks(env)
    try:
        return run(env, bl, entry_only)
    except BaseException:
        abort_all()
        raise
    finally:
        bl.pool.shutdown(wait=False, cancel_futures=True)


def run(env: Env, bl: Blocks, entry_only: bool) -> int:
    for v in SUPPLIES:                  # the ring does not depend on the codes: start it now
        for T in T_GRID:
            bl.ring(v, T)
    # 2. trim on model counts
    t = trimmer.trim(model_measure(bl))
    print(f"trim: process {env.process} wcode {t.wcode} scode {t.scode} count {t.count} "
          f"in_window {t.in_window}")
    try:
        table = btable.read()
    except (OSError, ValueError) as e:
        print(f"table: {e}")
        table = None
    later = [(1.8, T, t.wcode, t.scode) for T in T_CHECK]
    if table is not None and not entry_only and "tt" in {e.process for e in table.entries}:
        tt = table.entry("tt")
        later += [(v, T, tt.wcode, tt.scode) for v in SUPPLIES for T in T_GRID]
    bl.prefetch([(v, T, t.wcode, t.scode) for v in SUPPLIES for T in T_GRID])
    if not entry_only:
        bl.prefetch(later)
    die = Die(bl, t.wcode, t.scode)
    n27 = die.count(1.8, 27)
    if n27 != t.count:
        raise ConversionFailed(f"the die's 27 C count {n27} is not the trim's {t.count}")

    # 3. the table entry
    b_own, d_own, e_own = own_fit(die, n27)
    ea_own, da_own, ea_err = own_fit_e(die, n27)
    ln_s = stack_curve(bl, die, env.rundir)
    entry = btable.Entry(env.process, t.wcode, t.scode, n27, b_own, d_own, ea_own, da_own, ln_s)
    with open(env.rundir / "btable_entry.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(btable.FIELDS)
        w.writerow(entry.row())
    print(f"wcode = {t.wcode}")
    print(f"scode = {t.scode}")
    print(f"count_trimmed = {n27}")
    print(f"b_own_per_k = {b_own:.6f}")
    print(f"delta_own_c = {d_own:.4f}")
    print(f"error_own_c = {e_own:.4f}")
    print(f"e_own_k = {ea_own:.2f}")
    print(f"delta_e_own_c = {da_own:.4f}")
    print(f"error_arrhenius_own_c = {ea_err:.4f}")
    mismatches = compare_entry(entry, table)
    if table is None:
        raise ConversionFailed("no committed B table to judge this die by (make btable)")
    print(f"table_mismatches = {mismatches}")
    if entry_only:
        return 0

    # 4. step 3 leave-one-out, and the reading's error with its terms
    cal = trimmer.calibrate(n27, t.wcode, t.scode, table, exclude=env.process)
    print(f"key = {cal.key:.5f}")
    print(f"b_table_per_k = {cal.b:.6f}")
    print(f"delta_table_c = {cal.delta:.4f}")
    print(f"b_error_pct = {100 * (cal.b / b_own - 1):.3f}")
    n27x = die.exact(1.8, 27)
    cal_x = trimmer.Calibration.of(n27x, cal.b, cal.delta, cal.key)
    b_c, d_c, curvature = model.fit_b_delta([(T, die.exact(1.8, T)) for T in T_READ], n27x)
    own_x = trimmer.Calibration.of(n27x, b_c, d_c, cal.key)
    interp, supply, quant, errs = error_terms(die, trimmer.reading, cal, cal_x, own_x)
    (v_w, t_w), e_w = max(errs.items(), key=lambda kv: abs(kv[1]))

    # noise at the grid temperatures, over the band a decision sees: 1/t_trip .. 1/(2 t_comp)
    nz = {(v, T): bl.noise(v, T, t.scode, 1 / die.point(v, T).t_trip(v),
                           1 / (2 * die.point(v, T).t_comp)) for v in SUPPLIES for T in T_NOISE}
    wait_all(list(nz.values()))
    sig = {k: model.jitter_temp(f.result(), die.point(*k), k[0], cal.b) for k, f in nz.items()}
    sigma = max(sig.values())
    noise = NOISE_SIGMAS * sigma
    for (v, T), f in sorted(nz.items()):
        print(f"noise: vdd {v} temp {T} vn_uv {f.result() * 1e6:.2f} "
              f"sigma_mc {sig[(v, T)] * 1e3:.3f}")

    write_curves(env.rundir / "model_curves.csv", env.process, die, trimmer.reading, cal, errs)

    # interpolation check: T_CHECK simulated apart, against the cubic in 1/T
    chk = bl.points([(1.8, T, t.wcode, t.scode) for T in T_CHECK])
    icheck = max(abs(math.log(die.exact(1.8, T) / chk[(1.8, T, t.wcode, t.scode)]
                              .count_exact(1.8))) / cal.b for T in T_CHECK)

    # 5. untrimmed: the typical die's codes and calibration
    tt = table.entry("tt")
    die_tt = die if (tt.wcode, tt.scode) == (t.wcode, t.scode) else Die(bl, tt.wcode, tt.scode)
    cal_tt = trimmer.Calibration.of(tt.n27, tt.b, tt.delta, float("nan"))
    untrimmed = max(abs(trimmer.reading(die_tt.count(v, T), cal_tt) - T)
                    for v in SUPPLIES for T in T_READ)
    n70 = die.count(1.8, 70)
    resolution = 1 / (cal.b * n70)

    print(f"worst: vdd {v_w} temp {t_w} error_c {e_w:+.4f}")
    print(f"curvature_c = {curvature:.4f}")
    print(f"interpolation_c = {interp:.4f}")
    print(f"supply_c = {supply:.4f}")
    print(f"quantisation_c = {quant:.4f}")
    print(f"noise_sigma_c = {sigma:.5f}")
    print(f"noise_c = {noise:.4f}")
    print(f"interp_check_c = {icheck:.4f}")
    print(f"error_no_noise_c = {abs(e_w):.4f}")
    print(f"error_c = {abs(e_w) + noise:.4f}")
    print(f"error_untrimmed_c = {untrimmed:.4f}")
    print(f"count_70c = {n70}")
    print(f"resolution_c = {resolution:.4f}")
    arrhenius(env, die, t, table, n27, nz, ea_own)

    return 0


def arrhenius(env: Env, die: Die, t: trimmer.Trim, table: btable.Table, n27: int, nz: dict,
              e_own: float) -> None:
    """4a: the Arrhenius read-out, leave-one-out, and its terms (each a worst over the grid)."""
    rd = trimmer.reading_arrhenius
    cal = trimmer.calibrate_arrhenius(n27, t.wcode, t.scode, table, exclude=env.process)
    n27x = die.exact(1.8, 27)
    cal_x = trimmer.Arrhenius.of(n27x, cal.e, cal.delta, cal.key)
    e_c, d_c, curvature = model.fit_e_delta([(T, die.exact(1.8, T)) for T in T_READ], n27x)
    own_x = trimmer.Arrhenius.of(n27x, e_c, d_c, cal.key)
    interp, supply, quant, errs = error_terms(die, rd, cal, cal_x, own_x)
    (v_w, t_w), e_w = max(errs.items(), key=lambda kv: abs(kv[1]))
    sigma = max(model.jitter_temp(f.result(), die.point(v, T), v, cal.e / (T + trimmer.KELVIN) ** 2)
                for (v, T), f in nz.items())
    write_curves(env.rundir / "model_curves_arrhenius.csv", env.process, die, rd, cal, errs)
    print(f"arrhenius: key {cal.key:.5f} E {cal.e:.2f} K delta {cal.delta:+.4f} C from the table; "
          f"worst at vdd {v_w} temp {t_w}: {e_w:+.4f} C")
    print(f"e_table_k = {cal.e:.2f}")
    print(f"delta_e_table_c = {cal.delta:.4f}")
    print(f"e_error_pct = {100 * (cal.e / e_own - 1):.3f}")
    print(f"arr_curvature_c = {curvature:.4f}")
    print(f"arr_interpolation_c = {interp:.4f}")
    print(f"arr_supply_c = {supply:.4f}")
    print(f"arr_quantisation_c = {quant:.4f}")
    print(f"arr_noise_c = {NOISE_SIGMAS * sigma:.4f}")
    print(f"error_arrhenius_no_noise_c = {abs(e_w):.4f}")
    print(f"error_arrhenius_c = {abs(e_w) + NOISE_SIGMAS * sigma:.4f}")


if __name__ == "__main__":
    bench_main(main, "model bench", (ValueError, KeyError))
