"""First-order conversion model of ALSIS: trip time and count from block-simulation tables.

    t_trip = t_rel + integral[Vstack .. u0] C_VC(u) / I_bank(u) du + t_comp,   u = VDD - VC
    count  = floor(f_ring * t_trip + 1/2)
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence


def interp(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    """Linear interpolation on an increasing grid; outside it is an error, not a guess."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} outside the swept range {xs[0]}..{xs[-1]}")
    lo, hi = 0, len(xs) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if xs[mid] <= x:
            lo = mid
        else:
            hi = mid
    f = (x - xs[lo]) / (xs[hi] - xs[lo])
    return ys[lo] + f * (ys[hi] - ys[lo])


@dataclass
class VcTables:
    """Block-simulation tables on VC against u = VDD - VC (increasing u)."""
    u: list[float]
    c_vc: list[float]      # F, dQ/dV of everything on VC, comparator input included
    i_bank: list[float]    # A, net current into VC: the bank less idle switches, reset, comparator

    def every(self, k: int) -> "VcTables":
        """The same tables on every k-th grid point (ends kept): a coarser grid."""
        idx = list(range(0, len(self.u), k))
        if idx[-1] != len(self.u) - 1:
            idx.append(len(self.u) - 1)
        return VcTables([self.u[i] for i in idx], [self.c_vc[i] for i in idx],
                        [self.i_bank[i] for i in idx])

    def c_at(self, u: float) -> float:
        return interp(u, self.u, self.c_vc)

    def i_at(self, u: float) -> float:
        return interp(u, self.u, self.i_bank)

    def slope_at(self, u: float) -> float:
        """dVC/dt = I_bank(u) / C_VC(u), V/s."""
        return self.i_at(u) / self.c_at(u)


def ramp_time(tab: VcTables, vstack: float, u0: float) -> float:
    """integral[vstack .. u0] C_VC(u) / I_bank(u) du, trapezoids on the table's grid."""
    if not vstack < u0:
        raise ValueError(f"ramp from u0 = {u0} does not reach Vstack = {vstack}")
    inner = [(x, c / i) for x, c, i in zip(tab.u, tab.c_vc, tab.i_bank) if vstack < x < u0]
    pts = [(vstack, tab.c_at(vstack) / tab.i_at(vstack))] + inner + \
          [(u0, tab.c_at(u0) / tab.i_at(u0))]
    if min(g for _, g in pts) <= 0:
        raise ValueError("I_bank or C_VC not positive over the ramp")
    return sum((x1 - x0) * (g0 + g1) / 2 for (x0, g0), (x1, g1) in zip(pts, pts[1:]))


def trip_time(tab: VcTables, vstack: float, vdd: float, vc_rel: float, t_rel: float,
              t_comp: float) -> float:
    """t_trip from reset release to CMP at VDD/2: release, ramp from u0 = VDD - VC_rel to
    Vstack, comparator."""
    return t_rel + ramp_time(tab, vstack, vdd - vc_rel) + t_comp


def count(f_ring: float, t_trip: float) -> int:
    """Rising edges at (k + 1/2)/f_ring, k = 0, 1, ..., that fall before t_trip."""
    return math.floor(f_ring * t_trip + 0.5)


# ---- temperature interpolation between block simulations

KELVIN = 273.15


