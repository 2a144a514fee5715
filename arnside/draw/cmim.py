# ==============================================================================
# cmim.py
# The cap_cmim MIM capacitor, top plate on TopMetal1.
# ==============================================================================
from __future__ import annotations

import math
import numbers

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule


# -- Model and ranges ----------------------------------------------------------

# the kit's cap_cmim model (cornerCAP.lib, capacitors_mod.lib), w and l in um
CAREA      = 1.5                                    # fF/um2, typical (cap_typ cap_carea; x 0.9 bcs, x 1.1 wcs)
CPERIM     = 0.04                                   # fF/um of MIM perimeter (cmim_core CJSW, the same at every corner)

# drawing
VMIM_SPACE = R("TV1.b")                             # 0.42, Vmim cut to cut

# generator ranges
SIDE_MIN   = R("MIM.a")                             # 1.14
SIDE_MAX   = 1000.0                                 # the kit's cmim PCell range (cmim_maxLW, 1 mm)
AREA_MIN   = R("MIM.f")                             # 1.30 um2
AREA_MAX   = R("MIM.g")                             # 5625 um2


# -- Capacitance ---------------------------------------------------------------

def capacitance(w: float, l: float, carea: float = CAREA) -> float:
    """C (fF) of a w x l um MIM, as the kit's model computes it: area and perimeter terms."""
    return carea * w * l + CPERIM * 2 * (w + l)


def square_side(c: float) -> float:
    """The side (um) on the 5 nm grid of the square whose typical C is nearest c fF."""
    exact = (-4 * CPERIM + math.sqrt(16 * CPERIM ** 2 + 4 * CAREA * c)) / (2 * CAREA)
    below = math.floor(exact / tech.GRID + 1e-9) * tech.GRID
    sides = [round(below, 6), round(below + tech.GRID, 6)]
    return min(sides, key=lambda s: abs(capacitance(s, s) - c))


# -- Checks --------------------------------------------------------------------

def check_params(w: float, l: float) -> None:
    for param, value in (("w", w), ("l", l)):
        tech.require_grid(param, value)
        tech.require_min(param, value, "MIM.a")
        if value > SIDE_MAX + 1e-9:
            raise tech.RuleError(f"{param} = {value:g} um is above the kit's cmim range (at most {SIDE_MAX:g} um, "
                                 f"cmim_maxLW)")
    area = round(w * l, 9)
    if area < AREA_MIN - 1e-9:
        raise tech.RuleError(f"w x l = {w:g} x {l:g} um = {area:g} um2 is below rule {tech.RULES['MIM.f']}")
    if area > AREA_MAX + 1e-9:
        raise tech.RuleError(f"w x l = {w:g} x {l:g} um = {area:g} um2 is above rule {tech.RULES['MIM.g']}")


def _real(value: object) -> bool:
    return not isinstance(value, bool) and isinstance(value, numbers.Real)


def plate(c: float | None = None, w: float | None = None, l: float | None = None) -> tuple[float, float]:
    """The MIM's w and l (um): a square of c fF, or w x l as given; refuses any other mix."""
    if c is not None and (w is not None or l is not None):
        shown = f"{c:g} fF" if _real(c) else repr(c)
        raise tech.RuleError(f"c = {shown} is given with w or l; give c alone, or w and l")
    if c is None and w is None and l is None:
        raise tech.RuleError("neither c nor w and l is given; give c in fF, or w and l in um")

    # w and l as given
    if c is None:
        if w is None or l is None:
            given, missing = ("w", "l") if l is None else ("l", "w")
            raise tech.RuleError(f"{given} is given without {missing}; give both, or c alone")
        check_params(w, l)
        return w, l

    # a square of c
    if not (_real(c) and math.isfinite(c) and c > 0):
        raise tech.RuleError(f"c = {c!r} is not a positive capacitance in fF")
    side = square_side(c)
    try:
        check_params(side, side)
    except tech.RuleError as error:
        raise tech.RuleError(f"c = {c:g} fF needs a square of {side:g} um, which breaks the rule ({error})") from None
    return side, side


# -- Drawing -------------------------------------------------------------------

def overhang(side: float) -> float:
    """TopMetal1 beyond each MIM edge, so that a plate narrower than TM1.a still meets it."""
    need = max(0.0, (R("TM1.a") - side) / 2)
    return round(math.ceil(need / tech.GRID - 1e-9) * tech.GRID, 6)


def draw(cv: Canvas, w: float, l: float, x: float = 0.0, y: float = 0.0, ports: bool = True,
         names: tuple[str, str] = ("T", "B")) -> dict[str, tuple[float, float, float, float]]:
    """Draws the capacitor, MIM corner at (x, y); returns the top and bottom plates' port boxes."""
    check_params(w, l)

    # dielectric and plates
    cv.box("MIM", x, y, x + w, y + l)
    e = R("MIM.c")
    bottom = (x - e, y - e, x + w + e, y + l + e)
    cv.box("Metal5", *bottom)
    gx, gy = overhang(w), overhang(l)
    top = (x - gx, y - gy, x + w + gx, y + l + gy)
    cv.box("TopMetal1", *top)

    # Vmim cuts, inside both MIM.d from the MIM and TV1.d from TopMetal1
    d, t = R("MIM.d"), R("TV1.d")
    field = (max(x + d, top[0] + t), max(y + d, top[1] + t), min(x + w - d, top[2] - t), min(y + l - d, top[3] - t))
    if not cv.cuts("Vmim", *field, size=R("TV1.a"), space=VMIM_SPACE, enclosure=0.0):
        raise tech.RuleError(f"w x l = {w:g} x {l:g} um leaves no room for a Vmim cut")

    # B on the Metal5 strip below the MIM, where Metal5 is no capacitor plate
    b_box = (bottom[0], bottom[1], bottom[2], y)
    if ports:
        cv.port("TopMetal1", names[0], *top)
        cv.port("Metal5", names[1], *b_box)
    return {names[0]: top, names[1]: b_box}


# -- Cell ----------------------------------------------------------------------

def cmim(c: float | None = None, w: float | None = None, l: float | None = None,
         name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding one cap_cmim, a square of c fF typical or w x l um, as its top cell."""
    w_um, l_um = plate(c, w, l)
    if name is None:
        name = f"cmim_{name_number(c)}f" if c is not None else f"cmim_{name_number(w_um)}x{name_number(l_um)}"
    ly = new_layout()
    cv = Canvas(ly, name)
    draw(cv, w_um, l_um)

    # boundary
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell
