# ==============================================================================
# indmodel.py
# The spiral inductor's lumped model from its drawn polygons.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb
import numpy as np

from arnside import tech
from arnside.draw.common import OutputPathError, ReadError, check_output, read_gds, write_text


# -- Process figures -----------------------------------------------------------

# Typical values of the kit's "SG13G2 Process Specification" Rev. 1.2 (PS below),
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf, by section and parameter name.
# Heights are above the silicon surface under the field oxide, each the sum of the PS 2.16
# thicknesses below the metal; the kpex tech and the kit's sg13g2_beol.lyd25 hold the same.
#
#  name            value                   unit        source
RS_TM2         =   0.011                 # Ohm/sq      PS 2.13, RSTM2
RS_TM1         =   0.018                 # Ohm/sq      PS 2.13, RSTM1
TC1_TM2        =   3800e-6               # 1/K         PS 2.13, TC1RSTM2
TC1_TM1        =   3700e-6               # 1/K         PS 2.13, TC1RSTM1
T_NOMINAL_C    =   27.0                  # C           PS 2.13, T0 = 300 K of the TC1 figures
R_TV2          =   1.1                   # Ohm/via     PS 2.14, RTV2
T_TM2_UM       =   3.0                   # um          PS 2.16, TTM2
T_TM1_UM       =   2.0                   # um          PS 2.16, TTM1
H_TV2_UM       =   2.8                   # um          PS 2.16, TILTM2
Z_TM2_UM       =   11.23                 # um          PS 2.16, bottom of TopMetal2
Z_TM1_UM       =   6.43                  # um          PS 2.16, bottom of TopMetal1
EPS_OXIDE      =   4.1                   #             PS Fig. 1.1.1, inter-metal dielectric
EPS_SILICON    =   11.9                  #             PS Fig. 1.1.2
RHO_SUB        =   0.50                  # Ohm m       PS 2.13, RSBLK 50 Ohm cm
CA_TM2_TM1     =   13e-18                # F/um2       PS 2.17, CATOPMET2 (a check of Cs, not used)

# physical constants
MU0            =   4e-7 * math.pi        # H/m
EPS0           =   8.8541878128e-12      # F/m

# Current-sheet coefficients of the octagon, from the table of Mohan, Hershenson, Boyd and Lee,
# "Simple accurate expressions for planar spiral inductances", IEEE JSSC 1999, section on the
# current sheet approximation.
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19


# -- Layers and drawing rules --------------------------------------------------

# GDS layer and datatype (layout rules section 2); IND marks the inductor (section 6.12)
IND       = tech.LAYERS["IND"]
TOPMETAL2 = tech.LAYERS["TopMetal2"]
TOPMETAL1 = tech.LAYERS["TopMetal1"]
TOPVIA2   = tech.LAYERS["TopVia2"]
VIA_UM    = tech.rule("TV2.a")

# A 45-degree strip's sides lie on the 5 nm grid, so its width may differ from
# the axis strips' by a few nm; a larger step at a bend is a drawing fault.
WIDTH_TOL_UM = 0.01

NM_PER_UM = 1000                         # the contour's integer unit is the nm


# -- Model settings ------------------------------------------------------------

FIT_HZ             = (0.1e9, 2.45e9, 5e9)   # the ladder's series R matches R(f) here
FIT_L_HZ           = 2.45e9                 # and its series L the model's L here
LADDER_TOL         = 0.05

# R(f) by the skin expression rises by a sixth already at 0.1 GHz, which a section
# follows only with a corner below it. At 1 MHz the first section acts as a resistor
# across the band, while Rdc still holds at DC.
LOW_CORNER_HZ      = 1e6

NEUMANN_TOL        = 1e-4                   # relative change of a pair's integral at convergence
NEUMANN_MAX_POINTS = 1024                   # Gauss-Legendre points per segment, at most


class SpiralError(ValueError):
    """A layout that breaks the spiral's drawing rules, or cannot be read."""


class ModelError(ValueError):
    """A model figure that cannot be computed, or fitted within its limits."""


# -- Geometry ------------------------------------------------------------------

@dataclass(frozen=True)
class Segment:
    """A straight piece of a strip's centreline, in um."""
    start: tuple[float, float]
    end:   tuple[float, float]
    width: float

    @property
    def length(self) -> float:
        return math.dist(self.start, self.end)


@dataclass(frozen=True)
class LvsParams:
    """w, s and d in um and nr_r, as the kit's LVS deck measures the spiral."""
    w:    float
    s:    float
    d:    float
    nr_r: int


@dataclass(frozen=True)
class Spiral:
    """The drawn winding and underpass inside IND; lengths in um, areas in um2."""
    source:        str
    winding:       tuple[Segment, ...]     # from port A inward
    underpass:     tuple[Segment, ...]     # from the winding's inner end outward
    inner_vias:    int                     # winding's inner end to underpass
    outer_vias:    int                     # underpass to port B's pad, outside IND
    overlap_um2:   float                   # underpass under the winding, the landing left out
    winding_um2:   float
    underpass_um2: float                   # underpass not under the winding
    turns:         float                   # half the crossings of the horizontal centre line
    turns_swept:   float                   # the angle swept from the lead's bend to the inner end
    d_out:         float                   # across flats, on the horizontal centre line
    d_in:          float
    lvs:           LvsParams


def _cross(a: tuple[int, int], b: tuple[int, int]) -> int:
    return a[0] * b[1] - a[1] * b[0]


def _dot(a: tuple[int, int], b: tuple[int, int]) -> int:
    return a[0] * b[0] + a[1] * b[1]


def _sub(a: tuple[int, int], b: tuple[int, int]) -> tuple[int, int]:
    return a[0] - b[0], a[1] - b[1]


def _um(p: tuple[int, int]) -> str:
    return f"({p[0] / NM_PER_UM:g}, {p[1] / NM_PER_UM:g})"


