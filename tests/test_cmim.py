# ==============================================================================
# test_cmim.py
# Tests of the MIM capacitor generator's checks and drawing.
# ==============================================================================
from __future__ import annotations

import math

import klayout.db as kdb
import numpy
import pytest

from arnside import build, netlist, tech
from arnside.draw import cmim
from arnside.draw.common import write_gds


# -- Helpers -------------------------------------------------------------------

def region(cell: kdb.Cell, layer: str) -> kdb.Region:
    ly = cell.layout()
    index = ly.find_layer(*tech.LAYERS[layer])
    assert index is not None, layer
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def um(box: kdb.Box, dbu: float = tech.DBU) -> tuple[float, ...]:
    return tuple(round(v * dbu, 6) for v in (box.left, box.bottom, box.right, box.top))


def labels(cell: kdb.Cell, layer: str) -> dict[str, kdb.Point]:
    ly = cell.layout()
    index = ly.find_layer(*tech.LAYERS[layer])
    assert index is not None, layer
    return {s.text_string: s.text.trans.disp.to_p() for s in cell.shapes(index).each() if s.is_text()}


def pins(cell: kdb.Cell, layer: str) -> dict[str, kdb.Box]:
    """Each label of the pin layer with the pin box under it."""
    ly = cell.layout()
    shapes = list(cell.shapes(ly.find_layer(*tech.LAYERS[layer])).each())
    out = {}
    for text in (s for s in shapes if s.is_text()):
        point = text.text.trans.disp.to_p()
        out[text.text_string] = next(s.box for s in shapes if s.is_box() and s.box.contains(point))
    return out


def gds_bytes(ly: kdb.Layout, top: kdb.Cell, path) -> bytes:
    write_gds(ly, top, path)
    return path.read_bytes()


# -- Refusals and limits -------------------------------------------------------

# c of the smallest and largest squares, as the model gives them
C_SMALLEST = cmim.capacitance(1.145, 1.145)                 # 2.1497 fF, 1.311 um2 (1.14 x 1.14 is under MIM.f)
C_LARGEST  = cmim.capacitance(75.0, 75.0)                   # 8449.5 fF, 5625 um2


@pytest.mark.parametrize("kw, words", [
    # MIM.a, min. width, either side
    (dict(w=1.135, l=2.0),                       ["w = 1.135 um", "MIM.a", "1.14 um", "section 6.11"]),
    (dict(w=2.0, l=1.135),                       ["l = 1.135 um", "MIM.a"]),
    # MIM.f, min. area
    (dict(w=1.14, l=1.14),                       ["1.2996 um2", "MIM.f", "1.3 um2"]),
    # MIM.g, max. area, both orders
    (dict(w=75.0, l=75.005),                     ["75 x 75.005 um", "MIM.g", "5625 um2"]),
    (dict(w=75.005, l=75.0),                     ["75.005 x 75 um", "MIM.g"]),
    # the kit's cmim range, either side
    (dict(w=1.14, l=1000.005),                   ["l = 1000 um", "cmim_maxLW"]),
    (dict(w=1000.005, l=1.14),                   ["w = 1000 um", "cmim_maxLW"]),
    # the drawing grid
    (dict(w=10.002, l=10.0),                     ["w = 10.002 um", "5 nm drawing grid"]),
    (dict(w=10.0, l=10.001),                     ["l = 10.001 um", "5 nm drawing grid"]),
    (dict(w=math.nan, l=10.0),                   ["w = nan", "not a finite length"]),
    (dict(w=10.0, l=math.inf),                   ["l = inf", "not a finite length"]),
    (dict(w=True, l=10.0),                       ["w = True", "not a finite length"]),
    (dict(w="10", l=10.0),                       ["w = '10'", "not a finite length"]),
    # c through its square
    (dict(c=cmim.capacitance(1.14, 1.14)),       ["c = 2.1318 fF", "square of 1.14 um", "MIM.f"]),
    (dict(c=cmim.capacitance(1.135, 1.135)),     ["square of 1.135 um", "MIM.a"]),
    (dict(c=1.0),                                ["c = 1 fF", "square of 0.765 um", "MIM.a"]),
    (dict(c=cmim.capacitance(75.005, 75.005)),   ["square of 75.005 um", "MIM.g"]),
    (dict(c=0.0),                                ["c = 0.0", "not a positive capacitance"]),
    (dict(c=-200.0),                             ["c = -200.0", "not a positive capacitance"]),
    (dict(c=math.nan),                           ["c = nan", "not a positive capacitance"]),
    (dict(c=math.inf),                           ["c = inf", "not a positive capacitance"]),
    (dict(c="200f"),                             ["c = '200f'", "not a positive capacitance"]),
    (dict(c=True),                               ["c = True", "not a positive capacitance"]),
    # mixes of c, w and l
    (dict(c=200.0, w=10.0),                      ["c = 200 fF is given with w or l"]),
    (dict(c=200.0, l=10.0),                      ["c = 200 fF is given with w or l"]),
    (dict(c=200.0, w=10.0, l=10.0),              ["c = 200 fF is given with w or l"]),
    (dict(),                                     ["neither c nor w and l is given"]),
    (dict(w=10.0),                               ["w is given without l"]),
    (dict(l=10.0),                               ["l is given without w"]),
])
def test_cmim_refuses(kw, words):
    with pytest.raises(tech.RuleError) as e:
        cmim.cmim(**kw)
    for word in words:
        assert word in str(e.value), (word, str(e.value))


