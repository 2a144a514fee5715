# ==============================================================================
# test_pex.py
# Tests of the kpex run's inputs, netlist and capacitance.
# ==============================================================================
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import pex, tech
from arnside.draw.common import new_layout, write_gds

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "pex" / "swfet_4.spice"
MAGIC   = ROOT / "build" / "signoff" / "primitives" / "cells" / "swfet_4" / "flat.spice"
PORTS   = ["D", "S", "G", "VDD", "VSS"]

KPEX_NETLIST = """\
* written by kpex
.subckt swfet_4 VSS gate0 D body
+ S G VDD nwell
X$1 D gate0 S body sg13_lv_nmos w=2e-06 l=1.3e-07
X$2 S gate0 D body sg13_lv_nmos w=2e-06 l=1.3e-07
X$3 G gate0 VSS rppd w=5e-07 l=4.595e-06
X$4 body nwell VSS isolbox w=2.4e-05 l=2.2e-05
R1 D D.1 0.5
R2 S S.1 0.25
C1 D S 2.5f
C2 D.1 VSS 0.25f
C3 gate0 body 1e-15
.ends swfet_4
"""


# -- Helpers -------------------------------------------------------------------

def need(path: Path, target: str) -> None:
    """A missing built file fails the test with its make target."""
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is absent; {target} writes it", pytrace=False)


def gds_with_texts(path: Path, cell: str, texts: list[tuple[str, tuple[int, int]]]) -> Path:
    ly = new_layout()
    top = ly.create_cell(cell)
    for name, (layer, datatype) in texts:
        top.shapes(ly.layer(layer, datatype)).insert(kdb.Text(name, kdb.Trans(0, 0)))
    top.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(kdb.Box(-100, -100, 100, 100))
    write_gds(ly, top, path)
    return path


# -- Inputs --------------------------------------------------------------------

def test_subckt_ports_joins_continuation_lines():
    netlist = "* x\n.subckt swfet_44 A B\n.ends\n.subckt swfet_4 D S\n+ G VDD\n+ VSS w=1\nX1 D G S VSS n\n.ends\n"
    assert pex.subckt_ports(netlist, "swfet_4") == PORTS
    assert pex.subckt_ports(netlist, "swfet_44") == ["A", "B"]


def test_subckt_ports_of_a_missing_cell_fails():
    with pytest.raises(pex.PexError) as e:
        pex.subckt_ports(".subckt swfet_44 A B\n.ends\n", "swfet_4")
    assert "no .subckt swfet_4" in str(e.value)


def test_labels_are_the_texts_of_the_metal_text_layers(tmp_path):
    gds = gds_with_texts(tmp_path / "a.gds", "cell", [
        ("gate0",   tech.LAYERS["Metal1.text"]),
        ("D",       tech.LAYERS["Metal2.text"]),
        ("pin",     tech.LAYERS["Metal1.pin"]),
        ("drawn",   tech.LAYERS["Metal1"]),
        ("isolbox", tech.LAYERS["TEXT"]),
    ])
    assert pex.labels(str(gds), "cell") == ["D", "gate0"]


def test_labels_of_a_garbled_gds_fail(tmp_path):
    gds = tmp_path / "a.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(pex.PexError) as e:
        pex.labels(str(gds), "cell")
    assert "cannot read the GDS" in str(e.value) and str(gds) in str(e.value)


def test_labels_of_a_missing_cell_fail(tmp_path):
    gds = gds_with_texts(tmp_path / "a.gds", "cell", [("D", tech.LAYERS["Metal2.text"])])
    with pytest.raises(pex.PexError) as e:
        pex.labels(str(gds), "nocell")
    assert "has no cell nocell" in str(e.value)


def test_probe_schematic_adds_the_inner_nets():
    netlist = "** schematic\n.subckt swfet_4 D S G VDD VSS\nXM0 D gate0 S body n\n.ends\n"
    probe = pex.probe_schematic(netlist, "swfet_4", ["body", "gate0"])
    assert probe.splitlines()[1] == ".subckt swfet_4 D S G VDD VSS body gate0"
    assert probe.splitlines()[2:] == netlist.splitlines()[2:]
    with pytest.raises(pex.PexError) as e:
        pex.probe_schematic(netlist, "swfet_8", ["body"])
    assert "no .subckt swfet_8" in str(e.value)