def _nanometres(points: list[tuple[float, float]], what: str) -> list[tuple[int, int]]:
    grid = []
    for x, y in points:
        p = (round(x * NM_PER_UM), round(y * NM_PER_UM))
        if abs(p[0] - x * NM_PER_UM) > 1e-6 or abs(p[1] - y * NM_PER_UM) > 1e-6:
            raise SpiralError(f"{what}: the vertex ({x:g}, {y:g}) is off the 1 nm grid")
        grid.append(p)
    return grid


def _pairing(a: list[tuple[int, int]], b: list[tuple[int, int]]) -> list[Segment] | str:
    """Segments of side a against side b reversed, or the reason they do not pair."""
    k = len(a)
    partner = b[::-1]
    segments = []
    for j in range(k - 1):
        edge_a, edge_b = _sub(a[j + 1], a[j]), _sub(partner[j + 1], partner[j])
        if _cross(edge_a, edge_b) != 0 or _dot(edge_a, edge_b) <= 0:
            return f"side edges {_um(a[j])}-{_um(a[j + 1])} and {_um(partner[j])}-{_um(partner[j + 1])} " \
                   f"are not parallel"
        width = abs(_cross(edge_a, _sub(partner[j], a[j]))) / math.hypot(*edge_a) / NM_PER_UM
        start = ((a[j][0] + partner[j][0]) / 2 / NM_PER_UM, (a[j][1] + partner[j][1]) / 2 / NM_PER_UM)
        end = ((a[j + 1][0] + partner[j + 1][0]) / 2 / NM_PER_UM, (a[j + 1][1] + partner[j + 1][1]) / 2 / NM_PER_UM)
        if start == end:
            return f"the centreline between {_um(a[j])} and {_um(a[j + 1])} has no length"
        segments.append(Segment(start, end, width))

    # square cuts at both ends
    first, last = _sub(a[0], partner[0]), _sub(a[-1], partner[-1])
    if _dot(first, _sub(a[1], a[0])) != 0 or _dot(last, _sub(a[-1], a[-2])) != 0:
        return "an end is not a square cut"
    return segments


def centreline(points: list[tuple[float, float]], what: str = "strip") -> list[Segment]:
    """A strip's centreline from its closed contour in um, as pairs of opposite vertices."""
    grid = _nanometres(points, what)
    n = len(grid)

    # edges at 0, 45 and 90 degrees
    for i in range(n):
        p, q = grid[i], grid[(i + 1) % n]
        dx, dy = _sub(q, p)
        if dx and dy and abs(dx) != abs(dy):
            angle = math.degrees(math.atan2(dy, dx)) % 180
            raise SpiralError(f"{what}: the edge {_um(p)}-{_um(q)} runs at {angle:.2f} degrees, "
                              f"not at 0, 45 or 90")
    if n < 4 or n % 2:
        raise SpiralError(f"{what}: its contour has {n} vertices, so its sides cannot be paired "
                          f"(a strip has two sides of equal vertex count)")

    # every choice of the two end caps; a rectangle pairs both ways and takes the longer
    k = n // 2
    found, reasons = [], []
    for i in range(k):
        a = [grid[(i + j) % n] for j in range(k)]
        b = [grid[(i + k + j) % n] for j in range(k)]
        result = _pairing(a, b)
        if isinstance(result, str):
            reasons.append(result)
        else:
            found.append(result)
    if not found:
        raise SpiralError(f"{what}: the contour's sides cannot be paired ({reasons[0]})")
    best = max(found, key=lambda segments: sum(s.length for s in segments))

    # constant width
    for before, after in zip(best, best[1:]):
        if abs(before.width - after.width) > WIDTH_TOL_UM + 1e-9:
            raise SpiralError(f"{what}: the width changes from {before.width:.4g} to {after.width:.4g} um at "
                              f"({before.end[0]:g}, {before.end[1]:g}), more than {WIDTH_TOL_UM:g} um")
    return best


def _reversed(segments: list[Segment]) -> list[Segment]:
    return [Segment(s.end, s.start, s.width) for s in reversed(segments)]


def _inside(polygon: kdb.DPolygon, point: tuple[float, float]) -> str:
    """'inside', 'edge' or 'outside' of the polygon."""
    p = kdb.DPoint(*point)
    if not polygon.inside(p):
        return "outside"
    if any(edge.distance_abs(p) < 1e-6 for edge in polygon.each_edge()):
        return "edge"
    return "inside"


def _clip(segments: list[Segment], polygon: kdb.DPolygon, what: str) -> list[Segment]:
    """The pieces of a centreline inside the polygon, which must form one run."""
    pieces: list[Segment] = []
    for segment in segments:
        line = kdb.DEdge(kdb.DPoint(*segment.start), kdb.DPoint(*segment.end))
        cuts = {0.0, 1.0}
        for edge in polygon.each_edge():
            point = line.intersection_point(edge)
            if point is not None:
                cuts.add(min(1.0, max(0.0, point.distance(line.p1) / line.length())))
        cuts = sorted(cuts)
        for t0, t1 in zip(cuts, cuts[1:]):
            if t1 - t0 < 1e-12:
                continue
            middle = line.p1 + (line.p2 - line.p1) * ((t0 + t1) / 2)
            if polygon.inside(middle):
                start = line.p1 + (line.p2 - line.p1) * t0
                end = line.p1 + (line.p2 - line.p1) * t1
                pieces.append(Segment((start.x, start.y), (end.x, end.y), segment.width))
    if not pieces:
        raise SpiralError(f"{what}: no part of it lies inside IND")
    for before, after in zip(pieces, pieces[1:]):
        if math.dist(before.end, after.start) > 1e-6:
            raise SpiralError(f"{what}: it leaves IND at ({before.end[0]:g}, {before.end[1]:g}) and comes back")

    # pieces of one segment cut at a vertex of IND, joined again
    joined = [pieces[0]]
    for piece in pieces[1:]:
        last = joined[-1]
        same = abs((last.end[0] - last.start[0]) * (piece.end[1] - piece.start[1])
                   - (last.end[1] - last.start[1]) * (piece.end[0] - piece.start[0])) < 1e-9
        if same and last.width == piece.width:
            joined[-1] = Segment(last.start, piece.end, last.width)
        else:
            joined.append(piece)
    return joined


