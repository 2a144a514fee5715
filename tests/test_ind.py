# ==============================================================================
# test_ind.py
# Tests of the spiral inductor generator's checks and drawing.
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

import klayout.db as kdb
import numpy
import pytest

from arnside import pex, tech
from arnside.draw import ind
from arnside.draw.common import Canvas, new_layout, write_gds

ROOT     = Path(__file__).resolve().parent.parent
KPEX     = ROOT / "build" / "venv312" / "bin" / "kpex"
NO_KPEX  = "build/venv312/bin/kpex is absent, so the kit's deck cannot measure the spiral. make setup-kpex installs it"
DBU      = tech.DBU
SLACK    = tech.GRID / math.sqrt(2)                 # a diagonal's width or space above w or s, at most

# the shapes the generator draws, by GDS layer
DRAWN    = {"TopMetal2", "TopMetal2.pin", "TopMetal2.text", "TopMetal1", "TopVia2", "IND", "IND.pin", "IND.text",
            "TEXT", "prBoundary", "Activ", "pSD", "Cont", "Metal1", "Metal1.pin", "Metal1.text"} | set(ind.KEEPOUT)

# the layers that keep the kit's LVS deck from seeing an inductor (ind_derivations.lvs lines 26-30, ind_exc,
# numbered as in layers_definitions.lvs)
EXCLUDED = {(5, 0), (7, 0), (32, 0), (44, 0), (33, 0), (156, 0), (28, 0), (128, 0), (36, 0), (111, 0), (24, 0),
            (1, 20), (99, 31), (99, 30), (40, 0)}

# turns drawn at w 6 and s 2.1, at the least d of the kit's rule for one, two and three or more of its own turns
SIZES    = [(1.0, 34.08), (1.5, 58.82), (2.5, 97.82), (4.5, 97.82)]


# -- Helpers -------------------------------------------------------------------

def layer(cell: kdb.Cell, name: str) -> int:
    index = cell.layout().find_layer(*tech.LAYERS[name])
    assert index is not None, name
    return index


def polygons(cell: kdb.Cell, name: str) -> list[kdb.Polygon]:
    return [s.polygon for s in cell.shapes(layer(cell, name)).each() if not s.is_text()]


def region(cell: kdb.Cell, name: str) -> kdb.Region:
    return kdb.Region(cell.shapes(layer(cell, name)))


def texts(cell: kdb.Cell, name: str) -> dict[str, tuple[float, float]]:
    return {s.text_string: (s.text.x * DBU, s.text.y * DBU) for s in cell.shapes(layer(cell, name)).each()
            if s.is_text()}


def um(box: kdb.Box) -> tuple[float, ...]:
    return tuple(round(v * DBU, 6) for v in (box.left, box.bottom, box.right, box.top))


def winding(cell: kdb.Cell) -> kdb.Polygon:
    shapes = sorted(polygons(cell, "TopMetal2"), key=lambda p: p.num_points())
    assert len(shapes) == 2, "TopMetal2 holds the winding and pad B alone"
    return shapes[-1]


def chains(poly: kdb.Polygon) -> tuple[list[tuple[float, float]], list[tuple[float, float]]]:
    """The winding's sides A and B from the lead's cap to the inner end, as read back from the GDS."""
    points = [(round(p.x * DBU, 6), round(p.y * DBU, 6)) for p in poly.each_point_hull()]
    bottom = min(y for _, y in points)
    start = min((i for i, (_, y) in enumerate(points) if y == bottom), key=lambda i: points[i][0])
    points = points[start:] + points[:start]
    if points[1][1] == bottom:                       # walked along the cap: turn round
        points = points[:1] + points[1:][::-1]
    half = len(points) // 2
    return points[:half], points[half:][::-1]


def line_of(a: tuple[float, float], b: tuple[float, float]) -> tuple[float, float, float]:
    """The unit normal and offset of the line through a and b."""
    dx, dy = b[0] - a[0], b[1] - a[1]
    length = math.hypot(dx, dy)
    nx, ny = dy / length, -dx / length
    return nx, ny, nx * a[0] + ny * a[1]


