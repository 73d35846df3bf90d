"""Block simulations that give the conversion model (model/alsis_model.py) its parameters, shared
by the trip bench (fixed mid codes) and the model bench (every code the trim asks for).

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the listed cells, extracted where
drawn) and runs at one supply and temperature; EN is high, RST low unless said:
  sweep     alsis_sense loaded by alsis_comp, alsis_ref biasing the comparator; VC forced from
            VDD by a source Vu (u = VDD - VC): a DC sweep of u gives I_bank(u), the net current
            into VC; an ac run at each DC point gives C_VC(u) = dQ/dV of everything on VC;
            Vstack = VDD - VREF at the operating point
  vstacks   alsis_ref and alsis_comp: Vstack = VDD - VREF at every stack code
  release   the sweep's blocks, RST falling in 10 ns: VC_rel, VC a time T_VCREL after the release
  tcomp     alsis_ref and alsis_comp, INP on an ideal ramp of the trip's own slope from
            VREF - 0.1 V: the delay from the ramp crossing VREF to OUT at VDD/2
  noise     alsis_ref and alsis_comp at the trip: INP - INN set where OUT stands at VDD/2 (DC
            sweep), then .noise with the Sparse solver (KLU breaks .noise on the comparator):
            the input-referred noise integrated over a band the caller gives
  ring      alsis_ring alone: the period (benches/convlib.ring_period, the conversions' own)

Tolerances: the bank current is tens of pA at 0 C, so every deck runs at gmin = 1e-18 (the
kit's junctions carry gmin: at the default 1e-12 S each pfet of the bank adds about 1 pA per
volt of u; the trip transient ran 2.8 % short at 27 C with it) and gshunt = 1e-15 (1 fA per volt
on a node, 2e-5 of the ramp time at 27 C). The DC runs use abstol = 1e-18 and reltol = 1e-5: at
reltol = 1e-6 the operating points with the reference and the comparator fail at 0 C and fall
back to a pseudo-transient whose end point is not converged (13 nA left in Vu), and at 27 C
1e-5 and 1e-6 give the same I_bank to 6 digits. A fallback to a pseudo-transient fails the run.
rshunt = 1e15 (1 fA per volt from every node to ground): with the second cut's comparator and
reference, 17 of the 729 operating points of the small-signal loop at tt, 0 C found no DC
solution from scratch; with it all converge, and I_bank moves by 0.06 % (median, largest 0.4 %).
The small-signal loop's operating points, each from scratch, run at itl1 = 300 (set after the DC
sweep, which it leaves alone): at ss, 9 C, 1.62 V, codes 7 and 6, the point at u = 1.64 V found no
solution at the default 100 and fell back to a pseudo-transient; at 300 every point converges and
C_VC moves by 0.05 % at most against the points that had converged. Past u = VDD (VC below
ground, where the ramp starts after a negative injection of about a millivolt) the loop holds
C_VC at its value at u = VDD: at ss, 0 C, 1.62 V, codes 4 and 4, the point at u = 1.64 V found no
solution even at itl1 = 300. Where the DC sweep's own first point finds no solution (ss, 0 C,
1.62 V, codes 4 and 4, the sweep from u = 0.3 V), the deck runs again with itl1 = 300 for the
sweep too; it is not the first choice since the sweep's solution then moves by up to 0.2 % of
I_bank at some points (ss, 9 C, 1.62 V, codes 7 and 6, from u = 0.7 V up), against the default's.
The transients use abstol = 1e-15 (1e-18 stops the time step at the release), reltol = 1e-5,
chgtol = 1e-20, and the DC runs' rshunt = 1e15 with itl1 = 300 for their operating point: without
them the operating points of these runs found no solution at some of the model bench's points and
fell back to a pseudo-transient (the release at tt, 54 C, 1.8 V stopped at the RST edge with
"timestep too small"; the comparator delay run at fs, 9 C, 1.62 V, stack code 7 and at ss, 0 C,
1.62 V, code 6). With them: VC_rel 19.3206 mV at tt, 54 C (gear without them: 19.3205 mV);
t_comp at fs the same to 6 digits with either option alone. The release still stopped at the
edge at largest steps of 2 ns: at tt, 50 C, 1.8 V (also with chgtol 1e-18, abstol 1e-14 or reltol
1e-4) it ran with gear (15.4272 mV) or at 0.5 ns (15.4273 mV); at ff, 62 C, 1.8 V, codes 4 and 4
gear stopped too, and 0.5 ns ran (179.74 mV; 179.74 mV with chgtol 1e-16). The release runs at
0.5 ns; where its step still collapses at the edge ("Timestep too small"), the same deck runs
again by gear (TOL_REL), and a second stop fails the run. The comparator delay run gave the same t_comp at steps of 250, 50 and 10 ns (0 C).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from benches.convlib import SEL_BITS, ConversionFailed, Env, results, ring_period, run_ngspice
from model import alsis_model as model
from model.btable import N_SCODE

U_OVER = 0.02                # the sweep runs to u = VDD + 0.02: VC below 0 after the release
F_AC = 1e4                   # small-signal frequency for C_VC = dQ/dV: at 27 C, 1 kHz gives
                             # the same C within 0.1 % over the ramp, 100 kHz departs by 0.4 %
                             # near the trip (the comparator's inner poles)
T_REL = 2e-6                 # reset release (RST at VDD/2) in the trip bench's transient
T_REL_OP = 0.1e-6            # reset release in the release run: the run starts from its
                             # operating point, so nothing moves before the edge
DU_C = 0.04                  # C_VC's grid in u, V: the trip bench's model trip time at tt, 27 C
                             # read 807.17 us with C_VC every 40 mV, linear between, against
                             # 806.85 us every 2.5 mV (0.04 %; the transient read 807.16 us)
T_EDGE = 10e-9               # RST fall time
T_VCREL = 1e-6               # VC_rel is read this long after the release
TOL_DC = ".option gmin=1e-18 abstol=1e-18 reltol=1e-5 gshunt=1e-15 rshunt=1e15 itl1=300\n"
TOL_TRAN = (".option gmin=1e-18 abstol=1e-15 reltol=1e-5 chgtol=1e-20 gshunt=1e-15 rshunt=1e15 "
            "itl1=300\n")
TOL_REL = TOL_TRAN.rstrip("\n") + " method=gear\n"       # the reset release: see above


def fixture(env: Env, vdd: float, temp: float, wcode: int, scode: int,
            sense: bool = True, bias: tuple[float, float] | None = None) -> str:
    """Supply, codes and the three blocks; VC, RST and EN are left to the deck. With `bias`
    (VREF, NB) the reference stands as two ideal sources at its operating point."""
    seg = "".join(f"Vseg{i} seg{i} 0 {vdd if i <= wcode else 0}\n" for i in range(1, 11))
    sel = "".join(f"Vsel{i} sel{i} 0 {vdd * (scode >> i & 1)}\n" for i in range(SEL_BITS))
    segn = " ".join(f"seg{i}" for i in range(1, 11))
    seln = " ".join(f"sel{i}" for i in range(SEL_BITS))
    deck = (f".include {env.header}\n.temp {temp}\n.include {env.netlist}\n"
            f"Vdd vdd 0 {vdd}\nVen en 0 {vdd}\n" + seg + sel +
            (f"Xref vdd 0 en {seln} vref nb alsis_ref\n" if bias is None else
             f"Vref vref 0 {bias[0]:.9g}\nVnb nb 0 {bias[1]:.9g}\n") +
            f"Xcomp vdd 0 en vc vref nb cmp alsis_comp\n"
            "Ccmp cmp 0 5f\n")                    # one synchroniser flop input and its wire
    if sense:
        deck += f"Xsense vdd 0 rst {segn} vc alsis_sense\n"
    return deck


def spice(deck: str, folder: Path, name: str, trip: str | None = None) -> str:
    """run_ngspice, and a failed operating point is a failed run: ngspice then falls back to a
    pseudo-transient whose end point is not converged (at 0 C it left 13 nA in the VC source).
    `trip` names the measure of CMP's rise: when it found no crossing, the run fails as a run
    with no trip within its bound."""
    try:
        log = run_ngspice(deck, folder, name)
    except ConversionFailed:
        logfile = folder / f"{name}.log"
        text = logfile.read_text() if logfile.is_file() else ""
        if trip and re.search(rf"measure\s+{trip}\s.*out of interval", text):
            raise ConversionFailed(f"{name}: no trip, CMP never rose past VDD/2 within the "
                                   f"run's bound") from None
        raise
    if "Transient op started" in log:
        raise ConversionFailed(f"{name}: an operating point did not converge (transient op)")
    return log


def _table(log: str, tag: str) -> list[tuple[float, float]]:
    return [(float(a), float(b)) for a, b in re.findall(rf"^{tag} (\S+) (\S+)$", log, re.M)]


def bias_point(env: Env, folder: Path, vdd: float, temp: float, wcode: int,
               scode: int) -> tuple[float, float]:
    """Vstack = VDD - VREF and NB at the operating point, the whole fixture."""
    deck = "* ALSIS block run: Vstack and NB\n" + TOL_DC + \
        fixture(env, vdd, temp, wcode, scode) + """\
