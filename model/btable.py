"""ALSIS B table: trim step 3's B and delta against the room-temperature count referred to unit
width and stack code, and beside them the Arrhenius read-out's E and delta.

One entry a process (tt, ss, ff, sf, fs), each from the model bench at that process
(benches/model.py): the die trimmed there by model/trim.py steps 1, 2, 1', its count N27 at
27 C and 1.8 V, and the B and delta that make its worst reading error over 0..70 C at 1.62,
1.8 and 1.98 V least (model/alsis_model.fit_b_delta), and likewise its E and delta for
ln N = a + E/(T + 273.15) (fit_e_delta). The die's own count at every stack code
(ln N27(s) - ln N27(S_REF), same width) is kept with it, for the stack code's reference.

Key: the room count referred to unit width and stack code,
    key = ln N27 + wcode·ln 2 - stack_ln[scode]
with stack_ln[s] the mean over the table's entries of ln N27(s) - ln N27(S_REF): the count the
die would read at width code 0 and stack code S_REF. B and delta are interpolated in the key;
E and its delta too, with a key and an interpolation of their own.

Generator:  python3 model/btable.py ENTRY.csv ... > model/btable.csv
reads the entries the model bench wrote (btable_entry.csv in each run's folder; `make btable`
runs the five), scores every candidate key and interpolation leave-one-out (each process read
with its own entry taken out: the B error at tt, ss and ff, where trim_error is judged), and
writes the table with the best one named in its header. E's key and interpolation are judged by
the E error at all five entries: at tt, ss and ff alone two keys came within 0.07 % of each other
and the one taken left sf and fs 2.7 C off by the Arrhenius read-out.
"""
from __future__ import annotations

import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "btable.csv"
N_SCODE = 16                       # stack codes 0..15, the reference's four-line binary select
FIELDS = ["process", "wcode", "scode", "n27", "b_per_k", "delta_c", "e_k", "delta_e_c"] + \
    [f"ln_s{s}" for s in range(N_SCODE)]
JUDGED = ("tt", "ss", "ff")        # the processes trim_error is judged at
JUDGED_E = ("tt", "ss", "ff", "sf", "fs")
S_REF = 8                          # stack code the key refers a count to: mid-span


@dataclass
class Entry:
    process: str
    wcode: int
    scode: int
    n27: int
    b: float
    delta: float
    e: float                     # K, ln N = a + E/(T + 273.15)
    delta_e: float
    ln_s: list[float]            # ln N27(s) - ln N27(S_REF), every stack code, at the entry's width

    def row(self) -> list[str]:
        return [self.process, str(self.wcode), str(self.scode), str(self.n27),
                f"{self.b:.6f}", f"{self.delta:.4f}", f"{self.e:.2f}", f"{self.delta_e:.4f}"] + \
            [f"{x:.5f}" for x in self.ln_s]

    @classmethod
    def from_row(cls, r: dict) -> "Entry":
        return cls(r["process"], int(r["wcode"]), int(r["scode"]), int(r["n27"]),
                   float(r["b_per_k"]), float(r["delta_c"]), float(r["e_k"]),
                   float(r["delta_e_c"]), [float(r[f"ln_s{s}"]) for s in range(N_SCODE)])


# ---- keys: how a die's room count is referred before B is looked up

def stack_ln(entries: list[Entry]) -> list[float]:
    return [sum(e.ln_s[s] for e in entries) / len(entries) for s in range(N_SCODE)]


def key_width(n27: float, wcode: int, scode: int, entries: list[Entry]) -> float:
    """ln of the count referred to unit width only."""
    return math.log(n27) + wcode * math.log(2)


def key_width_stack(n27: float, wcode: int, scode: int, entries: list[Entry]) -> float:
    """ln of the count referred to unit width and to stack code S_REF."""
    return math.log(n27) + wcode * math.log(2) - stack_ln(entries)[scode]