def _region(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _one(region: kdb.Region, dbu: float, what: str, found: str) -> kdb.Polygon:
    polygons = list(region.each_merged())
    if len(polygons) != 1:
        where = ", ".join(f"({p.bbox().center().x * dbu:g}, {p.bbox().center().y * dbu:g})" for p in polygons[:4])
        raise SpiralError(f"{what}: found {len(polygons)} {found}{' at ' + where if where else ''}, not exactly one")
    if polygons[0].holes():
        raise SpiralError(f"{what}: the polygon has {polygons[0].holes()} hole(s), a strip has none")
    return polygons[0]


def _hull(polygon: kdb.Polygon, dbu: float) -> list[tuple[float, float]]:
    return [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]


def _cut(winding: kdb.Region, dbu: float, what: str) -> tuple[float, float, float, tuple[float, float]]:
    """Turns, outer and inner diameter across flats and the centre, from the strip's crossings of the
    horizontal centre line."""
    box = winding.bbox()

    # The lead leaves downwards, so the top flat and the width place the centre.
    y = box.top - box.width() // 2
    line = kdb.Region(kdb.Box(box.left - 1, y, box.right + 1, y + 1))
    spans = sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in (winding & line).each_merged())
    if len(spans) < 2:
        raise SpiralError(f"{what}: the strip crosses its horizontal centre line at y = {y * dbu:g} um "
                          f"{len(spans)} time(s), so it is not a spiral of at least one turn")
    left, right = spans[0][0], spans[-1][1]
    centre = (left + right) / 2
    for (_, inner_left), (inner_right, _) in zip(spans, spans[1:]):
        if inner_left <= centre <= inner_right:
            return len(spans) / 2, right - left, inner_right - inner_left, (centre, y * dbu)
    raise SpiralError(f"{what}: the strip covers its own centre ({centre:g}, {y * dbu:g}), "
                      f"so it has no inner opening")


def _swept_turns(segments: tuple[Segment, ...], centre: tuple[float, float]) -> float:
    """The angle the centreline sweeps about the centre from the lead's bend to the inner end, in turns."""
    points = [s.start for s in segments[1:]] + [segments[-1].end]
    angles = [math.atan2(y - centre[1], x - centre[0]) for x, y in points]
    steps = [(b - a + math.pi) % (2 * math.pi) - math.pi for a, b in zip(angles, angles[1:])]
    return abs(sum(steps)) / (2 * math.pi)


def read_spiral(gds: str | os.PathLike, cell: str) -> Spiral:
    """The spiral of a cell, read from its GDS file by the drawing rules of arnside.draw.ind."""
    path = os.fspath(gds)
    if not os.path.isfile(path):
        raise SpiralError(f"{path}: no such file")
    try:
        layout = read_gds(path)
    except ReadError as error:
        raise SpiralError(f"{path} is not a readable GDS file ({error})") from None
    if not layout.has_cell(cell):
        names = ", ".join(sorted(c.name for c in layout.each_cell())[:8]) or "none"
        raise SpiralError(f"{path} has no cell {cell!r} (cells: {names})")
    top = layout.cell(cell)
    dbu = layout.dbu
    where = f"{path}, cell {cell}"

    # IND, winding, underpass
    ind_region = _region(layout, top, IND).merged()
    ind = _one(ind_region, dbu, f"{where}, IND (27/0)", "polygons")
    ind_um = ind.to_dtype(dbu)
    tm2 = _region(layout, top, TOPMETAL2).merged()
    tm1 = _region(layout, top, TOPMETAL1).merged()
    winding_what = f"{where}, winding on TopMetal2 (134/0)"
    underpass_what = f"{where}, underpass on TopMetal1 (126/0)"
    winding_polygon = _one(tm2.interacting(ind_region), dbu, winding_what, "polygons touching IND")
    underpass_polygon = _one(tm1.interacting(ind_region), dbu, underpass_what, "polygons touching IND")
    winding = centreline(_hull(winding_polygon, dbu), winding_what)
    underpass = centreline(_hull(underpass_polygon, dbu), underpass_what)
    winding_region, underpass_region = kdb.Region(winding_polygon), kdb.Region(underpass_polygon)

    # the winding runs from its lead inward, the underpass from its landing outward
    winding = _leads_out(winding, ind_um, winding_what, "its lead")
    underpass = _reversed(_leads_out(underpass, ind_um, underpass_what, "its outer end"))
    for strip, lead, what in ((winding_region, winding[0].start, winding_what),
                              (underpass_region, underpass[-1].end, underpass_what)):
        for part in (strip - ind_region).each_merged():
            if not part.to_dtype(dbu).inside(kdb.DPoint(*lead)):
                centre = part.bbox().center()
                raise SpiralError(f"{what}: it crosses the IND outline at ({centre.x * dbu:g}, {centre.y * dbu:g}), "
                                  f"away from the lead at ({lead[0]:g}, {lead[1]:g})")
    winding_in = _clip(winding, ind_um, winding_what)
    underpass_in = _clip(underpass, ind_um, underpass_what)

    # the landing: the overlap island under the winding's inner end
    last = winding[-1]
    back = min(last.width / 2, last.length / 2) / last.length
    probe = (last.end[0] + (last.start[0] - last.end[0]) * back, last.end[1] + (last.start[1] - last.end[1]) * back)
    overlap = (winding_region & underpass_region).merged()
    landing = kdb.Region([p for p in overlap.each_merged() if p.to_dtype(dbu).inside(kdb.DPoint(*probe))])
    if landing.is_empty():
        raise SpiralError(f"{underpass_what}: it does not lie under the winding's inner end at "
                          f"({probe[0]:g}, {probe[1]:g})")

    # via clusters
    inner, outer = _vias(layout, top, dbu, where, landing, underpass_region, tm2, ind_region)

    # areas inside IND
    def inside(region: kdb.Region) -> float:
        return (region & ind_region).area() * dbu * dbu

    overlap_um2 = inside(overlap - landing)
    winding_um2 = inside(winding_region)
    underpass_um2 = inside(underpass_region - winding_region)

    # turns and diameters
    turns, d_out, d_in, centre = _cut(winding_region, dbu, winding_what)
    swept = _swept_turns(tuple(winding_in), centre)

    # w, s, d and nr_r as the kit's LVS deck measures them (custom_extractor.lvs, calc_ind_params)
    w = min(s.width for s in winding_in)
    spaces = (winding_region & ind_region).space_check(round(d_out / dbu), False, kdb.Region.Projection)
    if spaces.is_empty():
        raise SpiralError(f"{winding_what}: no space between neighbouring turns within {d_out:g} um")
    s = min(pair.distance() for pair in spaces.each()) * dbu
    core = ((winding_region + underpass_region) & ind_region).bbox()
    lvs = LvsParams(w=round(w, 3), s=round(s, 3), d=round(core.width() * dbu - 2 * w, 3), nr_r=1)

    return Spiral(source=where, winding=tuple(winding_in), underpass=tuple(underpass_in),
                  inner_vias=inner, outer_vias=outer, overlap_um2=overlap_um2, winding_um2=winding_um2,
                  underpass_um2=underpass_um2, turns=turns, turns_swept=swept, d_out=d_out, d_in=d_in, lvs=lvs)


def _leads_out(segments: list[Segment], ind: kdb.DPolygon, what: str, lead: str) -> list[Segment]:
    """The segments ordered so that the first point leaves IND and the last lies inside it."""
    first, last = _inside(ind, segments[0].start), _inside(ind, segments[-1].end)
    if first != "inside" and last == "inside":
        return segments
    if first == "inside" and last != "inside":
        return _reversed(segments)
    ends = f"({segments[0].start[0]:g}, {segments[0].start[1]:g}) {first} and " \
           f"({segments[-1].end[0]:g}, {segments[-1].end[1]:g}) {last}"
    raise SpiralError(f"{what}: one end must lie inside IND and {lead} reach its outline, but the ends are {ends}")


def _vias(layout: kdb.Layout, top: kdb.Cell, dbu: float, where: str, landing: kdb.Region,
          underpass: kdb.Region, tm2: kdb.Region, ind: kdb.Region) -> tuple[int, int]:
    """Vias in the landing and vias on port B's pad outside IND; any other via is refused."""
    pads = tm2.not_interacting(ind)
    inner = outer = 0
    for via in _region(layout, top, TOPVIA2).each():
        box = via.bbox()
        at = f"({box.center().x * dbu:g}, {box.center().y * dbu:g})"
        size = (box.width() * dbu, box.height() * dbu)
        what = f"{where}, TopVia2 (133/0) at {at}"
        if not via.is_box() or any(abs(v - VIA_UM) > 1e-6 for v in size):
            raise SpiralError(f"{what}: it is {size[0]:g} x {size[1]:g} um, not a {VIA_UM:g} x {VIA_UM:g} um box")
        one = kdb.Region(via)
        if (one - landing).is_empty():
            inner += 1
        elif (one - underpass).is_empty() and (one - pads).is_empty() and not one.interacting(ind).count():
            outer += 1
        else:
            found = " and ".join(name for name, region in (("TopMetal2", tm2), ("the underpass", underpass))
                                 if (one - region).is_empty()) or "neither metal"
            raise SpiralError(f"{what}: it is in neither cluster (on {found}; a via must join the winding's "
                              f"inner end to the underpass, or the underpass to a TopMetal2 pad outside IND)")
    if not inner:
        raise SpiralError(f"{where}, TopVia2 (133/0): no via joins the winding's inner end to the underpass")
    if not outer:
        raise SpiralError(f"{where}, TopVia2 (133/0): no via joins the underpass to a TopMetal2 pad outside IND")
    return inner, outer


# -- Inductance ----------------------------------------------------------------

# The second method is that of Greenhouse, "Design of planar rectangular microelectronic
# inductors", IEEE Trans. Parts, Hybrids and Packaging, 1974, taken to 45-degree segments
# by integrating Neumann's formula for each pair of straight filaments at any angle.
# Filaments that meet at an end take the closed form of Grover, "Inductance Calculations".

def current_sheet_inductance(spiral: Spiral) -> float:
    """L in H by the current-sheet expression for an octagon (Mohan et al. 1999), from the drawn diameters
    and the turns the drawn centreline sweeps."""
    n = spiral.turns_swept
    d_avg = (spiral.d_out + spiral.d_in) / 2 * 1e-6
    rho = (spiral.d_out - spiral.d_in) / (spiral.d_out + spiral.d_in)
    return MU0 * n * n * d_avg * SHEET_C1 / 2 * (math.log(SHEET_C2 / rho) + SHEET_C3 * rho + SHEET_C4 * rho * rho)


def bar_self_inductance(length_um: float, width_um: float, thickness_um: float) -> float:
    """Partial self inductance in H of a straight bar (Greenhouse 1974)."""
    l, wt = length_um, width_um + thickness_um
    return MU0 * l * 1e-6 / (2 * math.pi) * (math.log(2 * l / wt) + 0.50049 + wt / (3 * l))


def _gauss_integral(p1: np.ndarray, p2: np.ndarray, q1: np.ndarray, q2: np.ndarray, n: int) -> float:
    """The Neumann integral of 1 / r over two segments, n Gauss-Legendre points on each, in um."""
    x, w = np.polynomial.legendre.leggauss(n)
    t = (x + 1) / 2
    a = p1 + np.outer(t, p2 - p1)
    b = q1 + np.outer(t, q2 - q1)
    r = np.linalg.norm(a[:, None, :] - b[None, :, :], axis=2)
    la, lb = np.linalg.norm(p2 - p1), np.linalg.norm(q2 - q1)
    return float(w @ (1 / r) @ w) * la * lb / 4