Vrst rst 0 0
Vu vdd vc dc 0.8
.control
set num_threads=1
op
let vs = v(vdd) - v(vref)
let vn = v(nb)
echo "RESULT vstack=$&vs"
echo "RESULT vnb=$&vn"
.endc
.end
"""
    r = results(spice(deck, folder, "bias"), "vstack", "vnb")
    return r["vstack"], r["vnb"]


def sweep(env: Env, folder: Path, vdd: float, temp: float, wcode: int, scode: int,
          du: float, u_lo: float = 0.0) -> tuple[model.VcTables, float]:
    """I_bank(u) on a grid of step du from u = u_lo to VDD + U_OVER, C_VC(u) from small-signal
    runs every DU_C (linear between them; held past u = VDD), and Vstack."""
    n = math.ceil((vdd + U_OVER - u_lo) / du)
    umax = u_lo + n * du
    grid = [u_lo + k * du for k in range(n + 1)]
    k_c = max(1, round(DU_C / du))
    at_c = [k for k in range(0, n + 1, k_c) if grid[k] < vdd + 1e-6]
    last = max(k for k in range(n + 1) if grid[k] < vdd + 1e-6)
    if at_c[-1] != last:
        at_c.append(last)
    ac = "".join(f"""alter vu dc = {grid[k]:.6g}
