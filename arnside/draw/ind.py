# ==============================================================================
# ind.py
# The octagonal spiral inductor on TopMetal2.
# ==============================================================================
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule
G = tech.GRID


# -- Ranges --------------------------------------------------------------------

TURNS_MIN  = 1.0                                    # the kit's inductor2 PCell (nr_r at least 1)
TURNS_MAX  = 10.0                                   # generator range
W_MAX      = R("Slt.c")                             # 30, widest TopMetal2 without slits, diagonals included
SIDE_MAX   = R("GFil.i")                            # 400, the IND outline's larger side (GatPoly.nofill on it)

# The kit's least d (inductor_minD, see kit_min_d) works on the PCell's 0.01 um grid step.
KIT_STEP   = 0.01


# -- Drawing -------------------------------------------------------------------

MARGIN     = 10.0                                   # IND beyond the winding on every side
PIN_REACH  = 1.0                                    # IND.pin above and below IND's bottom edge
PAD_GAP    = 2.0                                    # IND's bottom edge to the port pads
VIA        = (R("TV2.a"), R("TV2.b"), max(R("TV2.c"), R("TV2.d")))   # size, space, either metal's enclosure
DEVICE     = "inductor2"                            # the TEXT label the kit's LVS deck looks for

# The substrate tie below the pads gives the spiral's substrate terminal a port, VSS. Without it kpex
# leaves the substrate a net of its own and the model's substrate network floats.
TIE_GAP    = 2.0                                    # pads' bottom edge to the tie
TIE_H      = 1.0                                    # p+ bar, one row of contacts

# Drawn on the IND outline, as the kit's inductor2 PCell draws them
KEEPOUT    = ("PWell.block", "Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
              "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill",
              "NoRCX")

# Outward normals of the eight sides, counter-clockwise from the bottom flat
NORMALS    = ((0, -1), (1, -1), (1, 0), (1, 1), (0, 1), (-1, 1), (-1, 0), (-1, -1))


# -- Parameters ----------------------------------------------------------------

@dataclass(frozen=True)
class Ind:
    turns: float
    w: float
    s: float
    d: float

    @property
    def sides(self) -> int:
        """Straight sides of the winding, eight a turn."""
        return int(round(8 * self.turns))


def _real(value: object) -> bool:
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def _down(value: float) -> float:
    """Truncated to the 5 nm grid, as the kit's GridFix does."""
    return round(math.floor(value / G + 1e-6) * G, 6)


def _up_even(value: float) -> float:
    """Rounded up to the 10 nm grid."""
    return round(math.ceil(value / (2 * G) - 1e-6) * 2 * G, 6)


def kit_min_d(w: float, s: float, nr: int) -> float:
    """The kit's least inner diameter (um) for nr turns.

    Re-derived from the rule of the kit's inductor2 and inductor3 PCell, inductor_minD in
    libs.tech/klayout/python/sg13g2_pycell_lib/ihp/utility_functions.py. One turn needs (s + 2w)(1 + sqrt 2)
    and four grid steps. Two turns need 2(1 + sqrt 2) times the sum of the crossing's half width
    w / sqrt 2 + s / 2, its via offset 0.4143 s, two grid steps and w, and one step more. Three or more
    need (1 + sqrt 2) times twice the crossing's half width and via offset, plus 2s + 4w.
    """
    wide  = 1 + math.sqrt(2)
    cross = _down(w / math.sqrt(2) + s / 2)
    shift = _down(0.4143 * s)
    if nr <= 1:
        return round(2 * _down((s + 2 * w) * wide / 2 + 2 * KIT_STEP), 6)
    if nr == 2:
        return _down((cross + shift + 2 * KIT_STEP + w) * 2 * wide + KIT_STEP)
    return _down(((cross + shift) * 2 + 2 * s + 4 * w) * wide)


def own_min_d(turns: float, w: float, s: float) -> float:
    """The least d (um, 10 nm grid) whose innermost flat holds the inner end's w x w via square."""
    sides, width = int(round(8 * turns)), _units(w)

    # The flat grows by 0 to 2 grid steps for each grid step of d/2, so a walk from the estimate finds the least.
    half = max(1, int(width / (2 * (math.sqrt(2) - 1))) - 8)
    while half > 1 and Sides(sides, width, _units(s), half).flat() >= width:
        half -= 1
    while Sides(sides, width, _units(s), half).flat() < width:
        half += 1
    return round(2 * half * G, 6)


