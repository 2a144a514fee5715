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
    assert texts(top, "Metal2.pin") == {"D", "S"}
    assert texts(top, "Metal1.pin") == {"G", "B"}
    assert texts(top, "Metal2.text") == {"D", "S"}
    assert texts(top, "Metal1.text") == {"G", "B"}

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
