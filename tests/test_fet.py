# ==============================================================================
# test_fet.py
# Tests of the sw_unit generator's checks and drawing.
# ==============================================================================
from __future__ import annotations

import klayout.db as kdb
import numpy
import pytest

from arnside import tech
from arnside.draw import fet
from arnside.draw.common import Canvas, new_layout, write_gds


# -- Helpers -------------------------------------------------------------------

def region(cell: kdb.Cell, layer: str) -> kdb.Region:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS[layer])
    assert li is not None, f"no {layer} layer"
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def texts(cell: kdb.Cell, layer: str) -> set[str]:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS[layer])
    if li is None:
        return set()
    return {s.text_string for s in cell.shapes(li).each() if s.is_text()}


def outer_ring(cell: kdb.Cell, layer: str) -> kdb.Polygon:
    polys = [p for p in region(cell, layer).each() if p.holes() == 1]
    assert polys, f"no ring on {layer}"
    return max(polys, key=lambda p: p.bbox().area())


def gds_bytes(ly: kdb.Layout, top: kdb.Cell, path) -> bytes:
    write_gds(ly, top, path)
    return path.read_bytes()


def device_activ(cell: kdb.Cell) -> kdb.Region:
    """The device's Activ, without the tie ring."""
    return kdb.Region([p for p in region(cell, "Activ").each() if p.holes() == 0])


def under_label(cell: kdb.Cell, metal: str, name: str) -> kdb.Region:
    """The merged metal polygons under the one text of a net on the metal's text layer."""
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS[f"{metal}.text"])
    spots = [s.text.trans.disp for s in cell.shapes(li).each() if s.is_text() and s.text_string == name]
    assert len(spots) == 1, (metal, name, spots)
    p = spots[0]
    found = region(cell, metal).interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    assert found.count() == 1, (metal, name)
    return found


def gate_bars(cell: kdb.Cell) -> tuple[kdb.Polygon, kdb.Polygon]:
    """The field GatPoly below and above the Activ, each a bar with its finger ends."""
    activ = device_activ(cell)
    field = sorted((region(cell, "GatPoly") - activ).each(), key=lambda p: p.bbox().bottom)
    assert len(field) == 2, field
    return field[0], field[1]


# -- Refusals and limits -------------------------------------------------------

@pytest.mark.parametrize("nf, wf, l, words", [
    (0,    2.0,          0.13,  ["nf = 0", "1..64"]),
    (65,   2.0,          0.13,  ["nf = 65", "1..64"]),
    (2.5,  2.0,          0.13,  ["nf = 2.5", "whole number"]),
    (True, 2.0,          0.13,  ["nf = True", "whole number"]),
    ("3",  2.0,          0.13,  ["nf = '3'", "whole number"]),
    (3,    0.445,        0.13,  ["wf = 0.445", "M1.d"]),
    (3,    10.005,       0.13,  ["wf = 10.005", "at most 10 um"]),
    (3,    2.001,        0.13,  ["wf = 2.001", "5 nm drawing grid", "3.1"]),
    (3,    2.0,          0.125, ["l = 0.125", "Gat.a1", "0.13"]),
    (3,    2.0,          0.132, ["l = 0.132", "5 nm drawing grid"]),
    (3,    2.0,          1.005, ["l = 1.005", "at most 1 um"]),
    (3,    float("nan"), 0.13,  ["wf = nan", "not a finite length"]),
    (3,    "2",          0.13,  ["wf = '2'", "not a finite length"]),
    (3,    2.0,          None,  ["l = None", "not a finite length"]),
])
def test_refuses_out_of_rule(nf, wf, l, words):
    with pytest.raises(tech.RuleError) as e:
        fet.sw_unit(nf, wf, l)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


@pytest.mark.parametrize("nf, wf, l, name", [
    (1,  2.0,  0.13, "sw_unit_1x2"),
    (64, 0.45, 0.13, "sw_unit_64x0p45"),
    (2,  10.0, 0.13, "sw_unit_2x10"),
    (2,  0.45, 1.0,  "sw_unit_2x0p45"),
])
def test_accepts_just_inside(nf, wf, l, name):
    ly, top = fet.sw_unit(nf, wf, l)
    assert top.name == name
    assert len(region(top, "GatPoly") & region(top, "Activ")) == nf


