"""Generates the datasheet's model plots from the model bench's files of a run.

Generator of the committed PNGs (never edit them by hand; rerun this script):
  doc/count_vs_temp.png          count against temperature, 0..70 C, log scale, one curve per
                                  corner (tt, ss, ff) and supply (1.62, 1.8, 1.98 V): the
                                  `count` column of model_curves.csv (the counter's reading of
                                  the model's count at the trimmed codes)
  doc/error_vs_temp.png          error after the one-point trim (`error_c`: reading minus
                                  temperature, without the noise term) against temperature, per
                                  corner and supply, with the specification's +-5 C limit and
                                  the +-3 C stretch drawn
  doc/error_arrhenius_vs_temp.png  the same for the Arrhenius read-out, from
                                  model_curves_arrhenius.csv, with the +-2 C row and the
                                  +-1.5 C stretch drawn
  doc/stack_slope_vs_scode.png   Vstack' (1.62..1.98 V) against the stack code at 0, 27 and
                                  70 C beside the count's need, one panel a corner, from the
                                  need bench's need_curve.csv
  doc/supply_slope_vs_scode.png  the count's net supply slope at 27 C (%/V, from 1.62 to
                                  1.98 V) against stack code 0..15 per corner, from
                                  stack_curve.csv, zero marked, and each corner's trimmed stack
                                  code marked

Usage:
    python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...] --run "LABEL" [--corners tt,ss,ff]
                          [--out DIR]

Each RUN_FOLDER is a signoff run or sim folder (the folder given to `signoff run ... --out` or
`signoff sim ... --out`): the sensor's run for tt, ss and ff, and the cross corners' run for the
stack curves of sf and fs. The model bench (benches/model.py) writes, per corner C, the files
  RUN_FOLDER/**/model/C/model_curves.csv   process, vdd, temp, count_exact, count, reading_c,
                                           error_c (every supply, 0..70 C by 1 K)
  RUN_FOLDER/**/model/C/stack_curve.csv    scode, count_1v62, count_1v80, count_1v98,
                                           net_slope_pct_per_v
and they are found by those globs (a sign-off run's deliberate-fault runs, under faults/, are
skipped). The trimmed stack code of a corner is read from the run's values.csv (the row whose
figure is model.scode, where the configuration has one) or from the model bench's command.log
line "trim: process P wcode W scode S ..."; where both exist they must agree.

LABEL names the run that made the data (commit and date); it is printed in each image. Every
corner of --corners (default tt,ss,ff, the specification's) must have both files; a stack curve
of another corner found under the folders (sf, fs) is drawn too. A missing file, a missing
column, a value that does not parse or a corner found twice is an error: the script exits
non-zero and writes no plot.

Imports only matplotlib (Agg) and the standard library.
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SUPPLIES = (1.62, 1.8, 1.98)
T_MIN, T_MAX = 0, 70
SCODES = range(16)               # model/btable.N_SCODE
N_MAX = 8191                     # the 13-bit counter's full count
COUNT_MIN = 5                    # the specification's least count at every corner
LIMIT_C, STRETCH_C = 5.0, 3.0    # error after trim: limit and stretch (specification)
ARR_LIMIT_C, ARR_STRETCH_C = 2.0, 1.5  # the Arrhenius read-out's row and stretch
CURVES = ("process", "vdd", "temp", "count_exact", "count", "reading_c", "error_c")
STACK = ("scode", "count_1v62", "count_1v80", "count_1v98", "net_slope_pct_per_v")
COLOUR = {"tt": "#1f4e9c", "ss": "#c0392b", "ff": "#1e8449", "sf": "#8e44ad", "fs": "#d68910"}
STYLE = {1.62: (0, (4, 2)), 1.8: "-", 1.98: (0, (1, 1.5))}
TRIM_LINE = re.compile(r"^trim: process (\S+) wcode (\d+) scode (\d+)\b")
SIZE_IN, DPI = (6.0, 4.0), 100   # 600 x 400 pixels


class PlotError(Exception):
    """A missing file or a value that does not parse: no plot is written."""


@dataclass
class Curves:
    corner: str
    path: Path
    count: dict[float, dict[int, int]]        # vdd -> temp -> count
    error: dict[float, dict[int, float]]      # vdd -> temp -> error_c


@dataclass
class Stack:
    corner: str
    path: Path
    slope: dict[int, float]                   # scode -> net slope, %/V
    trimmed: int                              # the trim's stack code


def find(folders: list[Path], name: str, bench: str = "model") -> dict[str, Path]:
    """corner -> file, for every RUN_FOLDER/**/<bench>/<corner>/<name> outside fault runs."""
    out: dict[str, Path] = {}
    for folder in folders:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such run folder")
        for p in sorted(folder.glob(f"**/{bench}/*/{name}")):
            if "faults" in p.relative_to(folder).parts:
                continue
            corner = p.parent.name
            if corner in out and out[corner].resolve() != p.resolve():
                raise PlotError(f"two {name} files for corner {corner}: {out[corner]} and {p}")
            out[corner] = p
    return out


def rows(path: Path, columns: tuple[str, ...]) -> list[tuple[int, dict]]:
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        missing = [c for c in columns if c not in (reader.fieldnames or [])]
        if missing:
            raise PlotError(f"{path}: missing column(s) {', '.join(missing)}")
        out = [(i + 2, r) for i, r in enumerate(reader)]
    if not out:
        raise PlotError(f"{path}: no data rows")
    return out


def num(path: Path, line: int, row: dict, col: str, kind=float):
    text = row.get(col)
    try:
        x = kind(text)
    except (TypeError, ValueError):
        raise PlotError(f"{path}:{line}: column {col} does not parse: {text!r}") from None
    if isinstance(x, float) and not math.isfinite(x):
        raise PlotError(f"{path}:{line}: column {col} is not finite: {text!r}")
    return x


def read_curves(corner: str, path: Path) -> Curves:
    count: dict[float, dict[int, int]] = {v: {} for v in SUPPLIES}
    error: dict[float, dict[int, float]] = {v: {} for v in SUPPLIES}
    for line, r in rows(path, CURVES):
        if r["process"] != corner:
            raise PlotError(f"{path}:{line}: process {r['process']!r} in the folder of {corner}")
        v = num(path, line, r, "vdd")
        vdd = next((s for s in SUPPLIES if abs(s - v) < 1e-6), None)
        if vdd is None:
            raise PlotError(f"{path}:{line}: supply {v} is none of {SUPPLIES}")
        t = num(path, line, r, "temp")
        if t != int(t):
            raise PlotError(f"{path}:{line}: temperature {t} is off the 1 K grid")
        n = num(path, line, r, "count", int)
        if n < 0:
            raise PlotError(f"{path}:{line}: negative count {n}")
        count[vdd][int(t)] = n
        error[vdd][int(t)] = num(path, line, r, "error_c")
    for v in SUPPLIES:
        gap = [t for t in range(T_MIN, T_MAX + 1) if t not in count[v]]
        if gap:
            raise PlotError(f"{path}: {v} V has no row at {len(gap)} temperature(s) of "
                            f"{T_MIN}..{T_MAX} C (first {gap[0]} C)")
    return Curves(corner, path, count, error)


def spec_rows_of(figure: str) -> set[str]:
    """Names of the configuration's rows that read `figure` (signoff/*.toml)."""
    names = set()
    for f in sorted((ROOT / "signoff").glob("*.toml")):
        try:
            data = tomllib.loads(f.read_text())
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise PlotError(f"{f}: {e}") from None
        names |= {s["name"] for s in data.get("spec", []) if s.get("figure") == figure}
    return names


