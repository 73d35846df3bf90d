"""Writes the README's table of CI time from a run's folders (generator of that table).

    python3 doc/ci_times.py BUILD_SIGNOFF_DIR [CONFIG ...] > table.md

Per configuration, each check's seconds from its report.json; per bench and corner, the wall
span from the first to the last file written in its run folder (runs overlap, so spans add up to
more than the run's wall time)."""
import json
import sys
from pathlib import Path


def span(folder: Path) -> float:
    times = [f.stat().st_mtime for f in folder.rglob("*") if f.is_file()]
    return max(times) - min(times) if times else 0.0


def main() -> int:
    root = Path(sys.argv[1])
    names = sys.argv[2:] or sorted(p.name for p in root.iterdir() if (p / "report.json").is_file())
    print("| configuration | verdict | check seconds |")
    print("|---|---|---|")
    for n in names:
        rep = json.loads((root / n / "report.json").read_text())
        secs = ", ".join(f"{k} {v['seconds']:.0f}" for k, v in rep["checks"].items()
                         if v.get("seconds", 0) >= 1)
        print(f"| {n} | {rep['verdict']} | {secs} |")
    print()
    print("| configuration | bench | corner: wall span (s) |")
    print("|---|---|---|")
    for n in names:
        spec = root / n / "spec"
        if not spec.is_dir():
            continue
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            cells = "; ".join(f"{r.name}: {span(r):.0f}" for r in runs)
            print(f"| {n} | {bench.name} | {cells} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