@pytest.mark.parametrize("tap", ["no", None, 0, 1, numpy.bool_(True)])
def test_tap_must_be_a_bool(tap):
    with pytest.raises(tech.RuleError) as e:
        fet.sw_unit(3, 2.0, tap=tap)
    assert f"tap = {tap!r} is not a bool" in str(e.value)

    cv = Canvas(new_layout(), "unit")
    with pytest.raises(tech.RuleError) as e:
        fet.draw(cv, 3, 2.0, tap=tap)
    assert f"tap = {tap!r} is not a bool" in str(e.value)
    assert cv.cell.is_empty()


@pytest.mark.parametrize("tap, rings", [(True, 1), (False, 0)])
def test_tap_draws_the_ring_or_not(tap, rings):
    ly, top = fet.sw_unit(3, 2.0, tap=tap)
    assert len([p for p in region(top, "Activ").each() if p.holes() == 1]) == rings
    assert ("B" in texts(top, "Metal1.pin")) == tap


@pytest.mark.parametrize("nf", [numpy.int64(3), numpy.int32(3), numpy.uint8(3)])
def test_nf_of_any_integer_type_draws_as_int(nf, tmp_path):
    ly, top = fet.sw_unit(nf, 2.0, name="unit")
    reference = fet.sw_unit(3, 2.0, name="unit")
    assert gds_bytes(ly, top, tmp_path / "a.gds") == gds_bytes(*reference, tmp_path / "b.gds")


@pytest.mark.parametrize("nf, words", [
    (numpy.int64(0),     ["nf = 0", "1..64"]),
    (numpy.int64(65),    ["nf = 65", "1..64"]),
    (numpy.float64(3.0), ["nf = np.float64(3.0)", "whole number"]),
    (numpy.bool_(True),  ["nf = np.True_", "whole number"]),
])
def test_nf_of_numpy_type_refused(nf, words):
    with pytest.raises(tech.RuleError) as e:
        fet.sw_unit(nf, 2.0)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


@pytest.mark.parametrize("name, words", [
    ("a" * 65,  ["65 characters", "more than 64"]),
    ("1x2",     ["'1x2'", "not an identifier"]),
    ("../../x", ["'../../x'", "not an identifier"]),
    ("",        ["''", "not an identifier"]),
    ("sw_ünit", ["'sw_ünit'", "not an identifier"]),
])
def test_cell_name_refused(name, words):
    with pytest.raises(tech.RuleError) as e:
        fet.sw_unit(3, 2.0, name=name)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


def test_cell_name_of_64_characters_accepted():
    ly, top = fet.sw_unit(3, 2.0, name="a" * 64)
    assert top.name == "a" * 64


# -- What is drawn -------------------------------------------------------------

@pytest.mark.parametrize("nf", [1, 3])
def test_draws_layers_ports_and_fingers(nf):
    wf, l = 2.0, 0.13
    ly, top = fet.sw_unit(nf, wf, l)
    assert top.name == f"sw_unit_{nf}x2"
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1", "pSD"):
        assert not region(top, layer).is_empty(), layer
    assert texts(top, "Metal2.pin") == {"D"}
    assert texts(top, "Metal1.pin") == {"S", "G", "B"}
    assert texts(top, "Metal2.text") == {"D"}
    assert texts(top, "Metal1.text") == {"S", "G", "B"}

    channels = region(top, "GatPoly") & region(top, "Activ")
    assert len(channels) == nf
    dbu = ly.dbu
    widths = sorted(p.bbox().height() * dbu for p in channels.each())
    lengths = {round(p.bbox().width() * dbu, 6) for p in channels.each()}
    assert lengths == {l}
    assert widths == pytest.approx([wf] * nf)
    assert sum(widths) == pytest.approx(nf * wf)
    assert fet.SwUnit(nf, wf, l).w == pytest.approx(nf * wf)


@pytest.mark.parametrize("nf", [1, 3])
def test_tie_ring_clears_the_device(nf):
    """The body ring's inner edge keeps TAP_GAP from every other Activ, GatPoly, Metal1 and Metal2 shape."""
    ly, top = fet.sw_unit(nf, 2.0)
    ring = outer_ring(top, "Activ")
    assert len(region(top, "Activ")) == 2  # the device's Activ and the ring
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    inside = hole.sized(-int(round(fet.TAP_GAP / ly.dbu)))
    device = region(top, "GatPoly") + region(top, "Metal2")
    device += region(top, "Activ") - kdb.Region(ring)
    device += region(top, "Metal1") - kdb.Region(outer_ring(top, "Metal1"))
    assert not device.is_empty()
    assert (device - inside).is_empty()