def gap(a0, a1, b0, b1) -> float:
    """The distance between two parallel edges' lines."""
    na, nb = line_of(a0, a1), line_of(b0, b1)
    assert abs(na[0] * nb[1] - na[1] * nb[0]) < 1e-9, (a0, a1, b0, b1)
    return abs(na[2] - (na[0] * nb[0] + na[1] * nb[1]) * nb[2])


# -- Refusals and limits -------------------------------------------------------

GOOD = dict(turns=2, w=6.0, s=2.1, d=60.0)


@pytest.mark.parametrize("kw, words", [
    # turns
    (dict(turns=0.5),                  ["turns = 0.5", "below 1 turn", "nr_r at least 1"]),
    (dict(turns=1.25),                 ["turns = 1.25", "not a multiple of 0.5"]),
    (dict(turns=2.49),                 ["turns = 2.49", "not a multiple of 0.5"]),
    (dict(turns=10.5),                 ["turns = 10.5", "above the generator's range", "10 turns"]),
    (dict(turns="2"),                  ["turns = '2'", "not a finite number of turns"]),
    (dict(turns=None),                 ["turns = None", "not a finite number of turns"]),
    (dict(turns=True),                 ["turns = True", "not a finite number of turns"]),
    (dict(turns=math.nan),             ["turns = nan", "not a finite number of turns"]),
    (dict(turns=math.inf),             ["turns = inf", "not a finite number of turns"]),
    # w
    (dict(w=1.995),                    ["w = 1.995 um", "TM2.a", "2 um", "section 5.25"]),
    (dict(w=30.0, d=200.0),            ["w = 30 um", "diagonals 30.0025 um wide", "Slt.c", "section 7.3"]),
    (dict(w=30.005, d=200.0),          ["w = 30.005 um", "diagonals 30.0061 um wide", "Slt.c"]),
    (dict(w=6.002),                    ["w = 6.002 um", "5 nm drawing grid"]),
    (dict(w="6"),                      ["w = '6'", "not a finite length"]),
    (dict(w=True),                     ["w = True", "not a finite length"]),
    (dict(w=math.nan),                 ["w = nan", "not a finite length"]),
    (dict(w=-math.inf),                ["w = -inf", "not a finite length"]),
    # s
    (dict(s=1.995),                    ["s = 1.995 um", "TM2.b", "2 um", "section 5.25"]),
    (dict(s=2.102),                    ["s = 2.102 um", "5 nm drawing grid"]),
    (dict(s=None),                     ["s = None", "not a finite length"]),
    (dict(s=math.inf),                 ["s = inf", "not a finite length"]),
    # d
    (dict(d=60.003),                   ["d = 60.003 um", "5 nm drawing grid"]),
    (dict(d=60.005),                   ["d = 60.005 um", "off the 10 nm grid", "section 3.1"]),
    # the outline: one turn is d + 44.15 um tall (10 + 6 + 8.1 below the opening, 10 + 6 + 4.05 above)
    (dict(turns=1, d=355.86),          ["d = 355.86 um", "IND outline of 395.96 x 400.01 um", "GFil.i", "400 um",
                                        "section 5.9"]),
    (dict(d=math.nan),                 ["d = nan", "not a finite length"]),
    (dict(d="60u"),                    ["d = '60u'", "not a finite length"]),
    (dict(d=False),                    ["d = False", "not a finite length"]),
    (dict(d=-60.0),                    ["d = -60 um", "below 34.08 um", "inductor_minD"]),
    # d below the kit's least for nr_r = 1, as the deck reads the continuous winding, at any turn count
    (dict(turns=1, d=34.06),           ["d = 34.06 um", "below 34.08 um for 1 turns", "the kit's least for nr_r = 1",
                                        "inductor_minD"]),
    (dict(turns=1.5, d=34.06),         ["d = 34.06 um", "below 34.08 um for 1.5 turns", "nr_r = 1"]),
    (dict(turns=2.5, d=34.06),         ["d = 34.06 um", "below 34.08 um for 2.5 turns", "nr_r = 1"]),
    (dict(turns=4.5, d=34.06),         ["d = 34.06 um", "below 34.08 um for 4.5 turns", "nr_r = 1"]),
    (dict(turns=1, w=2.0, s=2.0, d=14.5),  ["d = 14.5 um", "below 14.52 um", "for 1 turns"]),
])
def test_refuses(kw, words):
    with pytest.raises(tech.RuleError) as refused:
        ind.ind(**{**GOOD, **kw})
    for word in words:
        assert word in str(refused.value), (word, str(refused.value))


