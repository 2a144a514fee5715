# ==============================================================================
# test_spdt_views.py
# Tests of the SPDT's sizing reader, device list and views.
# ==============================================================================
from __future__ import annotations

import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from arnside import build, netlist, schematic
from arnside.blocks import spdt
from xschem_run import xschem_netlist

ROOT   = Path(__file__).resolve().parent.parent
VIEWS  = ROOT / "xschem"

# a sizing file of fixed sizes, with keys the reader leaves alone
SIZING = {
    "about":     "a test's sizing file",
    "generator": "tests/test_spdt_views.py",
    "series":    {"fets": ["S_TX", "S_RX"], "cells": 4, "nf": 8, "wf": 2.0},
    "shunt":     {"fets": ["H_TX", "H_RX"], "cells": 1, "nf": 12, "wf": 1.0},
    "esd":       {"k": 3, "perimeter": 100.0},
    "spiral":    {"cell": "ind_0n8"},
    "bleed":     {"ohm": 20000.0},
    "margins":   {"isolation": 1.5},
}

# instance: cell's port -> net
NETS = {
    "S_TX":   {"D": "COM", "S": "TX",  "G": "VCTX", "VDD": "VDD", "VSS": "VSS"},
    "S_RX":   {"D": "COM", "S": "RX",  "G": "VCRX", "VDD": "VDD", "VSS": "VSS"},
    "H_TX":   {"D": "TX",  "S": "VSS", "G": "VCRX", "VDD": "VDD", "VSS": "VSS"},
    "H_RX":   {"D": "RX",  "S": "VSS", "G": "VCTX", "VDD": "VDD", "VSS": "VSS"},
    "ESD":    {"ANT": "ANT", "VSS": "VSS", "VDD": "VDD"},
    "L1":     {"A": "ANT", "B": "COM", "VSS": "VSS"},
    "RB_TX":  {"A": "TX",  "B": "VSS", "VSS": "VSS"},
    "RB_RX":  {"A": "RX",  "B": "VSS", "VSS": "VSS"},
    "RB_ANT": {"A": "ANT", "B": "VSS", "VSS": "VSS"},
}


# -- Helpers -------------------------------------------------------------------

def sizing_file(folder: Path, change=None, text: str | None = None) -> Path:
    """SIZING, changed by change(data), or the text given, as a file in folder."""
    data = copy.deepcopy(SIZING)
    if change:
        change(data)
    path = folder / "sizing.json"
    path.write_text(text if text is not None else json.dumps(data))
    return path


def subckts(text: str) -> dict[str, tuple[list[str], list[tuple[str, tuple[str, ...], str]]]]:
    """Each .subckt of a netlist: its ports, and its calls as (instance, nets, cell) without values."""
    found = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            assert name not in found, f".subckt {name} stands twice"
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            head = [w for w in words if "=" not in w]
            found[name][1].append((head[0], tuple(head[1:-1]), head[-1]))
    return found


# -- Reader --------------------------------------------------------------------

def test_the_reader_takes_the_sizes_and_leaves_other_keys(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    assert (s.series.cells, s.series.nf, s.series.wf) == (4, 8, 2.0)
    assert (s.shunt.cells, s.shunt.nf, s.shunt.wf) == (1, 12, 1.0)
    assert (s.esd_k, s.esd_perim, s.spiral, s.bleed_ohm) == (3, 100.0, "ind_0n8", 20000.0)
    assert s.series.fets == ("S_TX", "S_RX") and s.shunt.fets == ("H_TX", "H_RX")


def test_the_committed_sizing_file_reads():
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))
    assert s.series.nf % 4 == 0 and s.shunt.nf % 4 == 0


def _set(section, key, value):
    def change(data):
        data[section][key] = value
    return change


def _drop(section, key=None):
    def change(data):
        if key is None:
            del data[section]
        else:
            del data[section][key]
    return change


