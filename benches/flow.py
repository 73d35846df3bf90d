"""Flow bench of the ALSIS conversion logic hardened by OpenROAD-flow-scripts (signoff bench `flow`,
no corners).

1. Runs ORFS's Makefile from $FLOW_HOME on flow/config.mk (sky130hd, rtl/alsis_ctrl.sv, the SDC
   flow/alsis_ctrl.sdc, library corners slow and fast) through `finish`, from an emptied work
   folder build/flow (FLOW_VARIANT alsis), on 4 cores, with a short TMPDIR of its own under /tmp
   (Yosys's abc hangs under a long one when TERM is unset or dumb).
2. Times the routed design (6_final.odb) with OpenROAD's OpenSTA, one library view a session
   (flow/sta_corner.tcl), with the project's SDC and the clocks propagated. The slow corner is
   the kit's two ss views at 1.60 V, -40 C and 100 C, both with its OpenRCX max rules: at this
   supply the cold view was the slower on this netlist, so neither end of 0..70 C is assumed;
   the fast corner is ff, 1.95 V, -40 C with the min rules. Each session must find the
   constraints complete (check_setup). Max slew, capacitance and fanout violations are counted
   in each session, antenna violations (violating nets) by check_antennas.
3. Runs the kit's KLayout deck sky130A_mr.drc on 6_final.gds with its FEOL, BEOL and OFFGRID
   rule groups. Its SEAL group (seal-ring rules: the logic is a block inside the ALSIS macro,
   with no seal ring) and its FLOATING_MET group (m1.x..m5.x, metal that touches no via: a
   connectivity screen, not one of the kit's numbered rules) stay off. The kit's density deck
   (met_min_ca_density.lydrc) is not run: density is met over the chip after its fill, not on
   one block.
4. Runs the logic bench's self-checking test bench (rtl/alsis_ctrl_tb.sv) on the routed netlist
   (6_final.v) with the kit's functional cell models and no delays, through
   flow/alsis_ctrl_routed_wrap.sv, as benches/logic.py does for the synthesised netlist.

Prints each failed routed check as routed:NAME, each DRC rule broken as drc:RULE N, then
`name = value` lines: setup_slack_ns (worst of the slow corner's two views), hold_slack_ns
(fast), then each view's setup and hold slack (setup_slack_VIEW_ns, hold_slack_VIEW_ns),
max_slew_violations_VIEW, max_cap_violations_VIEW and max_fanout_violations_VIEW for VIEW in
slow_cold, slow_hot and fast, antenna_violations, electrical_violations (their sum),
drc_violations, core_area_um2, die_area_um2, routed_checks and routed_failures.
Exits non-zero, printing no figure, when a tool fails or a report or figure is missing.
"""
from __future__ import annotations

import fcntl
import os
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.logic import HD, HD_V, BenchError, run, testbench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "alsis_ctrl.sdc"
STA = ROOT / "flow" / "sta_corner.tcl"
WRAP = ROOT / "flow" / "alsis_ctrl_routed_wrap.sv"
WORK = ROOT / "build" / "flow"
VARIANT = "alsis"
PART = Path("sky130hd") / "alsis_ctrl" / VARIANT
RESULTS = WORK / "results" / PART
CORES = 4                        # other benches run beside this one
LIB_DIR = PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
RCX_DIR = PDK / "libs.tech" / "openlane"
# view: (Liberty view, OpenRCX rules). The flow (flow/config.mk) repairs at slow_cold and fast.
VIEWS = {
    "slow_cold": (LIB_DIR / "sky130_fd_sc_hd__ss_n40C_1v60.lib", RCX_DIR / "rules.openrcx.sky130A.max.calibre"),
    "slow_hot": (LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib", RCX_DIR / "rules.openrcx.sky130A.max.calibre"),
    "fast": (LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib", RCX_DIR / "rules.openrcx.sky130A.min.calibre"),
}
SLOW = ("slow_cold", "slow_hot")
DRC_DECK = PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
STA_FIGURES = ("setup_clean", "setup_slack_ns", "hold_slack_ns", "max_slew_violations",
               "max_cap_violations", "max_fanout_violations")


def need(path: Path) -> Path:
    if not path.exists():
        raise BenchError(f"missing {path}")
    return path


def harden(out: Path) -> None:
    """ORFS through `finish`, from an emptied work folder: every figure is of this run."""
    for top in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / top / PART, ignore_errors=True)
    need(FLOW_HOME / "Makefile")
    with tempfile.TemporaryDirectory(prefix="alsis-orfs-", dir="/tmp") as tmp:
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
             f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"],
            out / "orfs.log", "the OpenROAD flow (make finish)",
            env={**os.environ, "TMPDIR": tmp})
    for name in ("6_final.odb", "6_final.gds", "6_final.v"):
        need(RESULTS / name)


