"""Bench `edges`: does the logic, as sky130_fd_sc_hd cells, count every edge of the ring's clock?

Run by signoff at the ss corner only; the decks set 1.62 V and 0 C themselves (`.temp 0`), the
slowest clock edges and the least gate drive the product sees.

ngspice integrated no run of the ring clocking the gate-level logic correctly (flops toggling
with no edge or at the time step's rate, under every time-step setting tried; ALSIS design failures,
"Gate-level logic did not convert in SPICE"), so the bench takes the question in two steps:
  1. The ring (alsis_ring from $SIGNOFF_NETLIST), EN high, its CLK loaded by the logic as kit
     cells held in reset (every flop's clock pin, as in the core), at a 1 ns largest step for
     RING_PERIODS periods: the period, the falling-to-rising delay t_fr, the 10..90 % rise and
     fall of CLK at the flops' pins, and that every edge crosses 10 %, 50 % and 90 % of VDD once
     (no runt, no double edge). One period of that CLK, cut in its low phase, is kept.
  2. The logic alone, clocked by that period repeated (a PWL source: its points are time-step
     breakpoints, so ngspice resolves every edge), runs one conversion: CMP from an ideal ramp
     that starts when RSTCAP falls and trips N_RAMP - 0.5 periods after the first rising CLK
     edge that follows, half a period clear of any edge. The control language counts the rising
     CLK crossings after RSTCAP's fall and before CMP's rise; the count is read 200 ns after DONE.

Prints
  edges_ring    rising CLK edges between RSTCAP's fall and CMP's rise, counted in SPICE
  count_gates   the count read from CNT0..CNT12 after DONE
  edges_missed  |edges_ring - count_gates|; the rule is exactly 0
  clk_rise_ns   largest 10..90 % rise of CLK at the flops' clock pins (step 1)
  clk_fall_ns   largest 90..10 % fall there (step 1)
A failed run (no DONE, overflow, an ngspice error, an unread or mid-rail value, a runt or double
CLK edge, CMP or RSTCAP within T/8 of a rising edge) exits non-zero and prints no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (CNT, GATES, GATES_OPTIONS, HD_SPICE, KEYS_DONE,  # noqa: E402
                             N_SETTLE, SEG, SEL, T_START, W_START, ConversionFailed, Env,
                             bench_main, ideal_comparator, read_after_done, results, run_ngspice,
                             run_to_done, start_sources)

VDD = 1.62             # slow, 0 C, 1.62 V: the slowest edges
TEMP = 0
N_RAMP = 20            # ring periods of the ramp: some tens; the run is ~60 periods in all
BOUND = 1.2            # stop bound, in units of (N_SETTLE + N_RAMP + 16) ring periods
V_TRIP = 1.0           # the ideal ramp's trip level (V); any level works, the slope follows it
C_RAMP = 1e-9          # the ideal ramp's capacitor
RING_PERIODS = 8       # step 1 runs this many periods; periods 3..8 are measured
T_STEP1 = 1e-9         # step 1's largest time step: about 2 points per ns of CLK edge


def prelude(env: Env, title: str) -> str:
    return (f"* {title}\n"
            f".include {env.header}\n"
            f".temp {TEMP}\n"
            f".include {env.netlist}\n"
            f"Vdd vdd 0 {VDD}\n")


def crossings(t: list[float], v: list[float], level: float) -> tuple[list[float], list[float]]:
    """Times of rising and falling crossings of a level, interpolated."""
    up, down = [], []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if (a < 0) != (b < 0):
            tx = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
            (up if b >= 0 else down).append(tx)
    return up, down


def ring_clock(env: Env, folder: Path) -> dict:
    """Step 1: the ring loaded by the logic's clock pins; CLK's timing and one period of it."""
    est = 4e-6                                   # generous period bound at ss, 0 C, 1.62 V
    tstop = RING_PERIODS * est
    data = folder / "clk.txt"
    deck = prelude(env, f"ALSIS edges: ring with the logic's clock pins, {env.process} "
                        f"{VDD} V {TEMP} C") + f"""\
{GATES_OPTIONS}
.include {HD_SPICE}
.include {GATES}
Ven en 0 PWL(0 0 100n 0 110n {VDD})
Xring vdd 0 en clk alsis_ring
* the logic held in reset: its flops' clock pins load CLK as in the core
Xctrl vdd 0 clk 0 0 0 0 0 0 0 0 0 0 0 rstcap xen enring {SEG} {SEL} done ovf {CNT} alsis_ctrl_gates
.control
set num_threads=1
save v(clk)
tran {T_STEP1} {tstop} 0 {T_STEP1}
wrdata {data.name} v(clk)
.endc
.end
"""
    run_ngspice(deck, folder, "ring_clock")
    rows = [ln.split() for ln in data.read_text().splitlines() if ln.strip()]
    try:
        t = [float(r[0]) for r in rows]
        v = [float(r[1]) for r in rows]
    except (IndexError, ValueError):
        raise ConversionFailed(f"unreadable {data}") from None
    cross = {lv: crossings(t, v, lv * VDD) for lv in (0.1, 0.5, 0.9)}
    up, down = cross[0.5]
    if len(up) < RING_PERIODS - 1 or len(down) < RING_PERIODS - 1:
        raise ConversionFailed(f"ring gave {len(up)} rising CLK edges in {tstop * 1e6:.1f} us")
    for lv in (0.1, 0.9):
        if [len(x) for x in cross[lv]] != [len(up), len(down)]:
            raise ConversionFailed(f"CLK crosses {lv:.0%} of VDD {len(cross[lv][0])}/"
                                   f"{len(cross[lv][1])} times against {len(up)}/{len(down)} "
                                   f"at 50 %: a runt or double edge")
    per = (up[-1] - up[2]) / (len(up) - 3)
    if not 1e-7 < per < est:
        raise ConversionFailed(f"ring period {per} s out of range")
    rise = max(b - a for a, b in zip(cross[0.1][0][2:], cross[0.9][0][2:]))
    fall = max(b - a for a, b in zip(cross[0.9][1][2:], cross[0.1][1][2:]))
    # t_fr: from the falling crossing to the next rising one, in the last whole period
    f_last = max(x for x in down if x < up[-1])
    tfr = up[-1] - f_last
    # one period, cut halfway through a low phase: from f_prev + t_fr/2 to one period later
    f_prev = max(x for x in down if x < up[-2])
    t0 = f_prev + (up[-2] - f_prev) / 2
    t1 = t0 + (up[-1] - up[-2])
    pts = [(0.0, v[0])]
    last_v = None
    for ti, vi in zip(t, v):
        if t0 <= ti < t1 and (last_v is None or abs(vi - last_v) > 1e-3 or
                              ti - pts[-1][0] - t0 > per / 50):
            pts.append((ti - t0, vi))
            last_v = vi
    pts[0] = (0.0, pts[1][1] if len(pts) > 1 else 0.0)
    pts = [pts[0]] + [p for p in pts[1:] if p[0] > 0]
    pts.append((t1 - t0, pts[0][1]))
    return {"per": up[-1] - up[-2], "per_mean": per, "tfr": tfr, "rise": rise, "fall": fall,
            "pwl": pts, "d_rise": up[-2] - t0}


def edges_deck(env: Env, clk: dict) -> str:
    """Step 2: the logic alone, clocked by the ring's CLK period repeated, one conversion."""
    v, half, per = VDD, VDD / 2, clk["per"]
    t_clk0 = T_START + W_START                # the replayed clock starts after the start pulse
    t_ramp = clk["tfr"] + (N_RAMP - 0.5) * per     # RSTCAP fall to CMP rise
    i_ramp = C_RAMP * V_TRIP / t_ramp
    tstop = t_clk0 + BOUND * (N_SETTLE + N_RAMP + 16) * per
    tmax = per / 10
    pwl = " ".join(f"{t:.6e} {x:.5f}" for t, x in clk["pwl"])
    saves = "v(clk) v(rstcap) v(cmp) v(done) v(ovf) " + " ".join(f"v(cnt{i})" for i in range(13))
    return prelude(env, f"ALSIS edges: the logic clocked by the ring's CLK, {env.process} "
                        f"{v} V {TEMP} C") + f"""\
{GATES_OPTIONS}
.include {HD_SPICE}
.include {GATES}
{start_sources(v)}* one period of the ring's CLK at the flops' pins (step 1), repeated from t = {t_clk0:g} s
Vclk clk 0 PWL({pwl}) r=0 td={t_clk0:g}
Xctrl vdd 0 clk rstn start cmp 0 0 0 0 0 0 0 0 rstcap en enring {SEG} {SEL} done ovf {CNT} alsis_ctrl_gates
* ideal stand-in for the sensing cell and comparator: vr is held at 0 while RSTCAP is high,
* ramps at {i_ramp:.4g} A / {C_RAMP:g} F once it falls, and CMP rises {t_ramp * 1e6:.4f} us later
* (t_fr + {N_RAMP - 0.5} T, T = {per * 1e9:.2f} ns, t_fr = {clk["tfr"] * 1e9:.2f} ns) with a ~10 ns edge
{ideal_comparator(v, f"{i_ramp:.6g}", f"{C_RAMP:g}", V_TRIP)}.control
set num_threads=1
""" + run_to_done(saves, half, f"{tmax:.4g}", f"{tstop:.6g}") + f"""\
meas tran trel when v(rstcap)={half} fall=1
meas tran tcmp when v(cmp)={half} rise=1
echo "RESULT trel=$&trel"
echo "RESULT tcmp=$&tcmp"
* rising CLK crossings of VDD/2, strictly inside (trel, tcmp), and the nearest to each bound
let c = v(clk) gt {half}
let up = c[1,n-1] - c[0,n-2]
let tt = time[1,n-1]
let rise = up gt 0.5
let inwin = rise * (tt gt trel) * (tt lt tcmp)
let nedge = floor(mean(inwin) * length(inwin) + 0.5)
echo "RESULT edges_ring=$&nedge"
let drel = vecmin(abs(tt - trel) + {2 * tstop} * (1 - rise))
let dcmp = vecmin(abs(tt - tcmp) + {2 * tstop} * (1 - rise))
echo "RESULT drel=$&drel"
echo "RESULT dcmp=$&dcmp"
""" + read_after_done() + ".endc\n.end\n"


def main() -> int:
    env = Env.from_signoff()
    if not GATES.is_file():
        raise ConversionFailed(f"missing {GATES}: build the logic netlist first (make logic)")
    folder = env.rundir / "edges"
    clk = ring_clock(env, folder)
    per = clk["per"]
    print(f"ring at {env.process}, {VDD} V, {TEMP} C, loaded by the logic's clock pins: "
          f"T {per * 1e6:.4f} us (mean {clk['per_mean'] * 1e6:.4f}), falling to rising CLK "
          f"{clk['tfr'] * 1e6:.4f} us, {len(clk['pwl'])} points in the replayed period")
    log = run_ngspice(edges_deck(env, clk), folder, "edges")
    r = results(log, *KEYS_DONE, "trel", "tcmp", "edges_ring", "drel", "dcmp")
    half = VDD / 2
    if r["done_v"] < half or r["done_end"] < half:
        raise ConversionFailed("no DONE within the bound")
    if r["ovf_end"] > half:
        raise ConversionFailed("the counter overflowed")
    if not T_START < r["trel"] < r["tcmp"] < r["tdone"]:
        raise ConversionFailed(f"RSTCAP fall {r['trel']}, CMP rise {r['tcmp']}, DONE "
                               f"{r['tdone']} out of order")
    for k in ("drel", "dcmp"):
        if r[k] < per / 8:
            raise ConversionFailed(f"{k}: a rising CLK edge {r[k] * 1e9:.1f} ns from the window's "
                                   f"bound: the count would be the synchroniser's choice")
    bits = [r[f"cnt{i}"] for i in range(13)]
    if any(0.2 * VDD < b < 0.8 * VDD for b in bits):
        raise ConversionFailed(f"a count bit is mid-rail: {bits}")
    count = sum(1 << i for i, b in enumerate(bits) if b > half)
    edges = int(round(r["edges_ring"]))
    print(f"RSTCAP falls at {r['trel'] * 1e6:.4f} us, CMP rises at {r['tcmp'] * 1e6:.4f} us, "
          f"DONE at {r['tdone'] * 1e6:.4f} us; nearest rising CLK edge to RSTCAP's fall "
          f"{r['drel'] * 1e9:.0f} ns, to CMP's rise {r['dcmp'] * 1e9:.0f} ns; "
          f"expected {N_RAMP} edges")
    print(f"edges_ring = {edges}")
    print(f"count_gates = {count}")
    print(f"edges_missed = {abs(edges - count)}")
    print(f"clk_rise_ns = {clk['rise'] * 1e9:.4f}")
    print(f"clk_fall_ns = {clk['fall'] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    bench_main(main, "edges")
