"""Logic bench of the ALSIS conversion control (signoff bench `logic`, no corners).

Builds rtl/alsis_ctrl.sv with its self-checking test bench rtl/alsis_ctrl_tb.sv in Icarus
Verilog, runs it, and lints the RTL with Verilator (one more check). Prints each failed
check's name on its own line, then `checks = N` and `failures = N`. Exits non-zero when a
tool fails to build or run, or when the bench's own totals are missing: a bench that cannot
run is never a pass.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "alsis_ctrl.sv"
TB = ROOT / "rtl" / "alsis_ctrl_tb.sv"


def main() -> int:
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "alsis_ctrl_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(RTL), str(TB)],
                           capture_output=True, text=True)
    (out / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        print("logic bench: iverilog failed to build the bench", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=out)
    (out / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-3000:] + run.stderr, file=sys.stderr)
        print("logic bench: vvp failed", file=sys.stderr)
        return 1
    tot = {k: re.findall(rf"^{k} = (\d+)$", run.stdout, re.M) for k in ("checks", "failures")}
    if len(tot["checks"]) != 1 or len(tot["failures"]) != 1:
        print("logic bench: the test bench printed no totals", file=sys.stderr)
        return 1
    checks, failures = int(tot["checks"][0]), int(tot["failures"][0])
    failed = [ln.split()[1] for ln in run.stdout.splitlines() if ln.startswith("FAILED ")]

    # Verilator lint of the RTL alone: any warning is one failed check
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)],
                          capture_output=True, text=True)
    (out / "verilator_lint.log").write_text(lint.stdout + lint.stderr)
    checks += 1
    if lint.returncode != 0 or re.search(r"%(Warning|Error)", lint.stderr):
        failures += 1
        failed.append("verilator_lint")

    for name in failed:
        print(name)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
