# ==============================================================================
# test_ind_views.py
# Tests of the spiral's named cells, size route and views.
# ==============================================================================
from __future__ import annotations

import errno
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, indmodel, netlist, ngspice, schematic, tech
from arnside.draw import common, ind
from arnside.draw.common import write_gds
from xschem_run import xschem_netlist

ROOT   = Path(__file__).resolve().parent.parent
VIEWS  = ROOT / "xschem"

CELLS  = sorted(build.IND_CELLS)
SIZE   = "ind turns=2 w=8 s=2.1 d=80"                # the example
NAME   = "ind_2t_8w_2p1s_80d"
DEVICE = "inductor"                                  # the kit deck's spiral, the one name signoff takes


# -- Helpers -------------------------------------------------------------------

def run(monkeypatch, capsys, folder: Path, words: str | list[str]) -> tuple[int, str, str]:
    """arnside.build in folder, its status, stdout and stderr."""
    monkeypatch.chdir(folder)
    code = build.main(words.split() if isinstance(words, str) else words)
    out, err = capsys.readouterr()
    return code, out, err


def refused(monkeypatch, capsys, folder: Path, words: str) -> str:
    """The one line of a refusal, after checking that it exits 2 and leaves folder empty."""
    code, out, err = run(monkeypatch, capsys, folder, words)
    assert code == 2, (out, err)
    assert err.count("\n") == 1 and "Traceback" not in err, err
    assert out == ""
    assert not list(folder.iterdir())
    return err.strip()


def files(name: str) -> list[str]:
    """What the size route writes for a spiral."""
    return sorted([f"{name}.{suffix}" for suffix in ("gds", "spice", "sym", "sch", "lib")] + [schematic.SPIRAL_SYMBOL])


def words(cell: str) -> str:
    """The size route's words for a named cell's geometry."""
    turns, w, s, d = build.IND_CELLS[cell]
    return f"ind turns={turns!r} w={w!r} s={s!r} d={d!r}"


def expected_call(cell: str) -> str:
    """The kit device's call of a named cell, with the values the kit's LVS deck measures on the drawing."""
    deck = ind.deck_params(ind.check_params(*build.IND_CELLS[cell]))
    return (f"XL1 A B VSS {DEVICE} w={deck['w']:g}u s={deck['s']:g}u d={deck['d']:g}u "
            f"nr_r={deck['nr_r']}")


def body(text: str) -> list[str]:
    """A netlist's lines without comments and blank lines."""
    return [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()
            if line.strip() and not line.strip().startswith("*")]


def labels(gds: Path, cell: str) -> dict[str, set[str]]:
    """The text labels of a cell by layer name."""
    ly = kdb.Layout()
    ly.read(str(gds))
    assert ly.has_cell(cell), [c.name for c in ly.each_cell()]
    top = ly.cell(cell)
    found: dict[str, set[str]] = {}
    for name in ("TopMetal2.text", "Metal1.text"):
        layer = ly.layer(*tech.LAYERS[name])
        found[name] = {s.text.string for s in top.shapes(layer).each() if s.is_text()}
    return found


# -- Named cells ---------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_named_cell_builds_the_drawing_of_its_table_row(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    assert build.main([cell, str(out)]) == 0

    # the generator's own drawing, its ports labelled
    ly, top = ind.ind(*build.IND_CELLS[cell], name=cell)
    write_gds(ly, top, tmp_path / "reference.gds")
    assert out.read_bytes() == (tmp_path / "reference.gds").read_bytes()
    found = labels(out, cell)
    assert {"A", "B"} <= found["TopMetal2.text"] and "VSS" in found["Metal1.text"], found


def test_named_cells_are_those_the_makefile_and_search_name():
    assert CELLS == ["ind_0n8", "ind_1n"]
    assert all(cell in build.CELLS for cell in CELLS)


# -- Netlist -------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_calls_the_kit_device_with_the_decks_values(cell):
    p = ind.check_params(*build.IND_CELLS[cell])
    text = netlist.subckt(cell, "about", netlist.IND_PORTS, netlist.ind_devices(p))
    assert body(text) == [f".subckt {cell} A B VSS", expected_call(cell), ".ends"]

    # The deck's d is the core's width less 2 w, not the drawn inner diameter.
    assert ind.deck_params(p)["d"] > p.d + 2 * p.w


