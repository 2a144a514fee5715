# ==============================================================================
# test_indmodel.py
# The spiral inductor's model, library, reader and refusals.
# ==============================================================================
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

from arnside import indmodel, ngspice, tech
from arnside.draw import ind
from arnside.draw.common import write_gds
from arnside.indmodel import LvsParams, SpiralError

ROOT = Path(__file__).resolve().parents[1]


# -- Synthetic spirals ---------------------------------------------------------

# A small generator to the drawing rules of issue 18: an octagonal spiral travelling
# counter-clockwise from its lead at the bottom, every side a line x = c, y = c or
# x +- y = c with c on the 5 nm grid, so that each mitre lies on the grid and every
# edge is at 0, 45 or 90 degrees exactly.

GRID    = 0.005
SQRT2   = math.sqrt(2.0)
NORMALS = [(0, -1), (1, -1), (1, 0), (1, 1), (0, 1), (-1, 1), (-1, 0), (-1, -1)]
LAYER   = {"IND": (27, 0), "TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0)}

W, S, D = 8.0, 2.1, 60.0                   # the L comparison's geometry, um
MARGIN  = 10.0                              # IND beyond the winding, um


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 6)


def meet(first: tuple, second: tuple) -> tuple[float, float]:
    (a1, b1, c1), (a2, b2, c2) = first, second
    det = a1 * b2 - a2 * b1
    return snap((c1 * b2 - c2 * b1) / det), snap((a1 * c2 - a2 * c1) / det)


def apothems(turns: float, w: float, s: float, d: float) -> list[float]:
    """Centreline apothem of each side, the innermost's inner edge at d / 2."""
    sides = round(8 * turns)
    return [d / 2 + w / 2 + (w + s) * (sides - j) / 8 for j in range(sides + 1)]


def ends(turns: float, w: float, s: float) -> tuple[float, float]:
    """x of the lead's centre and of the inner end's cut."""
    return -(s / 2 + w / 2), (s / 2 + w if round(8 * turns) % 8 == 0 else s / 2)


def contour(turns: float, w: float, s: float, d: float, y_start: float,
            lead_extra: float = 0.0) -> list[tuple[float, float]]:
    sides = round(8 * turns)
    assert sides % 4 == 0, "turns must be a multiple of 0.5"
    apo = apothems(turns, w, s, d)
    x_lead, x_end = ends(turns, w, s)

    def edge(j: int, offset: float) -> tuple:
        nx, ny = NORMALS[j % 8]
        a = apo[j] + offset
        return nx, ny, (snap(a * SQRT2) if nx and ny else snap(a))

    chains = []
    for offset, lead in ((w / 2, snap(x_lead + w / 2 + lead_extra)), (-w / 2, snap(x_lead - w / 2))):
        points = [(lead, snap(y_start)), meet((1, 0, lead), edge(0, offset))]
        points += [meet(edge(j, offset), edge(j + 1, offset)) for j in range(sides)]
        _, ny, c = edge(sides, offset)
        points.append((snap(x_end), snap(c / ny)))
        chains.append(points)
    return chains[0] + chains[1][::-1]


def cluster(x0: float, y0: float, x1: float, y1: float) -> list[tuple[float, float, float, float]]:
    """TopVia2 boxes on a 1.96 um pitch inside the box less 0.5 um."""
    def count(span: float) -> int:
        return int((span - 1.0 - 0.9) // 1.96) + 1

    nx, ny = count(x1 - x0), count(y1 - y0)
    x_first = (x0 + x1) / 2 - (nx * 0.9 + (nx - 1) * 1.06) / 2
    y_first = (y0 + y1) / 2 - (ny * 0.9 + (ny - 1) * 1.06) / 2
    return [(snap(x_first + i * 1.96), snap(y_first + k * 1.96), snap(x_first + i * 1.96 + 0.9),
             snap(y_first + k * 1.96 + 0.9)) for i in range(nx) for k in range(ny)]


class Drawing:
    """A synthetic spiral cell; its parts may be changed before it is saved."""

    def __init__(self, turns: float, w: float = W, s: float = S, d: float = D, margin: float = MARGIN,
                 past: float = 0.0, underpass_w: float | None = None, lead_extra: float = 0.0,
                 cell: str = "ind_test"):
        self.turns, self.w, self.s, self.d, self.margin = turns, w, s, d, margin
        self.wu = underpass_w or w
        self.apo = apothems(turns, w, s, d)
        self.sides = round(8 * turns)
        self.y_ind = snap(-(self.apo[0] + w / 2) - margin)
        self.top = self.apo[-1] + w / 2 if self.sides % 8 == 4 else -self.apo[-1] + w / 2
        outer = snap(self.apo[0] + w / 2 + margin)

        self.winding = contour(turns, w, s, d, self.y_ind - past, lead_extra)
        self.ind = [(-outer, self.y_ind, outer, outer)]
        self.underpass = (snap(s / 2), snap(self.y_ind - 2 - self.wu), snap(s / 2 + self.wu), snap(self.top))
        self.pad = (self.underpass[0], self.underpass[1], self.underpass[2], snap(self.underpass[1] + self.wu))
        self.landing = (s / 2, self.top - w, s / 2 + min(w, self.wu), self.top)
        self.vias = cluster(*self.landing) + cluster(*self.pad)
        self.extra: list[tuple[str, list[tuple[float, float]]]] = []
        self.cell = cell

    def save(self, path, mirror: bool = False) -> str:
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(self.cell)
        sign = -1 if mirror else 1

        def polygon(layer: str, points) -> None:
            cell.shapes(layout.layer(*LAYER[layer])).insert(
                kdb.DPolygon([kdb.DPoint(sign * x, y) for x, y in points]))

        def box(layer: str, b) -> None:
            polygon(layer, [(b[0], b[1]), (b[2], b[1]), (b[2], b[3]), (b[0], b[3])])

        if self.winding:
            polygon("TopMetal2", self.winding)
        for b in self.ind:
            box("IND", b)
        if self.underpass:
            box("TopMetal1", self.underpass)
        box("TopMetal2", self.pad)
        for b in self.vias:
            box("TopVia2", b)
        for layer, points in self.extra:
            polygon(layer, points)
        layout.write(str(path))
        return str(path)


def hand_squares(drawing: Drawing) -> tuple[float, float]:
    """TopMetal2 and TopMetal1 squares inside IND from the design's centreline, side by side."""
    a, w = drawing.apo, drawing.w
    cos45 = sin45 = math.sqrt(0.5)
    x_lead, x_end = ends(drawing.turns, w, drawing.s)

    # Along side j, from its foot, the bend with side j + 1 lies at (a[j+1] - a[j] cos 45) / sin 45
    # and the bend with side j - 1 at (a[j] cos 45 - a[j-1]) / sin 45.
    lead = drawing.margin + w / 2
    first = (a[1] - a[0] * cos45) / sin45 - x_lead
    middle = sum(2 * a[j] * math.tan(math.pi / 8) for j in range(1, drawing.sides))
    tip = x_end if drawing.sides % 8 == 0 else -x_end
    last = tip - (a[-1] * cos45 - a[-2]) / sin45
    return (lead + first + middle + last) / w, (drawing.top - drawing.y_ind) / drawing.wu


# -- Centreline pairing ---------------------------------------------------------

def ends_of(segments) -> set:
    return {tuple(round(v, 6) for v in s.start + s.end) for s in segments} | \
           {tuple(round(v, 6) for v in s.end + s.start) for s in segments}


@pytest.mark.parametrize("points, line", [
    ([(0, 0), (100, 0), (100, 8), (0, 8)], (0, 4, 100, 4)),
    ([(0, 0), (8, 0), (8, 100), (0, 100)], (4, 0, 4, 100)),
])
def test_straight_strip_takes_its_long_sides(points, line):
    for shift in range(4):
        segments = indmodel.centreline(points[shift:] + points[:shift])
        assert len(segments) == 1
        assert line in ends_of(segments)
        assert segments[0].width == pytest.approx(8.0)
        assert segments[0].length == pytest.approx(100.0)


def test_l_strip():
    points = [(0, 0), (50, 0), (50, 40), (42, 40), (42, 8), (0, 8)]
    for shift in range(6):
        segments = indmodel.centreline(points[shift:] + points[:shift])
        assert len(segments) == 2
        assert {(0, 4, 46, 4), (46, 4, 46, 40)} <= ends_of(segments)
        assert [s.width for s in segments] == [pytest.approx(8.0)] * 2


def test_octagonal_spiral_of_one_and_a_half_turns():
    drawing = Drawing(1.5)
    segments = indmodel.centreline(drawing.winding)

    # lead, 13 sides
    assert len(segments) == 14
    for before, after in zip(segments, segments[1:]):
        assert math.dist(before.end, after.start) < 1e-9
    for s in segments:
        assert s.width == pytest.approx(W, abs=0.005)
        angle = math.degrees(math.atan2(s.end[1] - s.start[1], s.end[0] - s.start[0]))
        assert abs(angle / 45 - round(angle / 45)) < 1e-3, angle

    # the lead's cut and the inner end's cut, in either order
    x_lead, x_end = ends(1.5, W, S)
    tips = {(round(p[0], 3), round(p[1], 3)) for p in (segments[0].start, segments[-1].end)}
    assert tips == {(round(x_lead, 3), drawing.y_ind), (round(x_end, 3), round(drawing.apo[-1], 3))}


@pytest.mark.parametrize("points, match", [
    ([(0, 0), (10, 0), (0, 10)], "3 vertices"),
    ([(0, 0), (10, 0), (10, 8), (0, 14)], "149.04 degrees"),
    ([(0, 0), (40, 0), (40, -2), (50, -2), (50, 0), (100, 0), (100, 8), (0, 8)], "cannot be paired"),
    ([(0, 0), (100, 0), (108, 8), (0, 8)], "not a square cut"),
    ([(0, 0), (100.0004, 0), (100, 8), (0, 8)], "off the 1 nm grid"),
])
def test_strip_refusals(points, match):
    with pytest.raises(SpiralError, match=match):
        indmodel.centreline(points, "probe")


@pytest.mark.parametrize("step, ok", [(0.010, True), (0.015, False), (-0.015, False)])
def test_width_step_at_a_bend_just_past_the_limit(step, ok):
    inner = 50 - 8 - step
    points = [(0, 0), (50, 0), (50, 40), (inner, 40), (inner, 8), (0, 8)]
    if ok:
        widths = [s.width for s in indmodel.centreline(points)]
        assert sorted(widths) == [pytest.approx(min(8, 8 + step)), pytest.approx(max(8, 8 + step))]
    else:
        with pytest.raises(SpiralError, match="width changes"):
            indmodel.centreline(points)


# -- Filaments -----------------------------------------------------------------

def test_bar_self_inductance_by_hand():
    # l = 100 um, w = 8 um, t = 3 um:
    # ln(2 l / (w + t)) = ln(200 / 11) = 2.900422, plus 0.50049, plus (w + t) / 3 l = 11 / 300 = 0.036667,
    # sum 3.437579; mu0 l / 2 pi = 2e-7 H/m x 100e-6 m = 2e-11 H; L = 6.875158e-11 H.
    assert indmodel.bar_self_inductance(100.0, 8.0, 3.0) == pytest.approx(6.875158e-11, rel=1e-6)


def grover_parallel(l: float, d: float) -> float:
    """Two parallel equal filaments side by side, H (Grover)."""
    return 2e-7 * l * 1e-6 * (math.log(l / d + math.sqrt(1 + (l / d) ** 2)) - math.sqrt(1 + (d / l) ** 2) + d / l)


@pytest.mark.parametrize("l, d", [(100.0, 10.0), (30.0, 10.1), (200.0, 5.3)])
def test_parallel_filaments_against_grover(l, d):
    assert indmodel.mutual_inductance((0, 0, 0), (l, 0, 0), (0, d, 0), (l, d, 0)) == \
        pytest.approx(grover_parallel(l, d), rel=1e-3)

    # opposite currents, and the same pair across metals
    assert indmodel.mutual_inductance((0, 0, 0), (l, 0, 0), (l, d, 0), (0, d, 0)) == \
        pytest.approx(-grover_parallel(l, d), rel=1e-3)
    assert indmodel.mutual_inductance((0, 0, 0), (l, 0, 0), (0, 0.6 * d, 0.8 * d), (l, 0.6 * d, 0.8 * d)) == \
        pytest.approx(grover_parallel(l, d), rel=1e-3)


@pytest.mark.parametrize("p1, p2, q1, q2", [
    ((0, 0, 0), (50, 0, 0), (10, 5, 0), (10, 80, 0)),
    ((0, 0, 0), (50, 0, 0), (50, 0, 0), (50, 30, 0)),
    ((0, 0, 12.7), (50, 50, 12.7), (60, 0, 7.4), (20, 40, 7.4)),
])
def test_perpendicular_filaments_give_zero(p1, p2, q1, q2):
    assert indmodel.mutual_inductance(p1, p2, q1, q2) == 0.0


@pytest.mark.parametrize("degrees", [45.0, 90.0, 135.0])
def test_meeting_filaments_closed_form_against_offset_and_refine(degrees):
    l, m = 30.0, 20.0
    turn = math.radians(degrees)
    exact = indmodel._meeting_integral(l, m, turn)

    # the second filament moved off the shared end by delta, integrated by Gauss-Legendre
    away = np.array([math.cos(turn), math.sin(turn), 0.0])
    errors = []
    for delta in (0.1, 0.01, 0.001):
        value = indmodel._gauss_integral(np.zeros(3), np.array([l, 0, 0.0]), away * delta, away * m, 1024)
        errors.append(abs(value / exact - 1))
    assert errors[0] > errors[1] > errors[2]
    assert errors[2] < 1e-3


def test_collinear_filaments_end_to_end():
    # Neumann's integral of 1 / (s + t) over [0, l] x [0, m] is (l + m) ln(l + m) - l ln l - m ln m.
    l, m = 30.0, 20.0
    expected = 1e-7 * ((l + m) * math.log(l + m) - l * math.log(l) - m * math.log(m)) * 1e-6
    assert indmodel.mutual_inductance((0, 0, 0), (l, 0, 0), (l, 0, 0), (l + m, 0, 0)) == pytest.approx(expected)


# -- Inductance ----------------------------------------------------------------

def test_current_sheet_by_hand():
    # n = 2, d_out = 100 um, d_in = 60 um: d_avg = 80 um, rho = 40 / 160 = 0.25;
    # ln(2.29 / 0.25) = 2.214846, plus 0.19 x 0.25^2 = 0.011875; mu0 n^2 d_avg c1 / 2 = 2.151350e-10 H;
    # L = 4.790485e-10 H.
    spiral = indmodel.Spiral(source="hand", winding=(), underpass=(), inner_vias=1, outer_vias=1, overlap_um2=0,
                             winding_um2=0, underpass_um2=0, turns=2, turns_swept=2, d_out=100.0, d_in=60.0,
                             lvs=LvsParams(8, 2.1, 84, 1))
    assert indmodel.current_sheet_inductance(spiral) == pytest.approx(4.790485e-10, rel=1e-6)


@pytest.mark.parametrize("turns", [1.5, 2.5, 4.5])
def test_neumann_sum_against_current_sheet(tmp_path, turns):
    spiral = indmodel.read_spiral(Drawing(turns).save(tmp_path / "ind.gds"), "ind_test")
    sheet, neumann = indmodel.current_sheet_inductance(spiral), indmodel.neumann_inductance(spiral)
    print(f"{turns} turns: current sheet {sheet * 1e9:.4f} nH, Neumann sum {neumann * 1e9:.4f} nH, "
          f"{(neumann / sheet - 1) * 100:+.2f} %")
    assert spiral.turns == turns
    assert abs(neumann / sheet - 1) <= 0.05


def test_swept_turns():
    # a lead up to (0, -40), then ten 45-degree steps about the origin: 1.25 turns
    points = [(0.0, -60.0), (0.0, -40.0)] + [(40 * math.cos(math.radians(-90 + 45 * k)),
                                               40 * math.sin(math.radians(-90 + 45 * k))) for k in range(1, 11)]
    segments = tuple(indmodel.Segment(a, b, 8.0) for a, b in zip(points, points[1:]))
    assert indmodel._swept_turns(segments, (0.0, 0.0)) == pytest.approx(1.25)

    # clockwise, the mirror image
    mirror = tuple(indmodel.Segment((-a[0], a[1]), (-b[0], b[1]), 8.0) for a, b in zip(points, points[1:]))
    assert indmodel._swept_turns(mirror, (0.0, 0.0)) == pytest.approx(1.25)


def test_mirror_image_has_the_same_model(tmp_path):
    drawing = Drawing(2.5)
    plain = indmodel.model(indmodel.read_spiral(drawing.save(tmp_path / "plain.gds"), "ind_test"))
    mirror = indmodel.model(indmodel.read_spiral(drawing.save(tmp_path / "mirror.gds", mirror=True), "ind_test"))
    assert mirror.l_h == pytest.approx(plain.l_h, rel=1e-6)
    assert mirror.rdc_ohm == pytest.approx(plain.rdc_ohm, rel=1e-9)
    assert mirror.cs_f == pytest.approx(plain.cs_f, rel=1e-9)


# -- Geometry from the GDS ------------------------------------------------------

@pytest.mark.parametrize("turns", [1.0, 2.5])
def test_read_spiral(tmp_path, turns):
    drawing = Drawing(turns, past=3.0)
    spiral = indmodel.read_spiral(drawing.save(tmp_path / "ind.gds"), "ind_test")
    assert spiral.turns == turns
    assert abs(spiral.turns_swept - turns) < 0.1

    # 4 x 4 vias on a 1.96 um pitch fit in 8 um less two 0.5 um enclosures
    assert (spiral.inner_vias, spiral.outer_vias) == (16, 16)

    # the winding from port A at the IND edge to its inner end, the underpass back out
    x_lead, _ = ends(turns, W, S)
    assert spiral.winding[0].start == pytest.approx((x_lead, drawing.y_ind))
    assert spiral.underpass[0].start[1] == pytest.approx(drawing.top)
    assert spiral.underpass[-1].end[1] == pytest.approx(drawing.y_ind)

    # the underpass crosses every bottom flat below the inner end, w by w_u each
    crossings = math.ceil(turns)
    assert spiral.overlap_um2 == pytest.approx(crossings * W * W, rel=1e-6)

    # a mitred strip of constant width covers its centreline's length times the width
    length = sum(s.length for s in spiral.winding)
    assert spiral.winding_um2 == pytest.approx(length * W, rel=1e-3)

    # as the kit's LVS deck measures: d from the bounding box less 2 w
    assert spiral.lvs.w == pytest.approx(W, abs=0.005)
    assert spiral.lvs.s == pytest.approx(S, abs=0.005)
    assert spiral.lvs.d == pytest.approx(spiral.d_out - 2 * spiral.lvs.w, abs=0.01)
    assert spiral.lvs.nr_r == 1


@pytest.mark.parametrize("lead_extra", [0.01, -0.01])
def test_lvs_width_is_the_least(tmp_path, lead_extra):
    spiral = indmodel.read_spiral(Drawing(2.5, lead_extra=lead_extra).save(tmp_path / "ind.gds"), "ind_test")
    lead, rest = spiral.winding[0].width, [s.width for s in spiral.winding[1:]]
    assert lead == pytest.approx(W + lead_extra, abs=1e-9)
    assert spiral.lvs.w == pytest.approx(min(lead, *rest), abs=5e-4)
    assert spiral.lvs.w == pytest.approx(W + lead_extra if lead_extra < 0 else min(rest), abs=5e-4)


def test_straight_winding_is_not_a_spiral(tmp_path):
    drawing = Drawing(2.5)
    x0, _, x1, _ = drawing.underpass
    drawing.winding = [(x0, drawing.y_ind), (x1, drawing.y_ind), (x1, 20), (x0, 20)]
    drawing.underpass = (x0, drawing.underpass[1], x1, 20)
    drawing.vias = cluster(x0, 12, x1, 20) + cluster(*drawing.pad)
    with pytest.raises(SpiralError, match="crosses its horizontal centre line at y = 16 um 1 time"):
        indmodel.read_spiral(drawing.save(tmp_path / "ind.gds"), "ind_test")


def write_bytes(path, data: bytes) -> str:
    path.write_bytes(data)
    return str(path)


def test_garbled_empty_and_missing_files(tmp_path):
    with pytest.raises(SpiralError, match="not a readable GDS"):
        indmodel.read_spiral(write_bytes(tmp_path / "garbled.gds", b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40),
                             "ind_test")
    with pytest.raises(SpiralError, match="not a readable GDS"):
        indmodel.read_spiral(write_bytes(tmp_path / "empty.gds", b""), "ind_test")
    with pytest.raises(SpiralError, match="no such file"):
        indmodel.read_spiral(tmp_path / "absent.gds", "ind_test")
    with pytest.raises(SpiralError, match="has no cell 'nokit_ind'"):
        indmodel.read_spiral(Drawing(2.5).save(tmp_path / "ind.gds"), "nokit_ind")


def box_in_opening(layer: str) -> tuple[str, list]:
    return layer, [(-25, -5), (-15, -5), (-15, 5), (-25, 5)]


def change(name: str, drawing: Drawing) -> None:
    w, a = drawing.w, drawing.apo
    right = a[2] + w / 2                                 # outer edge of the outermost right flat
    if name == "no IND":
        drawing.ind = []
    elif name == "two IND":
        drawing.ind.append((500, 500, 600, 600))
    elif name == "second TopMetal2 in IND":
        drawing.extra.append(box_in_opening("TopMetal2"))
    elif name == "no winding":
        drawing.winding = []
    elif name == "no underpass":
        drawing.underpass = ()
        drawing.vias = []
    elif name == "second TopMetal1 in IND":
        drawing.extra.append(box_in_opening("TopMetal1"))
    elif name == "bump":
        drawing.extra.append(("TopMetal2", [(right - 1, -1), (right + 2, -1), (right + 2, 1), (right - 1, 1)]))
    elif name == "30 degree spur":
        drawing.extra.append(("TopMetal2", [(right - 1, 0), (right + 2, 0), (right, 1.155), (right - 1, 1.155)]))
    elif name == "lead short of IND":
        drawing.winding = contour(drawing.turns, w, drawing.s, drawing.d, drawing.y_ind + 5)
    elif name == "IND cuts the top flat":
        x0, y0, x1, _ = drawing.ind[0]
        drawing.ind = [(x0, y0, x1, snap(a[4]))]
    elif name == "underpass beside the inner end":
        x0, y0, x1, y1 = drawing.underpass
        drawing.underpass = (x0 + 30, y0, x1 + 30, y1)
        drawing.pad = (x0 + 30, drawing.pad[1], x1 + 30, drawing.pad[3])
    else:
        raise AssertionError(name)


@pytest.mark.parametrize("name, match", [
    ("no IND", r"IND \(27/0\): found 0 polygons, not exactly one"),
    ("two IND", r"IND \(27/0\): found 2 polygons at \(0, "),
    ("second TopMetal2 in IND", r"TopMetal2 \(134/0\): found 2 polygons touching IND at"),
    ("no winding", r"TopMetal2 \(134/0\): found 0 polygons touching IND, not"),
    ("no underpass", r"TopMetal1 \(126/0\): found 0 polygons touching IND, not"),
    ("second TopMetal1 in IND", r"TopMetal1 \(126/0\): found 2 polygons touching IND at"),
    ("bump", "sides cannot be paired"),
    ("30 degree spur", "not at 0, 45 or 90"),
    ("lead short of IND", "one end must lie inside IND and its lead reach its outline"),
    ("IND cuts the top flat", "crosses the IND outline"),
    ("underpass beside the inner end", "does not lie under the winding's inner end"),
])
def test_broken_drawing_rules(tmp_path, name, match):
    drawing = Drawing(2.5)
    change(name, drawing)
    gds = drawing.save(tmp_path / "ind.gds")
    with pytest.raises(SpiralError, match=match) as caught:
        indmodel.read_spiral(gds, "ind_test")
    assert f"{gds}, cell ind_test" in str(caught.value)


def via_at(x: float, y: float) -> tuple[float, float, float, float]:
    return snap(x - 0.45), snap(y - 0.45), snap(x + 0.45), snap(y + 0.45)


@pytest.mark.parametrize("where, match", [
    ("crossing", "neither cluster \\(on TopMetal2 and the underpass"),
    ("winding", "neither cluster \\(on TopMetal2;"),
    ("opening", "neither cluster \\(on the underpass;"),
    ("oversize", "is 0.9 x 1 um, not a 0.9 x 0.9 um box"),
    ("no landing vias", "no via joins the winding's inner end"),
    ("no pad vias", "no via joins the underpass to a TopMetal2 pad"),
])
def test_vias_outside_both_clusters(tmp_path, where, match):
    drawing = Drawing(2.5)
    middle = drawing.s / 2 + drawing.wu / 2
    if where == "crossing":
        drawing.vias.append(via_at(middle, -drawing.apo[0]))
    elif where == "winding":
        drawing.vias.append(via_at(drawing.apo[2], 0))
    elif where == "opening":
        drawing.vias.append(via_at(middle, 0))
    elif where == "oversize":
        x0, y0, x1, _ = drawing.vias[0]
        drawing.vias[0] = (x0, y0, x1, snap(y0 + 1.0))
    elif where == "no landing vias":
        drawing.vias = cluster(*drawing.pad)
    else:
        drawing.vias = cluster(*drawing.landing)
    with pytest.raises(SpiralError, match=match):
        indmodel.read_spiral(drawing.save(tmp_path / "ind.gds"), "ind_test")


# -- Resistance ----------------------------------------------------------------

# The landing holds 4 x 4 vias on a 1.96 um pitch in 8 x 8 um less two 0.5 um
# enclosures, or 3 x 4 in 6 x 8 um.
@pytest.mark.parametrize("turns, underpass_w, vias", [(1.5, 8.0, 16), (2.5, 8.0, 16), (2.5, 6.0, 12)])
def test_rdc_by_hand(tmp_path, turns, underpass_w, vias):
    drawing = Drawing(turns, underpass_w=underpass_w)
    m = indmodel.model(indmodel.read_spiral(drawing.save(tmp_path / "ind.gds"), "ind_test"))
    assert m.spiral.inner_vias == vias

    # squares times 11 and 18 mOhm, plus 1.1 Ohm over the landing's vias
    tm2, tm1 = hand_squares(drawing)
    hand = tm2 * 0.011 + tm1 * 0.018 + 1.1 / vias
    print(f"{turns} turns, underpass {underpass_w:g} um: {tm2:.2f} squares of TopMetal2, {tm1:.2f} of TopMetal1, "
          f"Rdc by hand {hand:.4f} Ohm, model {m.rdc_ohm:.4f} Ohm")
    assert abs(m.rdc_ohm / hand - 1) <= 0.02


def test_skin_factor_by_hand():
    # TopMetal2 at 5 GHz: rho = 0.011 x 3e-6 = 3.3e-8 Ohm m, delta = sqrt(rho / (pi f mu0)) = 1.29298 um,
    # t / delta = 2.32022, 1 - exp(-2.32022) = 0.90175, factor 2.57302.
    assert indmodel.skin_factor(5e9, 3.0, 0.011) == pytest.approx(2.57302, rel=1e-5)

    # TopMetal1: rho = 3.6e-8 Ohm m, delta = 1.35047 um, t / delta = 1.48096, factor 1.91690.
    assert indmodel.skin_factor(5e9, 2.0, 0.018) == pytest.approx(1.91690, rel=1e-5)
    assert indmodel.skin_factor(0.0, 3.0, 0.011) == 1.0


def test_ladder_refuses_a_resistance_that_does_not_rise():
    with pytest.raises(indmodel.ModelError, match="does not rise above Rdc"):
        indmodel.fit_ladder(1.0, (1.0, 2.0, 3.0), 1e-9)


def test_ladder_refuses_a_resistance_it_cannot_follow():
    # sections only ever add more R with frequency, so a dip at 2.45 GHz is out of reach
    with pytest.raises(indmodel.ModelError, match="within 5% at 0.1, 2.45, 5 GHz"):
        indmodel.fit_ladder(1.0, (1.5, 1.2, 2.0), 1e-9)


def test_ladder_matches_the_skin_expression():
    r_of_f = tuple(0.011 * 100 * indmodel.skin_factor(f, 3.0, 0.011) + 0.1 for f in indmodel.FIT_HZ)
    sections, l_main = indmodel.fit_ladder(1.2, r_of_f, 1e-9)
    omega = 2 * math.pi * np.array(indmodel.FIT_HZ)
    z = 1.2 + 1j * omega * l_main + sum(s.r_ohm * 1j * omega * s.l_h / (s.r_ohm + 1j * omega * s.l_h)
                                         for s in sections)
    assert np.all(np.abs(z.real / np.array(r_of_f) - 1) <= 0.01)
    assert z[1].imag / omega[1] == pytest.approx(1e-9, rel=1e-9)


def test_overlapping_filaments_are_refused():
    with pytest.raises(indmodel.ModelError, match="overlap along a line"):
        indmodel.mutual_inductance((0, 0, 0), (10, 0, 0), (0, 0, 0), (5, 0, 0))


# -- Capacitance ---------------------------------------------------------------

def test_capacitances(tmp_path):
    m = indmodel.model(indmodel.read_spiral(Drawing(2.5).save(tmp_path / "ind.gds"), "ind_test"))
    spiral = m.spiral

    # eps0 4.1 / 2.8 um = 12.965 aF/um2 against the kit's CATOPMET2, 13 aF/um2 (10 to 16)
    per_area = m.cs_f / spiral.overlap_um2
    assert per_area == pytest.approx(12.965e-18, rel=1e-4)
    assert per_area == pytest.approx(indmodel.CA_TM2_TM1, rel=0.01)

    # eps0 4.1 / 11.23 um = 3.233 aF/um2, kpex's TopMetal2 area figure
    assert 2 * m.cox_a_f / spiral.winding_um2 == pytest.approx(3.2326e-18, rel=1e-4)
    assert m.cox_b_f - m.cox_a_f == pytest.approx(spiral.underpass_um2 * 8.8541878e-12 * 4.1 / 6.43e-6 * 1e-12,
                                                  rel=1e-6)

    # both ends' Rsi in parallel, rho / (2 d_out); Rsi Csi is the substrate's rho eps
    assert m.rsi_ohm / 2 == pytest.approx(0.5 / (2 * spiral.d_out * 1e-6), rel=1e-9)
    assert m.rsi_ohm * m.csi_f == pytest.approx(0.5 * 11.9 * 8.8541878e-12, rel=1e-6)


# -- Subcircuit and its simulation ----------------------------------------------

AC_DECK = """\
.include "{library}"
{instance}
Vin in 0 dc 0 ac 1
.control
{runs}
.endc
.end
"""

AC_RUN = """\
ac lin 1 {f:g} {f:g}
let z = -1 / i(vin)
let r{k} = real(z)
let x{k} = imag(z)
echo "r_{k} = $&r{k}"
echo "x_{k} = $&x{k}"
"""


def simulate(tmp_path, text: str, instance: str, frequencies, temp: float = 27.0) -> list[complex]:
    library = tmp_path / "ind.lib"
    library.write_text(text)
    runs = "".join(AC_RUN.format(f=f, k=k) for k, f in enumerate(frequencies))
    figures = ngspice.run_deck(AC_DECK.format(library=library, instance=instance, runs=runs), tmp_path / "run",
                               temp=temp, expect=[f"r_{k}" for k in range(len(frequencies))])
    return [complex(figures[f"r_{k}"], figures[f"x_{k}"]) for k in range(len(frequencies))]


@pytest.fixture(scope="module")
def spiral_model(tmp_path_factory):
    path = tmp_path_factory.mktemp("ind") / "ind.gds"
    return indmodel.model(indmodel.read_spiral(Drawing(2.5).save(path), "ind_test"),
                          LvsParams(w=8.0, s=2.1, d=100.4, nr_r=1))


@pytest.mark.slow
def test_series_branch_simulated(tmp_path, spiral_model):
    m = spiral_model
    z = simulate(tmp_path, indmodel.subckt(m, "ind_test"), "Xdut in 0 ind_test_series", indmodel.FIT_HZ)
    for f, value in zip(indmodel.FIT_HZ, z):
        wanted = indmodel.series_resistance(m, f)
        print(f"{f / 1e9:g} GHz: R {value.real:.4f} Ohm, R(f) {wanted:.4f} Ohm, "
              f"L {value.imag / (2 * math.pi * f) * 1e9:.4f} nH")
        assert abs(value.real / wanted - 1) <= 0.05
    l_at = z[1].imag / (2 * math.pi * indmodel.FIT_L_HZ)
    assert abs(l_at / m.l_h - 1) <= 0.01


@pytest.mark.slow
def test_pi_simulated_against_closed_form(tmp_path, spiral_model):
    m = spiral_model
    text = indmodel.subckt(m, "ind_test")
    assert ".subckt ind_test LA LB SUB w=8e-06 s=2.1e-06 d=0.0001004 nr_r=1" in text

    # the call carries the LVS parameters, as kpex writes them
    frequencies = (2.45e9, 5e9, 20e9)
    z = simulate(tmp_path, text, "Xdut in 0 0 ind_test w=6e-06 s=2.1e-06 d=8.43e-05 nr_r=1", frequencies)
    for f, value in zip(frequencies, z):
        closed = complex(indmodel.impedance(m, f))
        assert abs(value / closed - 1) <= 1e-3, (f, value, closed)


@pytest.mark.slow
def test_temperature_through_tc1(tmp_path, spiral_model):
    m = spiral_model
    z = simulate(tmp_path, indmodel.subckt(m, "ind_test"), "Xdut in 0 ind_test_series", (1e3,), temp=77.0)
    hot = m.r_tm2_ohm * (1 + 3800e-6 * 50) + m.r_tm1_ohm * (1 + 3700e-6 * 50) + m.r_via_ohm
    assert z[0].real == pytest.approx(hot, rel=1e-3)


def test_subckt_refuses_a_bad_name(spiral_model):
    with pytest.raises(tech.RuleError, match="subcircuit name"):
        indmodel.subckt(spiral_model, "2ind")


# -- The kit device's library ---------------------------------------------------

# Spirals drawn by the generator. ind_a and ind_b differ in w and d; ind_twin has ind_a's w, s and the
# deck's d at another turn count, and ind_near ind_a's s and d at one grid step more w.
LIBRARY_SPIRALS = {
    #              turns  w (um)  s (um)  d (um)
    "ind_a":    (  2.5,   8.0,    2.0,    55.49),
    "ind_b":    (  3.0,   6.0,    2.0,    49.83),
    "ind_twin": (  2.0,   8.0,    2.0,    65.49),
    "ind_near": (  2.5,   8.005,  2.0,    55.47),
}
THIRD       = (2.0, 8.0, 2.0, 55.49)          # a geometry of none of them
LIBRARY_HZ  = 2.45e9
GRID_UM     = 0.005                           # the generator's drawing grid, and the deck's w, s and d

LIBRARY_DECK = """\
.include "{library}"
{instances}
.control
ac lin 1 {f:g} {f:g}
{measures}
.endc
.end
"""

LIBRARY_MEASURE = """\
let z{k} = -1 / i(v{k})
let r{k} = real(z{k})
let x{k} = imag(z{k})
echo "r_{k} = $&r{k}"
echo "x_{k} = $&x{k}"
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> dict[str, tuple[str, indmodel.Model]]:
    """Each library spiral's GDS file and model, read off the drawing."""
    folder = tmp_path_factory.mktemp("library")
    found = {}
    for cell, geometry in LIBRARY_SPIRALS.items():
        layout, top = ind.ind(*geometry, name=cell)
        gds = str(folder / f"{cell}.gds")
        write_gds(layout, top, gds)
        found[cell] = (gds, indmodel.model(indmodel.read_spiral(gds, cell)))
    return found


def named(drawn, *cells: str) -> list[tuple[str, indmodel.Model]]:
    return [(cell, drawn[cell][1]) for cell in cells]


def deck_values(geometry: tuple[float, float, float, float], **offsets: float) -> str:
    """A call's w, s, d and nr_r as the netlists write them, each moved by its offset in um."""
    deck = ind.deck_params(ind.check_params(*geometry))
    sizes = " ".join(f"{key}={deck[key] + offsets.get(key, 0.0):.7g}u" for key in ("w", "s", "d"))
    return f"{sizes} nr_r={deck['nr_r']}"


def run_library(tmp_path, text: str, calls: list[str]) -> list[complex]:
    """Z at LIBRARY_HZ into LA of each call of inductor, LB and SUB at ground, at tt."""
    library = tmp_path / "inductor.lib"
    library.write_text(text)
    instances = "\n".join(f"X{k} a{k} 0 0 inductor {values}\nV{k} a{k} 0 dc 0 ac 1" for k, values in enumerate(calls))
    measures = "".join(LIBRARY_MEASURE.format(k=k) for k in range(len(calls)))
    figures = ngspice.run_deck(LIBRARY_DECK.format(library=library, instances=instances, f=LIBRARY_HZ,
                                                   measures=measures),
                               tmp_path / "run", corner="tt", expect=[f"r_{k}" for k in range(len(calls))])
    return [complex(figures[f"r_{k}"], figures[f"x_{k}"]) for k in range(len(calls))]


def assert_own_branch(z: complex, model: indmodel.Model, cell: str) -> None:
    wanted = complex(indmodel.series_impedance(model, LIBRARY_HZ))
    assert abs(z.real / wanted.real - 1) <= 0.01, (cell, z, wanted)
    assert abs(z.imag / wanted.imag - 1) <= 0.01, (cell, z, wanted)


def test_library_holds_one_inductor_subcircuit(drawn):
    text = indmodel.library(named(drawn, "ind_a", "ind_b"))
    assert re.findall(r"^\.subckt .*$", text, re.MULTILINE) == [".subckt inductor LA LB SUB w=0 s=0 d=0 nr_r=1"]
    assert re.findall(r"^\.ends.*$", text, re.MULTILINE) == [".ends inductor"]


@pytest.mark.slow
@pytest.mark.parametrize("order", [("ind_a", "ind_b"), ("ind_b", "ind_a")])
def test_each_call_runs_its_own_spirals_series_branch(tmp_path, drawn, order):
    text = indmodel.library(named(drawn, *order))
    z = run_library(tmp_path, text, [deck_values(LIBRARY_SPIRALS[cell]) for cell in ("ind_a", "ind_b")])
    for value, cell in zip(z, ("ind_a", "ind_b")):
        assert_own_branch(value, drawn[cell][1], cell)

    # the two branches differ enough that a swap fails the 1 % check
    assert abs(z[0] / z[1] - 1) > 0.1


# Calls within MATCH_UM of a spiral's w, s or d take its branch; past it, they stop ngspice.
@pytest.mark.slow
@pytest.mark.parametrize("key", ["w", "s", "d"])
@pytest.mark.parametrize("share, runs", [(0.4, True), (1.2, False), (-1.2, False)])
def test_a_call_just_past_the_match_limit_stops_ngspice(tmp_path, drawn, key, share, runs):
    text = indmodel.library(named(drawn, "ind_a", "ind_b"))
    call = deck_values(LIBRARY_SPIRALS["ind_a"], **{key: share * indmodel.MATCH_UM})
    if runs:
        assert_own_branch(run_library(tmp_path, text, [call])[0], drawn["ind_a"][1], "ind_a")
    else:
        with pytest.raises(ngspice.NgspiceError):
            run_library(tmp_path, text, [call])


@pytest.mark.slow
def test_a_call_of_a_third_geometry_stops_ngspice(tmp_path, drawn):
    text = indmodel.library(named(drawn, "ind_a", "ind_b"))
    with pytest.raises(ngspice.NgspiceError):
        run_library(tmp_path, text, [deck_values(THIRD)])


# Every call lies on the 5 nm grid, so a geometry one step away, or between two spirals one step apart,
# is another geometry and must stop ngspice.
@pytest.mark.slow
@pytest.mark.parametrize("spirals, offsets", [
    pytest.param(("ind_a", "ind_b"),    {"w": +GRID_UM}, id="w up"),
    pytest.param(("ind_a", "ind_b"),    {"w": -GRID_UM}, id="w down"),
    pytest.param(("ind_a", "ind_b"),    {"s": +GRID_UM}, id="s up"),
    pytest.param(("ind_a", "ind_b"),    {"s": -GRID_UM}, id="s down"),
    pytest.param(("ind_a", "ind_b"),    {"d": +GRID_UM}, id="d up"),
    pytest.param(("ind_a", "ind_b"),    {"d": -GRID_UM}, id="d down"),
    pytest.param(("ind_a", "ind_near"), {"w": +GRID_UM / 2}, id="between two"),
])
def test_a_call_off_the_spirals_grid_points_stops_ngspice(tmp_path, drawn, spirals, offsets):
    text = indmodel.library(named(drawn, *spirals))
    with pytest.raises(ngspice.NgspiceError):
        run_library(tmp_path, text, [deck_values(LIBRARY_SPIRALS["ind_a"], **offsets)])


@pytest.mark.parametrize("order", [("ind_a", "ind_twin"), ("ind_twin", "ind_a")])
def test_library_refuses_two_spirals_of_the_same_w_s_and_d(drawn, order):
    a, twin = drawn["ind_a"][1], drawn["ind_twin"][1]
    assert (twin.lvs.w, twin.lvs.s, twin.lvs.d) == pytest.approx((a.lvs.w, a.lvs.s, a.lvs.d), abs=1e-6)
    assert abs(twin.l_h / a.l_h - 1) > 0.1

    with pytest.raises(indmodel.ModelError, match=f"{order[1]} and {order[0]} have the same w, s and d"):
        indmodel.library(named(drawn, *order))


def test_library_refuses_an_empty_list():
    with pytest.raises(indmodel.ModelError, match="no spiral is given"):
        indmodel.library([])


# -- Command line --------------------------------------------------------------

def test_command_writes_the_library(tmp_path, capsys):
    gds = Drawing(2.5).save(tmp_path / "ind.gds")
    out = tmp_path / "ind.lib"
    assert indmodel.main([gds, "ind_test", str(out)]) == 0
    printed = capsys.readouterr().out
    for words in ("L: Neumann sum", "current sheet", "Rdc:", "R at 0.1 GHz", "R at 2.45 GHz", "R at 5 GHz", "Cs ",
                  "Cox", "Q at 2.45 GHz", "Q at 5 GHz"):
        assert words in printed, words
    assert out.read_text().startswith("* ind_test: spiral inductor model")
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []


@pytest.mark.parametrize("args, match", [
    (["garbled.gds", "ind_test"], "not a readable GDS"),
    (["ind.gds", "nokit"], "has no cell 'nokit'"),
    (["ind.gds", "ind_test", "--lvs", "8", "2.1", "-1", "1"], "must be positive"),
    (["ind.gds", "ind_test", "--lvs", "8", "2.1", "x", "1"], "must be numbers"),
])
def test_command_refuses_and_writes_nothing(tmp_path, capsys, args, match):
    Drawing(2.5).save(tmp_path / "ind.gds")
    write_bytes(tmp_path / "garbled.gds", b"not a gds file")
    out = tmp_path / "ind.lib"
    out.write_text("old\n")
    argv = [str(tmp_path / args[0]), *args[1:2], str(out), *args[2:]]
    assert indmodel.main(argv) == 2
    assert match in capsys.readouterr().err
    assert out.read_text() == "old\n"


def test_command_refuses_a_missing_folder(tmp_path, capsys):
    gds = Drawing(2.5).save(tmp_path / "ind.gds")
    assert indmodel.main([gds, "ind_test", str(tmp_path / "absent" / "ind.lib")]) == 2
    assert "does not exist" in capsys.readouterr().err


def test_command_as_a_module(tmp_path):
    gds = Drawing(1.0).save(tmp_path / "ind.gds")
    run = subprocess.run([sys.executable, "-m", "arnside.indmodel", gds, "ind_test", str(tmp_path / "ind.lib")],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "L: Neumann sum" in run.stdout


def test_library_command_writes_the_kit_devices_library(tmp_path, capsys, drawn):
    out = tmp_path / "inductor.lib"
    argv = [str(out), drawn["ind_a"][0], "ind_a", drawn["ind_b"][0], "ind_b"]
    assert indmodel.main(["--library", *argv]) == 0
    assert f"wrote {out}" in capsys.readouterr().out
    assert out.read_text() == indmodel.library(named(drawn, "ind_a", "ind_b"))
    assert [p.name for p in tmp_path.iterdir()] == ["inductor.lib"]


@pytest.mark.parametrize("case, match", [
    ("missing GDS",       "no such file"),
    ("missing second",    "no such file"),
    ("OUT alone",         "pairs of GDS and CELL"),
    ("GDS without CELL",  "pairs of GDS and CELL"),
    ("odd pair count",    "pairs of GDS and CELL"),
    ("missing folder",    "does not exist"),
    ("cell not in GDS",   "has no cell 'nokit'"),
])
def test_library_command_refuses_and_writes_nothing(tmp_path, capsys, drawn, case, match):
    out = tmp_path / "inductor.lib"
    a, b = drawn["ind_a"][0], drawn["ind_b"][0]
    argv = {
        "missing GDS":       [str(out), str(tmp_path / "absent.gds"), "ind_a"],
        "missing second":    [str(out), a, "ind_a", str(tmp_path / "absent.gds"), "ind_b"],
        "OUT alone":         [str(out)],
        "GDS without CELL":  [str(out), a],
        "odd pair count":    [str(out), a, "ind_a", b],
        "missing folder":    [str(tmp_path / "absent" / "inductor.lib"), a, "ind_a"],
        "cell not in GDS":   [str(out), a, "nokit"],
    }[case]
    assert indmodel.library_main(argv) == 2
    printed = capsys.readouterr()
    assert match in printed.err and printed.out == "", printed
    assert not list(tmp_path.iterdir())


def test_library_command_keeps_the_old_file_on_a_refusal(tmp_path, capsys, drawn):
    out = tmp_path / "inductor.lib"
    out.write_text("old\n")
    assert indmodel.library_main([str(out), drawn["ind_a"][0], "ind_a", drawn["ind_twin"][0], "ind_twin"]) == 2
    assert "have the same w, s and d" in capsys.readouterr().err
    assert out.read_text() == "old\n" and [p.name for p in tmp_path.iterdir()] == ["inductor.lib"]