def trimmed_scode(corner: str, folder: Path, run_root: Path) -> int:
    """The trim's stack code at `corner`: values.csv's model.scode row and/or command.log."""
    found: dict[str, int] = {}
    names = spec_rows_of("model.scode")
    d = folder
    while names:
        for vc in (d / "values.csv", d / "spec" / "values.csv"):
            if vc.is_file():
                for line, r in rows(vc, ("row", "where", "value")):
                    if r["row"] in names and r["where"].split()[0] == corner:
                        x = num(vc, line, r, "value")
                        if x != int(x):
                            raise PlotError(f"{vc}:{line}: stack code {x} is not whole")
                        found[str(vc)] = int(x)
        if d == run_root or d == d.parent:
            break
        d = d.parent
    log = folder / "command.log"
    if log.is_file():
        for text in log.read_text(errors="replace").splitlines():
            m = TRIM_LINE.match(text)
            if m:
                if m.group(1) != corner:
                    raise PlotError(f"{log}: trim line of process {m.group(1)} in the folder "
                                    f"of {corner}")
                found[str(log)] = int(m.group(3))
                break
    if not found:
        raise PlotError(f"corner {corner}: no trimmed stack code (no model.scode value in a "
                        f"values.csv above {folder}, no trim line in {log})")
    if len(set(found.values())) > 1:
        raise PlotError(f"corner {corner}: the trimmed stack code differs: {found}")
    s = next(iter(found.values()))
    if s not in SCODES:
        raise PlotError(f"corner {corner}: trimmed stack code {s} is out of 0..{SCODES[-1]}")
    return s