@pytest.mark.parametrize("cell", CELLS)
def test_the_calls_values_are_the_models_own_measure_of_the_drawing(tmp_path, cell):
    ly, top = ind.ind(*build.IND_CELLS[cell], name=cell)
    write_gds(ly, top, tmp_path / f"{cell}.gds")
    measured = indmodel.read_spiral(tmp_path / f"{cell}.gds", cell).lvs
    deck = ind.deck_params(ind.check_params(*build.IND_CELLS[cell]))
    assert (measured.w, measured.s, measured.d, measured.nr_r) == pytest.approx(
        (deck["w"], deck["s"], deck["d"], deck["nr_r"]), abs=1e-3)


def test_every_spiral_calls_the_kit_device():
    assert netlist.SPIRAL == DEVICE
    for cell in CELLS:
        devices = netlist.ind_devices(ind.check_params(*build.IND_CELLS[cell]))
        assert [d.model for d in devices] == [DEVICE], cell


# -- xschem --------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_xschem_netlists_the_committed_schematic_to_the_netlist(tmp_path, cell):
    text = xschem_netlist(VIEWS / f"{cell}.sch", tmp_path)
    assert body(text) == [f".subckt {cell} A B VSS", expected_call(cell), ".ends"], text
    assert "*.PININFO A:B B:B VSS:B" in text


def test_a_bench_places_the_cells_symbol_over_its_call(tmp_path):
    bench = tmp_path / "bench.sch"
    lines = [schematic.HEADER, "C {ind_0n8.sym} 0 0 0 0 {name=x1}\n"]
    for i, (pin, y) in enumerate((("a", 30), ("b", 70), ("vss", 110))):
        lines.append(f"C {{iopin.sym}} -80 {y} 0 0 {{name=p{i + 1} lab={pin}}}\n")
    bench.write_text("".join(lines))
    text = xschem_netlist(bench, tmp_path / "xschem")
    assert re.search(r"^x1 a b vss ind_0n8$", text, re.MULTILINE), text
    assert body(text[text.index(".subckt ind_0n8"):])[:3] == [".subckt ind_0n8 A B VSS", expected_call("ind_0n8"),
                                                             ".ends"]


# -- Committed views -----------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_committed_views_are_what_the_writer_writes(tmp_path, cell):
    assert schematic.main([cell, str(tmp_path)]) == 0
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted([f"{cell}.sch", f"{cell}.sym", schematic.SPIRAL_SYMBOL])
    for file in written:
        assert (tmp_path / file).read_bytes() == (VIEWS / file).read_bytes(), \
            f"xschem/{file} differs from what arnside.schematic writes; python -m arnside.schematic {cell} xschem"


@pytest.mark.parametrize("cell", CELLS)
def test_size_route_of_a_named_geometry_writes_the_committed_views_but_the_writer(monkeypatch, capsys, tmp_path,
                                                                                 cell):
    code, _, err = run(monkeypatch, capsys, tmp_path, f"{words(cell)} name={cell} --out .")
    assert (code, err) == (0, ""), err
    for file in (f"{cell}.sym", f"{cell}.sch", schematic.SPIRAL_SYMBOL):
        committed = (VIEWS / file).read_text()
        assert (tmp_path / file).read_text() == committed.replace("Written by python -m arnside.schematic ",
                                                                  "Written by python -m arnside.build "), file
    assert "Written by python -m arnside.build " in (tmp_path / f"{cell}.sch").read_text()


def test_unknown_cell_of_the_view_writer_names_the_spirals(tmp_path, capsys):
    assert schematic.main(["ind_2n", str(tmp_path)]) == 2
    assert "unknown cell 'ind_2n'" in capsys.readouterr().err and not list(tmp_path.iterdir())


# -- Size route ----------------------------------------------------------------