@pytest.mark.parametrize("kw", [
    dict(turns=1, w=6.0, s=2.1, d=34.08),            # the kit's least for one turn
    dict(turns=1.5, w=6.0, s=2.1, d=58.82),
    dict(turns=2.5, w=6.0, s=2.1, d=97.82),
    dict(turns=1, w=2.0, s=2.0, d=ind.min_d(1, 2.0, 2.0)[0]),   # TM2.a, TM2.b
    dict(turns=10, w=2.0, s=2.0, d=ind.min_d(10, 2.0, 2.0)[0]),  # the range's top
    dict(turns=1, w=29.995, s=2.0, d=ind.min_d(1, 29.995, 2.0)[0]),  # Slt.c on the diagonals
    dict(turns=1, w=6.0, s=2.1, d=355.85),                          # GFil.i
    dict(turns=numpy.float64(2.0), w=numpy.int64(6), s=numpy.float64(2.1), d=numpy.float64(60.0)),
])
def test_draws_at_each_limit(kw):
    ly, cell = ind.ind(**kw, name="spiral")
    p = ind.check_params(**kw)
    assert winding(cell).num_points() == 2 * (p.sides + 3)


def test_draw_checks_the_parameters_itself():
    cv = Canvas(new_layout(), "spiral")
    with pytest.raises(tech.RuleError, match="turns = 0.5 is below 1 turn"):
        ind.draw(cv, ind.Ind(0.5, 6.0, 2.1, 60.0))
    assert cv.cell.is_empty()


@pytest.mark.parametrize("name, words", [
    ("a" * 65,     ["65 characters", "more than 64"]),
    ("2t",         ["'2t'", "not an identifier"]),
])
def test_cell_name_refused(name, words):
    with pytest.raises(tech.RuleError) as refused:
        ind.ind(**GOOD, name=name)
    for word in words:
        assert word in str(refused.value), (word, str(refused.value))


@pytest.mark.parametrize("kw, name", [
    (dict(turns=2, w=6.0, s=2.1, d=60.0),      "ind_2t_6w_2p1s_60d"),
    (dict(turns=2.5, w=8.0, s=2.0, d=130.0),   "ind_2p5t_8w_2s_130d"),
])
def test_default_names(kw, name):
    ly, cell = ind.ind(**kw)
    assert cell.name == name


# -- Least inner diameter ------------------------------------------------------

def test_kits_least_d_by_hand():
    # one turn: 2 x trunc((2.1 + 12)(1 + sqrt 2) / 2 + 0.02) = 2 x trunc(17.0402) = 34.08
    assert ind.kit_min_d(6.0, 2.1, 1) == 34.08
    # two: crossing trunc(4.2426 + 1.05) = 5.29, via offset trunc(0.87003) = 0.87,
    # trunc((5.29 + 0.87 + 0.02 + 6) x 4.82843 + 0.01) = trunc(58.8202) = 58.82
    assert ind.kit_min_d(6.0, 2.1, 2) == 58.82
    # three or more: trunc(((5.29 + 0.87) x 2 + 4.2 + 24) x 2.41421) = trunc(97.8238) = 97.82
    assert ind.kit_min_d(6.0, 2.1, 3) == 97.82
    assert ind.kit_min_d(6.0, 2.1, 5) == 97.82


def test_every_turn_count_takes_the_kits_least_for_one_winding():
    least = ind.kit_min_d(6.0, 2.1, 1)
    assert [ind.min_d(t, 6.0, 2.1)[0] for t in (1, 1.5, 2.5, 4.5)] == [least] * 4
    assert ind.kit_min_d(6.0, 2.1, 3) > least                  # the kit's crossings, which this winding lacks