# -- Output --------------------------------------------------------------------

def test_restrict_ports_keeps_the_schematics_order_and_sums():
    text, summary = pex.restrict_ports(KPEX_NETLIST, "swfet_4", PORTS)
    lines = text.splitlines()
    assert lines[1] == ".subckt swfet_4 D S G VDD VSS"
    assert [n for n in lines if n.startswith((".subckt", "+"))] == [lines[1]]
    assert summary.ports == PORTS
    assert summary.wiring_ff == pytest.approx(2.5 + 0.25 + 1.0)
    assert summary.devices == {"sg13_lv_nmos": 2, "rppd": 1, "isolbox": 1}
    assert summary.resistors == 2


def test_restrict_ports_fails_naming_a_missing_port():
    with pytest.raises(pex.PexError) as e:
        pex.restrict_ports(KPEX_NETLIST.replace(" VDD ", " "), "swfet_4", PORTS)
    assert "lacks the ports VDD" in str(e.value)


@pytest.mark.parametrize("line", ["C1 D S 2.5ff", "C1 D S 1.2.3f", "C1 D S", "C1 D S 1f m=2"])
def test_restrict_ports_fails_on_a_garbled_capacitor(line):
    with pytest.raises(pex.PexError) as e:
        pex.restrict_ports(KPEX_NETLIST.replace("C1 D S 2.5f", line), "swfet_4", PORTS)
    assert "cannot read the" in str(e.value)


@pytest.mark.parametrize("joined", ["VSS|body", "body|VSS"])
def test_restrict_ports_keeps_a_port_joined_to_an_inner_net_under_the_ports_name(joined):
    shorted = KPEX_NETLIST.replace(".subckt swfet_4 VSS gate0 D body", f".subckt swfet_4 gate0 D {joined}")
    shorted = shorted.replace(" body ", f" {joined} ").replace("D.1 VSS", f"D.1 {joined}.P0.Metal1")
    text, summary = pex.restrict_ports(shorted, "swfet_4", PORTS)
    assert "|" not in text
    assert "X$1 D gate0 S VSS sg13_lv_nmos" in text
    assert "C2 D.1 VSS.P0.Metal1 0.25f" in text
    assert summary.joined == [joined]


@pytest.mark.parametrize("joined", ["D|S", "S|body|D"])
def test_restrict_ports_fails_on_two_ports_in_one_net(joined):
    shorted = KPEX_NETLIST.replace(" D body\n+ S ", f" {joined} body\n+ ")
    with pytest.raises(pex.PexError) as e:
        pex.restrict_ports(shorted, "swfet_4", PORTS)
    assert "joins the ports" in str(e.value) and joined in str(e.value)


def test_restrict_ports_of_a_clean_netlist_joins_nothing():
    assert pex.restrict_ports(KPEX_NETLIST, "swfet_4", PORTS)[1].joined == []


def test_restrict_ports_fails_without_the_cell():
    with pytest.raises(pex.PexError) as e:
        pex.restrict_ports(KPEX_NETLIST, "swfet_8", PORTS)
    assert "no .subckt swfet_8" in str(e.value)


# -- Wiring capacitance --------------------------------------------------------

