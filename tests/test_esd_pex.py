# ==============================================================================
# test_esd_pex.py
# Tests of the ESD diodes' size and subcircuit.
# ==============================================================================
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, netlist, pex, schematic, tech
from arnside.draw import esd
from arnside.draw.common import new_layout, write_gds

ROOT    = Path(__file__).resolve().parent.parent
KPEX    = ROOT / "build" / "venv312" / "bin" / "kpex"
NO_KPEX = "build/venv312/bin/kpex is absent, so no size is extracted; make setup-kpex installs it"
DBU     = tech.DBU
W       = esd.STRIPE_W
L       = 27.89                                      # um, the stripe of esd(k, 58.3)
PORTS   = ["ANT", "VSS", "VDD"]


# -- Helpers -------------------------------------------------------------------

def stripes_gds(path: Path, boxes: list[tuple[float, float, float, float]],
                extra: tuple[tuple[str, tuple[float, float, float, float]], ...] = ()) -> str:
    """A cell of Activ boxes (um) under one ESD recognition and nBuLay, and further shapes."""
    ly = new_layout()
    top = ly.create_cell("cell")
    for box in boxes:
        top.shapes(ly.layer(*tech.LAYERS["Activ"])).insert(kdb.DBox(*box))
    cover = kdb.DBox(-10, -10, 200, 200)
    for name in ("Recog.esd", "nBuLay"):
        top.shapes(ly.layer(*tech.LAYERS[name])).insert(cover)
    for name, box in extra:
        top.shapes(ly.layer(*tech.LAYERS[name])).insert(kdb.DBox(*box))
    write_gds(ly, top, path)
    return str(path)


def stripes_of(tmp_path: Path, *lengths: float, width: float = W) -> list[pex.Stripe]:
    """Stripes of the lengths (um) side by side, 20 um apart."""
    boxes = [(20 * i, 0, 20 * i + width, length) for i, length in enumerate(lengths)]
    return pex.esd_stripes(stripes_gds(tmp_path / "s.gds", boxes), "cell")


def kpex_text(calls: int, value: str = "m=1") -> str:
    """A netlist as kpex writes it, with kept ESD diodes."""
    lines = ["* Unmapped LVS device: idiodevss_2kv", ".subckt cell ANT VSS VDD"]
    lines += [f"Q${100 + i} nwell_{i} a{i} c{i}.P0.Metal1 idiodevss_2kv {value}".rstrip() for i in range(calls)]
    lines += ["C1 ANT VSS 1f", ".ends cell"]
    return "\n".join(lines) + "\n"


def restricted(calls: int, value: str = "m=1") -> str:
    """kpex's netlist with the schematic's ports and its diodes called, as size_calls takes it."""
    return pex.restrict_ports(kpex_text(calls, value), "cell", PORTS)[0]