def test_least_d_rounds_up_to_the_10_nm_grid():
    # w 8, s 2.1, two turns, the kit's formula for nr = 2: crossing trunc(5.65685 + 1.05) = 6.705, via offset
    # 0.87, trunc((6.705 + 0.87 + 0.02 + 8) x 4.82843 + 0.01) = trunc(75.3093) = 75.305
    assert ind.kit_min_d(8.0, 2.1, 2) == 75.305

    # nr_r = 1: 2 trunc((2.1 + 16) x 2.41421 / 2 + 0.02) = 2 trunc(21.8686) = 2 x 21.865 = 43.73
    assert ind.kit_min_d(8.0, 2.1, 1) == 43.73
    least = ind.min_d(2, 8.0, 2.1)[0]
    ind.check_params(2, 8.0, 2.1, least)
    with pytest.raises(tech.RuleError, match=f"d = {least - 0.01:g} um is below {least:g} um"):
        ind.check_params(2, 8.0, 2.1, round(least - 0.01, 2))


def test_own_least_d_by_hand():
    # The innermost flat's inner edge is 2 (sqrt 2 - 1) d/2 long, and must hold w: d >= w / (sqrt 2 - 1).
    # For w = 6 that is 14.485, so 14.49 on the 10 nm grid, whatever the turns.
    for turns in (1, 1.5, 2, 4.5):
        assert ind.own_min_d(turns, 6.0, 2.1) == 14.49
    with pytest.raises(tech.RuleError, match="leaves the innermost flat .* shorter than the inner end's 6 um"):
        ind.Spiral(ind.Ind(1.0, 6.0, 2.1, 14.48))
    x0, _, x1, _ = ind.Spiral(ind.Ind(1.0, 6.0, 2.1, 14.49)).end_square
    assert round(x1 - x0, 6) == 6.0


def test_own_least_d_stays_below_the_kits():
    for w in (2.0, 2.005, 6.0, 13.5, 30.0):
        for s in (2.0, 2.1, 5.0, 20.0):
            for turns in (1, 1.5, 2, 3.5):
                assert ind.own_min_d(turns, w, s) < ind.kit_min_d(w, s, math.ceil(turns)), (w, s, turns)


@pytest.mark.parametrize("own_above", [True, False])
def test_least_d_is_the_larger_of_the_two(monkeypatch, own_above):
    kit = ind.kit_min_d(6.0, 2.1, 1)
    own = kit + 1.0 if own_above else kit - 1.0
    monkeypatch.setattr(ind, "own_min_d", lambda turns, w, s: own)
    least, why = ind.min_d(1, 6.0, 2.1)
    assert least == max(kit, own)
    assert ("TopVia2 square" in why) == own_above
    with pytest.raises(tech.RuleError) as refused:
        ind.check_params(1, 6.0, 2.1, round(least - 0.01, 6))
    assert f"below {least:g} um" in str(refused.value)


# -- Winding -------------------------------------------------------------------