def _meeting_integral(l: float, m: float, angle: float) -> float:
    """The Neumann integral of two filaments leaving one point at an angle (radians), in um (Grover)."""
    r = math.sqrt(max(0.0, l * l + m * m - 2 * l * m * math.cos(angle)))
    return 2 * (l * math.atanh(m / (l + r)) + m * math.atanh(l / (m + r)))


def mutual_inductance(p1, p2, q1, q2) -> float:
    """Mutual inductance in H of straight filaments p1-p2 and q1-q2 (3-D points in um), signed by direction."""
    p1, p2, q1, q2 = (np.asarray(v, dtype=float) for v in (p1, p2, q1, q2))
    u, v = p2 - p1, q2 - q1
    la, lb = float(np.linalg.norm(u)), float(np.linalg.norm(v))
    cosine = float(u @ v) / (la * lb)
    if abs(cosine) < 1e-12:
        return 0.0

    # filaments meeting at an end: the integrand is singular there, so the closed form
    for a_end, a_far in ((p1, p2), (p2, p1)):
        for b_end, b_far in ((q1, q2), (q2, q1)):
            if np.linalg.norm(a_end - b_end) < 1e-9:
                away_a, away_b = a_far - a_end, b_far - b_end
                angle = math.acos(max(-1.0, min(1.0, float(away_a @ away_b) / (la * lb))))
                if angle < 1e-9:
                    raise ModelError("two filaments overlap along a line")
                return MU0 / (4 * math.pi) * cosine * _meeting_integral(la, lb, angle) * 1e-6

    # doubled until a pair converges
    n = 8
    value = _gauss_integral(p1, p2, q1, q2, n)
    while n < NEUMANN_MAX_POINTS:
        n *= 2
        finer = _gauss_integral(p1, p2, q1, q2, n)
        if abs(finer - value) <= NEUMANN_TOL * abs(finer):
            return MU0 / (4 * math.pi) * cosine * finer * 1e-6
        value = finer
    raise ModelError(f"the Neumann integral of {p1}-{p2} and {q1}-{q2} did not converge with {n} points")


def _filaments(spiral: Spiral) -> list[tuple[np.ndarray, np.ndarray, float, float]]:
    """Each segment as (start, end) at its metal's mid-height, width and thickness, in current order."""
    z2, z1 = Z_TM2_UM + T_TM2_UM / 2, Z_TM1_UM + T_TM1_UM / 2
    return ([(np.array([*s.start, z2]), np.array([*s.end, z2]), s.width, T_TM2_UM) for s in spiral.winding]
            + [(np.array([*s.start, z1]), np.array([*s.end, z1]), s.width, T_TM1_UM) for s in spiral.underpass])


def neumann_inductance(spiral: Spiral) -> float:
    """L in H, the sum of partial self and mutual inductances over the centreline (Greenhouse 1974)."""
    filaments = _filaments(spiral)
    total = sum(bar_self_inductance(float(np.linalg.norm(b - a)), w, t) for a, b, w, t in filaments)
    for i, (a, b, _, _) in enumerate(filaments):
        for c, d, _, _ in filaments[i + 1:]:
            total += 2 * mutual_inductance(a, b, c, d)
    return total


# -- Resistance ----------------------------------------------------------------

def skin_factor(f_hz, thickness_um: float, sheet_ohm: float):
    """R(f) / Rdc of a strip, t / (delta (1 - exp(-t / delta))), delta from rho = Rsheet t."""
    f = np.asarray(f_hz, dtype=float)
    t = thickness_um * 1e-6
    delta = np.sqrt(sheet_ohm * t / (math.pi * np.maximum(f, 1e-30) * MU0))
    x = t / delta
    factor = np.where(f > 0, x / -np.expm1(-x), 1.0)
    return float(factor) if factor.ndim == 0 else factor


def squares(segments: tuple[Segment, ...]) -> float:
    return sum(s.length / s.width for s in segments)


# -- Model ---------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    """One skin-effect section of the ladder, R parallel to L."""
    r_ohm: float
    l_h:   float


@dataclass(frozen=True)
class Model:
    """The single-pi model of Yue and Wong, "Physical modeling of spiral inductors on silicon",
    IEEE Trans. ED 2000, for a drawn spiral; SI units."""
    spiral:      Spiral
    lvs:         LvsParams
    l_sheet_h:   float                     # current sheet, a check
    l_h:         float                     # Neumann sum, the model's L
    r_tm2_ohm:   float
    r_tm1_ohm:   float
    r_via_ohm:   float
    cs_f:        float                     # LA to LB
    cox_a_f:     float                     # LA to its substrate node
    cox_b_f:     float                     # LB to its substrate node
    csi_f:       float                     # each substrate node to SUB
    rsi_ohm:     float
    depth_um:    float                     # the substrate's effective depth
    sections:    tuple[Section, ...]
    l_main_h:    float                     # the ladder's series L

    @property
    def rdc_ohm(self) -> float:
        return self.r_tm2_ohm + self.r_tm1_ohm + self.r_via_ohm


def _skin_resistance(r_tm2: float, r_tm1: float, r_via: float, f_hz):
    return r_tm2 * skin_factor(f_hz, T_TM2_UM, RS_TM2) + r_tm1 * skin_factor(f_hz, T_TM1_UM, RS_TM1) + r_via


def series_resistance(model: Model, f_hz):
    """R(f) of the series branch, each metal with its skin factor, vias without."""
    return _skin_resistance(model.r_tm2_ohm, model.r_tm1_ohm, model.r_via_ohm, f_hz)


def _section_excess(f_hz, r_ohm: float, corner_hz: float):
    x = np.asarray(f_hz, dtype=float) / corner_hz
    return r_ohm * x * x / (1 + x * x)