# -- Wiring --------------------------------------------------------------------

WIRING_NF = [1, 3, 12]


def drains(nf: int) -> int:
    return (nf + 1) // 2


def sources(nf: int) -> int:
    return nf // 2 + 1


@pytest.mark.parametrize("nf", WIRING_NF)
def test_metal2_over_the_activ_is_the_drain_pads_alone(nf):
    ly, top = fet.sw_unit(nf, 2.0)
    activ = device_activ(top)
    a = activ.bbox()
    pad_w = round(fet.M2_COL / ly.dbu)
    pad_h = round((tech.rule("V1.a") + 2 * tech.rule("V1.c1")) / ly.dbu)

    # one pad at the top of each drain column
    over = region(top, "Metal2") & activ
    assert over.count() == drains(nf)
    for p in over.each():
        b = p.bbox()
        assert p.is_box()
        assert (b.width(), b.height(), b.top) == (pad_w, pad_h, a.top)

    # no Metal2 below the pads, where the S columns run
    big = 100_000
    below = kdb.Region(kdb.Box(-big, -big, big, a.top - pad_h))
    assert (region(top, "Metal2") & below).is_empty()
    assert (region(top, "Metal2") & under_label(top, "Metal1", "S")).is_empty()


@pytest.mark.parametrize("nf", WIRING_NF)
def test_source_columns_carry_no_via1(nf):
    ly, top = fet.sw_unit(nf, 2.0)
    activ = device_activ(top)
    vias = region(top, "Via1")
    source = under_label(top, "Metal1", "S")
    assert (source & activ).count() == sources(nf)
    assert (vias & source).is_empty()

    # one Via1 per drain column, under its Metal2 pad
    columns = (region(top, "Metal1") & activ) - source
    assert columns.count() == drains(nf)
    for column in columns.each():
        assert vias.inside(kdb.Region(column)).count() == 1
    assert vias.count() == drains(nf)
    assert (vias - (region(top, "Metal2") & activ)).is_empty()


@pytest.mark.parametrize("nf", WIRING_NF)
def test_each_gate_finger_reaches_both_bars(nf):
    ly, top = fet.sw_unit(nf, 2.0)
    activ = device_activ(top)
    a = activ.bbox()
    lower, upper = gate_bars(top)
    assert lower.bbox().top == a.bottom
    assert upper.bbox().bottom == a.top

    channels = region(top, "GatPoly") & activ
    assert channels.count() == nf
    for channel in channels.each():
        finger = kdb.Region(channel)
        assert finger.interacting(kdb.Region(lower)).count() == 1
        assert finger.interacting(kdb.Region(upper)).count() == 1


@pytest.mark.parametrize("nf", WIRING_NF)
def test_each_bar_is_contacted_at_both_ends_under_metal1(nf):
    ly, top = fet.sw_unit(nf, 2.0)
    enclosure = round(tech.rule("Cnt.d") / ly.dbu)
    contacts = region(top, "Cont")
    metal1 = region(top, "Metal1")
    source = under_label(top, "Metal1", "S")

    # two contacts per bar, one at each end
    ends: list[kdb.Region] = [kdb.Region(), kdb.Region()]
    for bar in gate_bars(top):
        b = bar.bbox()
        on_bar = contacts.inside(kdb.Region(bar))
        assert on_bar.count() == 2
        left, right = sorted(on_bar.each(), key=lambda p: p.bbox().left)
        assert left.bbox().left - b.left == enclosure
        assert b.right - right.bbox().right == enclosure
        assert (on_bar - metal1).is_empty()
        assert (on_bar & source).is_empty()
        ends[0].insert(left)
        ends[1].insert(right)

    # each side's two ends under one side strap, the left one G
    straps = [metal1.interacting(side) for side in ends]
    assert [s.count() for s in straps] == [1, 1]
    assert (straps[0] ^ under_label(top, "Metal1", "G")).is_empty()
    assert (straps[0] & straps[1]).is_empty()