@pytest.mark.parametrize("turns, d", SIZES)
def test_winding_is_one_polygon_of_paired_sides(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    poly = winding(cell)
    assert not poly.holes()
    side_a, side_b = chains(poly)
    n = int(8 * turns)
    assert len(side_a) == len(side_b) == n + 3

    # the same points as the floor plan
    spiral = ind.Spiral(ind.check_params(turns, 6.0, 2.1, d))
    assert (side_a, side_b) == (spiral.side_a, spiral.side_b)

    # square caps w wide at both ends
    assert side_a[0][1] == side_b[0][1] and side_b[0][0] - side_a[0][0] == pytest.approx(6.0, abs=1e-9)
    assert side_a[-1][0] == side_b[-1][0] and abs(side_b[-1][1] - side_a[-1][1]) == pytest.approx(6.0, abs=1e-9)

    # each edge of A parallel to its partner on B, w apart on the flats and the lead, up to a grid step more
    # on the diagonals
    for j in range(n + 2):
        a0, a1, b0, b1 = side_a[j], side_a[j + 1], side_b[j], side_b[j + 1]
        width = gap(a0, a1, b0, b1)
        if a0[0] == a1[0] or a0[1] == a1[1]:
            assert width == pytest.approx(6.0, abs=1e-9), j
        else:
            assert 6.0 - 1e-9 <= width <= 6.0 + SLACK, (j, width)


@pytest.mark.parametrize("turns, d", SIZES)
def test_neighbouring_turns_are_s_apart(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    side_a, side_b = chains(winding(cell))

    # Side j is edge j + 1 of a chain, after the lead. Its inside faces the outside of side j + 8.
    for j in range(int(8 * turns) - 7):
        space = gap(side_a[j + 1], side_a[j + 2], side_b[j + 9], side_b[j + 10])
        if j % 2 == 0:
            assert space == pytest.approx(2.1, abs=1e-9), j
        else:
            assert 2.1 - 1e-9 <= space <= 2.1 + SLACK, (j, space)

    # and nowhere closer, nor narrower, by klayout's own checks
    metal = kdb.Region(winding(cell))
    assert metal.space_check(round(2.1 / DBU)).is_empty()
    assert not metal.space_check(round(2.1 / DBU) + 1).is_empty()
    assert metal.width_check(round(6.0 / DBU)).is_empty()


def test_pitch_grows_by_an_eighth_a_side():
    # d/2 = 30, w + s = 8.1: flats at 30 + 8.1 k / 8, rounded to the grid (k = 2: 32.025, k = 4: 34.05)
    sides = ind.Sides(16, 1200, 420, 6000)
    inner = [sides.edges(16 - k)[0][1] * tech.GRID for k in (0, 2, 4, 6, 8, 10)]
    assert inner == pytest.approx([30.0, 32.025, 34.05, 36.075, 38.1, 40.125], abs=1e-9)


@pytest.mark.parametrize("turns, d, top", [(1.0, 34.08, False), (1.5, 58.82, True), (2.0, 60.0, False),
                                           (4.5, 97.82, True)])
def test_inner_end_lies_at_the_bottom_for_whole_turns_at_the_top_for_half(turns, d, top):
    spiral = ind.Spiral(ind.check_params(turns, 6.0, 2.1, d))
    assert spiral.top_end == top
    assert (spiral.end_square[1] > 0) == top
    assert spiral.underpass[3] == spiral.end_square[3]
    assert spiral.underpass[1] < spiral.bottom


# -- Grid and angles -----------------------------------------------------------

@pytest.mark.parametrize("turns, w, s, d", [(1, 6.0, 2.1, 34.08), (1.5, 6.0, 2.1, 60.0), (2.5, 6.0, 2.1, 97.82),
                                            (4.5, 6.0, 2.1, 97.82), (3, 7.005, 2.005, 120.01)])
def test_every_vertex_on_the_grid_every_edge_at_0_45_90_degrees(turns, w, s, d):
    ly, cell = ind.ind(turns, w, s, d)
    step = round(tech.GRID / DBU)
    for index in ly.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                assert shape.text.x % step == 0 and shape.text.y % step == 0
                continue
            points = list(shape.polygon.each_point_hull())
            for p in points:
                assert p.x % step == 0 and p.y % step == 0, (ly.get_info(index), p)
            for a, b in zip(points, points[1:] + points[:1]):
                dx, dy = abs(b.x - a.x), abs(b.y - a.y)
                assert dx == 0 or dy == 0 or dx == dy, (ly.get_info(index), a, b)


# -- Leads, ports and recognition ----------------------------------------------

@pytest.mark.parametrize("turns, d", SIZES)
def test_both_leads_cross_inds_bottom_edge(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    outline = polygons(cell, "IND")
    assert len(outline) == 1
    box = outline[0].bbox()
    bottom = [e for e in outline[0].each_edge() if e.p1.y == e.p2.y == box.bottom]
    assert len(bottom) == 1
    edge = kdb.Edges(bottom)

    # the winding's lead on TopMetal2, the underpass on TopMetal1, each crossing that edge and no other
    metal2, metal1 = kdb.Region(winding(cell)), region(cell, "TopMetal1")
    assert len(polygons(cell, "TopMetal1")) == 1
    crossings = []
    for metal in (metal2, metal1):
        inside = edge & metal
        assert inside.length() == round(6.0 / DBU)
        assert (kdb.Edges([e for e in outline[0].each_edge()]) & metal).length() == inside.length()
        crossings.append(inside.bbox().center().x * DBU)
    a, b = crossings
    assert b - a >= 6.0 + 2.1 - 1e-9

    # outside IND: lead A with its pin and pad B, both below the edge
    ind_region = kdb.Region(outline[0])
    outside = (region(cell, "TopMetal2") - ind_region).merged()
    assert outside.count() == 2
    assert all(p.bbox().top <= box.bottom for p in outside.each())

    # IND.pin on each lead, across the edge, and the labels LA and LB on the edge, A's at the left
    pins = sorted(um(p.bbox()) for p in polygons(cell, "IND.pin"))
    assert [(x0 + x1) / 2 for x0, _, x1, _ in pins] == pytest.approx([a, b], abs=0.003)
    assert all(y0 < box.bottom * DBU < y1 for _, y0, _, y1 in pins)
    labels = texts(cell, "IND.text")
    assert set(labels) == {"LA", "LB"}
    assert labels["LA"][0] < labels["LB"][0]
    assert labels["LA"][1] == labels["LB"][1] == box.bottom * DBU


@pytest.mark.parametrize("turns, d", SIZES)
def test_ports_a_and_b_on_topmetal2_outside_ind(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    ind_region = region(cell, "IND")
    metal2 = region(cell, "TopMetal2")
    labels = texts(cell, "TopMetal2.text")
    assert set(labels) == {"A", "B"} and labels["A"][0] < labels["B"][0]
    assert texts(cell, "TopMetal2.pin") == labels
    for pin in polygons(cell, "TopMetal2.pin"):
        pin_region = kdb.Region(pin)
        assert (pin_region - metal2).is_empty()
        assert (pin_region & ind_region).is_empty()


@pytest.mark.parametrize("turns, d", SIZES)
def test_topvia2_joins_the_inner_end_and_pad_b_to_the_underpass(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    vias = region(cell, "TopVia2")
    spiral = ind.Spiral(ind.check_params(turns, 6.0, 2.1, d))

    # a 3 x 3 array in each w x w square: (6 - 1 - 0.9) / 1.96 = 2.09, so 3 a side
    for square in (spiral.end_square, spiral.pad_b):
        inside = vias & kdb.Region(kdb.DBox(*square).to_itype(DBU))
        assert inside.count() == 9
    assert vias.count() == 18

    # enclosed 0.5 by both metals, each via 0.9 square
    enclosure = round(tech.rule("TV2.c") / DBU)
    for metal in ("TopMetal1", "TopMetal2"):
        assert (vias.sized(enclosure) - region(cell, metal)).is_empty(), metal
    assert {(p.bbox().width(), p.bbox().height()) for p in vias.each()} == {(900, 900)}


@pytest.mark.parametrize("turns, d", SIZES)
def test_recognition_layers_as_the_kits_deck_needs_them(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    outline = polygons(cell, "IND")[0]

    # no other layer, and none of the deck's exclusion list
    used = {ly.get_info(i).layer * 1000 + ly.get_info(i).datatype for i in ly.layer_indexes()
            if not cell.shapes(i).is_empty()}
    assert used == {tech.LAYERS[n][0] * 1000 + tech.LAYERS[n][1] for n in DRAWN}
    assert not used & {layer * 1000 + datatype for layer, datatype in EXCLUDED}

    # keep-out layers on the IND outline, the device label inside it
    for name in ind.KEEPOUT:
        assert polygons(cell, name) == [outline], name
    assert set(texts(cell, "TEXT")) == {"inductor2"}
    x, y = texts(cell, "TEXT")["inductor2"]
    assert outline.inside(kdb.Point(round(x / DBU), round(y / DBU)))

    # IND encloses winding and underpass, MARGIN beyond the winding on the left, right, top and bottom
    metal = region(cell, "TopMetal2") + region(cell, "TopMetal1")
    assert all(p.bbox().top <= outline.bbox().bottom for p in (metal - kdb.Region(outline)).each())
    x0, y0, x1, y1 = um(outline.bbox())
    side_b = ind.Spiral(ind.check_params(turns, 6.0, 2.1, d)).side_b
    xs, ys = [x for x, _ in side_b[1:]], [y for _, y in side_b[1:]]
    assert (x0, y0, x1, y1) == pytest.approx((min(xs) - ind.MARGIN, min(ys) - ind.MARGIN,
                                              max(xs) + ind.MARGIN, max(ys) + ind.MARGIN), abs=1e-9)


def test_bounding_box_of_a_named_size():
    # d/2 = 30, w + s = 8.1, two turns. Outer edges: bottom 30 + 2 x 8.1 + 6 = 52.2, right (side 2)
    # 30 + 6.075 + 8.1 + 6 = 50.175, top (side 4) 30 + 4.05 + 8.1 + 6 = 48.15, left (side 6)
    # 30 + 2.025 + 8.1 + 6 = 46.125. IND lies 10 beyond, and the pads reach 2 + 6 below its bottom at -62.2.
    # The substrate tie lies 2 below the pads, 1 tall, as wide as IND, and its pSD 0.03 beyond.
    ly, cell = ind.ind(2, 6.0, 2.1, 60.0)
    assert cell.name == "ind_2t_6w_2p1s_60d"
    assert um(cell.bbox()) == (-56.155, -73.23, 60.205, 58.15)
    assert polygons(cell, "prBoundary")[0].bbox() == cell.bbox()
    assert um(polygons(cell, "IND")[0].bbox()) == (-56.125, -62.2, 60.175, 58.15)

    # the deck's d: the core's width 50.175 + 46.125 less 2 w
    assert ind.deck_params(ind.check_params(2, 6.0, 2.1, 60.0)) == {"w": 6.0, "s": 2.1, "d": 84.3, "nr_r": 1}


@pytest.mark.parametrize("turns, d", SIZES)
def test_deck_params_measure_the_drawn_core(turns, d):
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    core = (region(cell, "TopMetal2") + region(cell, "TopMetal1")) & region(cell, "IND")
    width = core.bbox().width() * DBU
    assert ind.deck_params(ind.check_params(turns, 6.0, 2.1, d)) == {
        "w": 6.0, "s": 2.1, "d": pytest.approx(width - 12.0, abs=1e-9), "nr_r": 1}


# -- The kit's LVS deck through kpex -------------------------------------------

def need_kpex() -> None:
    """A missing kpex fails the test with its make target."""
    if not KPEX.is_file():
        pytest.fail(NO_KPEX, pytrace=False)


def test_missing_kpex_fails_naming_its_make_target(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "KPEX", tmp_path / "kpex")
    with pytest.raises(pytest.fail.Exception, match="kpex is absent.*make setup-kpex"):
        need_kpex()


def inductor_line(text: str) -> tuple[list[str], dict[str, float]]:
    """The nets and parameters (um) of the netlist's one inductor, the one line with nr_r."""
    found = [line.split() for line in text.splitlines() if any(w.startswith("nr_r=") for w in line.split())]
    assert len(found) == 1, text
    words = found[0]
    nets = [w for w in words[1:] if "=" not in w][:3]
    values = dict(w.split("=", 1) for w in words if "=" in w)
    return nets, {k: pex.spice_number(v) * (1e6 if k != "nr_r" else 1) for k, v in values.items()}


@pytest.mark.slow
@pytest.mark.parametrize("turns, d", [(2, 60.0), (1.5, 60.0)])
def test_kits_deck_measures_deck_params(tmp_path, capsys, turns, d):
    need_kpex()
    p = ind.check_params(turns, 6.0, 2.1, d)
    deck = ind.deck_params(p)
    ly, cell = ind.ind(turns, 6.0, 2.1, d)
    gds = tmp_path / f"{cell.name}.gds"
    write_gds(ly, cell, gds)
    spice = tmp_path / f"{cell.name}.spice"
    spice.write_text(f".subckt {cell.name} A B\n"
                     f"XL1 A B VSS inductor w={deck['w']:g}u s={deck['s']:g}u d={deck['d']:g}u nr_r=1\n"
                     ".ends\n")
    out = tmp_path / f"{cell.name}.pex.spice"
    status = pex.main(["--kpex", str(KPEX), "--work", str(tmp_path / "pex"), cell.name, str(gds), str(spice),
                       str(out)])
    _, err = capsys.readouterr()
    assert status == 0, err

    nets, values = inductor_line(out.read_text())
    assert [n.split(".")[0] for n in nets[:2]] == ["A", "B"]
    assert values["nr_r"] == 1
    for key in ("w", "s", "d"):
        assert values[key] == pytest.approx(deck[key], rel=0.01), key


def test_substrate_tie_is_the_vss_port_below_the_pads():
    ly, cell = ind.ind(2, 6.0, 2.1, 60.0)
    tie = um(polygons(cell, "Metal1")[0].bbox())
    assert tie == (-56.125, -73.2, 60.175, -72.2)
    assert list(texts(cell, "Metal1.text")) == ["VSS"]
    assert polygons(cell, "Cont")