@pytest.mark.parametrize("kw, size", [
    (dict(w=1.14, l=1.145),                      (1.14, 1.145)),     # MIM.a and MIM.f
    (dict(w=1.145, l=1.14),                      (1.145, 1.14)),
    (dict(w=75.0, l=75.0),                       (75.0, 75.0)),      # MIM.g
    (dict(w=1.14, l=1000.0),                     (1.14, 1000.0)),    # cmim_maxLW
    (dict(w=1000.0, l=1.14),                     (1000.0, 1.14)),
    (dict(c=C_SMALLEST),                         (1.145, 1.145)),
    (dict(c=C_LARGEST),                          (75.0, 75.0)),
    (dict(w=numpy.float64(10.0), l=numpy.int64(20)), (10.0, 20.0)),
])
def test_cmim_builds_at_each_rule(kw, size):
    ly, top = cmim.cmim(**kw, name="cap")
    mims = [um(p.bbox()) for p in region(top, "MIM").each()]
    assert mims == [(0.0, 0.0, *size)]


@pytest.mark.parametrize("name, words", [
    ("a" * 65,     ["65 characters", "more than 64"]),
    ("200f",       ["'200f'", "not an identifier"]),
    ("../../x",    ["'../../x'", "not an identifier"]),
])
def test_cell_name_refused(name, words):
    with pytest.raises(tech.RuleError) as e:
        cmim.cmim(c=200.0, name=name)
    for word in words:
        assert word in str(e.value), (word, str(e.value))


@pytest.mark.parametrize("kw, name", [
    (dict(c=200.0),          "cmim_200f"),
    (dict(c=12.5),           "cmim_12p5f"),
    (dict(w=10.0, l=20.5),   "cmim_10x20p5"),
])
def test_default_names(kw, name):
    ly, top = cmim.cmim(**kw)
    assert top.name == name


# -- The square of c -----------------------------------------------------------

def test_200f_hand_numbers():
    # 1.5 s2 + 0.16 s = 200 fF -> s = 11.4938 um -> 11.495 um (200.042 fF; 11.490 um gives 199.869 fF)
    assert cmim.square_side(200.0) == 11.495
    assert cmim.capacitance(11.495, 11.495) == pytest.approx(1.5 * 11.495 ** 2 + 0.04 * 4 * 11.495, rel=1e-12)
    assert cmim.capacitance(11.495, 11.495) == pytest.approx(200.0417, abs=1e-4)
    # the kit's corners scale the area term only (cap_wcs and cap_bcs)
    assert cmim.capacitance(11.495, 11.495, carea=1.65) == pytest.approx(219.8619, abs=1e-4)


@pytest.mark.parametrize("c", [C_SMALLEST, 10.0, 99.9, 200.0, 200.1, 1000.0, 5000.0, C_LARGEST])
def test_square_of_c_is_within_one_grid_step(c):
    w, l = cmim.plate(c=c)
    assert w == l and tech.on_grid(w)
    step = cmim.capacitance(w + tech.GRID, w + tech.GRID) - cmim.capacitance(w, w)
    assert abs(cmim.capacitance(w, w) - c) <= step / 2 + 1e-9
    # neither neighbour is nearer
    for other in (w - tech.GRID, w + tech.GRID):
        assert abs(cmim.capacitance(other, other) - c) >= abs(cmim.capacitance(w, w) - c) - 1e-9


def test_drawn_square_of_200f():
    ly, top = cmim.cmim(c=200.0)
    area = region(top, "MIM").area() * tech.DBU ** 2
    side = math.sqrt(area)
    step = cmim.capacitance(side + tech.GRID, side + tech.GRID) - cmim.capacitance(side, side)
    assert abs(cmim.CAREA * area + cmim.CPERIM * 4 * side - 200.0) <= step


# -- What is drawn -------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(11.495, 11.495), (1.14, 1.145), (1.5, 1.5), (1.64, 30.0), (40.0, 7.0)])
def test_plates_cuts_and_enclosures(w, l):
    ly, top = cmim.cmim(w=w, l=l, name="cap")
    mim = region(top, "MIM")
    metal5 = region(top, "Metal5")
    metal1 = region(top, "TopMetal1")
    cuts = region(top, "Vmim")
    assert mim.count() == metal5.count() == metal1.count() == 1

    # Metal5 beyond the MIM by MIM.c
    assert um(metal5.bbox()) == (-0.6, -0.6, round(w + 0.6, 6), round(l + 0.6, 6))

    # TopMetal1 over the MIM, at least TM1.a wide
    top_box = metal1.bbox()
    assert (top_box.width() * tech.DBU >= 1.64 - 1e-9) and (top_box.height() * tech.DBU >= 1.64 - 1e-9)
    assert (mim - metal1).is_empty()
    assert (metal1 - metal5).is_empty()

    # cuts of TV1.a, TV1.b apart, inside MIM by MIM.d and TopMetal1 by TV1.d
    assert cuts.count() >= 1
    assert all(p.is_box() and p.bbox().width() == p.bbox().height() == 420 for p in cuts.each())
    assert cuts.space_check(420).is_empty()
    assert (cuts - mim.sized(-360)).is_empty()
    assert (cuts - metal1.sized(-420)).is_empty()

    # on the grid
    for layer in ("MIM", "Metal5", "TopMetal1", "Vmim"):
        for p in region(top, layer).each():
            assert all(v % 5 == 0 for point in p.each_point_hull() for v in (point.x, point.y)), layer


def test_ports_on_their_plates():
    ly, top = cmim.cmim(c=200.0)
    mim = region(top, "MIM")

    # T: the whole TopMetal1 plate, pin and text
    t_pins = pins(top, "TopMetal1.pin")
    assert set(t_pins) == {"T"}
    assert t_pins["T"] == region(top, "TopMetal1").bbox()
    text = labels(top, "TopMetal1.text")
    assert set(text) == {"T"} and t_pins["T"].contains(text["T"]) and mim.bbox().contains(text["T"])

    # B: Metal5 below the MIM, where Metal5 is no plate
    b_pins = pins(top, "Metal5.pin")
    assert set(b_pins) == {"B"}
    assert um(b_pins["B"]) == (-0.6, -0.6, 12.095, 0.0)
    point = labels(top, "Metal5.text")["B"]
    assert region(top, "Metal5").interacting(kdb.Region(kdb.Box(point, point).enlarged(1))).count() == 1
    assert not mim.bbox().contains(point)

    # boundary
    assert um(region(top, "prBoundary").bbox()) == um(top.bbox())


def test_layers_present():
    ly, top = cmim.cmim(c=200.0)
    drawn = {(info.layer, info.datatype) for info in (ly.get_info(i) for i in ly.layer_indexes())
             if not top.bbox_per_layer(ly.find_layer(info)).empty()}
    names = ("MIM", "Metal5", "Metal5.pin", "Metal5.text", "TopMetal1", "TopMetal1.pin", "TopMetal1.text", "Vmim",
             "prBoundary")
    assert drawn == {tech.LAYERS[name] for name in names}


def test_same_inputs_same_bytes(tmp_path):
    a = gds_bytes(*cmim.cmim(c=200.0), tmp_path / "a.gds")
    b = gds_bytes(*cmim.cmim(w=11.495, l=11.495, name="cmim_200f"), tmp_path / "b.gds")
    assert a == b


# -- Named cell and netlist ----------------------------------------------------

def test_named_cell_is_200f(tmp_path):
    ly, top = build.CELLS["cmim_200f"].make("cmim_200f")
    assert top.name == "cmim_200f"
    assert [um(p.bbox()) for p in region(top, "MIM").each()] == [(0.0, 0.0, 11.495, 11.495)]
    assert um(top.bbox()) == (-0.6, -0.6, 12.095, 12.095)


def test_devices_follow_the_drawing():
    assert netlist.cmim_devices(c=200.0) == [
        netlist.Device("C1", "cap_cmim", ("T", "B"), (("w", "11.495e-6"), ("l", "11.495e-6"), ("m", "1")))]
    assert netlist.cmim_devices(w=10.0, l=20.5)[0].values == (("w", "10e-6"), ("l", "20.5e-6"), ("m", "1"))
    with pytest.raises(tech.RuleError, match="MIM.a"):
        netlist.cmim_devices(w=1.135, l=2.0)


# -- Size route ----------------------------------------------------------------

# A size that no named cell has. kpex and the project's LVS stand-in take no cap_cmim, so the test reads the
# route's GDS and netlist.
def test_size_route_writes_the_plate_and_its_device(monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(tmp_path)
    assert build.main(["cmim", "w=10", "l=20.5", "--out", "."]) == 0
    assert capsys.readouterr().err == ""
    assert sorted(p.name for p in tmp_path.iterdir()) == ["cmim_10x20p5.gds", "cmim_10x20p5.sch", "cmim_10x20p5.spice", "cmim_10x20p5.sym"]

    # layout
    ly = kdb.Layout()
    ly.read(str(tmp_path / "cmim_10x20p5.gds"))
    assert [c.name for c in ly.top_cells()] == ["cmim_10x20p5"]
    assert [um(p.bbox()) for p in region(ly.top_cell(), "MIM").each()] == [(0.0, 0.0, 10.0, 20.5)]

    # netlist, top plate first
    lines = [line for line in (tmp_path / "cmim_10x20p5.spice").read_text().splitlines() if not line.startswith("*")]
    assert lines == [".subckt cmim_10x20p5 T B", "XC1 T B cap_cmim w=10e-6 l=20.5e-6 m=1", ".ends"]