def test_size_route_writes_layout_netlist_views_and_model(monkeypatch, capsys, tmp_path):
    code, out, err = run(monkeypatch, capsys, tmp_path, SIZE)
    assert (code, err) == (0, ""), err
    folder = tmp_path / "build" / "size"
    assert sorted(p.name for p in folder.iterdir()) == files(NAME)
    assert out.startswith(f"arnside.build: {NAME}: wrote ")

    # layout and netlist
    assert labels(folder / f"{NAME}.gds", NAME)["Metal1.text"] == {"VSS"}
    p = ind.check_params(2.0, 8.0, 2.1, 80.0)
    deck = ind.deck_params(p)
    call = f"XL1 A B VSS {DEVICE} w=8u s=2.1u d={deck['d']:g}u nr_r=1"
    assert body((folder / f"{NAME}.spice").read_text()) == [f".subckt {NAME} A B VSS", call, ".ends"]

    # The model, read off the written layout, defines the subcircuit the call names once, with the call's
    # values in its header.
    lib = (folder / f"{NAME}.lib").read_text()
    assert f"from {os.path.join('build', 'size', NAME + '.gds')}, cell {NAME}" in lib.splitlines()[0]
    defined = re.findall(r"^\.subckt (\S+)", lib, re.MULTILINE)
    assert sorted(defined) == [DEVICE, f"{DEVICE}_series"], defined
    header = re.search(rf"^\.subckt {call.split()[4]} LA LB SUB w=(\S+) s=(\S+) d=(\S+) nr_r=1$", lib, re.MULTILINE)
    assert header, lib
    assert [float(v) * 1e6 for v in header.groups()] == pytest.approx([8.0, 2.1, deck["d"]], abs=1e-6)

    # xschem's netlist of the size's schematic
    assert body(xschem_netlist(folder / f"{NAME}.sch", tmp_path / "xschem")) == body(
        (folder / f"{NAME}.spice").read_text())


def test_the_model_is_read_off_the_layout_just_written(monkeypatch, capsys, tmp_path):
    read = indmodel.read_spiral
    seen = []

    def spy(gds, cell):
        seen.append((os.fspath(gds), cell, os.path.isfile(gds)))
        return read(gds, cell)

    monkeypatch.setattr(indmodel, "read_spiral", spy)
    code, _, err = run(monkeypatch, capsys, tmp_path, f"{SIZE} --out .")
    assert (code, err) == (0, ""), err
    assert seen == [(os.path.join(".", f"{NAME}.gds"), NAME, True)]


@pytest.mark.slow
def test_netlist_and_model_simulate_as_the_models_closed_form(monkeypatch, capsys, tmp_path):
    code, _, err = run(monkeypatch, capsys, tmp_path, f"{SIZE} --out .")
    assert (code, err) == (0, ""), err
    work = tmp_path / "run"
    work.mkdir()
    for suffix in ("lib", "spice"):
        shutil.copy(tmp_path / f"{NAME}.{suffix}", work)

    # A driven, B and VSS at ground; ngspice 45 makes one point of "ac lin 2", so three are asked for
    deck = (f".include {NAME}.lib\n.include {NAME}.spice\nX1 a 0 0 {NAME}\nVa a 0 dc 0 ac 1\n.control\n"
            "ac lin 3 2.45g 5g\nlet z = -1 / i(va)\nlet zr = real(z)[0]\nlet zi = imag(z)[0]\n"
            "echo \"zr = $&zr\"\necho \"zi = $&zi\"\n.endc\n")
    figures = ngspice.run_deck(deck, work, expect=("zr", "zi"))
    model = indmodel.model(indmodel.read_spiral(tmp_path / f"{NAME}.gds", NAME))
    z = complex(indmodel.impedance(model, 2.45e9))
    assert (figures["zr"], figures["zi"]) == pytest.approx((z.real, z.imag), rel=0.01)


# -- Refusals ------------------------------------------------------------------

