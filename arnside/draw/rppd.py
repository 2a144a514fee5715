# ==============================================================================
# rppd.py
# Strings of equal rppd poly resistor segments.
# ==============================================================================
from __future__ import annotations

import math
import numbers

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule


# -- Model and pitches ---------------------------------------------------------

# the kit's rppd model (cornerRES.lib, resistors_mod.lib, rppd.sym)
RSH         = 260.0                                  # Ohm/sq, typical (res_typ rsh_rppd; 234 bcs, 286 wcs)
RZ          = 70e-6                                  # Ohm m, both contact ends of a segment (rzspec * 2)
DW          = 0.006                                  # um, width offset (weff = w + 0.006e-6)

# pitches (um)
HEAD        = R("Rppd.c") + R("Cnt.a") + R("Cnt.d")  # 0.43, SalBlock edge to head end
SEG_GAP     = 0.40                                   # poly to poly (>= Gat.b), heads' Metal1 0.44 apart (>= M1.b)
CONTBAR_MIN = 0.34                                   # CntB.a1, min. ContBar length (section 5.15)

# generator ranges
L_MIN       = 0.50                                   # Rppd.e, min. SalBlock length, so min. body length
L_MAX       = 50.0
W_MAX       = 10.0
NSEG_MAX    = 64


# -- Resistance ----------------------------------------------------------------

def segment_ohm(w: float, l: float, rsh: float = RSH) -> float:
    # As the kit's model and symbol compute it: R = RZ / w + RSH * l / (w + DW).
    return RZ / (w * 1e-6) + rsh * l / (w + DW)


def segment_length(r_total: float, nseg: int, w: float) -> float:
    """Body length of each of nseg segments for r_total, typical, on the grid."""
    check_nseg(nseg)
    nseg = int(nseg)
    r_seg = r_total / nseg - RZ / (w * 1e-6)
    if r_seg <= 0:
        raise tech.RuleError(f"r = {r_total:g} Ohm in {nseg} segments of w = {w:g} um leaves no body length "
                             f"(each segment's contact ends alone are {RZ / (w * 1e-6):.0f} Ohm)")
    l = r_seg * (w + DW) / RSH
    return round(round(l / tech.GRID) * tech.GRID, 6)


# -- Checks --------------------------------------------------------------------

def check_nseg(nseg: int) -> None:
    if isinstance(nseg, bool) or not isinstance(nseg, numbers.Integral):
        raise tech.RuleError(f"nseg = {nseg!r} is not a whole number of segments")
    if nseg < 1 or nseg > NSEG_MAX:
        raise tech.RuleError(f"nseg = {nseg} is outside the generator's range 1..{NSEG_MAX}")


def check_params(nseg: int, w: float, l: float) -> None:
    check_nseg(nseg)
    tech.require_grid("w", w)
    tech.require_grid("l", l)
    tech.require_min("w", w, "Rppd.a")
    if w > W_MAX + 1e-9:
        raise tech.RuleError(f"w = {w:g} um is above the generator's range (at most {W_MAX:g} um)")
    if l < L_MIN - 1e-9:
        raise tech.RuleError(f"l = {l:g} um is below rule {tech.RULES['Rppd.e']}")
    if l > L_MAX + 1e-9:
        raise tech.RuleError(f"l = {l:g} um is above the generator's range (at most {L_MAX:g} um)")


# -- Drawing -------------------------------------------------------------------

def draw(cv: Canvas, nseg: int, w: float, l: float, x: float = 0.0, y: float = 0.0, ports: bool = True,
         names: tuple[str, str] = ("A", "B")) -> dict[str, tuple[float, float, float, float]]:
    """Draws the string, first body's corner at (x, y); returns the Metal1 port boxes."""
    check_params(nseg, w, l)
    nseg = int(nseg)

    # bodies side by side, a head at each end
    pitch = w + SEG_GAP
    xs = [x + i * pitch for i in range(nseg)]
    heads = []
    for xi in xs:
        cv.box("PolyRes", xi, y, xi + w, y + l)
        lo = (xi, y - HEAD, xi + w, y)
        hi = (xi, y + l, xi + w, y + l + HEAD)
        for (x0, y0, x1, y1), cy in ((lo, y - R("Rppd.c") - R("Cnt.a")), (hi, y + l + R("Rppd.c"))):
            cv.box("GatPoly", x0, y0, x1, y1)
            cx0, cx1 = x0 + R("Cnt.d"), x1 - R("Cnt.d")
            if cx1 - cx0 >= CONTBAR_MIN - 1e-9:
                cv.box("Cont", cx0, cy, cx1, cy + R("Cnt.a"))          # a ContBar (section 5.15)
            else:
                xc = (x0 + x1) / 2
                cv.box("Cont", xc - R("Cnt.a") / 2, cy, xc + R("Cnt.a") / 2, cy + R("Cnt.a"))
        heads.append((
            (xi + 0.02, y - HEAD, xi + w - 0.02, y - R("Rppd.c") + 0.07),
            (xi + 0.02, y + l + R("Rppd.c") - 0.07, xi + w - 0.02, y + l + HEAD),
        ))

    # Metal1 heads and serpentine jumpers
    for lo, hi in heads:
        cv.box("Metal1", *lo)
        cv.box("Metal1", *hi)
    for i in range(nseg - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        cv.box("Metal1", a[0], a[1], b[2], b[3])

    # resistor recognition (section 6.3)
    sal_x0, sal_x1 = xs[0] - R("Sal.c"), xs[-1] + w + R("Sal.c")
    cv.box("SalBlock", sal_x0, y, sal_x1, y + l)
    e = R("Rppd.b")
    cv.box("pSD", sal_x0, y - HEAD - e, sal_x1, y + l + HEAD + e)
    cv.box("EXTBlock", sal_x0, y - HEAD - e, sal_x1, y + l + HEAD + e)

    # ports at the free ends
    a_box = heads[0][0]
    b_box = heads[-1][1] if nseg % 2 == 1 else heads[-1][0]
    if ports:
        cv.port("Metal1", names[0], *a_box)
        cv.port("Metal1", names[1], *b_box)
    return {names[0]: a_box, names[1]: b_box}


# -- Cell ----------------------------------------------------------------------

def rppd_string(r: float, w: float = 0.5, nseg: int = 2, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding nseg segments in series, r Ohm typical, as its top cell."""
    if isinstance(r, bool) or not (isinstance(r, numbers.Real) and math.isfinite(r) and r > 0):
        raise tech.RuleError(f"r = {r!r} is not a positive resistance in Ohm")
    tech.require_grid("w", w)
    tech.require_min("w", w, "Rppd.a")
    l = segment_length(r, nseg, w)
    check_params(nseg, w, l)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"rppd_{name_number(r)}")
    draw(cv, nseg, w, l)

    # boundary
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell
