# ==============================================================================
# test_schematic.py
# Tests of the generated xschem views and their writer.
# ==============================================================================
from __future__ import annotations

import errno
import os
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from arnside import netlist, schematic
from arnside.draw import common, swfet
from arnside.draw.common import OutputPathError, WriteError

ROOT   = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
WELLS  = ["swfet_4", "swfet_8", "swfet_1", "swfet_2_3x2"]

# pin offsets of the kit's symbols, unrotated (libs.tech/xschem/sg13g2_pr)
NMOS_PINS    = {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}
RPPD_PINS    = {"P": (0, -30), "M": (0, 30)}
ISOLBOX_PINS = {"isosub": (0, -60), "nwell": (0, 0), "sub!": (0, 60)}


# -- Helpers -------------------------------------------------------------------

@dataclass
class Part:
    symbol: str
    x: float
    y: float
    turned: bool
    attrs: dict[str, str]


PART = re.compile(r"^C \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) (\d) (\d) \{([^}]*)\}", re.M)


def parts(text: str) -> list[Part]:
    return [Part(m[1], float(m[2]), float(m[3]), m[4] != "0" or m[5] != "0", dict(re.findall(r"(\w+)=(\S+)", m[6])))
            for m in PART.finditer(text)]


def pins(part: Part, offsets: dict[str, tuple[int, int]], labels: dict[tuple[float, float], list[str]]
         ) -> dict[str, str]:
    """The net of each pin, from the one label at its end."""
    assert not part.turned, part
    out = {}
    for pin, (dx, dy) in offsets.items():
        nets = labels.get((part.x + dx, part.y + dy), [])
        assert len(nets) == 1, (part.attrs.get("name"), pin, nets)
        out[pin] = nets[0]
    return out


def um(value: str) -> float:
    if value.endswith("u"):
        return float(value[:-1])
    assert value.endswith("e-6"), value
    return float(value[:-3])


def read_views(cell: str) -> tuple[list[Part], dict[tuple[float, float], list[str]]]:
    found = parts((XSCHEM / f"{cell}.sch").read_text(encoding="ascii"))
    labels: dict[tuple[float, float], list[str]] = {}
    for q in found:
        if q.symbol == "lab_pin.sym":
            labels.setdefault((q.x, q.y), []).append(q.attrs["lab"])
    return found, labels


# -- Committed views -----------------------------------------------------------

def test_the_named_cells_are_the_committed_switch_fets():
    assert list(schematic.CELLS) == WELLS
    assert sorted(p.stem for p in XSCHEM.glob("swfet_*.sch")) == sorted(WELLS)
    assert sorted(p.stem for p in XSCHEM.glob("swfet_*.sym")) == sorted(WELLS)