def _section_inductance(f_hz, l_h: float, corner_hz: float):
    x = np.asarray(f_hz, dtype=float) / corner_hz
    return l_h / (1 + x * x)


def fit_ladder(rdc_ohm: float, targets_ohm: tuple[float, ...], l_h: float) -> tuple[tuple[Section, ...], float]:
    """Two R-parallel-L sections after Rdc matching targets_ohm at FIT_HZ, and the series L for l_h at FIT_L_HZ."""
    f = np.array(FIT_HZ)
    target = np.array(targets_ohm, dtype=float)
    excess = target - rdc_ohm
    if np.any(excess <= 0):
        raise ModelError(f"R(f) {', '.join(f'{v:.4g}' for v in target)} Ohm does not rise above "
                         f"Rdc {rdc_ohm:.4g} Ohm")

    # the second corner on a refined grid, both resistances by least squares
    best = (math.inf, 0.0, None)
    span = np.logspace(7, 11.5, 181)
    for _ in range(3):
        for corner in span:
            basis = np.stack([_section_excess(f, 1.0, LOW_CORNER_HZ), _section_excess(f, 1.0, corner)], axis=1)
            r, *_ = np.linalg.lstsq(basis / target[:, None], excess / target, rcond=None)
            error = float(np.max(np.abs(basis @ r - excess) / target))
            if np.all(r > 0) and error < best[0]:
                best = (error, float(corner), r)
        if best[2] is None:
            break
        span = np.logspace(math.log10(best[1]) - 0.05, math.log10(best[1]) + 0.05, 41)
    if best[2] is None or best[0] > LADDER_TOL:
        raise ModelError(f"no two-section ladder matches R(f) within {LADDER_TOL:.0%} at "
                         f"{', '.join(f'{v / 1e9:g}' for v in FIT_HZ)} GHz")
    error, corner, (r1, r2) = best
    sections = (Section(float(r1), float(r1) / (2 * math.pi * LOW_CORNER_HZ)),
                Section(float(r2), float(r2) / (2 * math.pi * corner)))

    # series L at FIT_L_HZ
    l_sections = sum(float(_section_inductance(FIT_L_HZ, s.l_h, s.r_ohm / (2 * math.pi * s.l_h))) for s in sections)
    if l_sections >= l_h:
        raise ModelError(f"the ladder's sections hold {l_sections:.4g} H at {FIT_L_HZ / 1e9:g} GHz, "
                         f"not less than L = {l_h:.4g} H")
    return sections, l_h - l_sections


def model(spiral: Spiral, lvs: LvsParams | None = None) -> Model:
    """The model of a spiral; lvs, the header's w, s, d and nr_r, defaults to the reader's measure."""
    l_h = neumann_inductance(spiral)

    # series R
    r_tm2 = squares(spiral.winding) * RS_TM2
    r_tm1 = squares(spiral.underpass) * RS_TM1
    r_via = R_TV2 / spiral.inner_vias

    # Winding to underpass through TopVia2's dielectric, and the oxide below each half
    # of the winding; the underpass's part outside the winding joins the LB end.
    eps = EPS0 * EPS_OXIDE * 1e-6                              # F/um per um of height
    cs = eps * spiral.overlap_um2 / H_TV2_UM
    cox_half = eps * spiral.winding_um2 / 2 / Z_TM2_UM
    cox_b = cox_half + eps * spiral.underpass_um2 / Z_TM1_UM

    # Yue and Wong fit Csub and Gsub per area to measurements; ours are derived. The
    # effective depth makes both ends' Rsi in parallel the spreading resistance of an
    # equipotential disc of the winding's outer diameter on a half-space, rho / (2 d_out).
    half_m2 = spiral.winding_um2 / 2 * 1e-12
    depth_um = spiral.winding_um2 / (2 * spiral.d_out)
    rsi = RHO_SUB * depth_um * 1e-6 / half_m2
    csi = EPS0 * EPS_SILICON * half_m2 / (depth_um * 1e-6)

    # ladder
    rdc = r_tm2 + r_tm1 + r_via
    targets = tuple(float(_skin_resistance(r_tm2, r_tm1, r_via, f)) for f in FIT_HZ)
    sections, l_main = fit_ladder(rdc, targets, l_h)

    return Model(spiral=spiral, lvs=lvs or spiral.lvs, l_sheet_h=current_sheet_inductance(spiral), l_h=l_h,
                 r_tm2_ohm=r_tm2, r_tm1_ohm=r_tm1, r_via_ohm=r_via, cs_f=cs, cox_a_f=cox_half, cox_b_f=cox_b,
                 csi_f=csi, rsi_ohm=rsi, depth_um=depth_um, sections=sections, l_main_h=l_main)


def series_impedance(model: Model, f_hz):
    """Z of the ladder as written, LA to LB."""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    z = model.rdc_ohm + 1j * omega * model.l_main_h
    for s in model.sections:
        z = z + s.r_ohm * 1j * omega * s.l_h / (s.r_ohm + 1j * omega * s.l_h)
    return z


def impedance(model: Model, f_hz):
    """Z looking into LA with LB and SUB at ground, the subcircuit's closed form."""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    through = 1 / (1 / series_impedance(model, f_hz) + 1j * omega * model.cs_f)
    substrate = 1 / (1 / model.rsi_ohm + 1j * omega * model.csi_f)
    shunt = 1 / (1j * omega * model.cox_a_f) + substrate
    return 1 / (1 / through + 1 / shunt)


def quality(model: Model, f_hz) -> float:
    z = impedance(model, f_hz)
    return float(np.imag(z) / np.real(z))


# -- Subcircuit ----------------------------------------------------------------

LADDER_NOTE = (
    "* Rdc per metal with its TC1 about ngspice's default TNOM, the kit's nominal",
    f"* {T_NOMINAL_C:g} C; the vias have none. Two skin-effect sections follow. In the skin",
    "* regime R rises as the square root of the resistivity, so they take half the",
    "* metals' mean TC1, an approximation.")


