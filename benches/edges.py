"""Bench `edges`: does the logic, as sky130_fd_sc_hd cells in SPICE clocked by the ring, count
every ring edge? (design review DR-6; architecture, Benches and Logic)

Run by signoff at the ss corner only; the deck sets 1.62 V and 0 C itself (`.temp 0`), the
slowest clock edges and the least gate drive the product sees. The ring (alsis_ring from
$SIGNOFF_NETLIST) clocks alsis_ctrl_gates through its own edge stage, and EN of the ring is
ENRING of the logic, as in the core. There is no sensing cell: CMP comes from an ideal
comparator on an ideal ramp that starts when RSTCAP falls and trips N_RAMP - 0.5 ring periods
after the first rising CLK edge that follows, i.e. half a period clear of any rising edge, so
the synchronisers' sampling instant cannot decide the count and a difference is a lost or a
doubled edge.

Steps
  1. A ring-only transient at 1.62 V, 0 C: period T and the delay t_fr from a falling CLK edge
     to the next rising one (RSTCAP falls just after a falling edge).
  2. One conversion, stopped when DONE rises (bounded at 1.2 (N_settle + N_RAMP + 16) periods):
     the control language counts the rising CLK crossings of VDD/2 strictly after RSTCAP falls
     and before CMP rises, and reads CNT0..12 200 ns after DONE.

Prints
  edges_ring    rising CLK edges between RSTCAP's fall and CMP's rise, counted in SPICE
  count_gates   the count read from CNT0..CNT12 after DONE
  edges_missed  |edges_ring - count_gates|; the rule is exactly 0
  clk_rise_ns   10..90 % rise of CLK at the flops' clock pins, first rising edge of the ramp
  clk_fall_ns   90..10 % fall of CLK there, first falling edge of the ramp
A failed run (no DONE, overflow, an ngspice error, an unread or mid-rail value, CMP or RSTCAP
within T/8 of a rising edge) exits non-zero and prints no figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.convlib import (GATES, GATES_OPTIONS, HD_SPICE, N_SETTLE, T_RSTN, T_START, W_START,  # noqa: E402
                             ConversionFailed, Env, results, run_ngspice)

VDD = 1.62             # DR-6: slow, 0 C, 1.62 V
TEMP = 0
N_RAMP = 20            # ring periods of the ramp: some tens; the run is ~60 periods in all
BOUND = 1.2            # stop bound, in units of (N_SETTLE + N_RAMP + 16) ring periods
V_TRIP = 1.0           # the ideal ramp's trip level (V); any level works, the slope follows it
C_RAMP = 1e-9          # the ideal ramp's capacitor
OPTIONS = GATES_OPTIONS   # gear integration: see convlib


def prelude(env: Env, title: str) -> str:
    return (f"* {title}\n"
            f".include {env.header}\n"
            f".temp {TEMP}\n"
            f".include {env.netlist}\n"
            f"Vdd vdd 0 {VDD}\n")


def ring_timing(env: Env, folder: Path) -> tuple[float, float]:
    """Ring period and falling-to-rising CLK delay, from periods 3..8 after EN rises."""
    half = VDD / 2
    deck = prelude(env, f"ALSIS edges: ring timing, {env.process} {VDD} V {TEMP} C") + f"""\
