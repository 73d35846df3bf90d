"""Shared conversion runner of the ALSIS command benches.

One conversion is one ngspice transient of the analog core (top/alsis_core.spice, the listed
cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) driven by the conversion logic co-simulated
from the RTL (d_cosim); logic_deck runs the logic alone as sky130_fd_sc_hd cells at a given
clock period.

Each conversion first measures the ring period at its own supply and temperature, then runs
until DONE rises, bounded at 1.2 * (N_SETTLE + 8192) ring periods after start. It ends in one
of three states:
  done      DONE high, OVF low: the count is read from the counter outputs
  overflow  DONE and OVF high: the counter stopped at 8191
  failed    no DONE within the bound, an ngspice error, or an unread value
A failed conversion raises ConversionFailed; the benches let it end the run non-zero, so no
figure is printed from it.

Independent conversions run side by side, one run folder and one single-thread ngspice each,
at most one ngspice a core of the CPU affinity across all benches running at once.
"""
from __future__ import annotations

import concurrent.futures as cf
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from model.btable import N_SCODE

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "top" / "alsis_core.spice"
COSIM = ROOT / "benches" / "lib" / "ctrl_cosim.sp"
COSIM_VVP = ROOT / "build" / "logic" / "alsis_ctrl_cosim.vvp"   # made by `make logic`
GATES = ROOT / "build" / "logic" / "alsis_ctrl_gates.spice"
HD_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

N_SETTLE = 32          # upper bound of the logic's settle cycles
N_FULL = 8192          # 13-bit counter
BOUND = 1.2            # stop bound, in units of (N_SETTLE + N_FULL) ring periods
T_RSTN = 1e-6          # logic reset released here
T_START = 2e-6         # start rises here ...
W_START = 1e-6         # ... for this long (shorter than a ring period at tt)

# one ngspice run a core of the CPU affinity, across every bench and configuration running at
# once: a run holds a slot (an flock on one of CORES files in SLOTS) while ngspice runs
CORES = max(1, len(os.sched_getaffinity(0)))
SLOTS = Path(os.environ.get("ALSIS_SLOTS", "/tmp/alsis-ngspice-slots"))
WORKERS = CORES
# a BACKGROUND bench (the mismatch population: many short chains that no other run waits on)
# takes a free slot only while no other run waits for one
BACKGROUND = False
# ngspice cuts trtol to 1 for decks with XSPICE devices; xtrtol = 7 (the analog default) gave
# the same count (244 at tt, width 7, stack 3) in 31 s against 62 s. d_cosim cannot undo a
# rejected step, so a log warning of an event "in the past" fails the run (run_ngspice).
XTRTOL = 7
# Time-step control with the logic as kit cells. The kit's cell netlists carry no junction or
# wiring capacitance, so the flops' inner nodes hold far less charge than ngspice's default
# chgtol (1e-14 C). Clocked by an ideal source, whose edges are breakpoints, one step of 2 to
# 14 ns still crossed a whole edge, and the counter lost 8 of 352 counts at tt, 1.8 V, 27 C:
# logic_deck adds breakpoints after every edge (STEP).
# Clocked by the ring, whose edges are no breakpoints, every setting tried went wrong within
# 60 us at ss, 0 C, 1.62 V (flops toggling with no edge, or at the time step's rate): default,
# tmax 10 ns, gear (also maxord 2, tmax 20 ns, trtol 1); see ALSIS design failures, "Gate-level
# logic did not convert in SPICE".
GATES_OPTIONS = ".options klu"
# Tolerances of every conversion. The bank current is pA (about 0.5 nA at 27 C, tens of pA at
# 0 C), and the kit's junctions carry gmin: at ngspice's default 1e-12 S each pfet of the bank
# leaks about 1 pA per volt of VC into VC. The conversion at tt, 27 C, 1.8 V, width 3, stack 3
# counted 494 with the default against 508 with gmin 1e-18 or 1e-15 (same run time, 39 s) and
# 507 from the trip bench's model. gshunt 1e-15 (1 fA per volt on a node) eases the operating
# point, as in the trip bench.
CONV_OPTIONS = ".options gmin=1e-18 abstol=1e-15 gshunt=1e-15"