def series_lines(model: Model) -> list[str]:
    """The series branch from LA to LB: Rdc per metal, the vias, two skin sections and the series L."""
    s = model.sections
    weight = (model.r_tm2_ohm * TC1_TM2 + model.r_tm1_ohm * TC1_TM1) / (model.r_tm2_ohm + model.r_tm1_ohm)
    return [f"Rtm2   LA n1 {model.r_tm2_ohm:.6g} tc1={TC1_TM2:g}",
            f"Rtm1   n1 n2 {model.r_tm1_ohm:.6g} tc1={TC1_TM1:g}",
            f"Rvia   n2 n3 {model.r_via_ohm:.6g}",
            f"Rskin1 n3 n4 {s[0].r_ohm:.6g} tc1={weight / 2:.4g}",
            f"Lskin1 n3 n4 {s[0].l_h:.6g}",
            f"Rskin2 n4 n5 {s[1].r_ohm:.6g} tc1={weight / 2:.4g}",
            f"Lskin2 n4 n5 {s[1].l_h:.6g}",
            f"Lmain  n5 LB {model.l_main_h:.6g}"]


def shunt_lines(model: Model, a: str, b: str, sub: str, tag: str) -> list[str]:
    """The pi's capacitances and substrate from the nets a, b and sub, its inner nodes named after tag."""
    return [f"Cs_{tag}   {a} {b} {model.cs_f:.6g}",
            f"Coxa_{tag} {a} {tag}_sa {model.cox_a_f:.6g}",
            f"Rsia_{tag} {tag}_sa {sub} {model.rsi_ohm:.6g}",
            f"Csia_{tag} {tag}_sa {sub} {model.csi_f:.6g}",
            f"Coxb_{tag} {b} {tag}_sb {model.cox_b_f:.6g}",
            f"Rsib_{tag} {tag}_sb {sub} {model.rsi_ohm:.6g}",
            f"Csib_{tag} {tag}_sb {sub} {model.csi_f:.6g}"]


def _header(model: Model, name: str) -> str:
    lvs = model.lvs
    return f".subckt {name} LA LB SUB w={lvs.w * 1e-6:.6g} s={lvs.s * 1e-6:.6g} d={lvs.d * 1e-6:.6g} nr_r={lvs.nr_r}"