REFUSALS = [
    ("series_pair_differs",  _set("series", "fets", ["S_TX", "S_TX"]), "series.fets = [\"S_TX\", \"S_TX\"] is not"),
    ("shunt_pair_swapped",   _set("shunt", "fets", ["H_RX", "H_TX"]),   "shunt.fets = [\"H_RX\", \"H_TX\"] is not"),
    ("pair_of_three",        _set("series", "fets", ["S_TX", "S_RX", "S_X"]), "series.fets"),
    ("pair_as_text",         _set("shunt", "fets", "H_TX H_RX"),        "shunt.fets = \"H_TX H_RX\""),
    ("series_nf_0",          _set("series", "nf", 0),   "series: "),
    ("no_bleed",             _drop("bleed"),            "the key bleed is missing"),
    ("no_spiral",            _drop("spiral"),           "the key spiral is missing"),
    ("no_series_wf",         _drop("series", "wf"),     "the key series.wf is missing"),
    ("no_shunt_fets",        _drop("shunt", "fets"),    "the key shunt.fets is missing"),
    ("no_esd_perimeter",     _drop("esd", "perimeter"), "the key esd.perimeter is missing"),
    ("cells_as_text",        _set("series", "cells", "8"),  "series.cells = '8' is not a whole number"),
    ("cells_as_real",        _set("series", "cells", 8.0),  "series.cells = 8.0 is not a whole number"),
    ("cells_as_bool",        _set("shunt", "cells", True),  "shunt.cells = True is not a whole number"),
    ("nf_as_real",           _set("shunt", "nf", 12.0),     "shunt.nf = 12.0 is not a whole number"),
    ("wf_as_text",           _set("series", "wf", "2"),     "series.wf = '2' is not a finite number"),
    ("k_as_real",            _set("esd", "k", 3.5),         "esd.k = 3.5 is not a whole number"),
    ("ohm_as_null",          _set("bleed", "ohm", None),    "bleed.ohm = None is not a finite number"),
    ("spiral_as_number",     _set("spiral", "cell", 8),     "spiral.cell = 8 is not a cell name"),
    ("spiral_unknown",       _set("spiral", "cell", "ind_2n"), "spiral.cell = 'ind_2n' is not a named spiral"),
    ("series_as_list",       lambda data: data.update(series=[8, 12, 2.0]), "series = [8, 12, 2.0] is not a table"),
    ("series_cells_0",       _set("series", "cells", 0),    "series: cells = 0"),
    ("esd_k_1",              _set("esd", "k", 1),           "esd: k = 1 is below"),
    ("bleed_too_small",      _set("bleed", "ohm", 10.0),    "bleed: r = 10 Ohm"),
]


@pytest.mark.parametrize("change, says", [r[1:] for r in REFUSALS], ids=[r[0] for r in REFUSALS])
def test_the_reader_refuses_a_bad_size_and_writes_nothing(tmp_path, capsys, change, says):
    path = sizing_file(tmp_path, change)
    out = tmp_path / "out"
    out.mkdir()
    with pytest.raises(spdt.SizingError) as error:
        spdt.load_sizing(str(path))
    assert says in str(error.value) and str(path) in str(error.value), str(error.value)

    # the command: refused, one line, no file and no folder left
    assert schematic.main(["spdt", str(out), "--sizing", str(path)]) == schematic.EXIT_REFUSED
    err = capsys.readouterr().err
    assert says in err and err.count("\n") == 1 and "Traceback" not in err, err
    assert not list(out.iterdir())


@pytest.mark.parametrize("text, says", [
    ('{"series": {"fets": ["S_TX", "S_RX"], "cells": 8,', "is not JSON"),
    ("",                                                  "is not JSON"),
    ("[1, 2]",                                            "holds list, not a table"),
    ('{"series": NaN}',                                   "series = nan is not a table"),
], ids=["truncated", "empty", "list", "nan"])
def test_a_garbled_sizing_file_is_refused_and_writes_nothing(tmp_path, capsys, text, says):
    path = sizing_file(tmp_path, text=text)
    out = tmp_path / "out"
    out.mkdir()
    assert schematic.main(["spdt_noesd", str(out), "--sizing", str(path)]) == schematic.EXIT_REFUSED
    err = capsys.readouterr().err
    assert says in err and str(path) in err, err
    assert not list(out.iterdir())


def test_a_missing_sizing_file_is_refused(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    assert schematic.main(["spdt", str(out), "--sizing", str(tmp_path / "none.json")]) == schematic.EXIT_REFUSED
    assert "there is no sizing file" in capsys.readouterr().err
    assert not list(out.iterdir())


@pytest.mark.parametrize("fault, section", [("series_quarter_width", "series"), ("shunt_quarter_width", "shunt")])
def test_a_width_fault_builds_views_of_its_quartered_pair(tmp_path, fault, section):
    # the sizing refuses NF 3, but the views of a fault copy must still build for the fault to be judged
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "spdt.sizing.json").write_text((ROOT / "design" / "spdt.sizing.json").read_text())
    patch = ROOT / "tests" / "cases" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, timeout=30)
    path = tmp_path / "design" / "spdt.sizing.json"
    assert getattr(spdt.load_sizing(str(path)), section).nf == 3
    out = tmp_path / "views"
    out.mkdir()
    assert schematic.main(["spdt", str(out), "--sizing", str(path)]) == 0