class ConversionFailed(RuntimeError):
    """A simulation that did not end in done or overflow, or whose values could not be read."""


# Runs in flight, so that a bench whose run has failed ends its other runs at once instead of
# waiting for each to reach its bound (a never-tripping conversion runs ~10^4 ring periods).
_LIVE: set[subprocess.Popen] = set()
_LOCK = threading.Lock()
_ABORT = threading.Event()


def abort_all() -> None:
    """Kills every ngspice run of this bench in flight; runs not yet started fail at once."""
    _ABORT.set()
    with _LOCK:
        for proc in list(_LIVE):
            proc.kill()


@dataclass
class Env:
    header: Path
    netlist: Path
    rundir: Path
    process: str

    @classmethod
    def from_signoff(cls) -> "Env":
        try:
            env = cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                      Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_PROCESS"])
        except KeyError as missing:
            raise ConversionFailed(f"signoff variable {missing} is not set") from None
        for f in (env.header, env.netlist):
            if not f.is_file():
                raise ConversionFailed(f"missing file {f}")
        env.rundir.mkdir(parents=True, exist_ok=True)
        return env


@dataclass
class Conversion:
    vdd: float
    temp: float
    wcode: int
    scode: int
    status: str = "failed"
    count: int | None = None
    period: float | None = None
    idd_ua: float | None = None
    t_done: float | None = None
    tag: str = ""
    stop_count: int | None = None   # a power of two: stop once the count reaches it (trim steps)
    extra: dict = field(default_factory=dict)
    idle_tail: float | None = None  # run on this long past done for the idle current (s)
    measure_idd: bool = False       # mean supply current from reset release to done, and the
                                    # charge from start to done (q_conv_nc)

    @property
    def overflow(self) -> bool:
        return self.status == "overflow"

    @property
    def over(self) -> bool:
        """The count only bounds the conversion's from below: overflow, or stopped at stop_count."""
        return self.status in ("overflow", "stopped")


def bench_main(main, what: str, also: tuple = ()) -> None:
    """Runs a command bench's main(): a failed run prints why and exits 1, with no figure."""
    try:
        sys.exit(main())
    except (ConversionFailed, *also) as e:
        print(f"{what} failed: {e}", file=sys.stderr)
        sys.exit(1)