# the case, words just inside the rule, words just past it, what the refusal names
LIMITS = [
    ("turns low",   "ind turns=1 w=8 s=2 d=60",          "ind turns=0.5 w=8 s=2 d=60",
     ["turns = 0.5 ", "below 1 turn"]),
    ("turns high",  "ind turns=10 w=2 s=2 d=14.52",      "ind turns=10.5 w=2 s=2 d=14.52",
     ["turns = 10.5 ", "at most 10 turns"]),
    ("turns step",  "ind turns=2.5 w=8 s=2 d=60",        "ind turns=2.25 w=8 s=2 d=60",
     ["turns = 2.25 ", "multiple of 0.5"]),
    ("w low",       "ind turns=2 w=2 s=2 d=60",          "ind turns=2 w=1.995 s=2 d=60",
     ["w = 1.995 um", "TM2.a"]),
    ("w high",      "ind turns=1 w=29.995 s=2 d=149.69", "ind turns=1 w=30 s=2 d=149.69",
     ["w = 30 um", "Slt.c"]),
    ("w grid",      "ind turns=2 w=8.005 s=2 d=60",      "ind turns=2 w=8.002 s=2 d=60",
     ["w = 8.002 um", "5 nm drawing grid"]),
    ("s low",       "ind turns=2 w=8 s=2 d=60",          "ind turns=2 w=8 s=1.995 d=60",
     ["s = 1.995 um", "TM2.b"]),
    ("s grid",      "ind turns=2 w=8 s=2.005 d=60",      "ind turns=2 w=8 s=2.002 d=60",
     ["s = 2.002 um", "5 nm drawing grid"]),
    ("d low",       "ind turns=2 w=8 s=2 d=43.49",       "ind turns=2 w=8 s=2 d=43.48",
     ["d = 43.48 um", "below 43.49 um", "inductor_minD"]),
    ("d grid",      "ind turns=2 w=8 s=2 d=60.01",       "ind turns=2 w=8 s=2 d=60.005",
     ["d = 60.005 um", "10 nm grid"]),
    ("outline",     "ind turns=2 w=8 s=2 d=329",         "ind turns=2 w=8 s=2 d=329.01",
     ["d = 329.01 um", "400.01 um", "GFil.i"]),
]


@pytest.mark.parametrize("at, past, expected", [case[1:] for case in LIMITS], ids=[case[0] for case in LIMITS])
def test_value_past_each_rule_exits_2_and_writes_nothing(monkeypatch, capsys, tmp_path, at, past, expected):
    inside = tmp_path / "at"
    inside.mkdir()
    code, _, err = run(monkeypatch, capsys, inside, f"{at} --out .")
    assert (code, err) == (0, ""), err
    assert len(list(inside.iterdir())) == 6

    empty = tmp_path / "past"
    empty.mkdir()
    line = refused(monkeypatch, capsys, empty, f"{past} --out .")
    assert line.startswith("arnside.build: ind: "), line
    for word in expected:
        assert word in line + " ", (word, line)


@pytest.mark.parametrize("text, expected", [
    ("ind turns=2 w=8 s=2",                   ["the key d is missing", "turns, w, s, d and name"]),
    ("ind w=8 s=2",                           ["the keys turns and d are missing"]),
    ("ind",                                   ["the keys turns, w, s and d are missing"]),
    ("ind turns=2 w=8 s=2 d=80 l=1",          ["no key 'l'", "turns, w, s, d and name"]),
    ("ind turns=two w=8 s=2 d=80",            ["turns = 'two' is not a finite number"]),
    ("ind turns=2 w=8u s=2 d=80",             ["w = '8u' is not a finite number"]),
    ("ind turns=2 w=8 s=2 d=",                ["d = '' is not a finite number"]),
    ("ind turns=2 w=8 s=2 d=nan",             ["d = 'nan' is not a finite number"]),
    ("ind turns=2 w=8 s=2 d=1e400",           ["d = '1e400' is not a finite number"]),
    ("ind turns=2 w=8 s=2 d=80 d=90",         ["key 'd' is given twice"]),
    ("ind turns=-2 w=8 s=2 d=80",             ["turns = -2 ", "below 1 turn"]),
    ("ind turns=2 w=0 s=2 d=80",              ["w = 0 um", "TM2.a"]),
    ("ind turns=2 w=8 s=2 d=-80",             ["d = -80 um"]),
    ("ind turns=2 w=8 s=2 d=80 name=inductor",       ["name 'inductor' is taken"]),
    ("ind turns=2 w=8 s=2 d=80 name=INDUCTOR",       ["name 'INDUCTOR' is taken", "in any case"]),
    ("cmim c=200 name=Inductor",                     ["name 'Inductor' is taken", "in any case"]),
    ("ind turns=2 w=8 s=2 d=80 name=spiral_model",   ["name 'spiral_model' is taken"]),
])
def test_garbled_or_missing_input_is_refused(monkeypatch, capsys, tmp_path, text, expected):
    line = refused(monkeypatch, capsys, tmp_path, f"{text} --out .")
    for word in expected:
        assert word in line, (word, line)