def test_nf_just_on_the_rule_is_taken(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path, _set("series", "nf", 4))))
    assert s.series.nf == 4


def test_a_whole_wf_is_taken_as_a_length(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path, _set("series", "wf", 2))))
    assert s.series.wf == 2.0 and isinstance(s.series.wf, float)


def test_sizing_is_for_blocks_only(tmp_path, capsys):
    assert schematic.main(["swfet_4", str(tmp_path), "--sizing", str(sizing_file(tmp_path))]) == 2
    assert "--sizing is for the blocks" in capsys.readouterr().err


# -- Device list ---------------------------------------------------------------

def test_each_instance_stands_on_its_nets(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    found = spdt.devices(s, "spdt")
    assert [d.name for d in found] == list(NETS)
    for d in found:
        ports = [port for port, _ in spdt.PART_PORTS[d.group]]
        assert dict(zip(ports, d.nets)) == NETS[d.name], d.name
        assert d.values == ()


def test_the_instances_are_the_size_routes_cells(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    cells = {d.name: d.model for d in spdt.devices(s)}
    assert cells["S_TX"] == cells["S_RX"] == "swfet_4_8x2"
    assert cells["H_TX"] == cells["H_RX"] == "swfet_1_12x1"
    assert cells["ESD"] == "esd_3_100"
    assert cells["L1"] == "ind_0n8"
    assert cells["RB_TX"] == cells["RB_RX"] == cells["RB_ANT"] == "rppd_20000_vss"

    # the size route names them so
    for words, name in [("swfet cells=4 nf=8 wf=2", "swfet_4_8x2"), ("esd k=3 perimeter=100", "esd_3_100"),
                        ("rppd_string r=20000", "rppd_20000")]:
        assert build.size(words.split()).name == name


def test_the_ports_come_from_the_netlist_module():
    assert spdt.PART_PORTS["series"] is netlist.SWFET_PORTS
    assert spdt.PART_PORTS["esd"] is netlist.ESD_PORTS
    assert spdt.PART_PORTS["spiral"] is netlist.IND_PORTS
    assert spdt.BLEED_PORTS[:2] == netlist.RPPD_PORTS


def test_the_bleeds_bulk_is_vss_and_their_segments_the_rppd_strings(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    size = spdt.sizes(s)["bleed"]
    string = netlist.rppd_devices(20000.0)
    bleed = spdt.bleed_devices(size)
    assert [(d.nets[:2], d.values) for d in bleed] == [(d.nets[:2], d.values) for d in string]
    assert {d.nets[2] for d in bleed} == {"VSS"}


def test_spdt_noesd_lacks_the_string_and_nothing_else(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    full, bare = spdt.devices(s, "spdt"), spdt.devices(s, "spdt_noesd")
    assert [d for d in full if d.name != "ESD"] == bare
    assert len(full) == len(bare) + 1


def test_no_call_carries_m(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    for cell in spdt.CELLS:
        lines = spdt.subckt(cell, spdt.devices(s, cell))
        assert lines[0] == f".subckt {cell} TX RX ANT VCTX VCRX VDD VSS"
        assert not any("=" in line for line in lines if line.startswith("X")), lines


def test_an_unknown_block_is_refused(tmp_path):
    s = spdt.load_sizing(str(sizing_file(tmp_path)))
    with pytest.raises(ValueError, match="unknown block 'spdt_tx'"):
        spdt.devices(s, "spdt_tx")


# -- Committed views -----------------------------------------------------------

def test_committed_views_are_what_the_writer_writes(tmp_path):
    for cell in spdt.CELLS:
        assert schematic.main([cell, str(tmp_path)]) == 0
    made = sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())
    held = sorted(str(p.relative_to(VIEWS)) for p in (VIEWS / spdt.SUBDIR).iterdir()) + \
        [f"{cell}.{suffix}" for cell in spdt.CELLS for suffix in ("sch", "sym")]
    assert made == sorted(held), "xschem/spdt holds other views than the writer's; make schematics"
    for file in made:
        assert (tmp_path / file).read_bytes() == (VIEWS / file).read_bytes(), \
            f"xschem/{file} differs from what arnside.schematic writes from {spdt.SIZING}; make schematics"


def test_the_writer_removes_views_no_longer_placed(tmp_path):
    below = tmp_path / spdt.SUBDIR
    below.mkdir()
    (below / "swfet_9_4x2.sch").write_text("old")
    (below / "notes.txt").write_text("kept")
    assert schematic.main(["spdt", str(tmp_path), "--sizing", str(sizing_file(tmp_path))]) == 0
    assert not (below / "swfet_9_4x2.sch").exists()
    assert (below / "notes.txt").read_text() == "kept"
    assert (below / "swfet_4_8x2.sch").is_file() and (below / "esd_3_100.sym").is_file()


def test_both_blocks_write_the_same_sizes(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    one.mkdir()
    two.mkdir()
    path = sizing_file(tmp_path)
    assert schematic.main(["spdt", str(one), "--sizing", str(path)]) == 0
    assert schematic.main(["spdt_noesd", str(two), "--sizing", str(path)]) == 0
    assert sorted(p.name for p in (one / spdt.SUBDIR).iterdir()) == sorted(p.name for p in (two / spdt.SUBDIR).iterdir())


# -- Schematic netlist ---------------------------------------------------------

@pytest.mark.parametrize("cell", spdt.CELLS)
def test_the_schematic_netlists_to_the_device_list(tmp_path, cell):
    text = xschem_netlist(VIEWS / f"{cell}.sch", tmp_path / "xschem")
    found = subckts(text)
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))

    # the block's calls, in order, with no values
    ports, calls = found[cell]
    assert ports == [port for port, _ in spdt.PORTS]
    assert calls == [(f"X{d.name}", d.nets, d.model) for d in spdt.devices(s, cell)]
    assert not re.search(r"^X\S+ .* m=", text.split(".ends")[0], re.MULTILINE)

    # each placed cell's subcircuit with the ports of its call
    for d in spdt.devices(s, cell):
        assert found[d.model][0] == [port for port, _ in spdt.PART_PORTS[d.group]], d.model


def test_the_schematics_swfets_are_the_size_routes(tmp_path):
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))
    found = subckts(xschem_netlist(VIEWS / "spdt.sch", tmp_path / "xschem"))
    for part in ("series", "shunt", "esd"):
        size = spdt.sizes(s)[part]
        own = subckts(build.GENERATORS[size.generator].netlist(size.values, size.name))[size.name]
        assert (found[size.name][0], sorted(found[size.name][1])) == (own[0], sorted(own[1])), size.name


def test_the_schematics_bleeds_have_no_floating_bulk(tmp_path):
    text = xschem_netlist(VIEWS / "spdt.sch", tmp_path / "xschem")
    assert "sub!" not in text


# -- Makefile ------------------------------------------------------------------

def test_make_views_makes_the_block_netlists_from_the_sizing_file():
    targets = [*(f"xschem/{cell}.sch" for cell in spdt.CELLS), *(f"build/netlist/{cell}.spice" for cell in spdt.CELLS),
               "build/assembled/spdt.spice", "netlists"]
    result = subprocess.run(["make", "-pnR", "-f", "Makefile", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    rules: dict[str, set[str]] = {}
    for line in result.stdout.splitlines():
        head, colon, rest = line.partition(": ")
        if colon and not line.startswith("#"):
            rules.setdefault(head, set()).update(rest.split("|")[0].split())
    assert {"build/netlist/spdt.spice", "build/netlist/spdt_noesd.spice"} <= rules["netlists"]
    for cell in spdt.CELLS:
        assert {spdt.SIZING, "arnside/blocks/spdt.py", "arnside/schematic.py"} <= rules[f"xschem/{cell}.sch"]
        assert f"xschem/{cell}.sch" in rules[f"build/netlist/{cell}.spice"]
    assert {spdt.SIZING, "arnside/assemble.py", "arnside/pex.py", "build/pex/ind_0n8.spice",
            "build/ind/inductor.lib", "models/esd.lib"} <= rules["build/assembled/spdt.spice"]
    assert not any("spdt" in target for target in rules if target.startswith(("build/gds/", "build/pex/")))
