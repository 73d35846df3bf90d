"""ALSIS first-order conversion model (architecture, Principle).

    t_trip = integral[Vstack .. u0] C_VC(u) / I_bank(u) du  +  t_rel  +  t_comp,   u = VDD - VC
    count  = rising CLK edges between reset release and the trip = floor(f_ring * t_trip + 1/2)

I_bank(u) is the net current into VC at VC = VDD - u: the selected bank, less the leakage of
the idle segments' switches, the reset stack and the comparator input (DC sweep of VC on the
sensing cell loaded by the comparator). C_VC(u) is everything on VC: the MIM, the bank's drains
and overlaps (idle segments included) and the comparator input, as dQ/dV from a small-signal run
at each DC point. The ramp starts from the reset release: the release injects charge, and
t_rel after it VC stands at VC_rel (a short transient of the release), so u0 = VDD - VC_rel.
The ramp ends where VC meets VREF, u = Vstack (the reference's operating point); t_comp is the
comparator's delay from that crossing to CMP at VDD/2 on a ramp of the trip's own slope
I_bank(Vstack) / C_VC(Vstack).

Counting (design review DR-1, DR-2): the reset is released on a falling CLK edge and the
counter's enable passes through the same two flops as cmp, so the count is the rising CLK edges
from the release to the trip. They fall at (k + 1/2)/f_ring, k = 0, 1, ..., after the release,
so count = floor(f_ring * t_trip + 1/2).

Not built yet: errors over corners, noise jitter, the B table and the trim error (model bench).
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
    c_vc: list[float]      # F, dQ/dV of everything on VC
    i_bank: list[float]    # A, net current into VC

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
    """t_trip from reset release to CMP at VDD/2: release, ramp, comparator."""
    return t_rel + ramp_time(tab, vstack, vdd - vc_rel) + t_comp


def count(f_ring: float, t_trip: float) -> int:
    """Rising edges at (k + 1/2)/f_ring, k = 0, 1, ..., that fall before t_trip."""
    return math.floor(f_ring * t_trip + 0.5)