@pytest.mark.parametrize("cell", WELLS)
def test_committed_views_are_what_the_generator_writes(cell, tmp_path):
    assert schematic.main([cell, str(tmp_path)]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{cell}.sch", f"{cell}.sym"]
    for suffix in ("sch", "sym"):
        assert (tmp_path / f"{cell}.{suffix}").read_bytes() == (XSCHEM / f"{cell}.{suffix}").read_bytes(), \
            f"xschem/{cell}.{suffix} differs from what arnside.schematic writes; make schematics"


# -- What the schematic holds --------------------------------------------------

@pytest.mark.parametrize("cell", WELLS)
def test_one_isolbox_of_the_floor_plans_size(cell):
    f = swfet.Floor(swfet.check_params(*schematic.CELLS[cell]))
    found, labels = read_views(cell)
    boxes = [q for q in found if q.symbol == "sg13g2_pr/isolbox.sym"]
    assert len(boxes) == 1
    (box,) = boxes
    assert (um(box.attrs["l"]), um(box.attrs["w"])) == pytest.approx(f.isolbox, abs=1e-9)
    assert pins(box, ISOLBOX_PINS, labels) == {"isosub": "body", "nwell": "nwell", "sub!": "VSS"}


@pytest.mark.parametrize("cell", WELLS)
def test_one_fet_per_cell_of_nf_fingers(cell):
    p = swfet.check_params(*schematic.CELLS[cell])
    found, labels = read_views(cell)
    fets = [q for q in found if q.symbol == "sg13g2_pr/sg13_lv_nmos.sym"]
    assert len(fets) == p.cells
    gates = []
    for q in fets:
        assert um(q.attrs["w"]) == pytest.approx(p.nf * p.wf, abs=1e-9)
        assert um(q.attrs["l"]) == pytest.approx(p.l, abs=1e-9)
        assert int(q.attrs["ng"]) == p.nf
        nets = pins(q, NMOS_PINS, labels)
        assert (nets["D"], nets["S"], nets["B"]) == ("D", "S", "body")
        gates.append(nets["G"])
    assert sorted(gates) == sorted(swfet.gate_net(k) for k in range(p.cells))


@pytest.mark.parametrize("cell", WELLS)
def test_each_gate_reaches_g_through_its_own_string(cell):
    p = swfet.check_params(*schematic.CELLS[cell])
    f = swfet.Floor(p)
    found, labels = read_views(cell)
    segments = []
    for q in found:
        if q.symbol == "sg13g2_pr/rppd.sym":
            nets = pins(q, RPPD_PINS, labels)
            segments.append((nets["P"], nets["M"], um(q.attrs["l"])))

    # walk from each gate to G, through nets no other segment uses
    for k in range(p.cells):
        net, walked = swfet.gate_net(k), []
        while net != "G":
            step = [s for s in segments if net in s[:2] and s not in walked]
            assert len(step) == 1, (k, net, step)
            walked.append(step[0])
            net = step[0][1] if step[0][0] == net else step[0][0]
        assert len(walked) == swfet.GATE_NSEG, k
        assert [s[2] for s in walked] == pytest.approx([f.gate_l] * swfet.GATE_NSEG, abs=1e-9)


# -- Refusals and writes -------------------------------------------------------

@pytest.mark.parametrize("cell, words", [
    ("swfet_3",      ["swfet_3", "unknown cell", "swfet_4"]),
    ("sw_unit_1x2",  ["sw_unit_1x2", "unknown cell", "python -m arnside.build writes the views of a generator"]),
    ("",             ["cell ''", "not an identifier"]),
    ("../swfet_4",   ["'../swfet_4'", "not an identifier"]),
    ("xschem/sw",    ["'xschem/sw'", "not an identifier"]),
])
def test_refused_cell_exits_2_and_writes_nothing(cell, words, tmp_path, capsys):
    assert schematic.main([cell, str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1, err
    for w in words:
        assert w in err, (w, err)
    assert not list(tmp_path.iterdir())


def make_file(path: Path) -> None:
    path.write_text("a file where the folder goes\n")


@pytest.mark.parametrize("folder, setup, words", [
    ("none",     None,      ["cannot write into the folder", "none because it does not exist"]),
    ("plain",    make_file, ["cannot write into", "plain because it is not a folder"]),
    ("/proc",    None,      ["cannot write into the folder /proc because it takes no new file"]),
    ("",         None,      ["the folder is empty", ". names the current folder"]),
])
def test_folder_that_takes_no_view_exits_2_and_writes_nothing(tmp_path, capsys, monkeypatch, folder, setup, words):
    monkeypatch.chdir(tmp_path)
    if setup:
        setup(tmp_path / folder)
    before = sorted(os.listdir(tmp_path))
    assert schematic.main(["swfet_1", folder]) == schematic.EXIT_REFUSED
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith("arnside.schematic: swfet_1: "), err
    for w in words:
        assert w in err, (w, err)
    assert sorted(os.listdir(tmp_path)) == before


def test_current_folder_is_dot(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert schematic.main(["swfet_1", "."]) == 0
    assert sorted(p.name for p in tmp_path.iterdir()) == ["swfet_1.sch", "swfet_1.sym"]


@pytest.mark.parametrize("code, reason, words, status", [
    (errno.EROFS,  "Read-only file system",   "because it is on a read-only file system", 2),
    (errno.EPERM,  "Operation not permitted", "because it is not writable",               2),
    (errno.EIO,    "Input/output error",      "(Input/output error)",                     1),
])
def test_folder_probe_names_the_reason(tmp_path, capsys, monkeypatch, code, reason, words, status):
    def refuse(*args, **kwargs):
        raise OSError(code, reason)

    monkeypatch.setattr(common.tempfile, "mkstemp", refuse)
    assert schematic.main(["esd_ant", str(tmp_path)]) == status
    err = capsys.readouterr().err
    assert f"cannot write into the folder {tmp_path} " in err and words in err, err
    assert not list(tmp_path.iterdir())


# -- Writer --------------------------------------------------------------------

def test_failed_write_leaves_no_temporary_and_keeps_the_old_files(tmp_path):
    for name in ("a.sch", "b.sch"):
        (tmp_path / name).write_text("old\n")
    with pytest.raises(UnicodeEncodeError):
        common.write_texts(str(tmp_path), {"a.sch": "new\n", "b.sch": "T {\u00b5m} 0 0 0 0 0.2 0.2 {}\n"})
    assert sorted(p.name for p in tmp_path.iterdir()) == ["a.sch", "b.sch"]
    assert [(tmp_path / n).read_text() for n in ("a.sch", "b.sch")] == ["old\n", "old\n"]


def test_failed_rename_removes_the_views_renamed_before(tmp_path, monkeypatch):
    (tmp_path / "b.sch").write_text("old\n")
    real = os.replace

    def fail_b(source, target):
        if str(target).endswith("b.sch"):
            raise OSError(errno.EIO, "Input/output error")
        real(source, target)

    monkeypatch.setattr(common.os, "replace", fail_b)
    with pytest.raises(WriteError) as error:
        common.write_texts(str(tmp_path), {"a.sch": "new\n", "b.sch": "new\n", "c.sch": "new\n"})
    assert "Input/output error" in str(error.value) and "new a.sch removed again" in str(error.value)
    assert [p.name for p in tmp_path.iterdir()] == ["b.sch"]
    assert (tmp_path / "b.sch").read_text() == "old\n"


def test_write_replaces_whole(tmp_path):
    target = tmp_path / "swfet_1.sch"
    target.write_text("old and longer\n")
    assert common.write_texts(str(tmp_path), {"swfet_1.sch": "new\n"}) == [str(target)]
    assert [p.name for p in tmp_path.iterdir()] == ["swfet_1.sch"]
    assert target.read_text() == "new\n"


def test_a_view_that_is_a_folder_is_refused_before_any_write(tmp_path):
    (tmp_path / "b.sch").mkdir()
    with pytest.raises(OutputPathError) as error:
        common.write_texts(str(tmp_path), {"a.sch": "new\n", "b.sch": "new\n"})
    assert "b.sch because it is a folder" in str(error.value)
    assert [p.name for p in tmp_path.iterdir()] == ["b.sch"]


# -- Parts of the generators' views ---------------------------------------------

def test_cmim_part_has_its_pins_at_the_plates():
    text = schematic.cmim_views("cap_a", 100.0, None, None)["cap_a.sch"]
    (part,) = [q for q in parts(text) if q.symbol == "sg13g2_pr/cap_cmim.sym"]
    labels = {(q.x, q.y): q.attrs["lab"] for q in parts(text) if q.symbol == "lab_pin.sym"}
    assert labels[(part.x, part.y - 30)] == "T" and labels[(part.x, part.y + 30)] == "B"
    (device,) = netlist.cmim_devices(100.0)
    assert (part.attrs["w"], part.attrs["l"]) == (dict(device.values)["w"], dict(device.values)["l"])


def test_a_device_without_a_symbol_is_refused():
    other = netlist.Device("Q1", "npn13G2", ("c", "b", "e"), ())
    with pytest.raises(ValueError) as error:
        schematic.devices_schematic("x", "x", (("c", "B"),), [other])
    assert "npn13G2, which has no xschem symbol" in str(error.value)


@pytest.mark.parametrize("l, about", [(0.13, "2 cells of 3 x 2 um, generated."),
                                      (0.135, "2 cells of 3 x 2 um, L = 0.135 um, generated.")])
def test_swfet_schematic_names_a_gate_length_other_than_the_named_cells(l, about):
    text = schematic.swfet_schematic("s", 2, 3, 2.0, 2, l)
    assert f"Switch FET, {about}" in text
    assert {q.attrs["l"] for q in parts(text) if q.symbol == "sg13g2_pr/sg13_lv_nmos.sym"} == {f"{l:g}u"}
