# ==============================================================================
# fet.py
# The switch unit cell, a multi-finger sg13_lv_nmos.
# ==============================================================================
from __future__ import annotations

import numbers
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule


# -- Pitches and ranges --------------------------------------------------------

# derived pitches (um)
END_DIFF   = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")   # 0.34, Activ edge to first gate (>= Act.c)
IN_DIFF    = R("Cnt.a") + 2 * R("Cnt.f")            # 0.38, shared diffusion between two gates
M1_COL     = R("Cnt.a") + 0.05                      # 0.21, encloses a Via1 by V1.c on each side
M2_COL     = R("V1.a") + 0.04                       # 0.23, encloses a Via1 by 0.02 (>= Mn.c)
POLY_GAP   = R("Gat.c")                             # 0.18, Activ edge to the gate bar (end cap)
POLY_BAR   = R("Cnt.a") + 2 * R("Cnt.d")            # 0.30, the gate bar encloses its contacts by Cnt.d
M1_STRAP   = R("Cnt.a") + 2 * R("M1.c1")            # 0.26, gate strap, contact endcaps each side
SIDE_GAP   = 0.235                                  # Metal1 column to side bar (>= M1.b)
M2_BAR     = 0.50                                   # S and D bars
M2_BAR_GAP = 0.50                                   # bar to the comb teeth of the other net (>= Mn.b)
TAP_W      = R("Cnt.a") + 2 * R("Cnt.c")            # 0.30, tie ring Activ and Metal1 width
TAP_GAP    = 0.30                                   # everything else to the tie ring (>= M1.e, Act.b, pSD.j)

# generator ranges
WF_MIN     = 0.45                                   # a Metal1 column of M1_COL x wf meets M1.d (0.09 um2)
WF_MAX     = 10.0
NF_MAX     = 64
L_MAX      = 1.0                                    # a switch uses the shortest channel


@dataclass(frozen=True)
class SwUnit:
    nf: int
    wf: float
    l: float = 0.13
    tap: bool = True

    @property
    def w(self) -> float:
        return round(self.nf * self.wf, 6)


# -- Checks --------------------------------------------------------------------

def check_params(nf: int, wf: float, l: float, tap: bool = True) -> None:
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral):
        raise tech.RuleError(f"nf = {nf!r} is not a whole number of fingers")
    if nf < 1 or nf > NF_MAX:
        raise tech.RuleError(f"nf = {nf} is outside the generator's range 1..{NF_MAX} fingers")
    tech.require_grid("wf", wf)
    tech.require_grid("l", l)
    tech.require_min("l", l, "Gat.a1")
    if l > L_MAX + 1e-9:
        raise tech.RuleError(f"l = {l:g} um is above the generator's range (at most {L_MAX:g} um)")
    if wf < WF_MIN - 1e-9:
        raise tech.RuleError(
            f"wf = {wf:g} um is below {WF_MIN:g} um: its {M1_COL:g} um Metal1 S/D column would break rule "
            f"{tech.RULES['M1.d']}")
    if wf > WF_MAX + 1e-9:
        raise tech.RuleError(f"wf = {wf:g} um is above the generator's range (at most {WF_MAX:g} um)")
    if not isinstance(tap, bool):
        raise tech.RuleError(f"tap = {tap!r} is not a bool (True or False)")


# -- Drawing -------------------------------------------------------------------