KEYS = {"width": key_width, "width_stack": key_width_stack}


# ---- interpolations of B and delta (E and its delta) in the key

def interp_linear(k: float, ks: list[float], ys: list[float]) -> float:
    """Piecewise linear between the neighbouring entries; beyond the ends, the end segment."""
    pts = sorted(zip(ks, ys))
    if len(pts) < 2:
        raise ValueError("a table needs two entries at least")
    i = 0
    while i < len(pts) - 2 and k > pts[i + 1][0]:
        i += 1
    (k0, y0), (k1, y1) = pts[i], pts[i + 1]
    return y0 + (y1 - y0) * (k - k0) / (k1 - k0)


def interp_line(k: float, ks: list[float], ys: list[float]) -> float:
    """The least-squares straight line through all entries."""
    n = len(ks)
    km, ym = sum(ks) / n, sum(ys) / n
    sxx = sum((x - km) ** 2 for x in ks)
    slope = sum((x - km) * (y - ym) for x, y in zip(ks, ys)) / sxx
    return ym + slope * (k - km)


def interp_quadratic(k: float, ks: list[float], ys: list[float]) -> float:
    """The least-squares quadratic through all entries."""
    n = len(ks)
    if n < 3:
        raise ValueError("a quadratic needs three entries at least")
    km = sum(ks) / n
    xs = [x - km for x in ks]
    s = [sum(x ** p for x in xs) for p in range(5)]
    t = [sum(y * x ** p for x, y in zip(xs, ys)) for p in range(3)]
    m = [[s[0], s[1], s[2]], [s[1], s[2], s[3]], [s[2], s[3], s[4]]]
    det = _det3(m)
    c = [_det3([[t[r] if j == i else m[r][j] for j in range(3)] for r in range(3)]) / det
         for i in range(3)]
    x = k - km
    return c[0] + c[1] * x + c[2] * x * x


def _det3(m: list[list[float]]) -> float:
    return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))


INTERPS = {"linear": interp_linear, "line": interp_line, "quadratic": interp_quadratic}


@dataclass
class Table:
    entries: list[Entry]
    key: str = "width_stack"
    interp: str = "linear"
    e_key: str = "width_stack"
    e_interp: str = "linear"

    def without(self, process: str | None) -> list[Entry]:
        return [e for e in self.entries if e.process != process]

    def _lookup(self, n27: float, wcode: int, scode: int, exclude: str | None, key: str,
                interp: str, fields: tuple[str, str]) -> tuple[float, float, float]:
        used = self.without(exclude)
        if len(used) < 2:
            raise ValueError("fewer than two table entries left")
        keyf, f = KEYS[key], INTERPS[interp]
        k = keyf(n27, wcode, scode, used)
        ks = [keyf(e.n27, e.wcode, e.scode, used) for e in used]
        return (k, *(f(k, ks, [getattr(e, name) for e in used]) for name in fields))

    def lookup(self, n27: float, wcode: int, scode: int,
               exclude: str | None = None) -> tuple[float, float, float]:
        """(key, B, delta) for a die's count and codes, with `exclude`'s entry taken out."""
        return self._lookup(n27, wcode, scode, exclude, self.key, self.interp, ("b", "delta"))

    def lookup_e(self, n27: float, wcode: int, scode: int,
                 exclude: str | None = None) -> tuple[float, float, float]:
        """(key, E, delta) of the Arrhenius read-out, with `exclude`'s entry taken out."""
        return self._lookup(n27, wcode, scode, exclude, self.e_key, self.e_interp,
                            ("e", "delta_e"))

    def entry(self, process: str) -> Entry:
        for e in self.entries:
            if e.process == process:
                return e
        raise KeyError(f"no B table entry for process {process}")