def _lagrange(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        w = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                w *= (x - xj) / (xi - xj)
        total += w * yi
    return total


def temp_interp(temp: float, temps: Sequence[float], ys: Sequence[float],
                log: bool = False) -> float:
    """ys at temp, cubic in 1/T through the four nearest grid temperatures (in ln when `log`).
    A temperature outside the grid is an error, not an extrapolation."""
    if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
        raise ValueError(f"{temp} C outside the simulated grid {temps[0]}..{temps[-1]}")
    for t, y in zip(temps, ys):
        if abs(t - temp) < 1e-9:
            return y
    order = sorted(range(len(temps)), key=lambda i: abs(temps[i] - temp))[:4]
    order.sort()
    xs = [1 / (temps[i] + KELVIN) for i in order]
    vals = [ys[i] for i in order]
    if log:
        if min(vals) <= 0:
            raise ValueError("log interpolation of a value that is not positive")
        return math.exp(_lagrange(1 / (temp + KELVIN), xs, [math.log(v) for v in vals]))
    return _lagrange(1 / (temp + KELVIN), xs, vals)


@dataclass
class Point:
    """The model's parameters at one supply, temperature and pair of codes."""
    tab: VcTables
    vstack: float       # V, VDD - VREF at the stack code
    vc_rel: float       # V, VC a time t_rel after the reset release
    t_rel: float        # s
    t_comp: float       # s, comparator delay on the trip's own slope
    f_ring: float       # Hz

    def t_trip(self, vdd: float) -> float:
        return trip_time(self.tab, self.vstack, vdd, self.vc_rel, self.t_rel, self.t_comp)

    def count_exact(self, vdd: float) -> float:
        """f_ring·t_trip before the counter's rounding."""
        return self.f_ring * self.t_trip(vdd)

    def count(self, vdd: float) -> int:
        return count(self.f_ring, self.t_trip(vdd))


def point_at(temp: float, temps: Sequence[float], pts: Sequence[Point]) -> Point:
    """The model's Point at temp from Points at the grid temperatures (same u grid)."""
    for t, p in zip(temps, pts):
        if abs(t - temp) < 1e-9:
            return p
    u = pts[0].tab.u
    if any(len(p.tab.u) != len(u) for p in pts):
        raise ValueError("the grid temperatures' sweeps differ in their u grid")
    c = [temp_interp(temp, temps, [p.tab.c_vc[k] for p in pts]) for k in range(len(u))]
    ib = []
    for k in range(len(u)):
        col = [p.tab.i_bank[k] for p in pts]
        ib.append(temp_interp(temp, temps, col, log=min(col) > 0))
    return Point(VcTables(list(u), c, ib),
                 temp_interp(temp, temps, [p.vstack for p in pts]),
                 temp_interp(temp, temps, [p.vc_rel for p in pts]),
                 pts[0].t_rel,
                 temp_interp(temp, temps, [p.t_comp for p in pts]),
                 temp_interp(temp, temps, [p.f_ring for p in pts], log=True))


def jitter_temp(v_n: float, p: Point, vdd: float, b: float) -> float:
    """sigma_T = v_n·C_VC/I_bank at the trip, over t_trip·B (kelvin)."""
    sigma_t = v_n / p.tab.slope_at(p.vstack)
    return sigma_t / (p.t_trip(vdd) * b)


# ---- B and delta of count = A·exp(-B·T) (the reading itself is model/trim.reading)

def _golden(f, lo: float, hi: float, iters: int = 60) -> float:
    """Golden-section search for the least of f over lo..hi."""
    for _ in range(iters):
        m1, m2 = lo + 0.382 * (hi - lo), lo + 0.618 * (hi - lo)
        if f(m1) < f(m2):
            hi = m2
        else:
            lo = m1
    return (lo + hi) / 2


def fit_b_delta(points: Sequence[tuple[float, float]], n27: float,
                b_lo: float = 0.03, b_hi: float = 0.15) -> tuple[float, float, float]:
    """The B and delta that make the worst |reading - T| least over (T, count) points, with
    ln A = ln n27 + B·(27 + delta). For a given B the reading's error is e0(T) + delta, so the
    best delta centres e0's range and the worst error is half of it; B is scanned, then refined.
    Returns (B, delta, worst error)."""
    def spread(b):
        e0 = [27 + math.log(n27 / n) / b - t for t, n in points]
        return (max(e0) - min(e0)) / 2, -(max(e0) + min(e0)) / 2

    step = 1e-4
    grid = [b_lo + k * step for k in range(int((b_hi - b_lo) / step) + 1)]
    best = min(grid, key=lambda b: spread(b)[0])
    b = _golden(lambda b: spread(b)[0], best - step, best + step)   # refines the scan's best
    worst, delta = spread(b)
    return b, delta, worst


# ---- E and delta of ln count = a + E/(T + 273.15) (the reading: model/trim.reading_arrhenius)

def fit_e_delta(points: Sequence[tuple[float, float]], n27: float,
                e_lo: float = 3000.0, e_hi: float = 15000.0) -> tuple[float, float, float]:
    """The E (kelvin) and delta that make the worst |reading - T| least over (T, count) points,
    with a = ln n27 - E/(27 + delta + 273.15). The reading is 1/T = ln(n/n27)/E + 1/(T27 + delta)
    in kelvin: for each E, delta is found by golden section; E is scanned, then refined.
    Returns (E, delta, worst error)."""
    xs = [(t, math.log(n / n27)) for t, n in points]

    def worst(e, d):
        c = 1 / (27 + d + KELVIN)
        return max(abs(1 / (x / e + c) - KELVIN - t) for t, x in xs)

    def best_d(e):
        d = _golden(lambda d: worst(e, d), -10.0, 10.0)
        return worst(e, d), d

    step = 50.0
    grid = [e_lo + k * step for k in range(int((e_hi - e_lo) / step) + 1)]
    e0 = min(grid, key=lambda e: best_d(e)[0])
    e = _golden(lambda e: best_d(e)[0], e0 - step, e0 + step)
    err, d = best_d(e)
    return e, d, err