def draw(cv: Canvas, nf: int, wf: float, l: float = 0.13, tap: bool = True,
         x: float = 0.0, y: float = 0.0, ports: bool = True) -> dict[str, tuple[float, float, float, float]]:
    """Draws one unit cell, Activ corner at (x, y); returns the metal boxes of S, D, G and B."""
    check_params(nf, wf, l, tap)
    nf = int(nf)

    # Activ, gates and columns
    ax1 = x + 2 * END_DIFF + nf * l + (nf - 1) * IN_DIFF
    ay0, ay1 = y, y + wf
    cv.box("Activ", x, ay0, ax1, ay1)

    gates = [x + END_DIFF + i * (l + IN_DIFF) for i in range(nf)]
    cols = [x + R("Cnt.c") + R("Cnt.a") / 2]
    cols += [g + l + IN_DIFF / 2 for g in gates[:-1]]
    cols += [ax1 - R("Cnt.c") - R("Cnt.a") / 2]

    # gate fingers, bars and contacts
    bar_lo = (ay0 - POLY_GAP - POLY_BAR, ay0 - POLY_GAP)
    bar_hi = (ay1 + POLY_GAP, ay1 + POLY_GAP + POLY_BAR)
    for g in gates:
        cv.box("GatPoly", g, bar_lo[0], g + l, bar_hi[1])
    px0 = gates[0] + l / 2 - R("Cnt.a") / 2 - R("Cnt.d")
    px1 = gates[-1] + l / 2 + R("Cnt.a") / 2 + R("Cnt.d")
    for b0, b1 in (bar_lo, bar_hi):
        cv.box("GatPoly", px0, b0, px1, b1)
        for g in gates:
            xc = g + l / 2
            cv.box("Cont", xc - R("Cnt.a") / 2, b0 + R("Cnt.d"), xc + R("Cnt.a") / 2, b1 - R("Cnt.d"))

    # S and D columns up to Metal2
    for c in cols:
        cv.cuts("Cont", c - 0.15, ay0, c + 0.15, ay1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
        cv.box("Metal1", c - M1_COL / 2, ay0, c + M1_COL / 2, ay1)
        n = cv.cuts("Via1", c - 0.145, ay0, c + 0.145, ay1, R("V1.a"), R("V1.b"), R("V1.c1"))
        assert n >= 1, "wf range admits at least one Via1 per column"

    # Metal1 gate ring, both ends
    sx0 = cols[0] - M1_COL / 2 - SIDE_GAP - M1_STRAP
    sx1 = cols[-1] + M1_COL / 2 + SIDE_GAP + M1_STRAP
    s_lo = (bar_lo[0] + R("Cnt.d") - R("M1.c1"), bar_lo[1] - R("Cnt.d") + R("M1.c1"))
    s_hi = (bar_hi[0] + R("Cnt.d") - R("M1.c1"), bar_hi[1] - R("Cnt.d") + R("M1.c1"))
    cv.box("Metal1", sx0, s_lo[0], sx1, s_lo[1])
    cv.box("Metal1", sx0, s_hi[0], sx1, s_hi[1])
    cv.box("Metal1", sx0, s_lo[0], sx0 + M1_STRAP, s_hi[1])
    cv.box("Metal1", sx1 - M1_STRAP, s_lo[0], sx1, s_hi[1])

    # Metal2 combs, sources down, drains up
    sbar = (ay0 - M2_BAR_GAP - M2_BAR, ay0 - M2_BAR_GAP)
    dbar = (ay1 + M2_BAR_GAP, ay1 + M2_BAR_GAP + M2_BAR)
    for k, c in enumerate(cols):
        if k % 2 == 0:
            cv.box("Metal2", c - M2_COL / 2, sbar[0], c + M2_COL / 2, ay1)
        else:
            cv.box("Metal2", c - M2_COL / 2, ay0, c + M2_COL / 2, dbar[1])
    bx0, bx1 = cols[0] - M2_COL / 2, cols[-1] + M2_COL / 2
    dcols = cols[1::2]
    out = {
        "S": (bx0, sbar[0], bx1, sbar[1]),
        "D": (dcols[0] - M2_COL / 2, dbar[0], dcols[-1] + M2_COL / 2, dbar[1]),
        "G": (sx0, s_hi[0], sx1, s_hi[1]),
    }
    cv.box("Metal2", *out["S"])
    cv.box("Metal2", *out["D"])

    # body tie ring (a matrix draws its own)
    if tap:
        cx0, cx1 = min(sx0, bx0), max(sx1, bx1)
        cy0, cy1 = min(s_lo[0], sbar[0]), max(s_hi[1], dbar[1])
        rx0, ry0 = cx0 - TAP_GAP - TAP_W, cy0 - TAP_GAP - TAP_W
        rx1, ry1 = cx1 + TAP_GAP + TAP_W, cy1 + TAP_GAP + TAP_W
        out["B"] = tie_ring(cv, rx0, ry0, rx1, ry1)

    if ports:
        for net, b in out.items():
            cv.port("Metal2" if net in ("S", "D") else "Metal1", net, *b)
    return out


def tie_ring(cv: Canvas, x0: float, y0: float, x1: float, y1: float) -> tuple[float, float, float, float]:
    """A p+ tie ring whose Activ outer edge is the box; returns its bottom side."""
    w = TAP_W
    cv.ring("Activ", x0, y0, x1, y1, w)
    e = R("pSD.c1")
    cv.ring("pSD", x0 - e, y0 - e, x1 + e, y1 + e, w + 2 * e)
    cv.ring("Metal1", x0, y0, x1, y1, w)

    # contacts, sides clear of the corners
    cv.cuts("Cont", x0, y0, x1, y0 + w, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x0, y1 - w, x1, y1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    inset = w + R("Cnt.b") - R("Cnt.c")
    cv.cuts("Cont", x0, y0 + inset, x0 + w, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x1 - w, y0 + inset, x1, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    return (x0, y0, x1, y0 + w)


# -- Cell ----------------------------------------------------------------------

def sw_unit(nf: int, wf: float, l: float = 0.13, tap: bool = True, name: str | None = None
            ) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding the unit cell of nf fingers of wf um as its top cell."""
    check_params(nf, wf, l, tap)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"sw_unit_{nf}x{name_number(wf)}")
    draw(cv, nf, wf, l, tap)

    # boundary
    b = cv.cell.bbox()
    cv.cell.shapes(cv.layer("prBoundary")).insert(b)
    return ly, cv.cell