ac lin 1 {F_AC} {F_AC}
let c = -imag(i(vu)) / (2 * pi * {F_AC})
echo "CV {grid[k]:.6g} $&c"
""" for k in at_c)
    vstack, vnb = bias_point(env, folder, vdd, temp, wcode, scode)
    # the reference as sources at its operating point: from scratch, the small-signal loop's
    # operating points with the reference's weak divider (below 1 nA at 0 C) fell back to a
    # pseudo-transient at tt, 0 C
    deck = "* ALSIS block run: I_bank(u), C_VC(u)\n" + TOL_DC + \
        fixture(env, vdd, temp, wcode, scode, bias=(vdd - vstack, vnb)) + f"""\
Vrst rst 0 0
Vu vdd vc dc 0.8 ac 1
.control
set num_threads=1
dc Vu {u_lo} {umax} {du}
setplot const
let ib = -dc1.i(vu)
let uu = dc1.v(vdd) - dc1.v(vc)
let k = 0
while k < length(ib)
  let x = uu[k]
  let y = ib[k]
  echo "IB $&x $&y"
  let k = k + 1
end
option itl1=300
{ac}.endc
.end
"""
    try:
        log = spice(deck, folder, "sweep")
    except ConversionFailed as e:
        if "transient op" not in str(e):
            raise
        # the DC sweep's own first point found no solution at itl1 = 100: the same deck with
        # itl1 = 300 for the sweep as well (see the docstring)
        log = spice(deck.replace(f"dc Vu {u_lo}", f"option itl1=300\ndc Vu {u_lo}", 1), folder,
                    "sweep_itl")
    ib, cv = _table(log, "IB"), _table(log, "CV")
    if len(ib) != n + 1 or len(cv) != len(at_c):
        raise ConversionFailed(f"sweep read {len(ib)}/{len(cv)} of {n + 1}/{len(at_c)} points")
    for (u1, _), k in zip(ib, range(n + 1)):
        if abs(u1 - grid[k]) > 1e-6:
            raise ConversionFailed(f"sweep grid differs at u = {u1}/{grid[k]}")
    uc, cc = [u for u, _ in cv], [c for _, c in cv]
    c_all = [model.interp(min(max(u, uc[0]), uc[-1]), uc, cc) for u, _ in ib]
    tab = model.VcTables([u for u, _ in ib], c_all, [i for _, i in ib])
    return tab, vstack


def vstacks(env: Env, folder: Path, vdd: float, temp: float) -> list[float]:
    """Vstack = VDD - VREF at every stack code (reference loaded by the comparator's input)."""
    lines = []
    for s in range(N_SCODE):
        alters = "".join(f"alter vsel{i} dc = {vdd * (s >> i & 1)}\n" for i in range(SEL_BITS))
        lines.append(alters + f"op\nlet vs = v(vdd) - v(vref)\necho \"RESULT vs{s}=$&vs\"\n")
    deck = "* ALSIS block run: Vstack at every stack code\n" + TOL_DC + \
        fixture(env, vdd, temp, 0, 0, sense=False) + \
        "Vvc vc 0 0\n.control\nset num_threads=1\n" + "".join(lines) + ".endc\n.end\n"
    log = spice(deck, folder, "vstacks")
    r = results(log, *(f"vs{s}" for s in range(N_SCODE)))
    return [r[f"vs{s}"] for s in range(N_SCODE)]


def release(env: Env, folder: Path, vdd: float, temp: float, wcode: int, scode: int) -> float:
    """VC at T_VCREL after RST crosses VDD/2 falling."""
    tstop = T_REL_OP + T_VCREL + 0.2e-6
    deck = "* ALSIS block run: reset release\n" + TOL_TRAN + \
        fixture(env, vdd, temp, wcode, scode) + f"""\
Vrst rst 0 PWL(0 {vdd} {T_REL_OP - T_EDGE / 2} {vdd} {T_REL_OP + T_EDGE / 2} 0)
.control
set num_threads=1
save v(rst) v(vc)
tran 0.5n {tstop} 0 0.5n
meas tran trel when v(rst)={vdd / 2} fall=1
let t1 = trel + {T_VCREL}
meas tran vcrel find v(vc) at=$&t1
echo "RESULT vcrel=$&vcrel"
.endc
.end
"""
    try:
        log = spice(deck, folder, "release")
    except ConversionFailed:
        text = (folder / "release.log").read_text() if (folder / "release.log").is_file() else ""
        if "Timestep too small" not in text:
            raise
        log = spice(deck.replace(TOL_TRAN, TOL_REL, 1), folder, "release_gear")
    return results(log, "vcrel")["vcrel"]


def comp_delay(env: Env, folder: Path, vdd: float, temp: float, scode: int, vref: float,
               slope: float, steps: int = 20000) -> float:
    """Comparator delay on a ramp of the trip's slope from VREF - 0.1 V to VREF + 0.1 V, at a
    largest time step of the ramp's length over `steps`."""
    t0 = 20e-6                           # settled at VREF - 0.1 V, then the ramp
    tx = t0 + 0.1 / slope                # the ramp meets the operating point's VREF here
    tend = t0 + 0.2 / slope
    deck = "* ALSIS block run: comparator delay\n" + TOL_TRAN + \
        fixture(env, vdd, temp, 0, scode, sense=False) + f"""\
Vramp vc 0 PWL(0 {vref - 0.1} {t0} {vref - 0.1} {tend} {vref + 0.1})
.control
set num_threads=1
save v(cmp)
stop when v(cmp) > {vdd / 2}
tran {(tend - t0) / steps} {tend} 0 {(tend - t0) / steps}
meas tran to when v(cmp)={vdd / 2} rise=1
let td = to - {tx}
echo "RESULT tcomp=$&td"
.endc
.end
"""
    log = spice(deck, folder, "tcomp", trip="to")
    return results(log, "tcomp")["tcomp"]


def comp_noise(env: Env, folder: Path, vdd: float, temp: float, scode: int, f_lo: float,
               f_hi: float) -> float:
    """Input-referred noise of the comparator at its trip (V rms) over f_lo..f_hi.

    INN is the reference's VREF; INP - INN is swept in 100 uV steps over +-5 mV, then in 1 uV
    steps over +-120 uV of the first crossing, and set where CMP crosses VDD/2: the linear point a
    ramp passes through at the trip. ngspice refers the noise
    at CMP to the source Vdif by the small-signal gain (inoise_total)."""
    deck = "* ALSIS block run: comparator input noise at the trip\n.options sparse\n" + TOL_DC + \
        fixture(env, vdd, temp, 0, scode, sense=False).replace(
            "Xcomp vdd 0 en vc vref nb cmp alsis_comp", "Xcomp vdd 0 en vc vref nb cmp alsis_comp\n"
            "Vdif vc vref DC 0 AC 1") + f"""\
.control
set num_threads=1
dc Vdif -5m 5m 100u
meas dc vc1 when v(cmp)={vdd / 2} cross=1
setplot const
let lo = dc1.vc1 - 120u
let hi = dc1.vc1 + 120u
dc Vdif $&lo $&hi 1u
meas dc vtrip when v(cmp)={vdd / 2} cross=1
setplot const
let vt = dc2.vtrip
alter vdif dc = $&vt
noise v(cmp) Vdif dec 20 {f_lo:.6g} {f_hi:.6g}
* the current plot is now the integrated noise
let vn = inoise_total
echo "RESULT vn=$&vn"
echo "RESULT vtrip=$&vt"
.endc
.end
"""
    log = spice(deck, folder, "noise")
    return results(log, "vn")["vn"]


def ring(env: Env, folder: Path, vdd: float, temp: float) -> float:
    """Ring period (s), the conversions' own measurement (benches/convlib.ring_period)."""
    return ring_period(env, vdd, temp, folder)