def calls(text: str) -> list[dict[str, str]]:
    """The parameters of each ESD call."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and netlist.ESD in [w for w in words if "=" not in w][-1:]:
            found.append(dict(w.split("=", 1) for w in words if "=" in w))
    return found


def subckt_lines(text: str, name: str) -> list[str]:
    return [line for line in text.splitlines() if line.split()[:2] == [".subckt", name]]


def library(tmp_path: Path, old: str, new: str) -> str:
    """models/esd.lib with one edit."""
    text = Path(pex.MODELS).read_text()
    assert old in text, old
    path = tmp_path / "esd.lib"
    path.write_text(text.replace(old, new))
    return str(path)


# -- Stripes in the GDS --------------------------------------------------------

@pytest.mark.parametrize("k, perimeter", [(3, 58.3), (4, 200.0)])
def test_stripes_of_a_drawn_string_are_its_floor_plans(tmp_path, k, perimeter):
    p = esd.check_params(k, perimeter)
    ly, top = esd.esd(k, perimeter, name="cell")
    write_gds(ly, top, tmp_path / "cell.gds")
    stripes = pex.esd_stripes(str(tmp_path / "cell.gds"), "cell")
    assert len(stripes) == 2 * k
    for stripe in stripes:
        assert stripe.size.area == pytest.approx(W * p.stripe_l, abs=1e-6)
        assert stripe.size.perimeter == pytest.approx(p.drawn_perimeter, abs=1e-6)


@pytest.mark.parametrize("layer", ["NWell", "pSD"])
def test_activ_under_nwell_or_psd_is_no_stripe(tmp_path, layer):
    gds = stripes_gds(tmp_path / "s.gds", [(0, 0, W, L), (20, 0, 20 + W, L)], ((layer, (19, -1, 22, L + 1)),))
    assert len(pex.esd_stripes(gds, "cell")) == 1


@pytest.mark.parametrize("layer", ["Recog.esd", "nBuLay"])
def test_activ_outside_the_recognition_or_nbulay_is_no_stripe(tmp_path, layer):
    ly = new_layout()
    top = ly.create_cell("cell")
    top.shapes(ly.layer(*tech.LAYERS["Activ"])).insert(kdb.DBox(0, 0, W, L))
    top.shapes(ly.layer(*tech.LAYERS["Activ"])).insert(kdb.DBox(20, 0, 20 + W, L))
    for name in ("Recog.esd", "nBuLay"):
        box = kdb.DBox(-1, -1, 10, L + 1) if name == layer else kdb.DBox(-1, -1, 30, L + 1)
        top.shapes(ly.layer(*tech.LAYERS[name])).insert(box)
    write_gds(ly, top, tmp_path / "s.gds")
    assert len(pex.esd_stripes(str(tmp_path / "s.gds"), "cell")) == 1


def test_stripes_of_a_garbled_gds_or_missing_cell_fail(tmp_path):
    garbled = tmp_path / "g.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(pex.PexError, match="cannot read the GDS"):
        pex.esd_stripes(str(garbled), "cell")
    gds = stripes_gds(tmp_path / "s.gds", [(0, 0, W, L)])
    with pytest.raises(pex.PexError, match="has no cell nocell"):
        pex.esd_stripes(gds, "nocell")


# -- One size for all ----------------------------------------------------------

@pytest.mark.parametrize("longer, same", [(1 * DBU, True), (2 * DBU, False)])
def test_stripes_one_dbu_apart_are_one_size_in_both_orders(tmp_path, longer, same):
    for lengths in ((L, L + longer), (L + longer, L)):
        size = pex.same_size(stripes_of(tmp_path, *lengths))
        assert (size is not None) == same, (lengths, size)
    if same:
        assert size == pex.Size(round(W * (L + longer / 2), 6), round(2 * (W + L) + longer, 6))


@pytest.mark.parametrize("step, same", [(1 * DBU, True), (2 * DBU, False)])
def test_stripes_of_one_perimeter_and_another_area_in_both_orders(tmp_path, step, same):
    # wider and shorter by one step: the perimeter stays, the area moves by about step times the length
    wide = (W + step, L - step)
    for order in (((W, L), wide), (wide, (W, L))):
        boxes = [(20 * i, 0, 20 * i + w, l) for i, (w, l) in enumerate(order)]
        stripes = pex.esd_stripes(stripes_gds(tmp_path / "s.gds", boxes), "cell")
        assert stripes[0].size.perimeter == pytest.approx(stripes[1].size.perimeter, abs=1e-9)
        assert (pex.same_size(stripes) is not None) == same, order


def test_equal_stripes_give_every_call_their_size_and_no_m(tmp_path):
    text = pex.size_calls(restricted(3), "cell", stripes_of(tmp_path, L, L, L))
    found = calls(text)
    assert found == [{"area": f"{W * L:.10g}", "perimeter": f"{2 * (W + L):.10g}"}] * 3
    assert "m=" not in text


@pytest.mark.parametrize("count, drawn", [(3, 2), (2, 3), (1, 0)])
def test_calls_and_stripes_of_another_count_are_refused(tmp_path, count, drawn):
    stripes = stripes_of(tmp_path, *([L] * drawn)) if drawn else []
    with pytest.raises(pex.PexError) as refused:
        pex.size_calls(restricted(count), "cell", stripes)
    assert f"kpex calls {count} ESD diodes in cell, but the GDS draws {drawn} cathode stripes" in str(refused.value)


def test_a_cell_without_esd_diodes_is_left_as_it_is():
    text = ".subckt cell D S\nX$1 D G S B sg13_lv_nmos w=2e-06 l=1.3e-07\n.ends cell\n"
    assert pex.size_calls(text, "cell", []) == text
    assert pex.check_sized(text) == []


@pytest.mark.parametrize("value", ["m=2", "", "m=1 area=3"])
def test_kpex_line_with_other_parameters_is_refused(tmp_path, value):
    with pytest.raises(pex.PexError, match="where m=1 alone is expected"):
        pex.size_calls(restricted(1, value), "cell", stripes_of(tmp_path, L))


# -- Each call by its stripe ---------------------------------------------------

def centres(stripes: list[pex.Stripe], names: list[str]) -> dict[str, tuple[float, float]]:
    return {name: (s.polygon.bbox().center().x * DBU, s.polygon.bbox().center().y * DBU)
            for name, s in zip(names, stripes)}


def test_unequal_stripes_are_matched_by_position_in_both_orders(tmp_path):
    names = ["Q$100", "Q$101"]
    for lengths in ((L, L + 5), (L + 5, L)):
        stripes = stripes_of(tmp_path, *lengths)
        positions = centres(stripes, names)
        sizes = pex.match_stripes("cell", names, stripes, positions)
        assert [s.perimeter for s in sizes] == pytest.approx([2 * (W + n) for n in lengths])
        assert pex.match_stripes("cell", names[::-1], stripes, positions) == sizes[::-1]


@pytest.mark.parametrize("edit, why", [
    (lambda p: {"Q$100": p["Q$100"]},              "kpex's LVS database has no position for Q$101"),
    (lambda p: {**p, "Q$101": (10.0, 10.0)},       "Q$101 at (10, 10) um lies in 0 stripes"),
    (lambda p: {**p, "Q$101": p["Q$100"]},         "Q$100 and Q$101 lie in one stripe"),
])
def test_unequal_stripes_without_a_reliable_match_are_refused(tmp_path, edit, why):
    stripes = stripes_of(tmp_path, L, L + 5)
    with pytest.raises(pex.PexError) as refused:
        pex.match_stripes("cell", ["Q$100", "Q$101"], stripes, edit(centres(stripes, ["Q$100", "Q$101"])))
    message = str(refused.value)
    assert message.startswith("the ESD diodes' cathode stripes of cell differ (1 of 35.1414 um2 and 58.3 um, "
                              "1 of 41.4414 um2 and 68.3 um)"), message
    assert why in message, message


@pytest.mark.parametrize("lvsdb, why", [
    (None,        "no LVS database of kpex's run is given"),
    ("none.gz",   "there is no LVS database"),
    ("garbled",   "cannot read the LVS database"),
])
def test_unequal_stripes_without_kpexs_database_are_refused(tmp_path, lvsdb, why):
    if lvsdb == "garbled":
        lvsdb = tmp_path / "cell.lvsdb"
        lvsdb.write_text("#%lvsdb-klayout\ngarbled(\n")
    elif lvsdb:
        lvsdb = tmp_path / lvsdb
    with pytest.raises(pex.PexError) as refused:
        pex.size_calls(restricted(2), "cell", stripes_of(tmp_path, L, L + 5), lvsdb and str(lvsdb))
    message = str(refused.value)
    assert message.startswith("the ESD diodes' cathode stripes of cell differ (") and why in message, message
    assert message.endswith("so no call can be given its own size"), message


def test_kpexs_positions_of_esd_ant_lie_each_in_its_own_stripe():
    cell = "esd_ant"
    lvsdb = ROOT / "build" / "pex" / cell / f"{cell}__{cell}" / f"{cell}.lvsdb.gz"
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert lvsdb.is_file() and gds.is_file(), f"{lvsdb} or {gds} is absent; make views writes them"
    positions = pex.device_positions(str(lvsdb), cell)
    stripes = pex.esd_stripes(str(gds), cell)
    assert len(positions) == len(stripes) == 8
    assert len(pex.match_stripes(cell, sorted(positions), stripes, positions)) == 8


# -- Calls in the written netlist ----------------------------------------------

@pytest.mark.parametrize("line, why", [
    ("XQ$1 n a c idiodevss_2kv m=1 area=35 perimeter=58",  "gives m"),
    ("XQ$1 n a c idiodevss_2kv M=1 area=35 perimeter=58",  "gives m"),
    ("XQ$1 n a c idiodevss_2kv m=1",                       "gives m"),
    ("XQ$1 n a c idiodevss_2kv perimeter=58",              "gives no area"),
    ("XQ$1 n a c idiodevss_2kv area=35",                   "gives no perimeter"),
    ("XQ$1 n a c idiodevss_2kv",                           "gives no area"),
    ("XQ$1 n a c idiodevss_2kv area=abc perimeter=58",     "not a number"),
    ("XQ$1 n a c idiodevss_2kv area=0 perimeter=58",       "not a positive size"),
    ("XQ$1 n a c idiodevss_2kv area=35 perimeter=nan",     "not a positive size"),
])
def test_call_with_m_or_without_area_and_perimeter_fails(line, why):
    with pytest.raises(pex.PexError, match=why):
        pex.check_sized(f".subckt cell a b\n{line}\n.ends cell\n")


def test_sized_call_passes():
    assert pex.check_sized("XQ$1 n a c idiodevss_2kv area=35.1 perimeter=58.3\n") == ["idiodevss_2kv"]


# -- Subcircuits from models/esd.lib -------------------------------------------

def test_the_library_holds_both_blocks_without_m():
    for name in ("idiodevss_2kv", "idiodevss_4kv"):
        block = pex.model_block(pex.MODELS, name).splitlines()
        assert block[0].split()[:5] == [".subckt", name, "nwell", "anode", "cathode"]
        assert block[-1] == f".ends {name}"
        assert "m=" not in " ".join(block).replace("diodevss_mod", "")
    assert pex.model_defaults(pex.MODELS, "idiodevss_2kv") == {"area": "35", "perimeter": "58.08"}


@pytest.mark.parametrize("old, new, why", [
    (".subckt idiodevss_2kv", ".subckt idiodevss_2kx",             "has no .subckt idiodevss_2kv"),
    (".ends idiodevss_2kv\n", "\n",                                 ".subckt idiodevss_2kv has no .ends"),
    ("cathode area=35 ",      "cathode m=1 area=35 ",               "no m are expected"),
    ("cathode area=35 ",      "cathode ",                           "no m are expected"),
    ("nwell anode cathode area=35", "anode cathode area=35",        "no m are expected"),
])
def test_a_garbled_library_is_refused(tmp_path, old, new, why):
    with pytest.raises(pex.PexError, match=re.escape(why)):
        pex.model_block(library(tmp_path, old, new), "idiodevss_2kv")


def test_a_missing_library_is_refused(tmp_path):
    with pytest.raises(pex.PexError, match="there is no models library"):
        pex.model_block(str(tmp_path / "esd.lib"), "idiodevss_2kv")


def test_simulation_netlist_holds_one_block_under_a_comment(tmp_path):
    text, summary = pex.simulation_netlist(kpex_text(2), "cell", PORTS,
                                           stripes=stripes_of(tmp_path, L, L))
    assert len(subckt_lines(text, "idiodevss_2kv")) == 1
    assert "* idiodevss_2kv from models/esd.lib, which kpex has no model for\n" in text
    assert text.endswith(pex.model_block(pex.MODELS, "idiodevss_2kv"))
    assert summary.stripes == [pex.Size(round(W * L, 6), round(2 * (W + L), 6))] * 2


def test_simulation_netlist_without_the_block_is_refused(tmp_path):
    models = library(tmp_path, ".subckt idiodevss_2kv", ".subckt idiodevss_2kx")
    with pytest.raises(pex.PexError, match="has no .subckt idiodevss_2kv"):
        pex.simulation_netlist(kpex_text(2), "cell", PORTS, stripes=stripes_of(tmp_path, L, L),
                               models=models)


def test_esd_blocks_are_left_out_of_kpexs_schematic():
    source = (".subckt cell ANT VSS\nXD1 n ANT VSS idiodevss_2kv area=35 perimeter=58\n.ends\n"
              "* idiodevss_2kv from models/esd.lib\n" + pex.model_block(pex.MODELS, "idiodevss_2kv"))
    probe = pex.probe_schematic(source, "cell", ["n"])
    assert probe.splitlines() == [".subckt cell ANT VSS n", "XD1 n ANT VSS idiodevss_2kv area=35 perimeter=58",
                                  ".ends", "* idiodevss_2kv from models/esd.lib"]


# -- The run, with a stand-in for kpex -----------------------------------------

def fake_kpex(tmp_path: Path, text: str) -> str:
    """A program that writes text where kpex writes its netlist."""
    source = tmp_path / "fake.spice"
    source.write_text(text)
    program = tmp_path / "kpex"
    program.write_text(f"#!{sys.executable}\nimport shutil, sys\n"
                       f"shutil.copy({str(source)!r}, sys.argv[sys.argv.index('--out-netlist') + 1])\n")
    program.chmod(0o755)
    return str(program)


def run_inputs(tmp_path: Path, k: int = 3) -> tuple[str, str]:
    ly, top = esd.esd(k, 58.3, name="cell")
    write_gds(ly, top, tmp_path / "cell.gds")
    (tmp_path / "cell.spice").write_text(".subckt cell ANT VSS VDD\n.ends\n")
    return str(tmp_path / "cell.gds"), str(tmp_path / "cell.spice")


def test_run_writes_sized_calls_and_the_block(tmp_path, capsys):
    gds, spice = run_inputs(tmp_path)
    out = tmp_path / "out.spice"
    status = pex.main(["--kpex", fake_kpex(tmp_path, kpex_text(6)), "--work", str(tmp_path / "work"), "cell",
                       gds, spice, str(out)])
    stdout, err = capsys.readouterr()
    assert (status, err) == (0, ""), err
    assert "ESD diodes sized by their cathode stripes, 6 of 35.1414 um2 and 58.3 um" in stdout
    text = out.read_text()
    assert calls(text) == [{"area": "35.1414", "perimeter": "58.3"}] * 6
    assert len(subckt_lines(text, "idiodevss_2kv")) == 1


@pytest.mark.parametrize("drawn, models, why", [
    (3, "none",    "there is no models library"),
    (3, "garbled", "has no .subckt idiodevss_2kv"),
    (4, "",        "kpex calls 6 ESD diodes in cell, but the GDS draws 8 cathode stripes"),
])
def test_run_without_the_block_or_with_another_count_writes_nothing(tmp_path, capsys, drawn, models, why):
    gds, spice = run_inputs(tmp_path, drawn)
    out = tmp_path / "out.spice"
    words = ["--kpex", fake_kpex(tmp_path, kpex_text(6)), "--work", str(tmp_path / "work"), "cell", gds, spice,
             str(out)]
    if models == "none":
        words += ["--models", str(tmp_path / "esd.lib")]
    elif models == "garbled":
        words += ["--models", library(tmp_path, ".subckt idiodevss_2kv", ".subckt idiodevss_2kx")]
    assert pex.main(words) == 1
    err = capsys.readouterr().err
    assert err.startswith("arnside.pex: cell: ") and why in err and err.count("\n") == 1, err
    assert not out.exists()


# -- Schematic -----------------------------------------------------------------

def test_schematic_diodes_carry_the_floor_plans_size_and_no_m():
    for perimeter, area in ((58.3, "35.1414"), (200.0, "124.4124")):
        p = esd.check_params(3, perimeter)
        diodes = [d for d in netlist.esd_devices(p) if d.model == netlist.ESD]
        assert {d.values for d in diodes} == {(("area", area), ("perimeter", f"{p.drawn_perimeter:g}"))}


def unescaped(symbol: str) -> str:
    """The symbol's spice_sym_def as xschem writes it."""
    text = symbol.split('spice_sym_def="', 1)[1].split('"\n}', 1)[0]
    return re.sub(r"\\(.)", r"\1", text)