# The kit's least d grows with nr_r because its own winding changes turns at crossings on the axis. This
# spiral is one continuous TopMetal2 winding with no crossing, which the kit's LVS deck reads as nr_r = 1
# whatever its turns, so the kit's least is taken for nr_r = 1.
DECK_NR    = 1


def min_d(turns: float, w: float, s: float) -> tuple[float, str]:
    """The least d (um, 10 nm grid) for the turns, w and s, and the rule that sets it."""
    kit = kit_min_d(w, s, DECK_NR)
    own = own_min_d(turns, w, s)
    if own > kit:
        return _up_even(own), ("the least that holds the inner end's w x w TopVia2 square on the innermost flat "
                               f"(the kit's least, {kit:g} um, is smaller)")
    return _up_even(kit), (f"the kit's least for nr_r = {DECK_NR}, as the kit's LVS deck reads this continuous "
                           "winding, inductor_minD of the inductor2 PCell (sg13g2_pycell_lib/ihp/utility_functions.py), "
                           "rounded up to the 10 nm grid")


def check_params(turns: float, w: float, s: float, d: float) -> Ind:
    # turns
    if not _real(turns):
        raise tech.RuleError(f"turns = {turns!r} is not a finite number of turns")
    if turns < TURNS_MIN - 1e-9:
        raise tech.RuleError(f"turns = {turns:g} is below {TURNS_MIN:g} turn, the least of the kit's inductor2 "
                             "PCell (nr_r at least 1)")
    if turns > TURNS_MAX + 1e-9:
        raise tech.RuleError(f"turns = {turns:g} is above the generator's range (at most {TURNS_MAX:g} turns)")
    if abs(2 * turns - round(2 * turns)) > 1e-9:
        raise tech.RuleError(f"turns = {turns:g} is not a multiple of 0.5, so its inner end would lie on no "
                             "bottom or top flat, where the underpass takes it down to the bottom")

    # grid
    for param, value in (("w", w), ("s", s), ("d", d)):
        tech.require_grid(param, value)
    if not tech.on_grid(d / 2):
        raise tech.RuleError(f"d = {d:g} um is off the 10 nm grid, so d / 2, the innermost flat's inner edge, "
                             "would miss the 5 nm drawing grid (layout rules section 3.1)")

    # widths and spaces
    tech.require_min("w", w, "TM2.a")
    diagonal = round(_root2_up(_units(w)) * G / math.sqrt(2), 4)
    if diagonal > W_MAX + 1e-9:
        raise tech.RuleError(f"w = {w:g} um draws diagonals {diagonal:g} um wide, above rule "
                             f"{tech.RULES['Slt.c']}, which the kit's DRC deck checks inside IND too")
    tech.require_min("s", s, "TM2.b")

    # inner diameter
    p = Ind(round(2 * float(turns)) / 2, float(w), float(s), float(d))
    least, why = min_d(p.turns, p.w, p.s)
    if d < least - 1e-9:
        raise tech.RuleError(f"d = {d:g} um is below {least:g} um for {p.turns:g} turns, w = {w:g} um and "
                             f"s = {s:g} um, {why}")

    # outline
    xs, ys = zip(*Spiral(p).outline)
    width, height = round(max(xs) - min(xs), 6), round(max(ys) - min(ys), 6)
    if max(width, height) > SIDE_MAX + 1e-9:
        raise tech.RuleError(f"d = {d:g} um with {p.turns:g} turns, w = {w:g} um and s = {s:g} um draws an IND "
                             f"outline of {width:g} x {height:g} um, above rule {tech.RULES['GFil.i']} for the "
                             "GatPoly.nofill drawn on it")
    return p


# -- Sides ---------------------------------------------------------------------

# Lengths below are whole 5 nm grid steps. A line is ((nx, ny), c), the points with nx x + ny y = c, so a
# flat lies at |c| from the centre and a diagonal at |c| / sqrt 2.
Line  = tuple[tuple[int, int], int]
Point = tuple[int, int]


def _units(value: float) -> int:
    return int(round(value / G))


def _root2_up(n: int) -> int:
    """ceil(n sqrt 2), exactly."""
    return math.isqrt(2 * n * n - 1) + 1 if n > 0 else 0


def meet(a: Line, b: Line) -> Point:
    """The crossing of two lines whose normals' determinant is 1 or -1."""
    (ax, ay), ca = a
    (bx, by), cb = b
    det = ax * by - bx * ay
    return ((ca * by - cb * ay) * det, (ax * cb - bx * ca) * det)


