"""Shared conversion runner of the ALSIS command benches.

One conversion is one ngspice transient of the analog core (top/alsis_core.spice, the listed
cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST) driven by the conversion logic, either
co-simulated from the RTL (d_cosim) or as sky130_fd_sc_hd cells in SPICE.

Each conversion first measures the ring period at its own supply and temperature, then runs
until DONE rises, bounded at 1.2 * (N_SETTLE + 8192) ring periods after start (design review
DR-9). It ends in one of three states:
  done      DONE high, OVF low: the count is read from the counter outputs
  overflow  DONE and OVF high: the counter stopped at 8191
  failed    no DONE within the bound, an ngspice error, or an unread value
A failed conversion raises ConversionFailed; the benches let it end the run non-zero, so no
figure is printed from it.

Independent conversions run side by side, one run folder and one single-thread ngspice each,
at most cores/3 workers (design review DR-11).
"""
from __future__ import annotations

import concurrent.futures as cf
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "top" / "alsis_core.spice"
COSIM = ROOT / "benches" / "lib" / "ctrl_cosim.sp"
COSIM_VVP = ROOT / "build" / "logic" / "alsis_ctrl_cosim.vvp"   # made by `make logic`
GATES = ROOT / "build" / "logic" / "alsis_ctrl_gates.spice"
HD_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / \
    "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

N_SETTLE = 32          # upper bound of the logic's settle cycles (architecture, Logic)
N_FULL = 8192          # 13-bit counter
BOUND = 1.2            # stop bound, in units of (N_SETTLE + N_FULL) ring periods
T_RSTN = 1e-6          # logic reset released here
T_START = 2e-6         # start rises here ...
W_START = 1e-6         # ... for this long (shorter than a ring period at tt)

WORKERS = max(1, (os.cpu_count() or 3) // 3)
# ngspice cuts trtol to 1 for decks with XSPICE devices; xtrtol = 7 (the analog default) gave
# the same count (244 at tt, width 7, stack 3) in 31 s against 62 s. d_cosim cannot undo a
# rejected step, so a log warning of an event "in the past" fails the run (run_ngspice).
XTRTOL = 7


class ConversionFailed(RuntimeError):
    """A simulation that did not end in done or overflow, or whose values could not be read."""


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
    extra: dict = field(default_factory=dict)

    @property
    def overflow(self) -> bool:
        return self.status == "overflow"


def run_ngspice(deck: str, folder: Path, name: str) -> str:
    """Runs one deck in batch mode in its own folder; returns the log or raises."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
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


def conversion_deck(env: Env, c: Conversion, logic: str = "cosim", measure_idd: bool = False) -> str:
    v = c.vdd
    tstop = T_START + BOUND * (N_SETTLE + N_FULL) * c.period
    tmax = c.period / 10
    seg = " ".join(f"seg{i}" for i in range(1, 8))
    sel = " ".join(f"sel{i}" for i in range(8))
    cnt = " ".join(f"cnt{i}" for i in range(13))
    codes = "".join(f"Vwc{i} wc{i} 0 {v * b}\n" for i, b in enumerate(_bits(c.wcode, 3)))
    codes += "".join(f"Vsc{i} sc{i} 0 {v * b}\n" for i, b in enumerate(_bits(c.scode, 3)))
    if logic == "cosim":
        if not COSIM_VVP.is_file():
            raise ConversionFailed(f"missing {COSIM_VVP}: build the logic first (make logic)")
        inc = (f".include {COSIM}\n"
               f'.model alsis_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{COSIM_VVP}"] '
               f"delay=1e-10\n")
        ctrl = "alsis_ctrl_cosim"
    elif logic == "gates":
        if not GATES.is_file():
            raise ConversionFailed(f"missing {GATES}: build the logic netlist first (make logic)")
        inc = f".include {HD_SPICE}\n.include {GATES}\n"
        ctrl = "alsis_ctrl_gates"
    else:
        raise ValueError(logic)
    saves = "v(done) v(ovf) v(rstcap) " + " ".join(f"v(cnt{i})" for i in range(13))
    if measure_idd:
        saves += " i(vdd)"
    idd = ""
    if measure_idd:
        idd = f"""meas tran trel when v(rstcap)={v / 2} fall=1
meas tran iavg avg i(vdd) from=$&trel to=$&tdone
let idd = -iavg * 1e6
echo "RESULT idd_ua=$&idd"
"""
    half = v / 2
    return _prelude(env, f"ALSIS conversion vdd={v} temp={c.temp} wcode={c.wcode} "
                         f"scode={c.scode} logic={logic}", v, c.temp) + inc + \
        f".include {CORE}\n" + codes + f"""\
Vrstn rstn 0 PWL(0 0 {T_RSTN} 0 {T_RSTN + 10e-9} {v})
Vstart start 0 PWL(0 0 {T_START} 0 {T_START + 10e-9} {v} {T_START + W_START} {v} {T_START + W_START + 10e-9} 0)
Xcore vdd 0 rstcap en enring {seg} {sel} clk cmp vc vref alsis_core
Xctrl vdd 0 clk rstn start cmp wc0 wc1 wc2 sc0 sc1 sc2 rstcap en enring {seg} {sel} done ovf {cnt} {ctrl}
.control
set num_threads=1
set xtrtol={XTRTOL}
save {saves}
stop when v(done) > {half}
tran {tmax} {tstop} 0 {tmax}
let n = length(time)
let tdone = time[n-1]
let dn = v(done)[n-1]
echo "RESULT tdone=$&tdone"
echo "RESULT done_v=$&dn"
let t1 = tdone + 200n
delete all
stop when time > $&t1
resume
let n = length(time)
let dn = v(done)[n-1]
let ov = v(ovf)[n-1]
echo "RESULT done_end=$&dn"
echo "RESULT ovf_end=$&ov"
""" + "".join(f"let b{i} = v(cnt{i})[n-1]\necho \"RESULT cnt{i}=$&b{i}\"\n" for i in range(13)) + \
        idd + ".endc\n.end\n"


def convert(env: Env, c: Conversion, logic: str = "cosim", measure_idd: bool = False) -> Conversion:
    """Runs one conversion and classifies it; raises ConversionFailed on a failed run."""
    tag = c.tag or f"v{c.vdd:.2f}_t{c.temp:g}_w{c.wcode}_s{c.scode}_{logic}"
    folder = env.rundir / tag
    c.period = ring_period(env, c.vdd, c.temp, folder)
    log = run_ngspice(conversion_deck(env, c, logic, measure_idd), folder, "conversion")
    keys = ["tdone", "done_v", "done_end", "ovf_end"] + [f"cnt{i}" for i in range(13)]
    r = results(log, *keys)
    half = c.vdd / 2
    if r["done_v"] < half or r["done_end"] < half:
        raise ConversionFailed(f"{tag}: no done within {BOUND}*(N_settle+8192) ring periods")
    c.t_done = r["tdone"]
    c.count = sum((1 << i) for i in range(13) if r[f"cnt{i}"] > half)
    c.status = "overflow" if r["ovf_end"] > half else "done"
    if measure_idd:
        c.idd_ua = results(log, "idd_ua")["idd_ua"]
    return c


def convert_many(env: Env, convs: list[Conversion], logic: str = "cosim",
                 measure_idd: bool = False) -> list[Conversion]:
    """Independent conversions side by side; the first failure is raised after all finish."""
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futs = [pool.submit(convert, env, c, logic, measure_idd) for c in convs]
        out, err = [], None
        for f in futs:
            try:
                out.append(f.result())
            except ConversionFailed as e:
                err = err or e
    if err:
        raise err
    return out
