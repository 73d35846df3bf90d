"""ALSIS first-order conversion model (architecture, Principle).

    t_trip = integral[Vstack .. VDD] C_VC(u) / I_bank(u) du + t_comp,   u = VDD - VC
    count  = rising CLK edges between reset release and the trip

The reset is released on a falling CLK edge, so the rising edges fall at (k + 1/2)/f after
the release and the count is floor(f * t_trip + 1/2): the logic rounds (design review DR-1,
DR-2). The inputs are block simulations: I_bank(u) from a DC sweep and C_VC(u) from small-
signal sweeps of the sensing cell loaded by the comparator, Vstack from the reference,
t_comp from the comparator on a ramp of the trip's slope, f from a ring transient.

Not built yet: errors over corners, noise jitter, the B table and the trim error (model bench).
"""
from __future__ import annotations

import math
from typing import Sequence


def interp(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    """Linear interpolation on an increasing grid; outside it is an error, not a guess."""
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} outside the swept range {xs[0]}..{xs[-1]}")
    for i in range(1, len(xs)):
        if x <= xs[i]:
            f = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + f * (ys[i] - ys[i - 1])
    return ys[-1]


def ramp_time(u: Sequence[float], c_vc: Sequence[float], i_bank: Sequence[float],
              vstack: float, vdd: float) -> float:
    """integral[vstack .. vdd] C_VC(u)/I_bank(u) du, trapezoids on the swept grid."""
    pts = [(x, c / i) for x, c, i in zip(u, c_vc, i_bank) if vstack < x < vdd]
    pts = [(vstack, interp(vstack, u, c_vc) / interp(vstack, u, i_bank))] + pts + \
          [(vdd, interp(vdd, u, c_vc) / interp(vdd, u, i_bank))]
    return sum((x1 - x0) * (g0 + g1) / 2 for (x0, g0), (x1, g1) in zip(pts, pts[1:]))


def trip_time(u, c_vc, i_bank, vstack: float, vdd: float, t_comp: float) -> float:
    return ramp_time(u, c_vc, i_bank, vstack, vdd) + t_comp


def count(f_ring: float, t_trip: float) -> int:
    """Rising edges at (k + 1/2)/f_ring, k = 0, 1, ..., that fall before t_trip."""
    return math.floor(f_ring * t_trip + 0.5)