# Every netlist calls the kit's device, so a name of the form inductor_NAME is an ordinary cell name.
@pytest.mark.parametrize("text, name, written", [
    ("ind turns=2 w=8 s=2 d=80", "inductor_x",      6),
    ("ind turns=2 w=8 s=2 d=80", "Inductor_ind_1n", 6),
    ("cmim c=200",               "inductor_c",      4),
])
def test_a_name_of_the_old_model_form_builds(monkeypatch, capsys, tmp_path, text, name, written):
    code, out, err = run(monkeypatch, capsys, tmp_path, f"{text} name={name} --out .")
    assert (code, err) == (0, ""), err
    assert out.startswith(f"arnside.build: {name}: wrote "), out
    assert len(list(tmp_path.iterdir())) == written
    lines = body((tmp_path / f"{name}.spice").read_text())
    assert lines[0].startswith(f".subckt {name} ") and lines[-1] == ".ends", lines


# -- Failures ------------------------------------------------------------------

def test_a_model_that_cannot_be_made_exits_1_and_leaves_nothing(monkeypatch, capsys, tmp_path):
    def fail(spiral, lvs=None):
        raise indmodel.ModelError("no ladder within 5 %")

    monkeypatch.setattr(indmodel, "model", fail)
    code, out, err = run(monkeypatch, capsys, tmp_path, f"{SIZE} --out .")
    assert (code, out) == (1, "")
    assert f"cannot make the model {DEVICE} of the drawn spiral (no ladder within 5 %)" in err, err
    assert f"{NAME}.gds was removed" in err, err
    assert not list(tmp_path.iterdir())


def test_a_crash_in_the_model_keeps_its_traceback_and_leaves_nothing(monkeypatch, capsys, tmp_path):
    def crash(spiral, lvs=None):
        raise ZeroDivisionError("a model fault")

    monkeypatch.setattr(indmodel, "model", crash)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ZeroDivisionError):
        build.main([*SIZE.split(), "--out", "."])
    assert not list(tmp_path.iterdir())


def test_a_blocked_model_path_is_refused_before_any_write(monkeypatch, capsys, tmp_path):
    (tmp_path / f"{NAME}.lib").mkdir()
    code, out, err = run(monkeypatch, capsys, tmp_path, f"{SIZE} --out .")
    assert (code, out) == (2, "")
    assert f"{NAME}.lib" in err and "is a folder" in err, err
    assert [p.name for p in tmp_path.iterdir()] == [f"{NAME}.lib"]


def test_a_failed_write_of_the_texts_leaves_no_layout_and_no_model(monkeypatch, capsys, tmp_path):
    real = os.fdopen

    def fail(descriptor, *args, **kwargs):
        stream = real(descriptor, *args, **kwargs)
        if "b" not in (args[0] if args else kwargs.get("mode", "r")):
            stream.close()
            raise OSError(errno.ENOSPC, "No space left on device")
        return stream

    monkeypatch.setattr(common.os, "fdopen", fail)
    code, out, err = run(monkeypatch, capsys, tmp_path, f"{SIZE} --out .")
    assert (code, out) == (1, "")
    assert "(No space left on device)" in err and f"{NAME}.gds was removed" in err, err
    assert not list(tmp_path.iterdir())