def subckt(model: Model, name: str) -> str:
    """An ngspice library: the series branch NAME_series (LA LB) and the pi NAME (LA LB SUB)."""
    tech.require_name("subcircuit name", name)
    lines = [
        f"* {name}: spiral inductor model from {model.spiral.source}, written by arnside.indmodel",
        f"* L {model.l_h * 1e9:.5g} nH (Neumann sum; current sheet {model.l_sheet_h * 1e9:.5g} nH), "
        f"Rdc {model.rdc_ohm:.5g} Ohm",
        "",
        *LADDER_NOTE,
        f".subckt {name}_series LA LB",
        *series_lines(model),
        f".ends {name}_series",
        "",
        "* the pi; w, s and d (m) and nr_r as the kit's LVS deck measures them",
        _header(model, name),
        f"Xseries LA LB {name}_series",
        f"Cs      LA LB  {model.cs_f:.6g}",
        f"Coxa    LA sa  {model.cox_a_f:.6g}",
        f"Rsia    sa SUB {model.rsi_ohm:.6g}",
        f"Csia    sa SUB {model.csi_f:.6g}",
        f"Coxb    LB sb  {model.cox_b_f:.6g}",
        f"Rsib    sb SUB {model.rsi_ohm:.6g}",
        f"Csib    sb SUB {model.csi_f:.6g}",
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


# -- The kit device's model ---------------------------------------------------

# The extracted netlists call the kit deck's device by its own name, inductor, which is the one name
# signoff takes for a spiral. One subcircuit of that name serves every drawn spiral: each element's value
# is the series branch of the spiral whose w, s and d the call carries, and a call of any other geometry
# stops ngspice (a division by zero), so that no spiral runs on another's model.
MATCH_UM = 0.001                                     # um, a fifth of the 5 nm grid: a call's w, s and d against a model's
SERIES   = ("Rtm2", "Rtm1", "Rvia", "Rskin1", "Lskin1", "Rskin2", "Lskin2", "Lmain")


def _series_values(model: Model) -> dict[str, tuple[float, float]]:
    """Each series element's value and TC1, in SERIES order."""
    s = model.sections
    weight = (model.r_tm2_ohm * TC1_TM2 + model.r_tm1_ohm * TC1_TM1) / (model.r_tm2_ohm + model.r_tm1_ohm)
    return {"Rtm2": (model.r_tm2_ohm, TC1_TM2), "Rtm1": (model.r_tm1_ohm, TC1_TM1), "Rvia": (model.r_via_ohm, 0.0),
            "Rskin1": (s[0].r_ohm, weight / 2), "Lskin1": (s[0].l_h, 0.0), "Rskin2": (s[1].r_ohm, weight / 2),
            "Lskin2": (s[1].l_h, 0.0), "Lmain": (model.l_main_h, 0.0)}


def library(models: list[tuple[str, Model]]) -> str:
    """The subcircuit inductor (LA LB SUB) holding the series branch of each named model, chosen by the call's
    w, s and d."""
    if not models:
        raise ModelError("no spiral is given for the library")
    seen: dict[tuple[float, float, float], str] = {}
    for cell, m in models:
        key = (round(m.lvs.w, 3), round(m.lvs.s, 3), round(m.lvs.d, 3))
        if key in seen:
            raise ModelError(f"{cell} and {seen[key]} have the same w, s and d, {key} um, so a call cannot tell "
                             f"their models apart")
        seen[key] = cell
    nodes = {"Rtm2": "LA n1", "Rtm1": "n1 n2", "Rvia": "n2 n3", "Rskin1": "n3 n4", "Lskin1": "n3 n4",
             "Rskin2": "n4 n5", "Lskin2": "n4 n5", "Lmain": "n5 LB"}
    tol = MATCH_UM * 1e-6
    lines = ["* inductor: the series branch of each drawn spiral, written by arnside.indmodel from "
             + ", ".join(m.spiral.source.split(",")[0] for _, m in models),
             *LADDER_NOTE,
             "* The spiral's capacitances and substrate are elements of each extracted cell (arnside.pex).",
             ".subckt inductor LA LB SUB w=0 s=0 d=0 nr_r=1"]
    for k, (cell, m) in enumerate(models, start=1):
        lvs = m.lvs
        lines.append(f"* k{k}: {cell}")
        lines.append(f".param k{k} = {{abs(w-{lvs.w * 1e-6:.6g})<{tol:g} && abs(s-{lvs.s * 1e-6:.6g})<{tol:g} && "
                     f"abs(d-{lvs.d * 1e-6:.6g})<{tol:g}}}")
    lines.append(f".param known = {{{' + '.join(f'k{k}' for k in range(1, len(models) + 1))}}}")
    values = [_series_values(m) for _, m in models]
    for element in SERIES:
        value = " + ".join(f"k{k}*{v[element][0]:.6g}" for k, v in enumerate(values, start=1))
        line = f"{element:<6} {nodes[element]} {{abs(known-1) < 0.5 ? {value} : 1/0}}"
        if element.startswith("R") and any(v[element][1] for v in values):
            tc = " + ".join(f"k{k}*{v[element][1]:.6g}" for k, v in enumerate(values, start=1))
            line += f" tc1={{{tc}}}"
        lines.append(line)
    lines.append(".ends inductor")
    return "\n".join(lines) + "\n"


def library_main(argv: list[str]) -> int:
    """python -m arnside.indmodel --library OUT GDS CELL [GDS CELL ...]"""
    if len(argv) < 3 or len(argv) % 2 != 1:
        print("indmodel: --library takes OUT and then pairs of GDS and CELL", file=sys.stderr)
        return 2
    out, pairs = argv[0], list(zip(argv[1::2], argv[2::2]))
    try:
        check_output(out)
        models = [(cell, model(read_spiral(gds, cell))) for gds, cell in pairs]
        write_text(out, library(models))
    except (SpiralError, ModelError, OutputPathError, tech.RuleError, OSError) as error:
        print(f"indmodel: {error}", file=sys.stderr)
        return 2
    print(f"wrote {out}, the series branches of {', '.join(cell for _, cell in pairs)}")
    return 0


# -- Command line --------------------------------------------------------------

def summary(m: Model) -> list[str]:
    spiral = m.spiral
    lines = [
        f"geometry: {spiral.turns:g} turns ({spiral.turns_swept:.3f} swept), d_out {spiral.d_out:.4g} um, "
        f"d_in {spiral.d_in:.4g} um, TopVia2 {spiral.inner_vias} in the landing (modelled) and {spiral.outer_vias} on port B's pad "
        f"(outside IND, left to the extraction)",
        f"lvs: w {m.lvs.w:g} um, s {m.lvs.s:g} um, d {m.lvs.d:g} um, nr_r {m.lvs.nr_r}",
        f"L: Neumann sum {m.l_h * 1e9:.4f} nH, current sheet {m.l_sheet_h * 1e9:.4f} nH",
        f"Rdc: {m.rdc_ohm:.4f} Ohm (TopMetal2 {m.r_tm2_ohm:.4f}, TopMetal1 {m.r_tm1_ohm:.4f}, "
        f"vias {m.r_via_ohm:.4f})",
    ]
    for f in FIT_HZ:
        z = complex(series_impedance(m, f))
        lines.append(f"R at {f / 1e9:g} GHz: {series_resistance(m, f):.4f} Ohm (ladder {z.real:.4f} Ohm, "
                     f"its series L {z.imag / (2 * math.pi * f) * 1e9:.4f} nH)")
    lines.append(f"C: Cs {m.cs_f * 1e15:.3f} fF, Cox {m.cox_a_f * 1e15:.3f} fF (A) and {m.cox_b_f * 1e15:.3f} fF "
                 f"(B), Csi {m.csi_f * 1e15:.3f} fF and Rsi {m.rsi_ohm:.4g} Ohm each end, depth {m.depth_um:.3g} um")
    for f in (2.45e9, 5e9):
        lines.append(f"Q at {f / 1e9:g} GHz: {quality(m, f):.3f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["--library"]:
        return library_main(argv[1:])
    parser = argparse.ArgumentParser(
        prog="python -m arnside.indmodel",
        description="Writes the lumped model of a drawn spiral inductor as an ngspice subcircuit.",
        epilog="Exit status 0 when the model is written, 2 when the input breaks a rule (nothing is written).")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out", help="the .lib file to write")
    parser.add_argument("--name", help="subcircuit name, the cell's by default")
    parser.add_argument("--lvs", nargs=4, metavar=("W", "S", "D", "NR_R"),
                        help="the header's w, s, d (um) and nr_r, as the kit's LVS deck measures by default")
    args = parser.parse_args(argv)
    try:
        check_output(args.out)
        lvs = None
        if args.lvs:
            try:
                w, s, d = (float(v) for v in args.lvs[:3])
                nr_r = int(args.lvs[3])
            except ValueError:
                raise SpiralError(f"--lvs {' '.join(args.lvs)}: w, s and d must be numbers and nr_r a whole "
                                  f"number") from None
            if not all(math.isfinite(v) and v > 0 for v in (w, s, d)) or nr_r < 1:
                raise SpiralError(f"--lvs {' '.join(args.lvs)}: w, s and d must be positive and nr_r at least 1")
            lvs = LvsParams(w, s, d, nr_r)
        m = model(read_spiral(args.gds, args.cell), lvs)
        text = subckt(m, args.name or args.cell)
        write_text(args.out, text)
    except (SpiralError, ModelError, OutputPathError, tech.RuleError, OSError) as error:
        print(f"indmodel: {error}", file=sys.stderr)
        return 2
    for line in summary(m):
        print(line)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