def read_stack(corner: str, path: Path, run_root: Path) -> Stack:
    slope: dict[int, float] = {}
    for line, r in rows(path, STACK):
        s = num(path, line, r, "scode", int)
        if s not in SCODES or s in slope:
            raise PlotError(f"{path}:{line}: stack code {s} out of 0..{SCODES[-1]} or repeated")
        for c in STACK[1:4]:
            if num(path, line, r, c) <= 0:
                raise PlotError(f"{path}:{line}: column {c} is not a positive count")
        slope[s] = num(path, line, r, "net_slope_pct_per_v")
    if set(slope) != set(SCODES):
        raise PlotError(f"{path}: stack codes {sorted(set(SCODES) - set(slope))} missing")
    return Stack(corner, path, slope, trimmed_scode(corner, path.parent, run_root))


def label_run(fig, label: str) -> None:
    fig.text(0.99, 0.01, f"doc/plots.py, run: {label}", ha="right", va="bottom", fontsize=7,
             color="#444444")


def save(fig, path: Path) -> None:
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"},
                pil_kwargs={"optimize": True})
    plt.close(fig)


def order(corners) -> list[str]:
    rank = {c: i for i, c in enumerate(COLOUR)}
    return sorted(corners, key=lambda c: (rank.get(c, 99), c))


