# ==============================================================================
# test_swfet.py
# Tests of the switch FET generator's checks and drawing.
# ==============================================================================
from __future__ import annotations

import klayout.db as kdb
import numpy
import pytest

from arnside import tech
from arnside.draw import fet, swfet
from arnside.draw.common import write_gds

CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
PORT_METAL = {"D": "Metal3", "S": "Metal3", "G": "Metal2", "VDD": "Metal2", "VSS": "Metal1"}

# cells, nf, wf, rows: one and two columns, one and several rows
MATRICES = [(1, 3, 2.0, 1), (2, 3, 2.0, 1), (2, 3, 2.0, 2), (8, 3, 2.0, 4), (4, 12, 2.0, 4)]


# -- Helpers -------------------------------------------------------------------

def region(cell: kdb.Cell, layer: str) -> kdb.Region:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS[layer])
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def texts(cell: kdb.Cell, layer: str) -> dict[str, list[kdb.Point]]:
    ly = cell.layout()
    li = ly.find_layer(*tech.LAYERS[layer])
    out: dict[str, list[kdb.Point]] = {}
    if li is None:
        return out
    for s in cell.shapes(li).each():
        if s.is_text():
            d = s.text.trans.disp
            out.setdefault(s.text_string, []).append(kdb.Point(d.x, d.y))
    return out


def spot(p: kdb.Point) -> kdb.Region:
    return kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))


def one_text(cell: kdb.Cell, layer: str, name: str) -> kdb.Point:
    points = texts(cell, layer).get(name, [])
    assert len(points) == 1, (layer, name, points)
    return points[0]


def box_um(b: tuple[float, float, float, float]) -> kdb.Box:
    return kdb.Box(*(tech.dbu(v) for v in b))


def flood(cell: kdb.Cell, seed: kdb.Region) -> dict[str, kdb.Region]:
    """Metal1 to Metal3 and their vias joined to the Metal1 under a seed."""
    layers = {n: region(cell, n) for n in CONDUCTORS}
    net = {n: kdb.Region() for n in CONDUCTORS}
    net["Metal1"] = layers["Metal1"].interacting(seed)
    count = -1
    while count != sum(r.count() for r in net.values()):
        count = sum(r.count() for r in net.values())
        for a, b in zip(CONDUCTORS, CONDUCTORS[1:]):
            net[b] = (net[b] + layers[b].overlapping(net[a])).merged()
            net[a] = (net[a] + layers[a].overlapping(net[b])).merged()
    return net


def net_labels(cell: kdb.Cell, net: dict[str, kdb.Region]) -> set[str]:
    found = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        for name, points in texts(cell, f"{metal}.text").items():
            if any(not net[metal].interacting(spot(p)).is_empty() for p in points):
                found.add(name)
    return found


def gds_bytes(ly: kdb.Layout, top: kdb.Cell, path) -> bytes:
    write_gds(ly, top, path)
    return path.read_bytes()


# -- Refusals and limits -------------------------------------------------------

@pytest.mark.parametrize("cells, nf, wf, rows, l, words", [
    (0,    3,    2.0,    1,    0.13,  ["cells = 0", "1..64"]),
    (65,   3,    2.0,    1,    0.13,  ["cells = 65", "1..64"]),
    (4,    3,    2.0,    0,    0.13,  ["rows = 0", "1..4"]),
    (4,    3,    2.0,    5,    0.13,  ["rows = 5", "1..4"]),
    (4,    3,    2.0,    3,    0.13,  ["cells = 4", "rows = 3", "equal rows"]),
    (6,    3,    2.0,    2,    0.13,  ["3 columns", "more than 2"]),
    (2,    0,    2.0,    1,    0.13,  ["nf = 0", "1..64"]),
    (2,    65,   2.0,    1,    0.13,  ["nf = 65", "1..64"]),
    (2,    3,    0.445,  1,    0.13,  ["wf = 0.445", "M1.d"]),
    (2,    3,    10.005, 1,    0.13,  ["wf = 10.005", "at most 10 um"]),
    (2,    3,    2.0,    1,    0.132, ["l = 0.132", "5 nm drawing grid"]),
    (True, 3,    2.0,    1,    0.13,  ["cells = True", "whole number"]),
    (2,    3,    2.0,    True, 0.13,  ["rows = True", "whole number"]),
    (2,    True, 2.0,    1,    0.13,  ["nf = True", "whole number"]),
])
def test_refuses_out_of_rule(cells, nf, wf, rows, l, words):
    with pytest.raises(tech.RuleError) as e:
        swfet.swfet(cells, nf, wf, rows, l)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


@pytest.mark.parametrize("cells, rows", [(64, 32), (64, 64), (2, 1)])
def test_accepts_just_inside(cells, rows):
    p = swfet.check_params(cells, 1, 0.45, rows)
    assert (p.cells, p.rows, p.cols) == (cells, rows, cells // rows)


def test_numpy_integers_draw_as_int(tmp_path):
    ly, top = swfet.swfet(numpy.int64(2), numpy.int32(3), 2.0, numpy.uint8(2), name="sw")
    reference = swfet.swfet(2, 3, 2.0, 2, name="sw")
    assert gds_bytes(ly, top, tmp_path / "a.gds") == gds_bytes(*reference, tmp_path / "b.gds")


# -- What is drawn -------------------------------------------------------------

@pytest.mark.parametrize("cells, nf, rows", [(1, 12, 1), (2, 3, 2)])
def test_draws_cells_of_fingers(cells, nf, rows):
    wf, l = 2.0, 0.13
    ly, top = swfet.swfet(cells, nf, wf, rows, l)
    assert top.name == f"swfet_{cells}"
    channels = region(top, "GatPoly") & region(top, "Activ")
    assert channels.count() == cells * nf
    assert {p.bbox().width() for p in channels.each()} == {tech.dbu(l)}
    assert {p.bbox().height() for p in channels.each()} == {tech.dbu(wf)}
    assert swfet.Swfet(cells, nf, wf, rows, l).w == pytest.approx(cells * nf * wf)


@pytest.mark.parametrize("args", MATRICES)
def test_nwell_outer_box_is_the_isolbox(args):
    ly, top = swfet.swfet(*args)
    f = swfet.Floor(swfet.check_params(*args))
    wells = list(region(top, "NWell").each())
    assert len(wells) == 1 and wells[0].holes() == 1
    b = wells[0].bbox()
    assert b == box_um(f.nwell)
    assert (round(b.width() * ly.dbu, 6), round(b.height() * ly.dbu, 6)) == f.isolbox


@pytest.mark.parametrize("args", MATRICES)
def test_isolbox_text_lies_on_the_recognition_ring(args):
    ly, top = swfet.swfet(*args)
    f = swfet.Floor(swfet.check_params(*args))
    recog = list(region(top, "Recog.diode").each())
    assert len(recog) == 1 and recog[0].holes() == 1
    assert recog[0].bbox() == box_um(f.nwell)
    p = one_text(top, "TEXT", "isolbox")
    assert kdb.Region(recog[0]).interacting(spot(p)).count() == 1


@pytest.mark.parametrize("args", MATRICES)
def test_ports_are_on_metal_with_pin_shapes(args):
    ly, top = swfet.swfet(*args)
    for net, metal in PORT_METAL.items():
        p = one_text(top, f"{metal}.pin", net)
        assert one_text(top, f"{metal}.text", net) == p
        pins = region(top, f"{metal}.pin").interacting(spot(p))
        assert pins.count() == 1, net
        assert (pins - region(top, metal)).is_empty(), net
    pinned = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        pinned |= set(texts(top, f"{metal}.pin"))
    assert pinned == set(PORT_METAL)


@pytest.mark.parametrize("args", MATRICES)
def test_body_and_nwell_labels_sit_on_their_rings(args):
    ly, top = swfet.swfet(*args)
    f = swfet.Floor(swfet.check_params(*args))
    inset = swfet.NTAP_IN
    rings = {"body": f.body, "nwell": (f.nwell[0] + inset, f.nwell[1] + inset, f.nwell[2] - inset, f.nwell[3] - inset)}
    for net, outer in rings.items():
        metal = region(top, "Metal1").interacting(spot(one_text(top, "Metal1.text", net)))
        assert metal.count() == 1, net
        (ring,) = metal.each()
        assert ring.holes() == 1, net
        assert ring.bbox() == box_um(outer), net


# -- Gate exits ----------------------------------------------------------------

@pytest.mark.parametrize("args", MATRICES)
def test_gate_label_sits_on_its_cells_gate_exit(args):
    ly, top = swfet.swfet(*args)
    p = swfet.check_params(*args)
    f = swfet.Floor(p)
    metal1 = region(top, "Metal1")
    poly = region(top, "GatPoly")
    activ = region(top, "Activ")
    on_poly = region(top, "Cont") & poly
    assert set(n for n in texts(top, "Metal1.text") if n.startswith("gate")) == \
        {swfet.gate_net(k) for k in range(p.cells)}

    for r in range(p.rows):
        for c in range(p.cols):
            k = f.index(r, c)
            x, y = f.activ(r, c)
            cell = box_um((x, y, x + fet.width(p.nf, p.l), y + p.wf))

            # the Metal1 under the label reaches both bars' ends on the matrix's outer side
            exit = metal1.interacting(spot(one_text(top, "Metal1.text", swfet.gate_net(k))))
            assert exit.count() == 1, k
            contacts = on_poly.inside(exit)
            assert contacts.count() == 2, k
            for b in (q.bbox() for q in contacts.each()):
                assert (b.right < cell.left) if c == 0 else (b.left > cell.right), k

            # whose gate poly crosses this cell's Activ alone
            gates = poly.interacting(contacts)
            assert gates.count() == 1, k
            assert [q.bbox() for q in activ.interacting(gates).each()] == [cell], k


@pytest.mark.parametrize("args", MATRICES)
def test_gate_exits_touch_no_other_net(args):
    ly, top = swfet.swfet(*args)
    p = swfet.check_params(*args)
    nets = {}
    for k in range(p.cells):
        seed = spot(one_text(top, "Metal1.text", swfet.gate_net(k)))
        nets[k] = flood(top, seed)
        assert net_labels(top, nets[k]) == {swfet.gate_net(k)}
        assert not nets[k]["Metal2"].is_empty(), k
    for j in nets:
        for k in nets:
            if j < k:
                for layer in CONDUCTORS:
                    assert nets[j][layer].interacting(nets[k][layer]).is_empty(), (j, k, layer)
