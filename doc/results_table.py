"""Writes the README's results table from a sign-off run's values (spec/values.csv) and the
configuration's rows (signoff/alsis.toml, or the one --config names, and the files it includes).

    python3 doc/results_table.py [--config signoff/NAME.toml] build/signoff/NAME/spec/values.csv [SCHEMATIC.csv] > table.md

One line per row of the configuration that the run measured, in the configuration's order:
limit, unit, and the value at each corner (a range where a corner has several points; the trip
rows by temperature; mismatch rows as the range over their samples). With a second values file,
from a run of the same benches on the schematics (`signoff sim ... --schematic`), each cell
shows that run's figure after "sch.". Rows the run did not measure are listed after the table.
"""
from __future__ import annotations

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "alsis.toml"


def parts(config: Path) -> list[dict]:
    top = tomllib.loads(config.read_text())
    return [tomllib.loads((ROOT / inc).read_text()) for inc in top.get("include", [])] + [top]


def rows(config: Path) -> list[dict]:
    return [spec for part in parts(config) for spec in part.get("spec", [])]


def corners(config: Path) -> tuple:
    return tuple(c["name"] for part in parts(config) for c in part.get("corner", []))


def fmt(x: float) -> str:
    return f"{x:.4g}"


def cell(points: list[tuple[str, float]]) -> str:
    if not points:
        return ""
    if len(points) == 1:
        w, v = points[0]
        return fmt(v) + (f" ({w.split(', ', 1)[1]})" if ", " in w else "")
    if all("temp=" in w for w, _ in points):
        by_t = sorted((float(w.split("temp=")[1].split()[0]), v) for w, v in points)
        return "; ".join(f"{t:g} °C: {fmt(v)}" for t, v in by_t)
    vals = [v for _, v in points]
    return f"{fmt(min(vals))} .. {fmt(max(vals))} ({len(vals)} points)"


def read(path: str, corners: tuple) -> dict[str, dict[str, list]]:
    values: dict[str, dict[str, list]] = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            corner = re.match(r"[a-z]+", r["where"]).group(0)
            if corner not in corners:       # an area: "the bounding box of CELL", no corner
                corner = corners[0]
            values[r["row"]][corner].append((r["where"], float(r["value"])))
    return values


def main() -> int:
    args = sys.argv[1:]
    config = CONFIG
    if args[:1] == ["--config"] and len(args) > 1:
        config, args = ROOT / args[1], args[2:]
    if len(args) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    cs = corners(config)
    values = read(args[0], cs)
    sch = read(args[1], cs) if len(args) == 2 else None

    def both(name: str, c: str) -> str:
        v = cell(values[name].get(c, []))
        if sch is None or not v:
            return v
        s = cell(sch.get(name, {}).get(c, []))
        return f"{v} (sch. {s})" if s else v
    print("| row | limit | unit | " + " | ".join(cs) + " |")
    print("|---|---|---|" + "---|" * len(cs))
    missing = []
    for spec in rows(config):
        name = spec["name"]
        if name not in values:
            missing.append(name)
            continue
        lim = " and ".join(p for p in (f"≥ {spec['min']:g}" if "min" in spec else "",
                                       f"≤ {spec['max']:g}" if "max" in spec else "") if p)
        tag = " (stretch)" if spec.get("stretch") else ""
        cells = " | ".join(both(name, c) for c in cs)
        print(f"| {name}{tag} | {lim or 'printed'} | {spec.get('unit', '')} | {cells} |")
    if missing:
        print()
        print("Not measured by this run: " + ", ".join(missing) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