def read(path: Path = TABLE) -> Table:
    """The committed table: header lines '# key: NAME', '# interpolation: NAME', '# e key: NAME'
    and '# e interpolation: NAME', then CSV."""
    if not path.is_file():
        raise FileNotFoundError(f"no B table at {path}")
    meta, body = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            if ":" in line:
                k, v = line[1:].split(":", 1)
                meta[k.strip()] = v.strip()
        elif line.strip():
            body.append(line)
    rows = list(csv.DictReader(body))
    if not rows or list(rows[0].keys()) != FIELDS:
        raise ValueError(f"{path}: columns are not {FIELDS}")
    names = [meta.get(k) for k in ("key", "interpolation", "e key", "e interpolation")]
    if names[0] not in KEYS or names[1] not in INTERPS or names[2] not in KEYS \
            or names[3] not in INTERPS:
        raise ValueError(f"{path}: header names no known keys or interpolations ({names})")
    return Table([Entry.from_row(r) for r in rows], *names)


def loo_b_error(entries: list[Entry], key: str, interp: str) -> dict[str, float]:
    """Relative B error of each process read with its own entry left out."""
    t = Table(entries, key, interp)
    return {e.process: t.lookup(e.n27, e.wcode, e.scode, exclude=e.process)[1] / e.b - 1
            for e in entries}


def loo_e_error(entries: list[Entry], key: str, interp: str) -> dict[str, float]:
    """Relative E error of each process read with its own entry left out."""
    t = Table(entries, e_key=key, e_interp=interp)
    return {e.process: t.lookup_e(e.n27, e.wcode, e.scode, exclude=e.process)[1] / e.e - 1
            for e in entries}


def _choose(entries: list[Entry], loo, what: str, judged: tuple) -> tuple[tuple[str, str], list[str]]:
    report, score = [], {}
    for key in KEYS:
        for interp in INTERPS:
            errs = loo(entries, key, interp)
            score[(key, interp)] = max(abs(errs[p]) for p in judged if p in errs)
            report.append(f"# candidate key {key}, interpolation {interp}: leave-one-out {what} "
                          "error " + ", ".join(f"{p} {100 * x:+.2f} %" for p, x in errs.items()))
    return min(score, key=score.get), report


def generate(entries: list[Entry]) -> tuple[str, list[str]]:
    """The table's text and a report of every candidate's leave-one-out B and E errors."""
    (key, interp), report_b = _choose(entries, loo_b_error, "B", JUDGED)
    (e_key, e_interp), report_e = _choose(entries, loo_e_error, "E", JUDGED_E)
    report = report_b + report_e
    out = io.StringIO()
    out.write("# ALSIS B table, trim step 3. Generated by\n"
              "# model/btable.py from the model bench's entries (make btable); do not edit by hand.\n"
              f"# key: {key}\n# interpolation: {interp}\n"
              f"# e key: {e_key}\n# e interpolation: {e_interp}\n")
    out.write("# each chosen by the least worst leave-one-out error, B's at tt, ss and ff, E's at all five:\n")
    for line in report:
        out.write(line + "\n")
    w = csv.writer(out, lineterminator="\n")
    w.writerow(FIELDS)
    order = {p: i for i, p in enumerate(["tt", "ss", "ff", "sf", "fs"])}
    for e in sorted(entries, key=lambda e: order.get(e.process, 99)):
        w.writerow(e.row())
    return out.getvalue(), report


def read_entry(path: Path) -> Entry:
    rows = list(csv.DictReader(path.read_text().splitlines()))
    if len(rows) != 1 or list(rows[0].keys()) != FIELDS:
        raise ValueError(f"{path}: not one entry with columns {FIELDS}")
    return Entry.from_row(rows[0])


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: python3 model/btable.py ENTRY.csv ... > model/btable.csv", file=sys.stderr)
        return 2
    entries = [read_entry(Path(a)) for a in argv]
    if len({e.process for e in entries}) != len(entries):
        raise SystemExit("two entries for one process")
    text, report = generate(entries)
    sys.stdout.write(text)
    for line in report:
        print(line[2:], file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