def plot_count(curves: list[Curves], label: str, out: Path) -> None:
    fig, ax = plt.subplots(figsize=SIZE_IN)
    temps = list(range(T_MIN, T_MAX + 1))
    for c in curves:
        for v in SUPPLIES:
            ax.plot(temps, [max(c.count[v][t], 0.5) for t in temps], color=COLOUR.get(c.corner),
                    linestyle=STYLE[v], linewidth=1.2, label=f"{c.corner}, {v:g} V")
    ax.axhline(N_MAX, color="#888888", linewidth=0.8)
    ax.text(T_MAX, N_MAX, "counter full, 8191", ha="right", va="bottom", fontsize=7,
            color="#666666")
    ax.axhline(COUNT_MIN, color="#888888", linewidth=0.8, linestyle=(0, (3, 3)))
    ax.text(T_MAX, COUNT_MIN, "least count, 5", ha="right", va="bottom", fontsize=7,
            color="#666666")
    ax.set_yscale("log")
    ax.set_xlim(T_MIN, T_MAX)
    ax.set_ylim(3, 16000)
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("count (trimmed codes)")
    ax.set_title("ALSIS count against temperature (model)", fontsize=10)
    ax.grid(True, which="both", linewidth=0.3, color="#dddddd")
    ax.legend(fontsize=6.5, ncol=len(curves), loc="lower left", frameon=False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    label_run(fig, label)
    save(fig, out)


def plot_error(curves: list[Curves], label: str, out: Path,
               limits=((LIMIT_C, "limit ±5 °C"), (STRETCH_C, "stretch ±3 °C")),
               readout: str = "") -> None:
    fig, ax = plt.subplots(figsize=SIZE_IN)
    temps = list(range(T_MIN, T_MAX + 1))
    worst = 0.0
    for c in curves:
        for v in SUPPLIES:
            e = [c.error[v][t] for t in temps]
            worst = max(worst, max(abs(x) for x in e))
            ax.plot(temps, e, color=COLOUR.get(c.corner), linestyle=STYLE[v], linewidth=1.2,
                    label=f"{c.corner}, {v:g} V")
    for (y, name), style in zip(limits, ("-", (0, (4, 3)))):
        for sign in (1, -1):
            ax.axhline(sign * y, color="#555555", linewidth=0.9, linestyle=style)
        ax.text(T_MIN + 0.5, y, name, ha="left", va="bottom", fontsize=7, color="#444444")
    ax.axhline(0, color="#bbbbbb", linewidth=0.6)
    span = max(limits[0][0] + 1, math.ceil(worst + 1))
    ax.set_xlim(T_MIN, T_MAX)
    ax.set_ylim(-span, span)
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("reading − temperature (°C)")
    ax.set_title(f"ALSIS error after the one-point trim at 27 °C{readout} (model, without noise)",
                 fontsize=10)
    ax.grid(True, linewidth=0.3, color="#dddddd")
    ax.legend(fontsize=6.5, ncol=len(curves), loc="lower center", frameon=False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    label_run(fig, label)
    save(fig, out)


def plot_stack(stacks: list[Stack], label: str, out: Path) -> None:
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for st in stacks:
        col = COLOUR.get(st.corner)
        ax.plot(list(SCODES), [st.slope[s] for s in SCODES], color=col, marker="o",
                markersize=3.5, linewidth=1.2, label=f"{st.corner} (trimmed: {st.trimmed})")
        ax.plot([st.trimmed], [st.slope[st.trimmed]], linestyle="none", marker="o",
                markersize=11, markerfacecolor="none", markeredgecolor=col, markeredgewidth=1.6)
    ax.axhline(0, color="#333333", linewidth=0.9)
    ax.set_xlim(-0.3, SCODES[-1] + 0.3)
    ax.set_xticks(list(SCODES))
    ax.set_xlabel("stack code")
    ax.set_ylabel("net supply slope of the count (%/V)")
    ax.set_title("ALSIS net supply slope at 27 °C against stack code (model)\n"
                 "ln(N(1.98 V)/N(1.62 V))/0.36 V at the trimmed width; circled: the trimmed code",
                 fontsize=9)
    ax.grid(True, linewidth=0.3, color="#dddddd")
    ax.legend(fontsize=7, loc="upper right", frameon=False)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    label_run(fig, label)
    save(fig, out)


def plot_need(paths: dict[str, Path], label: str, out: Path) -> None:
    corners = order(paths)
    fig, axes = plt.subplots(1, len(corners), figsize=(3.2 * len(corners), 3.2), sharey=True)
    axes = list(axes) if len(corners) > 1 else [axes]
    for ax, c in zip(axes, corners):
        data = rows(paths[c], ("temp", "scode", "vsa", "need"))
        for t, col in ((0, "tab:blue"), (27, "tab:green"), (70, "tab:red")):
            pts = sorted((num(paths[c], n, r, "scode", int), num(paths[c], n, r, "vsa"),
                          num(paths[c], n, r, "need")) for n, r in data
                         if num(paths[c], n, r, "temp", int) == t)
            if not pts:
                raise SystemExit(f"plots: no {t} C rows in {paths[c]}")
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, color=col,
                    label=f"{t} C")
            ax.plot([p[0] for p in pts], [p[2] for p in pts], "--", color=col)
        ax.set_title(c)
        ax.set_xlabel("stack code")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("Vstack' (V/V); dashed: need")
    axes[0].legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    label_run(fig, label)
    save(fig, out)


def run_root_of(path: Path, folders: list[Path]) -> Path:
    for f in folders:
        try:
            path.relative_to(f)
            return f
        except ValueError:
            pass
    return path.parent


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folders", nargs="+", type=Path, metavar="RUN_FOLDER")
    ap.add_argument("--run", required=True, metavar="LABEL",
                    help="the run that made the data: commit and date")
    ap.add_argument("--corners", default="tt,ss,ff",
                    help="corners that must have both files (default tt,ss,ff)")
    ap.add_argument("--out", type=Path, default=ROOT / "doc", help="where the PNGs go")
    a = ap.parse_args(argv)
    if not a.run.strip():
        print("plots: --run needs the run's label (commit and date)", file=sys.stderr)
        return 2
    need = [c.strip() for c in a.corners.split(",") if c.strip()]
    if not need:
        print("plots: --corners names no corner", file=sys.stderr)
        return 2
    folders = [f.resolve() for f in a.folders]
    try:
        curves_at = find(folders, "model_curves.csv")
        stacks_at = find(folders, "stack_curve.csv")
        for name, at in (("model_curves.csv", curves_at), ("stack_curve.csv", stacks_at)):
            missing = [c for c in need if c not in at]
            if missing:
                raise PlotError(f"no {name} for corner(s) {', '.join(missing)} under "
                                f"{', '.join(map(str, a.folders))}")
        curves = [read_curves(c, curves_at[c]) for c in order(need)]
        stacks = [read_stack(c, p, run_root_of(p, folders))
                  for c, p in ((c, stacks_at[c]) for c in order(stacks_at))]
    except (PlotError, OSError) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    a.out.mkdir(parents=True, exist_ok=True)
    plot_count(curves, a.run, a.out / "count_vs_temp.png")
    plot_error(curves, a.run, a.out / "error_vs_temp.png")
    arr_at = find(folders, "model_curves_arrhenius.csv")
    missing = [c for c in need if c not in arr_at]
    if missing:
        raise SystemExit(f"plots: no model_curves_arrhenius.csv for {', '.join(missing)}")
    plot_error([read_curves(c, arr_at[c]) for c in order(need)], a.run,
               a.out / "error_arrhenius_vs_temp.png",
               ((ARR_LIMIT_C, "limit ±2 °C"), (ARR_STRETCH_C, "stretch ±1.5 °C")), ", Arrhenius")
    plot_stack(stacks, a.run, a.out / "supply_slope_vs_scode.png")
    need_at = find(folders, "need_curve.csv", "need")
    if not need_at:
        raise SystemExit("plots: no need_curve.csv under the run folders")
    plot_need(need_at, a.run, a.out / "stack_slope_vs_scode.png")
    for c in curves:
        worst = max((abs(e), v, t) for v in SUPPLIES for t, e in c.error[v].items())
        print(f"plots: {c.corner}: count {c.count[1.8][T_MIN]} / {c.count[1.8][27]} / "
              f"{c.count[1.8][T_MAX]} at 0 / 27 / 70 C, 1.8 V; worst error {worst[0]:.2f} C "
              f"at {worst[1]:g} V, {worst[2]} C ({c.path})")
    for st in stacks:
        print(f"plots: {st.corner}: stack code {st.trimmed} trimmed, slope "
              f"{st.slope[st.trimmed]:+.2f} %/V there ({st.path})")
    print("plots: wrote count_vs_temp.png, error_vs_temp.png, error_arrhenius_vs_temp.png, "
          "supply_slope_vs_scode.png, stack_slope_vs_scode.png in "
          f"{a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