Ven en 0 PWL(0 0 100n 0 110n {VDD})
Xring vdd 0 en clk alsis_ring
.control
set num_threads=1
save v(clk)
tran 20n 60u 0 20n
meas tran t2 when v(clk)={half} rise=3
meas tran t7 when v(clk)={half} rise=8
meas tran tf when v(clk)={half} fall=5
meas tran tr when v(clk)={half} rise=6
let per = (t7 - t2) / 5
let tfr = tr - tf
echo "RESULT period=$&per"
echo "RESULT tfr=$&tfr"
.endc
.end
"""
    r = results(run_ngspice(deck, folder, "ring_timing"), "period", "tfr")
    per, tfr = r["period"], r["tfr"]
    if not 1e-8 < per < 1e-4 or not 0 < tfr < per:
        raise ConversionFailed(f"ring timing out of any sense: T {per} s, t_fr {tfr} s")
    return per, tfr


def edges_deck(env: Env, per: float, tfr: float) -> str:
    v, half = VDD, VDD / 2
    t_ramp = tfr + (N_RAMP - 0.5) * per      # RSTCAP fall to CMP rise
    i_ramp = C_RAMP * V_TRIP / t_ramp
    tstop = T_START + BOUND * (N_SETTLE + N_RAMP + 16) * per
    tmax = per / 10
    seg = " ".join(f"seg{i}" for i in range(1, 8))
    sel = " ".join(f"sel{i}" for i in range(8))
    cnt = " ".join(f"cnt{i}" for i in range(13))
    saves = "v(clk) v(rstcap) v(cmp) v(done) v(ovf) " + " ".join(f"v(cnt{i})" for i in range(13))
    reads = "".join(f"let b{i} = v(cnt{i})[n-1]\necho \"RESULT cnt{i}=$&b{i}\"\n" for i in range(13))
    return prelude(env, f"ALSIS edges: ring clocking the gate-level logic, {env.process} "
                        f"{v} V {TEMP} C") + f"""\
{OPTIONS}
.include {HD_SPICE}
.include {GATES}
Vrstn rstn 0 PWL(0 0 {T_RSTN} 0 {T_RSTN + 10e-9} {v})
Vstart start 0 PWL(0 0 {T_START} 0 {T_START + 10e-9} {v} {T_START + W_START} {v} {T_START + W_START + 10e-9} 0)
Xring vdd 0 enring clk alsis_ring
Xctrl vdd 0 clk rstn start cmp 0 0 0 0 0 0 rstcap en enring {seg} {sel} done ovf {cnt} alsis_ctrl_gates
* ideal stand-in for the sensing cell and comparator: vr is held at 0 while RSTCAP is high,
* ramps at {i_ramp:.4g} A / {C_RAMP:g} F once it falls, and CMP rises {t_ramp * 1e6:.4f} us later
* (t_fr + {N_RAMP - 0.5} T, T = {per * 1e9:.2f} ns, t_fr = {tfr * 1e9:.2f} ns) with a ~10 ns edge
Iramp 0 vr DC {i_ramp:.6g}
Cramp vr 0 {C_RAMP:g}
Sramp vr 0 rstcap 0 sramp
.model sramp sw vt={half} vh=0.05 ron=10 roff=1e12
Bcmp cmp 0 V = {v} * (0.5 + 0.5 * tanh((v(vr) - {V_TRIP}) / 20u))
.control
set num_threads=1
save {saves}
stop when v(done) > {half}
tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}
let n = length(time)
let tdone = time[n-1]
let dn = v(done)[n-1]
echo "RESULT tdone=$&tdone"
echo "RESULT done_v=$&dn"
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
meas tran r10 when v(clk)={0.1 * v} rise=1 td=$&trel
meas tran r90 when v(clk)={0.9 * v} rise=1 td=$&trel
meas tran f90 when v(clk)={0.9 * v} fall=1 td=$&trel
meas tran f10 when v(clk)={0.1 * v} fall=1 td=$&trel
let trise = (r90 - r10) * 1e9
let tfall = (f10 - f90) * 1e9
echo "RESULT clk_rise_ns=$&trise"
echo "RESULT clk_fall_ns=$&tfall"
let t1 = tdone + 200n
delete all
stop when time > $&t1
resume
let n = length(time)
let dn = v(done)[n-1]
let ov = v(ovf)[n-1]
echo "RESULT done_end=$&dn"
echo "RESULT ovf_end=$&ov"
""" + reads + ".endc\n.end\n"


def main() -> int:
    env = Env.from_signoff()
    if not GATES.is_file():
        raise ConversionFailed(f"missing {GATES}: build the logic netlist first (make logic)")
    folder = env.rundir / "edges"
    per, tfr = ring_timing(env, folder)
    print(f"ring at {env.process}, {VDD} V, {TEMP} C: T {per * 1e6:.4f} us, "
          f"falling to rising CLK {tfr * 1e6:.4f} us")
    log = run_ngspice(edges_deck(env, per, tfr), folder, "edges")
    keys = ["tdone", "done_v", "trel", "tcmp", "edges_ring", "drel", "dcmp", "clk_rise_ns",
            "clk_fall_ns", "done_end", "ovf_end"] + [f"cnt{i}" for i in range(13)]
    r = results(log, *keys)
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
    print(f"clk_rise_ns = {r['clk_rise_ns']:.4f}")
    print(f"clk_fall_ns = {r['clk_fall_ns']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ConversionFailed as e:
        print(f"edges failed: {e}", file=sys.stderr)
        sys.exit(1)
