"""ALSIS production trim at 27 C: one code path for the tester, the benches and the model.

Steps:
  1   width code: the code that puts the 1.8 V count in 256..512
  2   stack code: the code that minimises ln(max/min) of the counts at 1.62, 1.8 and 1.98 V
  1'  width code re-picked at that stack code
  3   B and delta from the B table (model/btable.py) against the room count referred to unit
      width and stack code; A from the measured count: ln A = ln N27 + B·(27 + delta). The die
      then reads T = (ln A - ln N)/B (calibrate, reading)
  3a  the Arrhenius read-out on the same trim: E and its delta from the same table; a from the
      measured count: a = ln N27 - E/(27 + delta + 273.15). The die then reads
      T = E/(ln N - a) - 273.15 (calibrate_arrhenius, reading_arrhenius)

The caller supplies `measure(points) -> readings`: points are (vdd, wcode, scode) tuples, all
at 27 C; each reading is (count, over). The tester reads a die; a bench simulates. Points
of one call are independent and may be measured side by side. `over` marks a reading that only
bounds the count from below: the counter overflowed (count 8191), or the measurement stopped the
conversion once its count passed a ceiling (STOP_COUNT); either reads
as "count too high".
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence

from model import btable

N_LOW, N_HIGH = 256, 512            # trimmed count window at 27 C, 1.8 V
KELVIN = 273.15
VDD_NOM = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
WCODES = range(11)                  # width 2^k units, k = 0..10
SCODES = range(btable.N_SCODE)      # Vstack' rises with the code
W_START, S_START = 4, 6             # the typical die's codes: the first measurement (stack: S_START - 1 and S_START)
STOP_COUNT = 2048                   # a width-step conversion may stop here: 4x the window's top

Reading = tuple[int, bool]
Measure = Callable[[Sequence[tuple[float, int, int]]], Sequence[Reading]]


@dataclass
class Trim:
    wcode: int
    scode: int
    count: int                       # count at 27 C, 1.8 V at the trimmed codes
    in_window: bool                  # False: no width code reached 256..512 (codes at an end)
    spread: dict = field(default_factory=dict)   # stack code -> ln(max/min) over SUPPLIES
    supply_ln: dict = field(default_factory=dict)  # stack code -> ln N(1.98 V)/N(1.62 V)
    log: list = field(default_factory=list)      # every (vdd, wcode, scode, count, overflow)


def effective(reading: Reading) -> int:
    """The count a reading stands for; one marked `over` stands for more than it holds."""
    count, over = reading
    return count + 1 if over else count


def pick_width(measure: Measure, scode: int, start: int, log: list) -> tuple[int, int, bool]:
    """Step 1 (and 1'): walk the width code until the 1.8 V count is in 256..512.

    Each code doubles the bank width and so halves the count; the next code is predicted
    from log2 of the count's distance to the window, then measured. Ends in at most 11 steps.
    """
    k = start
    seen: dict[int, int] = {}
    for _ in range(len(WCODES)):
        (reading,) = measure([(VDD_NOM, k, scode)])
        log.append((VDD_NOM, k, scode, *reading))
        n = max(effective(reading), 1)
        seen[k] = n
        if N_LOW <= n <= N_HIGH:
            return k, n, True
        step = math.floor(math.log2(n / N_LOW)) if n > N_HIGH else -math.ceil(math.log2(N_LOW / n))
        nxt = min(max(k + step, WCODES[0]), WCODES[-1])
        if nxt in seen:
            break
        k = nxt
    # No code in the window: keep the one nearest it in ln
    best = min(seen, key=lambda c: abs(math.log(seen[c] / math.sqrt(N_LOW * N_HIGH))))
    return best, seen[best], False


def pick_stack(measure: Measure, wcode: int, log: list) -> tuple[int, dict, dict]:
    """Step 2: the stack code that minimises ln(max/min) of the counts over the supplies.

    g(s) = ln N(1.98 V)/N(1.62 V) falls with the code, so the least spread lies at its sign
    change. Measures the two mid codes, jumps to the code where the line through them gives
    g = 0, then walks one code at a time toward the sign change until two neighbouring measured
    codes straddle it or the span ends (that end kept); picks the least spread measured.
    """
    counts: dict[int, dict[float, int]] = {}

    def probe(codes):
        codes = [c for c in codes if c not in counts]
        points = [(v, wcode, c) for c in codes for v in SUPPLIES]
        for (v, w, c), r in zip(points, measure(points)):
            log.append((v, w, c, *r))
            counts.setdefault(c, {})[v] = max(effective(r), 1)

    def g(c):
        return math.log(counts[c][SUPPLIES[-1]] / counts[c][SUPPLIES[0]])

    def up(c):                                        # count still rises with VDD: more Vstack'
        return g(c) > 0

    lo, hi = S_START - 1, S_START
    probe([lo, hi])
    if up(lo) != up(hi):
        c = None
    elif g(hi) < g(lo):                               # secant to g = 0
        c = round(hi - g(hi) * (hi - lo) / (g(hi) - g(lo)))
        c = min(max(c, SCODES[0]), SCODES[-1])
        probe([c])
    else:                                             # no slope to go by: walk from the pair
        c = hi if up(hi) else lo
    while c is not None:
        nxt = c + 1 if up(c) else c - 1
        if nxt not in SCODES:
            break
        probe([nxt])
        if up(nxt) != up(c):
            break
        c = nxt
    spread = {c: math.log(max(n.values()) / min(n.values())) for c, n in sorted(counts.items())}
    best = min(spread, key=lambda c: (spread[c], abs(c - S_START)))
    return best, spread, {c: g(c) for c in sorted(counts)}


def measured_once(measure: Measure) -> Measure:
    """The same measure(), each point read once: a point asked for again (step 2 re-reads the
    step-1 point, step 1' the code step 2 picked) takes the reading already made."""
    seen: dict = {}

    def once(points):
        todo = [p for p in dict.fromkeys(points) if p not in seen]
        if todo:
            seen.update(zip(todo, measure(todo)))
        return [seen[p] for p in points]
    return once


def trim(measure: Measure) -> Trim:
    measure = measured_once(measure)
    log: list = []
    w1, _, _ = pick_width(measure, S_START, W_START, log)          # step 1
    s, spread, supply_ln = pick_stack(measure, w1, log)            # step 2
    w, n, ok = pick_width(measure, s, w1, log)                     # step 1'
    return Trim(wcode=w, scode=s, count=n, in_window=ok, spread=spread, supply_ln=supply_ln,
                log=log)


@dataclass
class Calibration:
    """Step 3's result: what the die's fuses (or the host) keep to read temperature."""
    ln_a: float
    b: float
    delta: float
    key: float

    @classmethod
    def of(cls, n27: float, b: float, delta: float, key: float) -> "Calibration":
        """A from the count N27 at 27 C: ln A = ln N27 + B·(27 + delta)."""
        return cls(math.log(n27) + b * (27 + delta), b, delta, key)


def calibrate(n27: int, wcode: int, scode: int, table: btable.Table | None = None,
              exclude: str | None = None) -> Calibration:
    """Step 3: B and delta from the table at the die's key; A from its measured count N27 at
    27 C and 1.8 V. `exclude` takes one process's entry out (leave-one-out)."""
    table = table or btable.read()
    key, b, delta = table.lookup(n27, wcode, scode, exclude=exclude)
    return Calibration.of(n27, b, delta, key)


def reading(n: int, cal: Calibration) -> float:
    """The temperature (C) a count reads: T = (ln A - ln N)/B. A count of 0 reads nothing."""
    if n < 1:
        raise ValueError("a count of 0 reads no temperature")
    return (cal.ln_a - math.log(n)) / cal.b


@dataclass
class Arrhenius:
    """Step 3a's result: ln N = a + E/(T + 273.15)."""
    a: float
    e: float
    delta: float
    key: float

    @classmethod
    def of(cls, n27: float, e: float, delta: float, key: float) -> "Arrhenius":
        """a from the count N27 at 27 C: a = ln N27 - E/(27 + delta + 273.15)."""
        return cls(math.log(n27) - e / (27 + delta + KELVIN), e, delta, key)


def calibrate_arrhenius(n27: int, wcode: int, scode: int, table: btable.Table | None = None,
                        exclude: str | None = None) -> Arrhenius:
    """Step 3a: E and delta from the table at the die's key; a from N27."""
    table = table or btable.read()
    key, e, delta = table.lookup_e(n27, wcode, scode, exclude=exclude)
    return Arrhenius.of(n27, e, delta, key)


def calibrate_both(n27: int, wcode: int, scode: int, table: btable.Table | None = None,
                   exclude: str | None = None) -> tuple[Calibration, Arrhenius]:
    """Both read-outs of one trim."""
    table = table or btable.read()
    return (calibrate(n27, wcode, scode, table, exclude),
            calibrate_arrhenius(n27, wcode, scode, table, exclude))


def reading_arrhenius(n: float, cal: Arrhenius) -> float:
    """The temperature (C) a count reads: T = E/(ln N - a) - 273.15."""
    if n < 1:
        raise ValueError("a count of 0 reads no temperature")
    return cal.e / (math.log(n) - cal.a) - KELVIN