def time_corner(out: Path, corner: str, first: bool) -> tuple[dict[str, float], str]:
    """One OpenROAD session at one library view; returns its figures and its log."""
    lib, rcx = VIEWS[corner]
    env = {**os.environ, "ALSIS_ODB": str(RESULTS / "6_final.odb"), "ALSIS_LIB": str(need(lib)),
           "ALSIS_RCX": str(need(rcx)), "ALSIS_SDC": str(SDC), "ALSIS_OUT": str(out),
           "ALSIS_CORNER": corner, "ALSIS_AREA": "1" if first else "0",
           "ALSIS_ANTENNA": "1" if first else "0"}
    log = run(["openroad", "-no_splash", "-no_init", "-threads", str(CORES), "-exit", str(STA)],
              out / f"sta_{corner}.log", f"openroad timing at {corner}", env=env)
    found = dict(re.findall(r"^sta: (\w+) = (\S+)$", log, re.M))
    names = STA_FIGURES + (("core_area_um2", "die_area_um2") if first else ())
    figures = {}
    for name in names:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            raise BenchError(f"openroad at {corner} printed no {name}; see {out / f'sta_{corner}.log'}")
        if not abs(figures[name]) < 1e6:       # no path timed: OpenSTA's infinite slack
            raise BenchError(f"{name} at {corner} is {found[name]}: nothing was timed")
    if figures["setup_clean"] != 1:
        raise BenchError(f"check_setup at {corner} found unconstrained or unclocked paths; "
                         f"see {out / f'sta_{corner}.log'}")
    return figures, log


def antennas(log: str) -> int:
    """Violating nets counted by check_antennas (its ANT-0002 line), in the first session's log."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise BenchError("check_antennas printed no count of violations")
    return int(nets[0])


def drc(out: Path) -> tuple[int, dict[str, int]]:
    """The kit's KLayout deck (FEOL, BEOL, OFFGRID) on 6_final.gds; returns the count and rules."""
    report = out / "drc_mr.lyrdb"
    report.unlink(missing_ok=True)
    log = run(["klayout", "-b", "-r", str(need(DRC_DECK)),
               "-rd", f"input={RESULTS / '6_final.gds'}", "-rd", "top_cell=alsis_ctrl",
               "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
               "-rd", f"thr={CORES}"],
              out / "drc_mr.log", "KLayout DRC (sky130A_mr.drc)")
    if "Writing report database" not in log or not report.is_file():
        raise BenchError(f"the DRC deck wrote no report; see {out / 'drc_mr.log'}")
    rdb = ET.parse(report).getroot()
    categories, items = rdb.find("categories"), rdb.find("items")
    if categories is None or items is None or len(categories) == 0:
        raise BenchError(f"the DRC report {report} lists no rules")
    broken: dict[str, int] = {}
    for item in items:
        rule = item.findtext("category", "?").strip("'")
        broken[rule] = broken.get(rule, 0) + 1
    return len(items), broken


def routed_testbench(out: Path) -> tuple[int, int, list[str]]:
    """The logic's test bench on the routed netlist, its module renamed alsis_ctrl_routed."""
    text, n = re.subn(r"^module alsis_ctrl \(", "module alsis_ctrl_routed (",
                      (RESULTS / "6_final.v").read_text(), count=1, flags=re.M)
    if n != 1:
        raise BenchError("6_final.v has no module alsis_ctrl")
    routed_v = out / "alsis_ctrl_routed.v"
    routed_v.write_text(text)
    return testbench(out, "routed", [*HD_V, routed_v, WRAP], ["-DFUNCTIONAL", f"-I{HD / 'verilog'}"])


def main() -> int:
    out = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench"))
    out.mkdir(parents=True, exist_ok=True)
    # One flow at a time in build/flow: a sign-off run may start this bench twice at once (its
    # spec group and the faults' clean run); the second waits for the first to end.
    WORK.mkdir(parents=True, exist_ok=True)
    lock = open(WORK / ".bench.lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        print("flow bench: waiting for another run of this bench in build/flow", file=sys.stderr)
        fcntl.flock(lock, fcntl.LOCK_EX)
    harden(out)

    views, logs = {}, {}
    for i, view in enumerate(VIEWS):
        views[view], logs[view] = time_corner(out, view, first=(i == 0))
    first = views[next(iter(VIEWS))]
    antenna = antennas(logs[next(iter(VIEWS))])
    drc_count, drc_rules = drc(out)
    checks, failures, failed = routed_testbench(out)

    electrical = {f"{kind}_violations_{view}": int(figs[f"{kind}_violations"])
                  for view, figs in views.items()
                  for kind in ("max_slew", "max_cap", "max_fanout")}
    for name in failed:
        print(f"routed:{name}")
    for rule, count in sorted(drc_rules.items()):
        print(f"drc:{rule} {count}")
    print(f"setup_slack_ns = {min(views[v]['setup_slack_ns'] for v in SLOW):.4f}")
    print(f"hold_slack_ns = {views['fast']['hold_slack_ns']:.4f}")
    for view, figs in views.items():
        print(f"setup_slack_{view}_ns = {figs['setup_slack_ns']:.4f}")
        print(f"hold_slack_{view}_ns = {figs['hold_slack_ns']:.4f}")
    for name, count in electrical.items():
        print(f"{name} = {count}")
    print(f"antenna_violations = {antenna}")
    print(f"electrical_violations = {sum(electrical.values()) + antenna}")
    print(f"drc_violations = {drc_count}")
    print(f"core_area_um2 = {first['core_area_um2']:.1f}")
    print(f"die_area_um2 = {first['die_area_um2']:.1f}")
    print(f"routed_checks = {checks}")
    print(f"routed_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        sys.exit(1)