def test_symbol_carries_the_librarys_block_and_sizes():
    symbol = schematic.esd_symbol()
    block = pex.model_block(pex.MODELS, netlist.ESD)
    assert unescaped(symbol) == "* idiodevss_2kv from models/esd.lib\n" + block.rstrip("\n")
    assert "area=\\{area\\} pj=\\{perimeter\\}" in symbol
    assert 'format="@spiceprefix@name @pinlist @model area=@area perimeter=@perimeter"' in symbol
    assert "\narea=35\nperimeter=58.08\n" in symbol and "m=" not in symbol.split("spice_sym_def")[0]
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=inout sim_pinnumber=(\d)\}$", symbol, re.M)
    assert pins == [("nwell", "1"), ("anode", "2"), ("cathode", "3")]


def test_symbol_without_the_block_is_refused(tmp_path):
    models = library(tmp_path, ".subckt idiodevss_2kv", ".subckt idiodevss_2kx")
    with pytest.raises(pex.PexError, match="has no .subckt idiodevss_2kv"):
        schematic.esd_symbol(models)


@pytest.mark.parametrize("cell", ["esd_ant", "esd_test"])
def test_xschems_netlist_holds_one_block_and_sized_calls(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is absent; make views writes it from xschem/{cell}.sch"
    text = path.read_text()
    assert len(subckt_lines(text, netlist.ESD)) == 1
    assert pex.model_block(pex.MODELS, netlist.ESD) in text
    p = esd.check_params(*schematic.ESD_CELLS[cell][1:])
    assert calls(text) == [{"area": f"{W * p.stripe_l:.10g}", "perimeter": f"{p.drawn_perimeter:g}"}] * 8


@pytest.mark.parametrize("cell", ["esd_ant", "esd_test"])
def test_kpexs_netlist_holds_one_block_and_the_drawn_size(cell):
    path = ROOT / "build" / "pex" / f"{cell}.spice"
    assert path.is_file(), f"{path} is absent; make views writes it"
    text = path.read_text()
    assert len(subckt_lines(text, netlist.ESD)) == 1
    assert text.endswith(pex.model_block(pex.MODELS, netlist.ESD))
    p = esd.check_params(*schematic.ESD_CELLS[cell][1:])
    found = calls(text)
    assert len(found) == 8
    for values in found:
        assert float(values["area"]) == pytest.approx(W * p.stripe_l, rel=0.01)
        assert float(values["perimeter"]) == pytest.approx(p.drawn_perimeter, rel=0.01)


# -- Size route through kpex ---------------------------------------------------

def need_kpex() -> None:
    """A missing kpex fails the test with its make target."""
    if not KPEX.is_file():
        pytest.fail(NO_KPEX, pytrace=False)


def extract(capsys, tmp_path: Path, name: str, gds: Path, spice: Path) -> str:
    """kpex's simulation netlist of the cell, as the Makefile runs it."""
    out = tmp_path / f"{name}.pex.spice"
    status = pex.main(["--kpex", str(KPEX), "--work", str(tmp_path / "pex"), "--joined", "VSS", name, str(gds),
                       str(spice), str(out)])
    stdout, err = capsys.readouterr()
    assert (status, err) == (0, ""), err
    return out.read_text()


def build_size(monkeypatch, capsys, folder: Path, words: str) -> None:
    monkeypatch.chdir(folder)
    code = build.main(words.split())
    _, err = capsys.readouterr()
    assert (code, err) == (0, ""), err


def test_missing_kpex_fails_naming_its_make_target(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "KPEX", tmp_path / "kpex")
    with pytest.raises(pytest.fail.Exception, match="kpex is absent.*make setup-kpex"):
        need_kpex()


@pytest.mark.slow
def test_size_route_string_extracts_at_its_drawn_size(monkeypatch, capsys, tmp_path):
    need_kpex()
    name = "esd_3_120"
    build_size(monkeypatch, capsys, tmp_path, "esd k=3 perimeter=120 --out .")
    text = extract(capsys, tmp_path, name, tmp_path / f"{name}.gds", tmp_path / f"{name}.spice")

    # each call within 1 % of the drawn stripe
    stripe_l = esd.check_params(3, 120).stripe_l
    found = calls(text)
    assert len(found) == 6
    for values in found:
        assert set(values) == {"area", "perimeter"}
        assert math.isclose(float(values["perimeter"]), 2 * (W + stripe_l), rel_tol=0.01), values
        assert math.isclose(float(values["area"]), W * stripe_l, rel_tol=0.01), values
    assert len(subckt_lines(text, netlist.ESD)) == 1


@pytest.mark.slow
def test_a_longer_stripe_extracts_at_its_own_size(monkeypatch, capsys, tmp_path):
    need_kpex()
    name = "esd_3_70"
    build_size(monkeypatch, capsys, tmp_path, "esd k=3 perimeter=70 --out .")
    p = esd.check_params(3, 70)
    f = esd.Floor(p)

    # stripe p1's Activ 2 um longer, into the anode ring's opening
    ly = kdb.Layout()
    ly.read(str(tmp_path / f"{name}.gds"))
    s = f.stripe(1, 0)
    ly.top_cell().shapes(ly.layer(*tech.LAYERS["Activ"])).insert(kdb.DBox(s[0], s[3], s[2], s[3] + 2.0))
    ly.write(str(tmp_path / "longer.gds"))

    text = extract(capsys, tmp_path, name, tmp_path / "longer.gds", tmp_path / f"{name}.spice")
    sizes = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XQ$") and netlist.ESD in words:
            sizes[words[3].split(".")[0]] = dict(w.split("=", 1) for w in words if "=" in w)
    assert sorted(sizes) == ["ANT", "VSS", "n1", "n2", "p1", "p2"]
    for net, values in sizes.items():
        extra = 2.0 if net == "p1" else 0.0
        assert float(values["perimeter"]) == pytest.approx(p.drawn_perimeter + 2 * extra, abs=1e-6), net
        assert float(values["area"]) == pytest.approx(W * (p.stripe_l + extra), abs=1e-6), net
