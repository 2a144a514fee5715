# ==============================================================================
# test_rppd.py
# Tests of the rppd string generator's checks and drawing.
# ==============================================================================
from __future__ import annotations

import math

import klayout.db as kdb
import numpy
import pytest

from arnside import tech
from arnside.draw import rppd
from arnside.draw.common import write_gds


# -- Helpers -------------------------------------------------------------------

def bodies(cell: kdb.Cell) -> list[kdb.Box]:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS["PolyRes"])
    assert li is not None
    boxes = []
    for p in kdb.Region(cell.begin_shapes_rec(li)).merged().each():
        assert p.is_box()
        boxes.append(p.bbox())
    return sorted(boxes, key=lambda b: b.left)


def pin_boxes(cell: kdb.Cell) -> dict[str, kdb.Box]:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS["Metal1.pin"])
    out = {}
    shapes = list(cell.shapes(li).each())
    for t in (s for s in shapes if s.is_text()):
        p = t.text.trans.disp
        out[t.text_string] = next(s.box for s in shapes if s.is_box() and s.box.contains(kdb.Point(p.x, p.y)))
    return out


def gds_bytes(ly: kdb.Layout, top: kdb.Cell, path) -> bytes:
    write_gds(ly, top, path)
    return path.read_bytes()


# -- Refusals and limits -------------------------------------------------------

@pytest.mark.parametrize("kw, words", [
    (dict(r=5000.0, w=0.495),                    ["w = 0.495", "Rppd.a"]),
    (dict(r=5000.0, w=0.502),                    ["w = 0.502", "5 nm drawing grid"]),
    (dict(r=5000.0, w=10.005),                   ["w = 10.005", "at most 10 um"]),
    (dict(r=5000.0, w=math.inf),                 ["w = inf", "not a finite length"]),
    (dict(r=5000.0, nseg=0),                     ["nseg = 0", "1..64"]),
    (dict(r=5000.0, nseg=65),                    ["nseg = 65", "1..64"]),
    (dict(r=5000.0, nseg=2.0),                   ["nseg = 2.0", "whole number"]),
    (dict(r=0.0),                                ["r = 0.0", "positive resistance"]),
    (dict(r=-5000.0),                            ["r = -5000.0", "positive resistance"]),
    (dict(r=math.nan),                           ["r = nan", "positive resistance"]),
    (dict(r="5k"),                               ["r = '5k'", "positive resistance"]),
    (dict(r=True),                               ["r = True", "positive resistance"]),
    (dict(r=5000.0, nseg=True),                  ["nseg = True", "whole number"]),
    (dict(r=5000.0, nseg=numpy.int64(0)),        ["nseg = 0", "1..64"]),
    (dict(r=5000.0, nseg=numpy.int64(65)),       ["nseg = 65", "1..64"]),
    (dict(r=5000.0, nseg=numpy.float64(2.0)),    ["nseg = np.float64(2.0)", "whole number"]),
    (dict(r=5000.0, nseg=numpy.bool_(True)),     ["nseg = np.True_", "whole number"]),
    # 2 segments of w = 0.5: the contact ends alone are 2 x 140 Ohm = 280 Ohm
    (dict(r=280.0),                              ["r = 280", "no body length"]),
    (dict(r=279.9),                              ["r = 279.9", "no body length"]),
    # a body shorter than Rppd.e: 2 x (140 + 260 x 0.485 / 0.506) = 778 Ohm
    (dict(r=778.0),                              ["l = 0.485", "Rppd.e"]),
    # a body longer than the generator's 50 um: 1 segment of 50.005 um
    (dict(r=140 + 260 * 50.005 / 0.506, nseg=1), ["l = 50.005", "at most 50 um"]),
])
def test_rppd_string_refuses(kw, words):
    with pytest.raises(tech.RuleError) as e:
        rppd.rppd_string(**kw)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


@pytest.mark.parametrize("nseg, w, l, words", [
    (2,  0.5,   0.495, ["l = 0.495", "Rppd.e"]),
    (2,  0.5,   4.597, ["l = 4.597", "5 nm drawing grid"]),
    (2,  0.495, 4.595, ["w = 0.495", "Rppd.a"]),
    (0,  0.5,   4.595, ["nseg = 0"]),
    (65, 0.5,   4.595, ["nseg = 65"]),
])
def test_check_params_refuses(nseg, w, l, words):
    with pytest.raises(tech.RuleError) as e:
        rppd.check_params(nseg, w, l)
    for word in words:
        assert word in str(e.value), (word, str(e.value))


@pytest.mark.parametrize("nseg, w, l", [(1, 0.5, 0.5), (64, 0.5, 0.5), (2, 10.0, 50.0)])
def test_check_params_accepts_just_inside(nseg, w, l):
    rppd.check_params(nseg, w, l)


@pytest.mark.parametrize("nseg", [numpy.int64(2), numpy.int32(2), numpy.uint8(2)])
def test_nseg_of_any_integer_type_draws_as_int(nseg, tmp_path):
    ly, top = rppd.rppd_string(5000.0, nseg=nseg, name="string")
    reference = rppd.rppd_string(5000.0, nseg=2, name="string")
    assert gds_bytes(ly, top, tmp_path / "a.gds") == gds_bytes(*reference, tmp_path / "b.gds")
    rppd.check_params(nseg, 0.5, 4.595)


@pytest.mark.parametrize("name, words", [
    ("a" * 65,   ["65 characters", "more than 64"]),
    ("5k",       ["'5k'", "not an identifier"]),
    ("../../x",  ["'../../x'", "not an identifier"]),
    ("",         ["''", "not an identifier"]),
    ("rppd_5kΩ", ["'rppd_5kΩ'", "not an identifier"]),
])
def test_cell_name_refused(name, words):
    with pytest.raises(tech.RuleError) as e:
        rppd.rppd_string(5000.0, name=name)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


def test_cell_name_of_64_characters_accepted():
    ly, top = rppd.rppd_string(5000.0, name="a" * 64)
    assert top.name == "a" * 64


def test_default_name_is_an_identifier():
    ly, top = rppd.rppd_string(799.5)
    assert top.name == "rppd_799p5"


def test_shortest_body_is_drawn():
    # 2 x (140 + 260 x 0.505 / 0.506) = 798.9 Ohm -> l = 0.505 um, just above Rppd.e
    ly, top = rppd.rppd_string(799.0)
    assert [round(b.height() * ly.dbu, 6) for b in bodies(top)] == [0.505, 0.505]


# -- Hand numbers --------------------------------------------------------------

def test_5k_hand_numbers():
    # per segment: 2500 Ohm = 70e-6 / 0.5e-6 + 260 l / 0.506  ->  l = 2360 x 0.506 / 260 = 4.5929 -> 4.595 um
    assert rppd.segment_length(5000.0, 2, 0.5) == pytest.approx(4.595, abs=1e-9)
    assert rppd.segment_ohm(0.5, 4.595) == pytest.approx(140.0 + 260.0 * 4.595 / 0.506, rel=1e-12)
    assert 2 * rppd.segment_ohm(0.5, 4.595) == pytest.approx(5002.13, abs=0.01)
    # the kit's worst and best sheet resistance (res_wcs 286, res_bcs 234 Ohm/sq)
    assert rppd.segment_ohm(0.5, 4.595, rsh=286.0) > rppd.segment_ohm(0.5, 4.595) > rppd.segment_ohm(0.5, 4.595, 234.0)


# -- What is drawn -------------------------------------------------------------

def test_drawn_5k():
    ly, top = rppd.rppd_string(5000.0)
    assert top.name == "rppd_5000"
    b = bodies(top)
    assert len(b) == 2
    l = rppd.segment_length(5000.0, 2, 0.5)
    for box in b:
        assert box.height() * ly.dbu == pytest.approx(l, abs=1e-9)
        assert box.width() * ly.dbu == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("nseg", [1, 2, 3, 4])
def test_nseg_segments_drawn_and_ports_at_the_ends(nseg):
    ly, top = rppd.rppd_string(5000.0, nseg=nseg, name=f"r{nseg}")
    b = bodies(top)
    assert len(b) == nseg
    l = rppd.segment_length(5000.0, nseg, 0.5)
    assert {round(x.height() * ly.dbu, 6) for x in b} == {l}
    pins = pin_boxes(top)
    assert set(pins) == {"A", "B"}
    first, last = b[0], b[-1]
    # A below the first body; B at the last body's free end: top when nseg is odd, bottom when even
    assert first.left <= pins["A"].center().x <= first.right and pins["A"].top <= first.bottom
    assert last.left <= pins["B"].center().x <= last.right
    if nseg % 2:
        assert pins["B"].bottom >= last.top
    else:
        assert pins["B"].top <= last.bottom