def _others_waiting() -> bool:
    """True while a run that is not BACKGROUND waits for a slot (holds the lock of its wait file)."""
    for f in SLOTS.glob("wait.*"):
        try:
            fh = open(f, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        finally:
            fh.close()
    return False


def _take_slot():
    """The open, locked file of a free slot, or None."""
    for k in range(CORES):
        fh = open(SLOTS / f"slot{k}", "a")
        try:
            fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return fh
        except BlockingIOError:
            fh.close()
    return None


@contextlib.contextmanager
def core_slot():
    """Holds one of the CORES slots; waits while every slot is held. A BACKGROUND run also
    waits while another run waits."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    waiting = SLOTS / f"wait.{os.getpid()}.{threading.get_ident()}"
    mark = None
    try:
        while True:
            fh = None if BACKGROUND and _others_waiting() else _take_slot()
            if fh is not None:
                break
            if mark is None and not BACKGROUND:
                mark = open(waiting, "a")
                fcntl.flock(mark, fcntl.LOCK_EX)
            if _ABORT.is_set():
                raise ConversionFailed("not run, another run of this bench failed")
            time.sleep(0.5)
    finally:
        if mark is not None:
            waiting.unlink(missing_ok=True)
            mark.close()
    try:
        yield
    finally:
        fh.close()


def run_ngspice(deck: str, folder: Path, name: str) -> str:
    """Runs one deck in batch mode in its own folder, in a core slot; returns the log or raises."""
    with core_slot():
        return _run_ngspice(deck, folder, name)


def _run_ngspice(deck: str, folder: Path, name: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with _LOCK:
        if _ABORT.is_set():
            raise ConversionFailed(f"{path}: not run, another run of this bench failed")
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        _LIVE.add(proc)
    try:
        out, err = proc.communicate()
    finally:
        with _LOCK:
            _LIVE.discard(proc)
    if _ABORT.is_set():
        raise ConversionFailed(f"{path}: ended, another run of this bench failed")
    log = out + err
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise ConversionFailed(f"ngspice exit {proc.returncode} on {path}")
    bad = [ln for ln in log.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "simulation(s) aborted" in ln
           or "event is in the past" in ln or "output in the past" in ln]
    if bad:
        raise ConversionFailed(f"ngspice error in {path}: {bad[0].strip()}")
    return log


def results(log: str, *keys: str) -> dict:
    """Reads 'RESULT key=value' lines; every key asked for must be there and numeric."""
    found = {}
    for m in re.finditer(r"^RESULT (\w+)=(\S+)", log, re.M):
        found[m.group(1)] = m.group(2)
    out = {}
    for k in keys:
        try:
            out[k] = float(found[k])
        except (KeyError, ValueError):
            raise ConversionFailed(f"value {k} not read ({found.get(k)!r})") from None
    return out


def _prelude(env: Env, title: str, vdd: float, temp: float) -> str:
    return (f"* {title}\n"
            f".include {env.header}\n"
            f".temp {temp}\n"
            f".include {env.netlist}\n"
            f".param vsup={vdd}\n"
            f"Vdd vdd 0 {vdd}\n")


def ring_period(env: Env, vdd: float, temp: float, folder: Path) -> float:
    """Ring period at this supply and temperature, from 5 periods after 2 of start-up."""
    deck = _prelude(env, f"ALSIS ring period vdd={vdd} temp={temp}", vdd, temp) + f"""\
Ven en 0 PWL(0 0 100n 0 110n {vdd})
Xring vdd 0 en clk alsis_ring
.control
set num_threads=1
save v(clk)
tran 20n 60u 0 20n
meas tran t2 when v(clk)={vdd / 2} rise=3
meas tran t7 when v(clk)={vdd / 2} rise=8
let per = (t7 - t2) / 5
echo "RESULT period=$&per"
.endc
.end
"""
    log = run_ngspice(deck, folder, "ring_period")
    period = results(log, "period")["period"]
    if not 1e-8 < period < 1e-4:
        raise ConversionFailed(f"ring period {period} s out of any sense")
    return period


def _bits(value: int, n: int) -> list[int]:
    return [(value >> i) & 1 for i in range(n)]


# the logic's bus nets, in its port order
SEG = " ".join(f"seg{i}" for i in range(1, 11))
SEL_BITS = (N_SCODE - 1).bit_length()       # the reference's binary select lines
SEL = " ".join(f"sel{i}" for i in range(SEL_BITS))
CNT = " ".join(f"cnt{i}" for i in range(13))


def code_sources(vdd: float, wcode: int, scode: int) -> str:
    """Static sources on the logic's width and stack code pins wc0..3, sc0..3."""
    return ("".join(f"Vwc{i} wc{i} 0 {vdd * b}\n" for i, b in enumerate(_bits(wcode, 4))) +
            "".join(f"Vsc{i} sc{i} 0 {vdd * b}\n" for i, b in enumerate(_bits(scode, SEL_BITS))))


def start_sources(vdd: float) -> str:
    """rst_n released at T_RSTN, then one start pulse of W_START at T_START."""
    return (f"Vrstn rstn 0 PWL(0 0 {T_RSTN} 0 {T_RSTN + 10e-9} {vdd})\n"
            f"Vstart start 0 PWL(0 0 {T_START} 0 {T_START + 10e-9} {vdd} {T_START + W_START} "
            f"{vdd} {T_START + W_START + 10e-9} 0)\n")


def run_to_done(saves: str, half: float, tmax: str, tstop: str, stop_bit: int | None = None) -> str:
    """Control lines: a transient stopped when DONE rises (or when count bit stop_bit rises),
    printing its time and DONE's level."""
    extra = f"stop when v(cnt{stop_bit}) > {half}\n" if stop_bit is not None else ""
    return f"""save {saves}
stop when v(done) > {half}
{extra}tran {tmax} {tstop} 0 {tmax}
let n = length(time)
let tdone = time[n-1]
let dn = v(done)[n-1]
echo "RESULT tdone=$&tdone"
echo "RESULT done_v=$&dn"
"""


def read_after_done() -> str:
    """Control lines: 200 ns more after DONE, then DONE, OVF and the count bits."""
    return """let t1 = tdone + 200n
delete all
stop when time > $&t1
resume
let n = length(time)
let dn = v(done)[n-1]
let ov = v(ovf)[n-1]
echo "RESULT done_end=$&dn"
echo "RESULT ovf_end=$&ov"
""" + "".join(f"let b{i} = v(cnt{i})[n-1]\necho \"RESULT cnt{i}=$&b{i}\"\n" for i in range(13))


def ideal_comparator(vdd: float, i_ramp: str, c_ramp: str, v_trip: float) -> str:
    """Ideal stand-in for the sensing cell and comparator: vr is held at 0 while RSTCAP is high
    and ramps at i_ramp into c_ramp once it falls; CMP rises (~10 ns edge) as vr passes v_trip."""
    return f"""Iramp 0 vr DC {i_ramp}
Cramp vr 0 {c_ramp}
Sramp vr 0 rstcap 0 sramp
.model sramp sw vt={vdd / 2} vh=0.05 ron=10 roff=1e12
Bcmp cmp 0 V = {vdd} * (0.5 + 0.5 * tanh((v(vr) - {v_trip}) / 20u))
"""


KEYS_DONE = ["tdone", "done_v", "done_end", "ovf_end"] + [f"cnt{i}" for i in range(13)]

# the comparator's input pair in the core: drain of the VC side, drain of the VREF side, tail
PAIR_D_VC, PAIR_D_VREF, PAIR_S = "xcore.xcomp.d1", "xcore.xcomp.x", "xcore.xcomp.tl"
IDLE_WINDOW = 20e-6     # idle current: mean i(vdd) over the tail's last 20 us, and the 20 us before


def pair_vds_at_trip(half: float) -> str:
    """Control lines: the input pair's V_DS (VC and VREF sides) as CMP rises after RSTCAP falls,
    in a run that ended done without overflow."""
    return f"""if dn > {half}
if ov < {half}
meas tran trst when v(rstcap)={half} fall=1
meas tran tcmp when v(cmp)={half} rise=1 td=$&trst
meas tran vdvc find v({PAIR_D_VC}) at=$&tcmp
meas tran vdvr find v({PAIR_D_VREF}) at=$&tcmp
meas tran vtl find v({PAIR_S}) at=$&tcmp
let vds_vc = vdvc - vtl
let vds_vref = vdvr - vtl
echo "RESULT t_rst=$&trst"
echo "RESULT t_cmp=$&tcmp"
echo "RESULT vds_vc=$&vds_vc"
echo "RESULT vds_vref=$&vds_vref"
end
end
"""


def idle_tail(tail: float) -> str:
    """Control lines: on to `tail` past DONE, then the mean supply current (nA) over the last
    IDLE_WINDOW (idle_na) and over the IDLE_WINDOW before it (idle_early_na)."""
    if tail < 2 * IDLE_WINDOW:
        raise ConversionFailed(f"idle tail {tail} s shorter than two windows")
    return f"""let tend = tdone + {tail}
let tw1 = tend - {IDLE_WINDOW}
let tw0 = tend - {2 * IDLE_WINDOW}
delete all
stop when time > $&tend
resume
meas tran iw0 avg i(vdd) from=$&tw0 to=$&tw1
meas tran iw1 avg i(vdd) from=$&tw1 to=$&tend
let ie = -iw0 * 1e9
let il = -iw1 * 1e9
echo "RESULT idle_early_na=$&ie"
echo "RESULT idle_na=$&il"
"""


def classify(c: "Conversion", r: dict, what: str) -> "Conversion":
    """Sets status and count from the RESULT values of KEYS_DONE; no DONE is a failed run,
    unless the run was stopped where its count reached c.stop_count (status "stopped")."""
    half = c.vdd / 2
    c.t_done = r["tdone"]
    c.count = sum((1 << i) for i in range(13) if r[f"cnt{i}"] > half)
    if r["done_v"] < half or r["done_end"] < half:
        if c.stop_count is not None and c.count >= c.stop_count:
            c.status = "stopped"
            return c
        raise ConversionFailed(f"{what}: no done within {BOUND}*(N_settle+8192) ring periods")
    c.status = "overflow" if r["ovf_end"] > half else "done"
    return c


def conversion_deck(env: Env, c: Conversion) -> str:
    """One conversion of the analog core with the logic co-simulated from the RTL (d_cosim).
    The logic as kit cells is not clocked by the ring here: see GATES_OPTIONS."""
    v = c.vdd
    tstop = T_START + BOUND * (N_SETTLE + N_FULL) * c.period
    tmax = c.period / 10
    if not COSIM_VVP.is_file():
        raise ConversionFailed(f"missing {COSIM_VVP}: build the logic first (make logic)")
    inc = (f".include {COSIM}\n"
           f'.model alsis_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{COSIM_VVP}"] '
           f"delay=1e-10\n")
    saves = "v(done) v(ovf) v(rstcap) " + " ".join(f"v(cnt{i})" for i in range(13))
    saves += f" v(cmp) v({PAIR_D_VC}) v({PAIR_D_VREF}) v({PAIR_S})"
    if c.measure_idd or c.idle_tail:
        saves += " i(vdd)"
    idd = ""
    if c.measure_idd:
        idd = f"""meas tran trel when v(rstcap)={v / 2} fall=1
meas tran iavg avg i(vdd) from=$&trel to=$&tdone
let idd = -iavg * 1e6
echo "RESULT idd_ua=$&idd"
meas tran qconv integ i(vdd) from={T_START} to=$&tdone
let qnc = -qconv * 1e9
echo "RESULT q_conv_nc=$&qnc"
"""
    half = v / 2
    stop_bit = None
    if c.stop_count is not None:
        stop_bit = c.stop_count.bit_length() - 1
        if c.stop_count != 1 << stop_bit or not 0 < stop_bit < 13:
            raise ConversionFailed(f"stop_count {c.stop_count} is no power of two under 8192")
    return _prelude(env, f"ALSIS conversion vdd={v} temp={c.temp} wcode={c.wcode} "
                         f"scode={c.scode} logic=cosim", v, c.temp) + CONV_OPTIONS + "\n" + inc + \
        f".include {CORE}\n" + code_sources(v, c.wcode, c.scode) + start_sources(v) + f"""\
Xcore vdd 0 rstcap en enring {SEG} {SEL} clk cmp vc vref alsis_core
Xctrl vdd 0 clk rstn start cmp wc0 wc1 wc2 wc3 sc0 sc1 sc2 sc3 rstcap en enring {SEG} {SEL} done ovf {CNT} alsis_ctrl_cosim
.control
set num_threads=1
set xtrtol={XTRTOL}
""" + run_to_done(saves, half, str(tmax), str(tstop), stop_bit) + read_after_done() + idd + \
        pair_vds_at_trip(half) + (idle_tail(c.idle_tail) if c.idle_tail else "") + ".endc\n.end\n"


def convert(env: Env, c: Conversion) -> Conversion:
    """Runs one conversion and classifies it; raises ConversionFailed on a failed run."""
    tag = c.tag or f"v{c.vdd:.2f}_t{c.temp:g}_w{c.wcode}_s{c.scode}_cosim"
    folder = env.rundir / tag
    c.period = ring_period(env, c.vdd, c.temp, folder)
    log = run_ngspice(conversion_deck(env, c), folder, "conversion")
    classify(c, results(log, *KEYS_DONE), tag)
    if c.measure_idd:
        r = results(log, "idd_ua", "q_conv_nc")
        c.idd_ua = r["idd_ua"]
        c.extra["q_conv_nc"] = r["q_conv_nc"]
    if c.status == "done":
        c.extra.update(results(log, "t_rst", "t_cmp", "vds_vc", "vds_vref"))
    if c.idle_tail:
        c.extra.update(results(log, "idle_early_na", "idle_na"))
    return c


def convert_many(env: Env, convs: list[Conversion]) -> list[Conversion]:
    """Independent conversions side by side; the first failure ends the others and is raised."""
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = [pool.submit(convert, env, c) for c in convs]
        try:
            cf.wait(futs, return_when=cf.FIRST_EXCEPTION)
            failed = [f for f in futs if f.done() and f.exception()]
            if failed:
                raise failed[0].exception()
            return [f.result() for f in futs]
        except BaseException:
            abort_all()
            raise


# the logic's breakpoints: every STEP for SPAN after each clock edge, where the cells draw their
# charge (99 % within 1.5 ns at tt, 27 C); STEP_CHECK is the convergence run's
STEP, STEP_CHECK, SPAN = 100e-12, 50e-12, 2e-9
N_WINDOW = 32           # counts that give the charge per count; the rest scale by it


def step_source(period: float, step: float, t_end: float) -> str:
    """A source whose breakpoints hold the step to `step` for SPAN after each rising and falling
    edge of the clock, from the first edge to t_end."""
    n, t0 = round(SPAN / step), T_START + W_START
    pts = [(t0 + k * period / 2 + j * step, 1e-3 * (j % 2))
           for k in range(int((t_end - t0) / (period / 2)) + 1) for j in range(n + 1)]
    return (f"Vstep stp 0 PWL(0 0 {' '.join(f'{t:.9e} {y:g}' for t, y in pts)})\n"
            "Rstep stp 0 1k\n")


Q_KEYS = ["q_start", "q_rel", "q_ws", "q_done", "t_rel", "t_ws"]


def logic_deck(env: Env, vdd: float, temp: float, period: float, wcode: int, scode: int,
               n_ramp: int, tail: float | None = None, step: float = STEP,
               marks: tuple = ()) -> str:
    """The logic alone as kit cells, clocked by an ideal source of the ring's period through a
    kit clock buffer fed from VDD (standing in for the ring's edge stage, which charges the
    clock net from VDD in the core), CMP rising n_ramp periods after RSTCAP falls (halfway
    between two rising edges: the count must be n_ramp). Stops at DONE; prints the count and
    the charge drawn from VDD (pC) at start, at RSTCAP's fall, at DONE, a quarter period before
    the first counting edge (q_ws) and k whole periods later (q_wK, for k in marks). With
    a tail, the clock drives CLK directly, gated by ENRING as the ring is, and the run goes on
    idle (idle_tail). step None sets no breakpoints after the edges (the charge is then not
    converged in the step)."""
    if not GATES.is_file():
        raise ConversionFailed(f"missing {GATES}: build the logic netlist first (make logic)")
    if n_ramp < 1:
        raise ConversionFailed(f"logic run of {n_ramp} counts")
    v, half = vdd, vdd / 2
    per = float(f"{period:.6g}")
    tck0 = T_START + W_START
    t_bound = T_START + BOUND * (N_SETTLE + 8 + n_ramp) * per
    tstop = t_bound + (tail + 1e-6 if tail else 0)
    t_ramp = n_ramp * per
    saves = "v(done) v(ovf) v(rstcap) v(cmp) v(qpc) " + " ".join(f"v(cnt{i})" for i in range(13))
    if tail:
        saves += " i(vdd)"
    clock = "Xckbuf ck 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4\n"
    if tail:
        clock = f"Bckg clk 0 V = v(ck) * 0.5 * (1 + tanh((v(enring) - {half}) / 0.02))\n"
    at_marks = "".join(f"let t_w{k} = t_ws + {k * per}\nmeas tran q_w{k} find v(qpc) at=$&t_w{k}\n"
                       for k in marks)
    pc = "".join(f"echo \"RESULT {k}=$&{k}\"\n"
                 for k in ["q_start", "q_rel", "q_ws", "q_done"] + [f"q_w{k}" for k in marks])
    return _prelude(env, f"ALSIS logic as kit cells, ideal clock T={per:.6g} s, vdd={v} "
                         f"temp={temp}", v, temp) + f"""{GATES_OPTIONS}
.include {HD_SPICE}
.include {GATES}
{code_sources(v, wcode, scode)}{start_sources(v)}Vck ck 0 PULSE(0 {v} {tck0} 0.5n 0.5n {per / 2 - 0.5e-9:.6g} {per:.6g})
{clock}{step_source(per, step, t_bound) if step else ""}* charge meter: VDD's current into 1 nF, held off zero to set no step; qpc in pC
Fq q 0 Vdd 1
Cq q 0 1n
Rq q 0 1e18
.ic v(q)=1000
Bq qpc 0 V = (v(q) - 1000) * 1000
* CMP: an ideal ramp from RSTCAP's fall, crossing its level {t_ramp * 1e6:.4f} us later
{ideal_comparator(v, f"{1e-9 / t_ramp:.6g}", "1e-9", 1.0)}Xctrl vdd 0 clk rstn start cmp wc0 wc1 wc2 wc3 sc0 sc1 sc2 sc3 rstcap en enring {SEG} {SEL} done ovf {CNT} alsis_ctrl_gates
.control
set num_threads=1
""" + run_to_done(saves, half, f"{per / 10:.6g}", f"{tstop:.6g}") + f"""\
meas tran t_rel when v(rstcap)={half} fall=1
meas tran t_c1 when v(cnt0)={half} rise=1
let e1 = floor((t_c1 - {tck0}) / {per} + 0.5)
let t_ws = {tck0} + e1 * {per} - {per / 4}
meas tran q_start find v(qpc) at={T_START}
meas tran q_rel find v(qpc) at=$&t_rel
meas tran q_ws find v(qpc) at=$&t_ws
{at_marks}let q_done = v(qpc)[n-1]
echo "RESULT t_rel=$&t_rel"
echo "RESULT t_ws=$&t_ws"
{pc}""" + read_after_done() + (idle_tail(tail) if tail else "") + ".endc\n.end\n"


def convert_logic_alone(env: Env, vdd: float, temp: float, period: float, wcode: int,
                        scode: int, n_ramp: int, tail: float | None = None, step: float = STEP,
                        tag: str | None = None, marks: tuple = ()) -> Conversion:
    """Runs logic_deck; the Conversion carries the count, the charges of Q_KEYS (pC; times in s)
    in extra, and idd_ua, the mean current from RSTCAP's fall to DONE (with a tail, also
    idle_na and idle_early_na in extra)."""
    c = Conversion(vdd, temp, wcode, scode, period=period, idle_tail=tail,
                   tag=tag or ("logic_gates_idle" if tail else "logic_gates"))
    log = run_ngspice(logic_deck(env, vdd, temp, period, wcode, scode, n_ramp, tail, step, marks),
                      env.rundir / c.tag, "logic")
    r = results(log, *KEYS_DONE)
    if r["done_v"] < vdd / 2:
        raise ConversionFailed(f"{c.tag}: no done within {BOUND}*(N_settle+8+{n_ramp}) periods")
    classify(c, r, c.tag)
    c.extra.update(results(log, *Q_KEYS, *[f"q_w{k}" for k in marks]))
    c.idd_ua = (c.extra["q_done"] - c.extra["q_rel"]) / (c.t_done - c.extra["t_rel"]) * 1e-6
    if tail:
        c.extra.update(results(log, "idle_early_na", "idle_na"))
    return c


N_CHECK = 8             # counts of the convergence run's window
N_AFTER = 4             # counts run past a window: CMP and its synchroniser stay out of it
TOL = 0.02              # convergence: the two runs' charge before counting and per count


@dataclass
class LogicCharge:
    count: int          # the conversion's count N
    m: int              # counts the logic's ramp asked for
    m_read: int         # counts the logic read back
    k: int              # the same, convergence run
    k_read: int
    q_pc: float         # start to DONE, scaled to N counts
    t_s: float
    q_ramp_pc: float    # RSTCAP's fall to DONE, scaled to N counts
    t_ramp_s: float
    w: int              # counts of the window
    q_count_pc: float   # per count, over the window
    q_pre_pc: float     # start to a quarter period before the first counting edge
    dev_pre: float      # convergence run against the main run
    dev_count: float

    @property
    def idd_ua(self) -> float:
        return self.q_pc / self.t_s * 1e-6

    @property
    def idd_ramp_ua(self) -> float:
        return self.q_ramp_pc / self.t_ramp_s * 1e-6


def logic_charge(env: Env, vdd: float, temp: float, period: float, wcode: int, scode: int,
                 count: int, tag: str = "logic") -> LogicCharge:
    """The logic's charge over a conversion of `count` counts at `period`: a run of
    m = min(count, N_WINDOW + N_AFTER) counts at STEP, its charge per count over its first
    w = m - N_AFTER counts scaling the rest, Q = Q_m + (count - m) q. A run of N_CHECK + N_AFTER
    counts at STEP_CHECK must agree within TOL on the charge before counting and per count over
    N_CHECK counts. A count read back that differs from its ramp's is returned, not raised: the
    caller judges it."""
    m = min(count, N_WINDOW + N_AFTER)
    w = m - N_AFTER
    if w < 1:
        raise ConversionFailed(f"{tag}: a conversion of {count} counts leaves no window")
    k = min(w, N_CHECK)
    runs = ((m, STEP, tag, (k, w)), (k + N_AFTER, STEP_CHECK, f"{tag}_check", (k,)))
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        futs = [pool.submit(convert_logic_alone, env, vdd, temp, period, wcode, scode, r,
                            step=st, tag=tg, marks=tuple(sorted(set(mk))))
                for r, st, tg, mk in runs]
        try:
            main, check = [f.result() for f in futs]
        except BaseException:
            abort_all()
            raise
    for c, (r, _, tg, _) in zip((main, check), runs):
        if c.status != "done":
            raise ConversionFailed(f"{tg}: {c.status} for a ramp of {r} counts")
    x, y = main.extra, check.extra
    pre = [e["q_ws"] - e["q_start"] for e in (x, y)]
    per_count = [(e[f"q_w{k}"] - e["q_ws"]) / k for e in (x, y)]
    dev_pre, dev_count = (abs(b / a - 1) for a, b in (pre, per_count))
    if max(dev_pre, dev_count) > TOL:
        raise ConversionFailed(f"{tag}: not converged in the step, {dev_pre:.2%} before counting, "
                               f"{dev_count:.2%} per count ({STEP:g} against {STEP_CHECK:g} s)")
    q_count = (x[f"q_w{w}"] - x["q_ws"]) / w
    more = count - m
    return LogicCharge(count, m, main.count, k + N_AFTER, check.count,
                       x["q_done"] - x["q_start"] + more * q_count,
                       main.t_done - T_START + more * period,
                       x["q_done"] - x["q_rel"] + more * q_count,
                       main.t_done - x["t_rel"] + more * period,
                       w, q_count, pre[0], dev_pre, dev_count)