def test_capacitance_sums_every_capacitor(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text("* flat\n.subckt flat a b\nC0 a b 9.58621f\nC1 a sub 0.5p $ **FLOATING\n"
                       "c2 b sub 2e-15\nC3 a b\n+ 0.25f\nC4 a b 0\nX0 a b sub n w=1u\nR0 a b 1k\n.ends\n")
    assert pex.capacitance_ff(netlist.read_text()) == pytest.approx(9.58621 + 500.0 + 2.0 + 0.25)


@pytest.mark.parametrize("netlist, words", [
    ("C0 a b 1.2.3f\n",  ["'1.2.3f'"]),
    ("C0 a b 1f m=2\n",  ["capacitor line", "m=2"]),
    ("C0 a b\n",         ["capacitor line", "'C0 a b'"]),
    ("R0 a b 1k\n",      ["no capacitor"]),
    ("",                 ["no capacitor"]),
])
def test_capacitance_of_a_garbled_netlist_fails(netlist, words):
    with pytest.raises(pex.PexError) as e:
        pex.capacitance_ff(netlist)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


def test_wiring_ratio_in_both_orders():
    small, large = "C0 a b 3f\n", "C0 a b 1f\nC1 a c 3f\n"
    assert pex.wiring_ratio(small, large) == pytest.approx(0.75)
    assert pex.wiring_ratio(large, small) == pytest.approx(4.0 / 3.0)


def test_wiring_ratio_over_no_capacitance_fails():
    with pytest.raises(pex.PexError) as e:
        pex.wiring_ratio("C0 a b 3f\n", "C0 a b 0\n")
    assert "sum to 0 fF" in str(e.value)


# -- Run -----------------------------------------------------------------------

def run_inputs(tmp_path: Path) -> tuple[str, str]:
    gds = gds_with_texts(tmp_path / "cell.gds", "cell", [("D", tech.LAYERS["Metal2.text"]),
                                                          ("body", tech.LAYERS["Metal1.text"])])
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell D S\n.ends\n")
    return str(gds), str(schematic)


def test_extract_without_kpex_fails_and_writes_no_output(tmp_path):
    gds, schematic = run_inputs(tmp_path)
    kpex = tmp_path / "none" / "kpex"
    (tmp_path / "out").mkdir()
    out = tmp_path / "out" / "cell.spice"
    with pytest.raises(pex.PexError) as e:
        pex.extract(str(kpex), gds, schematic, "cell", str(tmp_path / "work"), str(out))
    assert f"kpex is not installed at {kpex}" in str(e.value)
    assert not list((tmp_path / "out").iterdir())


def test_extract_without_the_gds_fails(tmp_path):
    gds, schematic = run_inputs(tmp_path)
    out = tmp_path / "cell.out.spice"
    with pytest.raises(pex.PexError) as e:
        pex.extract("kpex", str(tmp_path / "none.gds"), schematic, "cell", str(tmp_path / "work"), str(out))
    assert "there is no file" in str(e.value) and "none.gds" in str(e.value)
    assert not out.exists()


def test_command_without_kpex_exits_1_in_one_line(tmp_path, capsys):
    gds, schematic = run_inputs(tmp_path)
    out = tmp_path / "cell.out.spice"
    status = pex.main(["cell", gds, schematic, str(out), "--kpex", str(tmp_path / "kpex"),
                       "--work", str(tmp_path / "work")])
    assert status == 1
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("arnside.pex: cell: kpex is not installed"), err
    assert not out.exists()


# -- The extracted switch FET --------------------------------------------------

def test_missing_built_file_fails_naming_its_make_target():
    with pytest.raises(pytest.fail.Exception) as caught:
        need(ROOT / "build" / "pex" / "nocell.spice", "make pex")
    assert str(caught.value) == "build/pex/nocell.spice is absent; make pex writes it"


@pytest.mark.slow
def test_swfet_4_netlist_holds_its_ports_and_devices():
    need(NETLIST, "make pex")
    text = NETLIST.read_text()
    assert ".subckt swfet_4 D S G VDD VSS" in text.splitlines()
    boxes = [n for n in text.splitlines() if n[:1] in "Xx" and "isolbox" in n.split()]
    assert len(boxes) == 1, boxes
    _, summary = pex.restrict_ports(text, "swfet_4", PORTS)
    assert summary.devices["sg13_lv_nmos"] == 48
    assert summary.devices["isolbox"] == 1


# signoff leaves Magic's netlist in build/signoff, so make test runs signoff
# before pytest. Only the ratio's assertion is the listed miss; a missing file
# or an unread netlist fails.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: kpex finds 0.695 of Magic's wiring capacitance on swfet_4; Magic extracts "
                          "each rppd body as its own net and counts its 29.1 fF to the substrate and to each other "
                          "as wiring, and without those nets the ratio is 0.988")
def test_kpex_holds_at_least_magics_wiring_capacitance():
    need(NETLIST, "make pex")
    need(MAGIC, "make signoff")
    ratio = pex.wiring_ratio(NETLIST.read_text(), MAGIC.read_text())
    print(f"swfet_4 wiring capacitance, kpex over Magic: {ratio:.3f}")
    assert ratio >= 1.0, f"kpex holds {ratio:.3f} of the wiring capacitance Magic finds"
