"""Writes the README's table of CI time from a run's folders (generator of that table).

    python3 doc/ci_times.py BUILD_SIGNOFF_DIR [CONFIG ...] > table.md

Per configuration, its verdict and each check's seconds from its report.json. Per bench and
corner (and per deliberate fault), the wall span from the first to the last file written in its
run folder, and the ngspice seconds: the sum over its decks of the time from a deck written to
its log written. Each ngspice runs one thread, and a conversion deck is written once its run
holds a core slot, so the ngspice seconds come near that bench's CPU time (a little over it, as
the other processes share the cores); spans of runs that overlap add up to more than the run's
wall time. A fault whose command writes its runs outside its folder shows no ngspice seconds."""
import json
import sys
from pathlib import Path


def span(folder: Path) -> float:
    times = [f.stat().st_mtime for f in folder.rglob("*") if f.is_file()]
    return max(times) - min(times) if times else 0.0


def ngspice_s(folder: Path) -> float:
    return sum(log.stat().st_mtime - sp.stat().st_mtime for sp in folder.rglob("*.sp")
               if (log := sp.with_suffix(".log")).is_file())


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
    print("| configuration | bench or fault | corner: wall span / ngspice seconds | ngspice seconds |")
    print("|---|---|---|---|")
    total = 0.0
    for n in names:
        runs = []
        spec = root / n / "spec"
        if spec.is_dir():
            runs += [(b.name, sorted(p for p in b.iterdir() if p.is_dir()))
                     for b in sorted(p for p in spec.iterdir() if p.is_dir())]
        faults = root / n / "faults"
        if faults.is_dir():
            runs += [(f"fault {f.name}", [f]) for f in sorted(p for p in faults.iterdir() if p.is_dir())]
        for name, folders in runs:
            secs = [ngspice_s(r) for r in folders]
            total += sum(secs)
            if len(folders) > 8:            # a population: its span and seconds as ranges
                spans = [span(r) for r in folders]
                cells = (f"{len(folders)} samples: {min(spans):.0f}..{max(spans):.0f} / "
                         f"{min(secs):.0f}..{max(secs):.0f}")
            else:
                cells = "; ".join(f"{r.name}: {span(r):.0f} / {s:.0f}" for r, s in zip(folders, secs))
            print(f"| {n} | {name} | {cells} | {sum(secs):.0f} |")
    print()
    print(f"ngspice seconds in all: {total:.0f} ({total / 60:.1f} CPU-minutes).")
    return 0


if __name__ == "__main__":
    sys.exit(main())
