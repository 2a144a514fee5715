# ==============================================================================
# test_assemble.py
# Tests of the SPDT assembled from extracted cells.
# ==============================================================================
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from arnside import assemble
from arnside.blocks import spdt
from test_spdt_views import SIZING, subckts
from xschem_run import xschem_netlist

ROOT      = Path(__file__).resolve().parent.parent
VIEWS     = ROOT / "xschem"
ASSEMBLED = ROOT / "build" / "assembled"


# -- Helpers -------------------------------------------------------------------

def built(cell: str) -> str:
    """The assembled netlist that make assembled leaves, or a failure saying so."""
    path = ASSEMBLED / f"{cell}.spice"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing; make assembled makes it"
    return path.read_text()


def nodes(text: str, cell: str) -> set[str]:
    """Every node that an element of .subckt cell names."""
    found, inside = set(), False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
            found.update(w for w in words[2:] if "=" not in w)
        elif inside and words and words[0].lower() == ".ends":
            return found
        elif inside and words and not words[0].startswith("*"):
            plain = [w for w in words[1:] if "=" not in w]
            found.update(plain[:-1] if words[0][0] in "Xx" else plain[:2])
    raise AssertionError(f"no .subckt {cell}")


def sizing_file(folder: Path, **sections) -> Path:
    data = json.loads(json.dumps(SIZING))
    data.update(sections)
    path = folder / "sizing.json"
    path.write_text(json.dumps(data))
    return path


# -- The assembled netlist -----------------------------------------------------

@pytest.mark.parametrize("cell", spdt.CELLS)
def test_the_assembled_block_calls_the_schematics_instances_on_its_nets(tmp_path, cell):
    schematic = subckts(xschem_netlist(VIEWS / f"{cell}.sch", tmp_path / "xschem"))
    extracted = subckts(built(cell))
    assert extracted[cell] == schematic[cell]
    for name, nets, model in extracted[cell][1]:
        assert model in extracted, f"{cell}: {name} calls {model}, which the file does not define"
        assert extracted[model][0] == schematic[model][0], model


@pytest.mark.parametrize("cell", spdt.CELLS)
def test_the_assembled_netlist_follows_the_sizing_file(cell):
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))
    assert built(cell).startswith(assemble.header(cell, s)), \
        f"build/assembled/{cell}.spice was made from other sizes than {spdt.SIZING}; make assembled"
    assert f"Written by {assemble.COMMAND} (make assembled) from {spdt.SIZING}." in built(cell)


def test_spdt_noesd_lacks_the_string_and_nothing_else():
    full, bare = subckts(built("spdt")), subckts(built("spdt_noesd"))
    assert [call for call in full["spdt"][1] if call[0] != "XESD"] == bare["spdt_noesd"][1]
    (esd,) = [call[2] for call in full["spdt"][1] if call[0] == "XESD"]
    assert esd not in bare
    assert set(full) - {"spdt", esd, "idiodevss_2kv"} == set(bare) - {"spdt_noesd"}


def test_the_switches_and_the_string_are_kpex_netlists_and_the_bleeds_are_not():
    text = built("spdt")
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))
    names = spdt.names(s)
    for part in ("series", "shunt", "esd", "spiral"):
        head = text.index(f".subckt {names[part]} ")
        assert "klayout-pex" in text[text.rindex("* -- ", 0, head):head], part
        body = text[head:text.index(".ENDS", head)]
        assert re.search(r"^C\S* ", body, re.MULTILINE), f"{names[part]} holds no capacitor"
    head = text.index(f".subckt {names['bleed']} ")
    assert "schematic netlist" in text[text.rindex("* -- ", 0, head):head]


def test_bench_probes_resolve_on_both_netlists(tmp_path):
    s = spdt.load_sizing(str(ROOT / spdt.SIZING))
    series = spdt.names(s)["series"]
    schematic = xschem_netlist(VIEWS / "spdt.sch", tmp_path / "xschem")
    for text in (schematic, built("spdt")):
        assert {"gate0", "body", "nwell"} <= nodes(text, series)


def test_no_call_of_an_own_cell_carries_m():
    for cell in spdt.CELLS:
        text = built(cell)
        block = text[text.index(f".subckt {cell} "):]
        block = block[:block.index(".ends")]
        assert not re.search(r"^X.*\bm=", block, re.MULTILINE)


# -- Refusals ------------------------------------------------------------------

@pytest.mark.parametrize("sections, says", [
    ({"series": {"fets": ["S_TX", "S_RX"], "cells": 4, "nf": 0, "wf": 2.0}},  "series: "),
    ({"shunt":  {"fets": ["H_TX", "H_TX"], "cells": 1, "nf": 12, "wf": 1.0}}, "shunt.fets"),
    ({"bleed":  {}},                                                          "the key bleed.ohm is missing"),
], ids=["nf", "pair", "missing"])
def test_a_bad_sizing_file_is_refused_before_any_run(tmp_path, capsys, sections, says):
    out = tmp_path / "out"
    out.mkdir()
    code = assemble.main([str(out), "--sizing", str(sizing_file(tmp_path, **sections)), "--kpex", "/no/kpex"])
    assert code == assemble.EXIT_REFUSED
    assert says in capsys.readouterr().err
    assert not list(out.iterdir())


def test_a_garbled_sizing_file_is_refused(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text('{"series": {"fets": ')
    out = tmp_path / "out"
    out.mkdir()
    assert assemble.main([str(out), "--sizing", str(path)]) == assemble.EXIT_REFUSED
    assert "is not JSON" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_a_missing_folder_is_refused(tmp_path, capsys):
    assert assemble.main([str(tmp_path / "none"), "--sizing", str(sizing_file(tmp_path))]) == assemble.EXIT_REFUSED
    assert "does not exist" in capsys.readouterr().err


def test_a_missing_spiral_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(assemble, "SPIRALS", str(tmp_path / "pex"))
    out = tmp_path / "out"
    out.mkdir()
    assert assemble.main([str(out), "--sizing", str(sizing_file(tmp_path))]) == assemble.EXIT_FAILED
    assert "there is no extracted spiral" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_a_failed_kpex_fails_and_writes_no_netlist(tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()
    code = assemble.main([str(out), "--sizing", str(sizing_file(tmp_path)), "--kpex", str(tmp_path / "kpex")])
    assert code == assemble.EXIT_FAILED
    assert "kpex is not installed at" in capsys.readouterr().err
    assert not list(out.glob("*.spice"))


@pytest.mark.parametrize("text, says", [
    (".subckt swfet_1_12x1 S D G VDD VSS\n.ends\n", "has the ports S D G VDD VSS, where the block calls D S G VDD VSS"),
    (".subckt swfet_1_12x1 D S G VDD\n.ends\n",     "has the ports D S G VDD, where"),
    (".subckt other D S G VDD VSS\n.ends\n",        "has no .subckt swfet_1_12x1"),
], ids=["order", "short", "absent"])
def test_a_cell_netlist_that_does_not_fit_its_call_is_refused(text, says):
    with pytest.raises(assemble.AssembleError, match=re.escape(says)):
        assemble.body(text, "swfet_1_12x1", spdt.PART_PORTS["shunt"], "cells/swfet_1_12x1.pex.spice")