class Sides:
    """The inner and outer edge lines of side j = 0 (outer end) to n (inner end), and beyond."""

    def __init__(self, n: int, width: int, space: int, half: int):
        self.n, self.width, self.half = n, width, half
        self.pitch = width + space

        # Diagonal lines sit on the grid at c = apothem x sqrt 2, so a diagonal strip's width and space are
        # rounded up, and its pitch is their sum.
        self.width_diagonal = _root2_up(width)
        self.pitch_diagonal = self.width_diagonal + _root2_up(space)

    def edges(self, j: int) -> tuple[Line, Line]:
        # The apothem grows by pitch / 8 a side from the inner end. Sides j and j + 8 are exactly one pitch
        # apart on the flats, and one diagonal pitch apart on the diagonals.
        turns, step = divmod(self.n - j, 8)
        normal = NORMALS[j % 8]
        if j % 2 == 0:
            inner = self.half + (self.pitch * step + 4) // 8 + turns * self.pitch
            return (normal, inner), (normal, inner + self.width)
        exact = 8 * self.half + self.pitch * step
        inner = (math.isqrt(2 * exact * exact) + 4) // 8 + turns * self.pitch_diagonal
        return (normal, inner), (normal, inner + self.width_diagonal)

    def inner_bend(self, j: int) -> Point:
        return meet(self.edges(j)[0], self.edges(j + 1)[0])

    def outer_bend(self, j: int) -> Point:
        return meet(self.edges(j)[1], self.edges(j + 1)[1])

    def flat(self) -> int:
        """The innermost flat's inner edge, from its first bend to where the next turn would bend."""
        first, last = self.inner_bend(self.n - 1)[0], self.inner_bend(self.n)[0]
        return last - first if self.n % 8 == 0 else first - last


# -- Floor plan ----------------------------------------------------------------

Box = tuple[float, float, float, float]


def _um(value: int) -> float:
    return round(value * G, 6)


def _box(x0: int, y0: int, x1: int, y1: int) -> Box:
    return (_um(min(x0, x1)), _um(min(y0, y1)), _um(max(x0, x1)), _um(max(y0, y1)))


class Spiral:
    """Every drawn shape of the inductor in um, from the parameters alone."""

    def __init__(self, p: Ind):
        self.p = p
        n, width = p.sides, _units(p.w)
        sides = Sides(n, width, _units(p.s), _units(p.d / 2))
        self.top_end = n % 8 == 4
        if sides.flat() < width:
            raise tech.RuleError(f"d = {p.d:g} um leaves the innermost flat {_um(sides.flat()):g} um long, shorter "
                                 f"than the inner end's {p.w:g} um via square")

        # inner end's via square, at the innermost flat's first bend, cut square at its far side
        first = sides.inner_bend(n - 1)[0]
        inner, outer = sides.edges(n)
        if self.top_end:
            x0, x1, y_inner, y_outer = first - width, first, inner[1], outer[1]
            end = ((1, 0), x0)
        else:
            x0, x1, y_inner, y_outer = first, first + width, -inner[1], -outer[1]
            end = ((1, 0), x1)
        self.end_square = _box(x0, y_inner, x1, y_outer)

        # leads: the underpass under the square, lead A one pitch to its left
        under_w = max(width, math.ceil(R("TM1.a") / G - 1e-9))
        xa = x0 - sides.pitch
        lead_a, lead_b = ((1, 0), xa), ((1, 0), xa + width)

        # winding from the lead's bend to the inner end, side A inside, side B outside
        side_a = [meet(lead_a, sides.edges(0)[0])] + [sides.inner_bend(j) for j in range(n)] + [meet(end, inner)]
        side_b = [meet(lead_b, sides.edges(0)[1])] + [sides.outer_bend(j) for j in range(n)] + [meet(end, outer)]

        # IND: every side MARGIN beyond the winding. The lead's outer corner counts, so that the lead leaves
        # through the bottom flat and not a diagonal.
        margin, margin_diagonal = _units(MARGIN), _root2_up(_units(MARGIN))
        corner = (xa, side_b[0][1])
        lines = []
        for o, (nx, ny) in enumerate(NORMALS):
            reach = max(nx * x + ny * y for x, y in side_a + side_b + [corner])
            lines.append(((nx, ny), reach + (margin if o % 2 == 0 else margin_diagonal)))
        outline = [meet(lines[o], lines[(o + 1) % 8]) for o in range(8)]
        bottom = -lines[0][1]

        # port pads below IND, w x w, and the lead's straight run down to them
        pad_bottom = bottom - _units(PAD_GAP) - width
        side_a.insert(0, (xa, pad_bottom))
        side_b.insert(0, (xa + width, pad_bottom))

        # um
        self.winding = [(_um(x), _um(y)) for x, y in side_a + side_b[::-1]]
        self.side_a = [(_um(x), _um(y)) for x, y in side_a]
        self.side_b = [(_um(x), _um(y)) for x, y in side_b]
        self.outline = [(_um(x), _um(y)) for x, y in outline]
        self.bottom = _um(bottom)
        self.lead_a = (_um(xa), _um(xa + width))
        self.lead_b = (_um(x0), _um(x0 + under_w))
        self.underpass = _box(x0, pad_bottom, x0 + under_w, max(y_inner, y_outer))
        self.pad_a = _box(xa, pad_bottom, xa + width, pad_bottom + width)
        self.pad_b = _box(x0, pad_bottom, x0 + width, pad_bottom + width)


