# ==============================================================================
# test_size_views.py
# Tests of the size route's xschem symbol and schematic.
# ==============================================================================
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, lvs, schematic, tech
from xschem_run import xschem_netlist

ROOT   = Path(__file__).resolve().parent.parent
VIEWS  = ROOT / "xschem"

# one size of each generator, none of them a named cell
SIZES = [
    ("swfet cells=2 nf=4 wf=1 l=0.3",  "swfet_2_4x1_l0p3"),
    ("sw_unit nf=3 wf=1.5 l=0.5",      "sw_unit_3x1p5_l0p5"),
    ("rppd_string r=2000 nseg=3",      "rppd_2000_nseg3"),
    ("cmim c=100",                     "cmim_100f"),
    ("esd k=3 perimeter=100",          "esd_3_100"),
]


# -- Helpers -------------------------------------------------------------------

def make(tmp_path: Path, words: str, name: str) -> Path:
    """The size built into tmp_path/size, checked to exit 0."""
    folder = tmp_path / "size"
    folder.mkdir()
    assert build.main([*words.split(), "--out", str(folder)]) == 0
    assert (folder / f"{name}.sch").is_file() and (folder / f"{name}.sym").is_file()
    return folder


Device = tuple[str, str, tuple[str, ...], tuple[tuple[str, str], ...]]


def subckt(text: str, name: str) -> tuple[list[str], list[Device]]:
    """The ports and devices of one .subckt of a netlist, each of its lines read or refused."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    assert len(heads) == 1, f"{len(heads)} .subckt {name} lines"
    ports, devices = lines[heads[0]].split()[2:], []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in (".ends", f".ends {name}"):
            return ports, sorted(devices)
        assert words[0][0] in "Xx", f"unread line {line!r}"
        head = [w for w in words if "=" not in w]
        values = tuple(sorted(tuple(w.split("=", 1)) for w in words if "=" in w))
        devices.append((head[0], head[-1], tuple(head[1:-1]), values))
    raise AssertionError(f".subckt {name} has no .ends")


def pin_ends(symbol: str) -> list[tuple[str, float, float]]:
    """Each pin of an xschem symbol and the centre of its box."""
    found = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", symbol, re.MULTILINE):
        x0, y0, x1, y1 = map(float, m.groups()[:4])
        found.append((m[5], (x0 + x1) / 2, (y0 + y1) / 2))
    return found


def bench_of(symbol: Path, path: Path) -> None:
    """A schematic that places the symbol once, each pin on a port of lower-case name."""
    lines = [schematic.HEADER, f"C {{{symbol}}} 0 0 0 0 {{name=x1}}\n"]
    for i, (pin, x, y) in enumerate(pin_ends(symbol.read_text())):
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{i + 1} lab={pin.lower()}}}\n")
    path.write_text("".join(lines))


# -- Views against the netlist -------------------------------------------------

@pytest.mark.parametrize("words, name", SIZES, ids=[s[1] for s in SIZES])
def test_schematic_netlists_to_the_sizes_netlist(tmp_path, words, name):
    folder = make(tmp_path, words, name)
    ports, devices = subckt(xschem_netlist(folder / f"{name}.sch", tmp_path / "xschem"), name)
    assert (ports, devices) == subckt((folder / f"{name}.spice").read_text(), name)
    assert devices


@pytest.mark.parametrize("words, name", SIZES, ids=[s[1] for s in SIZES])
def test_testbench_places_the_symbol_with_its_devices(tmp_path, words, name):
    folder = make(tmp_path, words, name)
    bench = tmp_path / "bench.sch"
    bench_of(folder / f"{name}.sym", bench)
    text = xschem_netlist(bench, tmp_path / "xschem")

    # the call, its pins in subckt order, and the cell's own devices beneath it
    ports, devices = subckt((folder / f"{name}.spice").read_text(), name)
    assert re.search(rf"^x1 {' '.join(p.lower() for p in ports)} {name}$", text, re.MULTILINE), text
    assert subckt(text, name) == (ports, devices)
    assert len(devices) >= 1


def test_a_symbol_without_its_schematic_gives_an_empty_subckt_that_lvs_refuses(tmp_path):
    folder = make(tmp_path, "cmim c=100", "cmim_100f")
    alone = tmp_path / "alone"
    alone.mkdir()
    shutil.copy(folder / "cmim_100f.sym", alone)
    bench = tmp_path / "bench.sch"
    bench_of(alone / "cmim_100f.sym", bench)
    text = xschem_netlist(bench, tmp_path / "xschem")
    assert subckt(text, "cmim_100f") == (["T", "B"], [])

    # lvs reads the cell's own subckt, which a cell's netlist holds alone
    (tmp_path / "empty.spice").write_text(text[text.index(".subckt cmim_100f"):])
    with pytest.raises(lvs.LvsError) as error:
        lvs.read(str(tmp_path / "empty.spice"), "cmim_100f")
    assert "the .subckt cmim_100f holds no devices" in str(error.value)


# -- Views of the named sizes --------------------------------------------------

@pytest.mark.parametrize("words, cell", [
    ("swfet cells=4 nf=12 wf=2 rows=4", "swfet_4"),
    ("swfet cells=2 nf=3 wf=2",         "swfet_2_3x2"),
    ("esd k=4 perimeter=58.3",          "esd_ant"),
])
def test_views_of_a_named_size_are_the_committed_ones_but_the_writer(tmp_path, words, cell):
    folder = tmp_path / "size"
    folder.mkdir()
    assert build.main([*words.split(), f"name={cell}", "--out", str(folder)]) == 0
    for file in [f"{cell}.sym", f"{cell}.sch"] + ([schematic.ESD_SYMBOL] if cell.startswith("esd") else []):
        made = (folder / file).read_text()
        committed = (VIEWS / file).read_text()
        assert made == committed.replace("Written by python -m arnside.schematic ",
                                         "Written by python -m arnside.build "), file
    assert "Written by python -m arnside.build " in (folder / f"{cell}.sch").read_text()


# -- Gate length ---------------------------------------------------------------

def gate_lengths(gds: Path) -> set[float]:
    """The width of each GatPoly finger over Activ, in um."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    poly = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["GatPoly"])))
    activ = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["Activ"])))
    return {round(p.bbox().width() * ly.dbu, 6) for p in (poly & activ).merged().each()}


@pytest.mark.parametrize("words, name, l", [
    ("sw_unit nf=3 wf=2",              "sw_unit_3x2",        0.13),
    ("sw_unit nf=3 wf=2 l=0.5",        "sw_unit_3x2_l0p5",   0.5),
    ("swfet cells=2 nf=4 wf=1 l=0.3",  "swfet_2_4x1_l0p3",   0.3),
    ("swfet cells=2 nf=4 wf=1 l=1",    "swfet_2_4x1_l1",     1.0),
])
def test_layout_netlist_and_schematic_carry_one_gate_length(tmp_path, words, name, l):
    folder = make(tmp_path, words, name)
    assert gate_lengths(folder / f"{name}.gds") == {l}

    # every MOS of the netlist and of the schematic
    _, devices = subckt((folder / f"{name}.spice").read_text(), name)
    lengths = {dict(d[3])["l"] for d in devices if d[1] == "sg13_lv_nmos"}
    assert lengths == {f"{l:g}u"}
    found = re.findall(r"sg13_lv_nmos\.sym\}[^{]*\{name=\w+\nl=(\S+)\n", (folder / f"{name}.sch").read_text())
    assert found and set(found) == {f"{l:g}u"}
