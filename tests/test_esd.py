# ==============================================================================
# test_esd.py
# Tests of the stacked-diode ESD string and its test structure.
# ==============================================================================
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, lvs, netlist, pex, schematic, tech
from arnside.checks import rings
from arnside.draw import esd
from arnside.draw.common import write_gds

ROOT    = Path(__file__).resolve().parent.parent
XSCHEM  = ROOT / "xschem"
KPEX    = ROOT / "build" / "venv312" / "bin" / "kpex"
NO_KPEX = "build/venv312/bin/kpex is absent, so no size is extracted; make setup-kpex installs it"


# -- Helpers -------------------------------------------------------------------

def need_kpex() -> None:
    """A missing kpex fails the test with its make target."""
    if not KPEX.is_file():
        pytest.fail(NO_KPEX, pytrace=False)


def region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = ly.find_layer(*tech.LAYERS[name])
    assert index is not None, name
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def cathodes(ly: kdb.Layout, top: kdb.Cell) -> list[kdb.Polygon]:
    """The n+ stripes in the isolated p-wells, under the ESD recognition."""
    n_activ = region(ly, top, "Activ") - region(ly, top, "pSD")
    stripes = (n_activ & region(ly, top, "Recog.esd")) - region(ly, top, "NWell")
    return list(stripes.each())


def run_build(monkeypatch, capsys, folder: Path, words: str) -> tuple[int, str, str]:
    monkeypatch.chdir(folder)
    code = build.main(words.split())
    out, err = capsys.readouterr()
    return code, out, err


Element = tuple[str, tuple[str, ...], str]


def elements(text: str, model: str) -> list[Element]:
    """Name, nets and model of each element of the model, continuation lines joined."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = [w for w in line.split() if "=" not in w]
        if len(words) > 2 and words[-1] == model and not line.startswith("*"):
            found.append((words[0], tuple(words[1:-1]), words[-1]))
    return found


def chains(diodes: list[tuple[str, str]], start: str) -> list[list[str]]:
    """Every path of diodes, anode to cathode, from the port start to the next port."""
    paths = [[start]]
    done = []
    while paths:
        path = paths.pop()
        ahead = [c for a, c in diodes if a == path[-1]]
        if not ahead or (len(path) > 1 and path[-1] in ("ANT", "VSS")):
            done.append(path)
            continue
        for cathode in ahead:
            assert cathode not in path, path
            paths.append(path + [cathode])
    return done


def extracted(cell: str) -> Path:
    path = ROOT / "build" / "pex" / cell / f"{cell}__{cell}" / f"{cell}_extracted.cir"
    assert path.is_file(), f"{path} is absent; make pex writes it"
    return path


# -- Refusals ------------------------------------------------------------------

LIMITS = [
    # (at, past, words in the refusal)
    ((3, 58.3),  (3, 58.2),   ["perimeter = 58.2 um", "43.7 um of junction perimeter per ampere",
                               "2 kV (1.333 A)", "at least 58.3 um"]),
    ((3, 58.3),  (2, 58.3),   ["k = 2 ", "below 3 diodes"]),
    ((8, 58.3),  (9, 58.3),   ["k = 9 ", "at most 8"]),
    ((3, 200.0), (3, 200.01), ["perimeter = 200.01 um", "at most 200 um"]),
]


@pytest.mark.parametrize("at, past, words", LIMITS, ids=["perimeter low", "k low", "k high", "perimeter high"])
def test_value_past_each_rule_is_refused(at, past, words):
    ly, top = esd.esd(*at)
    assert len(cathodes(ly, top)) == 2 * at[0]
    with pytest.raises(tech.RuleError) as refused:
        esd.esd(*past)
    for word in words:
        assert word in str(refused.value) + " ", (word, str(refused.value))


@pytest.mark.parametrize("k, perimeter, words", [
    (3.0,   60.0,          ["k = 3.0", "whole number"]),
    (True,  60.0,          ["k = True", "whole number"]),
    ("4",   60.0,          ["k = '4'", "whole number"]),
    (4,     float("nan"),  ["perimeter = nan", "finite length"]),
    (4,     float("inf"),  ["perimeter = inf", "finite length"]),
    (4,     "60",          ["perimeter = '60'", "finite length"]),
    (4,     True,          ["perimeter = True", "finite length"]),
])
def test_garbled_values_are_refused(k, perimeter, words):
    with pytest.raises(tech.RuleError) as refused:
        esd.check_params(k, perimeter)
    for word in words:
        assert word in str(refused.value), (word, str(refused.value))


@pytest.mark.parametrize("words, expected", [
    ("esd k=2 perimeter=60",       ["arnside.build: esd: k = 2 "]),
    ("esd k=4 perimeter=58.2",     ["arnside.build: esd: perimeter = 58.2 um"]),
    ("esd k=4 perimeter=sixty",    ["perimeter = 'sixty'", "not a finite number"]),
    ("esd k=4.5 perimeter=60",     ["k = '4.5'", "not a whole number"]),
    ("esd k=4",                    ["the key perimeter is missing"]),
])
def test_size_route_refuses_and_writes_nothing(monkeypatch, capsys, tmp_path, words, expected):
    code, out, err = run_build(monkeypatch, capsys, tmp_path, words)
    assert (code, out) == (2, "") and err.count("\n") == 1, err
    for word in expected:
        assert word in err, (word, err)
    assert not list(tmp_path.iterdir())


# -- Geometry ------------------------------------------------------------------

@pytest.mark.parametrize("k, perimeter", [(3, 58.3), (4, 58.3), (4, 61.234), (5, 90.0)])
def test_drawn_perimeter_per_diode_is_at_least_the_asked(k, perimeter):
    ly, top = esd.esd(k, perimeter)
    stripes = cathodes(ly, top)
    assert len(stripes) == 2 * k
    for stripe in stripes:
        drawn = stripe.perimeter() * tech.DBU
        assert perimeter - 1e-9 <= drawn < perimeter + 2 * 2 * tech.GRID, (drawn, perimeter)
    assert esd.check_params(k, perimeter).drawn_perimeter == pytest.approx(stripes[0].perimeter() * tech.DBU)


@pytest.mark.parametrize("k", [3, 4, 6])
def test_wells_are_two_k(k):
    ly, top = esd.esd(k, 58.3)
    assert region(ly, top, "nBuLay").count() == 2 * k
    assert region(ly, top, "Recog.esd").count() == 2 * k
    isolbox = [s for s in top.shapes(ly.find_layer(*tech.LAYERS["TEXT"])).each() if s.is_text()]
    assert [s.text_string for s in isolbox] == ["isolbox"] * (2 * k)


# -- Anti-parallel order -------------------------------------------------------

def test_device_list_stacks_run_antiparallel():
    p = esd.check_params(4, 58.3)
    diodes = [d for d in netlist.esd_devices(p) if d.model == netlist.ESD]
    assert len(diodes) == 8

    # terminals: NWell, anode, cathode
    pairs = [(d.nets[1], d.nets[2]) for d in diodes]
    assert [d.nets[0] for d in diodes] == [f"nwell_{d.name[1:]}" for d in diodes]
    assert sorted(map(tuple, chains(pairs, "ANT"))) == [("ANT", "p1", "p2", "p3", "VSS")]
    assert sorted(map(tuple, chains(pairs, "VSS"))) == [("VSS", "n1", "n2", "n3", "ANT")]


@pytest.mark.parametrize("cell", ["esd_ant", "esd_test"])
def test_extracted_diodes_run_antiparallel(cell):
    text = extracted(cell).read_text()
    diodes = elements(text, netlist.ESD)
    assert len(diodes) == 8, diodes

    # C B E: the well's NWell, the anode, the cathode
    pairs = [(nets[1], nets[2]) for _, nets, _ in diodes]
    assert [len(nets) for _, nets, _ in diodes] == [3] * 8
    assert all(nets[0].startswith("nwell_") for _, nets, _ in diodes)
    assert [len(p) for p in chains(pairs, "ANT")] == [5]
    assert [len(p) for p in chains(pairs, "VSS")] == [5]
    assert chains(pairs, "ANT")[0][-1] == "VSS" and chains(pairs, "VSS")[0][-1] == "ANT"


@pytest.mark.parametrize("cell", ["esd_ant", "esd_test"])
def test_extraction_keeps_the_two_vss_pieces_apart(cell):
    text = extracted(cell).read_text()

    # the substrate piece holds every isolbox's Bn and no diode terminal
    boxes = elements(text, netlist.ISOLBOX)
    assert len(boxes) == 8 and {nets[2] for _, nets, _ in boxes} == {"VSS$1"}
    terminals = {net for _, nets, _ in elements(text, netlist.ESD) for net in nets}
    assert "VSS" in terminals and "VSS$1" not in terminals


# -- Named cells and views -----------------------------------------------------

@pytest.mark.parametrize("cell", ["esd_ant", "esd_test"])
def test_committed_views_are_what_the_generator_writes(cell, tmp_path):
    assert schematic.main([cell, str(tmp_path)]) == 0
    views = sorted(p.name for p in tmp_path.iterdir())
    assert views == sorted([f"{cell}.sch", f"{cell}.sym", schematic.ESD_SYMBOL])
    for view in views:
        assert (tmp_path / view).read_bytes() == (XSCHEM / view).read_bytes(), \
            f"xschem/{view} differs from what arnside.schematic writes; make schematics"


def test_named_cell_is_the_size_routes_and_xschems(monkeypatch, capsys, tmp_path):
    reference = ROOT / "build" / "netlist" / "esd_ant.spice"
    assert reference.is_file(), f"{reference} is absent; make views writes it from xschem/esd_ant.sch"
    code, _, err = run_build(monkeypatch, capsys, tmp_path, "esd k=4 perimeter=58.3 name=esd_ant --out .")
    assert (code, err) == (0, ""), err

    ours = sorted(elements((tmp_path / "esd_ant.spice").read_text(), netlist.ESD))
    theirs = sorted(elements(reference.read_text(), netlist.ESD))
    assert ours == theirs and len(ours) == 8
    # the cell's lines, then the diode's subcircuit, which both copy from models/esd.lib
    body = [line for line in (tmp_path / "esd_ant.spice").read_text().splitlines() if line[:1] in ("X", ".")]
    assert body == [line for line in reference.read_text().splitlines() if line[:1] in ("X", ".")]
    assert body[-2:] == [".subckt idiodevss_2kv nwell anode cathode area=35 perimeter=58.08", ".ends idiodevss_2kv"]

    ly, top = build.CELLS["esd_ant"].make("esd_ant")
    write_gds(ly, top, tmp_path / "named.gds")
    assert (tmp_path / "esd_ant.gds").read_bytes() == (tmp_path / "named.gds").read_bytes()


def test_ports_on_metal_in_the_top_cell():
    ly, top = esd.esd(4, 58.3, name="esd_ant")
    found = {}
    for name in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(ly.find_layer(*tech.LAYERS[f"{name}.pin"])).each():
            if shape.is_text():
                found.setdefault(shape.text_string, set()).add(name)
    assert found == {"ANT": {"Metal3"}, "VSS": {"Metal1", "Metal3"}, "VDD": {"Metal2"}}


def test_test_structure_ports_are_on_topmetal2():
    ly, top = esd.esd_test(4, 58.3, name="esd_test")
    pins = region(ly, top, "TopMetal2.pin")
    metal = region(ly, top, "TopMetal2")
    names = []
    for shape in top.shapes(ly.find_layer(*tech.LAYERS["TopMetal2.text"])).each():
        names.append(shape.text_string)
        assert metal.interacting(kdb.Region(shape.bbox().enlarged(1, 1))).count() == 1
    assert sorted(names) == ["ANT", "G", "RF2", "VDD", "VSS", "VSS"]
    assert pins.count() == 6 and (pins - metal).is_empty()
    assert [p[0] for p in netlist.ESD_TEST_PORTS] == ["ANT", "RF2", "G", "VSS", "VDD"]


# -- Guard rings ---------------------------------------------------------------

def test_rings_check_finds_two_k_closed_wells(tmp_path, capsys):
    ly, top = esd.esd(3, 58.3, name="esd_k3")
    write_gds(ly, top, tmp_path / "esd_k3.gds")
    assert rings.main([str(tmp_path / "esd_k3.gds")]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    assert out.splitlines() == [f"esd_k3 well {n}: body and nwell rings closed around 1 device" for n in range(1, 7)]


def test_rings_check_opens_on_a_cut_anode_ring(tmp_path, capsys):
    ly, top = esd.esd(3, 58.3, name="esd_k3")
    f = esd.Floor(esd.check_params(3, 58.3))
    a = f.anode(1, 0)
    cut = kdb.Region(kdb.Box(tech.dbu(a[0] - 0.1), tech.dbu(a[1] + 5.0), tech.dbu(a[0] + esd.ANODE_W + 0.1),
                             tech.dbu(a[1] + 5.5)))
    index = ly.find_layer(*tech.LAYERS["Activ"])
    kept = kdb.Region(top.shapes(index)) - cut
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    write_gds(ly, top, tmp_path / "esd_k3.gds")
    assert rings.main([str(tmp_path / "esd_k3.gds")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line for line in out if "open" in line] == [
        f"guard ring open: esd_k3 body at ({a[0] + esd.ANODE_W / 2:.3f}, {a[1] + 5.25:.3f})"]


def test_rings_check_misses_a_cathode_through_the_anode_ring(tmp_path, capsys):
    ly, top = esd.esd(3, 58.3, name="esd_k3")
    f = esd.Floor(esd.check_params(3, 58.3))
    s, a = f.stripe(0, 2), f.anode(0, 2)

    # the stripe stretched across the anode ring's lower side, into the gap before the NWell ring
    index = ly.find_layer(*tech.LAYERS["Activ"])
    top.shapes(index).insert(kdb.Box(tech.dbu(s[0]), tech.dbu(a[1] - 0.3), tech.dbu(s[2]), tech.dbu(s[1])))
    write_gds(ly, top, tmp_path / "esd_k3.gds")
    assert rings.main([str(tmp_path / "esd_k3.gds")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len([line for line in out if "closed" in line]) == 5
    (line,) = [line for line in out if "closed" not in line]
    assert re.fullmatch(r"guard ring (open|misses a device): esd_k3 body at \(-?\d+\.\d{3}, -?\d+\.\d{3}\)", line), line


# -- LVS stand-in --------------------------------------------------------------

def test_lvs_joins_the_pieces_only_when_told(capsys):
    layout, reference = extracted("esd_ant"), ROOT / "build" / "netlist" / "esd_ant.spice"
    assert reference.is_file(), f"{reference} is absent; make views writes it"
    assert lvs.main(["esd_ant", str(layout), str(reference), "--joined", "VSS"]) == 0
    assert capsys.readouterr().out == "lvs esd_ant: match, 24 devices, 17 nets\n"
    assert lvs.main(["esd_ant", str(layout), str(reference)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "lvs esd_ant: mismatch"


def test_lvs_refuses_a_joined_port_the_layout_lacks(capsys):
    layout, reference = extracted("esd_ant"), ROOT / "build" / "netlist" / "esd_ant.spice"
    assert lvs.main(["esd_ant", str(layout), str(reference), "--joined", "GND"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and "the joined port GND is no net of the layout" in err


@pytest.mark.parametrize("old, new", [
    ("XDp2 nwell_p2 p1 p2 ", "XDp2 nwell_p2 p2 p1 "),           # anode and cathode swapped
    ("XDn1 nwell_n1 VSS n1 ", "XDn1 VSS nwell_n1 n1 "),         # NWell and anode swapped
])
def test_lvs_finds_a_diode_turned_round(tmp_path, capsys, old, new):
    layout, reference = extracted("esd_ant"), ROOT / "build" / "netlist" / "esd_ant.spice"
    text = reference.read_text()
    assert old in text
    (tmp_path / "esd_ant.spice").write_text(text.replace(old, new))
    assert lvs.main(["esd_ant", str(layout), str(tmp_path / "esd_ant.spice"), "--joined", "VSS"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "lvs esd_ant: mismatch"


# -- kpex's netlist ------------------------------------------------------------

def test_kept_esd_diode_becomes_a_subcircuit_call():
    line = "Q$136 nwell_p1 ANT p1.P0.Metal1 idiodevss_2kv m=1"
    assert pex.call_unmapped(line) == "X" + line
    assert pex.call_unmapped("Q$1 c b e npn13G2 we=0.07u") == "Q$1 c b e npn13G2 we=0.07u"
    assert pex.call_unmapped("* Unmapped LVS device: idiodevss_2kv") == "* Unmapped LVS device: idiodevss_2kv"


def test_another_unmapped_class_is_refused():
    with pytest.raises(pex.PexError, match="no model for the device class diodevdd_2kv"):
        pex.call_unmapped("* Unmapped LVS device: diodevdd_2kv")


def test_further_pieces_of_a_joined_port_join_it():
    text = (".subckt esd_ant ANT VSS VDD p1 VSS$1\n"
            "X$1 ANT nwell_p1 VSS$1 isolbox w=4e-05 l=1.3e-05\n"
            "Q$2 nwell_p1 ANT p1.P0.Metal1 idiodevss_2kv m=1\n"
            "C1 VSS$1.P0.Metal1 VSS 1f\n"
            ".ends esd_ant\n")
    out, summary = pex.restrict_ports(text, "esd_ant", ["ANT", "VSS", "VDD"], ("VSS",))
    assert summary.pieces == ["VSS$1"] and summary.joined == []
    assert summary.devices == {"isolbox": 1, "idiodevss_2kv": 1}
    assert out.splitlines() == [".subckt esd_ant ANT VSS VDD",
                                "X$1 ANT nwell_p1 VSS isolbox w=4e-05 l=1.3e-05",
                                "XQ$2 nwell_p1 ANT p1.P0.Metal1 idiodevss_2kv m=1",
                                "C1 VSS.P0.Metal1 VSS 1f",
                                ".ends esd_ant"]

    # not told, the piece stays a net of its own
    out, summary = pex.restrict_ports(text, "esd_ant", ["ANT", "VSS", "VDD"])
    assert summary.pieces == [] and "VSS$1 isolbox" in out


# -- Size route through kpex ---------------------------------------------------

def test_missing_kpex_fails_naming_its_make_target(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "KPEX", tmp_path / "kpex")
    with pytest.raises(pytest.fail.Exception, match="kpex is absent.*make setup-kpex"):
        need_kpex()


@pytest.mark.slow
def test_built_size_matches_its_netlist_in_lvs(monkeypatch, capsys, tmp_path):
    need_kpex()
    name = "esd_3_70"
    assert run_build(monkeypatch, capsys, tmp_path, "esd k=3 perimeter=70 --out .")[0] == 0
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"

    # kpex as the Makefile runs it
    work = tmp_path / "pex"
    status = pex.main(["--kpex", str(KPEX), "--work", str(work), "--joined", "VSS", name, str(gds), str(spice),
                       str(tmp_path / f"{name}.pex.spice")])
    out, err = capsys.readouterr()
    assert (status, err) == (0, ""), err
    assert "6 idiodevss_2kv, 6 isolbox, 90 rppd" in out, out
    layout = work / f"{name}__{name}" / f"{name}_extracted.cir"
    assert lvs.main([name, str(layout), str(spice), "--joined", "VSS"]) == 0
    out, err = capsys.readouterr()
    assert out.startswith(f"lvs {name}: match, ") and err == "", (out, err)

    # the neighbour, 5 um more perimeter, has larger isolation boxes
    other = tmp_path / "other"
    other.mkdir()
    assert run_build(monkeypatch, capsys, tmp_path, f"esd k=3 perimeter=75 name={name} --out other")[0] == 0
    assert lvs.main([name, str(layout), str(other / f"{name}.spice"), "--joined", "VSS"]) == 1
    out, _ = capsys.readouterr()
    assert out.splitlines()[-1] == f"lvs {name}: mismatch", out
    assert math.isclose(esd.check_params(3, 75).drawn_perimeter, 75.0)