def deck_params(p: Ind) -> dict[str, float]:
    """w, s, d and nr_r as the kit's LVS deck measures them on the drawing (custom_extractor.lvs).

    The deck counts one TopMetal2 polygon as one turn, nr_r = 1. It takes d as the core's width along the
    edge opposite the ports, less 2 nr_r w. The flats are exactly w wide and s apart, the diagonals no less.
    """
    spiral = Spiral(p)
    xs = [x for x, _ in spiral.winding] + [spiral.underpass[0], spiral.underpass[2]]
    return {"w": p.w, "s": p.s, "d": round(max(xs) - min(xs) - 2 * p.w, 6), "nr_r": 1}


# -- Drawing -------------------------------------------------------------------

def draw(cv: Canvas, p: Ind) -> Spiral:
    """Draws the inductor, centred on the origin, ports A and B below it."""
    p = check_params(p.turns, p.w, p.s, p.d)
    spiral = Spiral(p)
    dbu = round(G / tech.DBU)

    # winding and underpass
    points = [kdb.Point(round(x / G) * dbu, round(y / G) * dbu) for x, y in spiral.winding]
    cv.cell.shapes(cv.layer("TopMetal2")).insert(kdb.Polygon(points))
    cv.box("TopMetal1", *spiral.underpass)

    # TopVia2 at the inner end and under pad B
    cv.box("TopMetal2", *spiral.pad_b)
    for square in (spiral.end_square, spiral.pad_b):
        if not cv.cuts("TopVia2", *square, size=VIA[0], space=VIA[1], enclosure=VIA[2]):
            raise tech.RuleError(f"w = {p.w:g} um holds no TopVia2 with rule {tech.RULES['TV2.c']}")

    # ports
    cv.port("TopMetal2", "A", *spiral.pad_a)
    cv.port("TopMetal2", "B", *spiral.pad_b)

    # recognition: IND with its pins and labels, the device label
    outline = kdb.Polygon([kdb.Point(round(x / G) * dbu, round(y / G) * dbu) for x, y in spiral.outline])
    for layer in ("IND",) + KEEPOUT:
        cv.cell.shapes(cv.layer(layer)).insert(outline)
    for name, (x0, x1) in (("LA", spiral.lead_a), ("LB", spiral.lead_b)):
        cv.box("IND.pin", x0, spiral.bottom - PIN_REACH, x1, spiral.bottom + PIN_REACH)
        cv.label("IND", name, (x0 + x1) / 2, spiral.bottom)
    cv.label("TEXT", DEVICE, 0.0, 0.0)

    # substrate tie, VSS
    x0, x1 = min(x for x, _ in spiral.outline), max(x for x, _ in spiral.outline)
    y1 = spiral.pad_a[1] - TIE_GAP
    y0 = y1 - TIE_H
    cv.box("Activ", x0, y0, x1, y1)
    e = R("pSD.c1")
    cv.box("pSD", x0 - e, y0 - e, x1 + e, y1 + e)
    cv.box("Metal1", x0, y0, x1, y1)
    cv.cuts("Cont", x0, y0, x1, y1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.port("Metal1", "VSS", x0, y0, x1, y1)
    return spiral


# -- Cell ----------------------------------------------------------------------

def ind(turns: float, w: float, s: float, d: float, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding one spiral inductor as its top cell."""
    p = check_params(turns, w, s, d)
    if name is None:
        name = f"ind_{name_number(p.turns)}t_{name_number(p.w)}w_{name_number(p.s)}s_{name_number(p.d)}d"
    ly = new_layout()
    cv = Canvas(ly, name)
    draw(cv, p)

    # boundary
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell
