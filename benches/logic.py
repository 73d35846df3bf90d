"""Logic bench of the ALSIS conversion control (signoff bench `logic`, no corners).

Builds rtl/alsis_ctrl.sv with its self-checking test bench rtl/alsis_ctrl_tb.sv in Icarus
Verilog, runs it, and lints the RTL with Verilator (one more check). Then synthesises the RTL
with flow/gates.tcl (as `make logic` does, into this run's folder) and runs the same test bench
on the gate-level netlist with the kit's functional cell models and no delays
(rtl/alsis_ctrl_gates_wrap.sv puts the netlist under the RTL's name).

Prints each failed check's name on its own line (gate-level ones as gates:NAME), then
`checks = N`, `failures = N` (RTL and lint), `gates_checks = N` and `gates_failures = N`.
Exits non-zero when a tool fails to build or run, or when a bench's own totals are missing: a
bench that cannot run is never a pass.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "alsis_ctrl.sv"
TB = ROOT / "rtl" / "alsis_ctrl_tb.sv"
WRAP = ROOT / "rtl" / "alsis_ctrl_gates_wrap.sv"
HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
HD_LIB = HD / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HD_V = [HD / "verilog" / "primitives.v", HD / "verilog" / "sky130_fd_sc_hd.v"]


class BenchError(RuntimeError):
    pass


def run(cmd: list[str], log: Path, what: str, **kw) -> str:
    proc = subprocess.run(cmd, capture_output=True, text=True, **kw)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        print((proc.stdout + proc.stderr)[-3000:], file=sys.stderr)
        raise BenchError(f"{what} failed (exit {proc.returncode}); see {log}")
    return proc.stdout


def testbench(out: Path, tag: str, sources: list[Path], defines: list[str]) -> tuple[int, int, list[str]]:
    """Builds and runs the test bench on the given design sources; returns its totals."""
    vvp = out / f"alsis_ctrl_tb_{tag}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(vvp), *map(str, sources), str(TB)],
        out / f"iverilog_{tag}.log", f"iverilog ({tag})")
    stdout = run(["vvp", "-n", str(vvp)], out / f"vvp_{tag}.log", f"vvp ({tag})", cwd=out)
    tot = {k: re.findall(rf"^{k} = (\d+)$", stdout, re.M) for k in ("checks", "failures")}
    if len(tot["checks"]) != 1 or len(tot["failures"]) != 1:
        raise BenchError(f"the test bench printed no totals ({tag})")
    failed = [ln.split()[1] for ln in stdout.splitlines() if ln.startswith("FAILED ")]
    return int(tot["checks"][0]), int(tot["failures"][0]), failed


def main() -> int:
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    out.mkdir(parents=True, exist_ok=True)
    checks, failures, failed = testbench(out, "rtl", [RTL], ["-Wall"])

    # Verilator lint of the RTL alone: any warning is one failed check
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)],
                          capture_output=True, text=True)
    (out / "verilator_lint.log").write_text(lint.stdout + lint.stderr)
    checks += 1
    if lint.returncode != 0 or re.search(r"%(Warning|Error)", lint.stderr):
        failures += 1
        failed.append("verilator_lint")

    # the gate-level netlist, synthesised here from the RTL under test; a short TMPDIR of its own
    # (Yosys's abc hangs under a long one when TERM is unset or dumb)
    with tempfile.TemporaryDirectory(prefix="alsis-yosys-", dir="/tmp") as tmp:
        run(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", str(ROOT / "flow" / "gates.tcl")],
            out / "yosys_run.log", "yosys", cwd=ROOT,
            env={**os.environ, "LIB": str(HD_LIB), "OUT": str(out), "TMPDIR": tmp})
    gates_v = out / "alsis_ctrl_gates.v"
    if not gates_v.is_file():
        raise BenchError(f"yosys wrote no {gates_v}")
    g_checks, g_failures, g_failed = testbench(out, "gates", [*HD_V, gates_v, WRAP],
                                               ["-DFUNCTIONAL", f"-I{HD / 'verilog'}"])

    for name in failed:
        print(name)
    for name in g_failed:
        print(f"gates:{name}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"gates_checks = {g_checks}")
    print(f"gates_failures = {g_failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        sys.exit(1)
