"""Bench `trim_check`: the trim program on made-up dice with known answers, no simulation.

Each die's 1.8 V count at 27 C is given per width code; a width step of more than 2x leaves
it with no code in 256..512, just above 512 on one side and just below 256 on the other, so the
trim must keep the nearer code in ln N and flag the die. Prints each failed case and
`checks = N`, `failures = N`.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import trim as trimmer  # noqa: E402

S_ZERO = 7                  # the stack code that zeroes the made-up supply slope
SLOPE_STEP = 0.04           # ln N(1.98 V)/N(1.62 V) falls by this a stack code


def die(counts: dict[int, float]):
    """measure() of a die whose 1.8 V count at width code k is counts[k] (codes not given
    halve per step from the nearest given one); the supply slope is zero at S_ZERO."""
    def at(w: int) -> float:
        if w in counts:
            return counts[w]
        near = min(counts, key=lambda k: abs(k - w))
        return counts[near] * 2.0 ** (near - w)

    def measure(points):
        out = []
        for v, w, s in points:
            g = SLOPE_STEP * (S_ZERO - s) / (trimmer.SUPPLIES[-1] - trimmer.SUPPLIES[0])
            n = round(at(w) * math.exp(g * (v - trimmer.VDD_NOM)))
            out.append((min(n, 8191), n >= 8191))
        return out
    return measure


# name: (counts at 1.8 V per width code, expected width code, count, in the window)
CASES = {
    "typical": ({4: 431}, 4, 431, True),
    "gap_above_512": ({4: 518, 5: 230}, 4, 518, False),      # 518 nearer the window than 230
    "gap_below_256": ({3: 600, 4: 254}, 4, 254, False),      # 254 nearer than 600
    "gap_above_512_low_code": ({1: 515, 2: 220}, 1, 515, False),
    "gap_below_256_high_code": ({8: 560, 9: 255}, 9, 255, False),
    "window_edge_512": ({4: 512, 5: 230}, 4, 512, True),
    "window_edge_256": ({3: 600, 4: 256}, 4, 256, True),
}


def main() -> int:
    checks = failures = 0
    for name, (counts, w, n, ok) in CASES.items():
        t = trimmer.trim(die(counts))
        got = (t.wcode, t.count, t.in_window, t.scode)
        want = (w, n, ok, S_ZERO)
        checks += 1
        print(f"case {name}: wcode {t.wcode} count {t.count} in_window {t.in_window} "
              f"scode {t.scode} (expected {w}, {n}, {ok}, {S_ZERO})")
        if got != want:
            failures += 1
            print(f"FAILED {name}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
