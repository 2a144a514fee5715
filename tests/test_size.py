# ==============================================================================
# test_size.py
# Tests of the build route for a generator's size.
# ==============================================================================
from __future__ import annotations

import errno
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, lvs, pex, schematic
from arnside.draw import cmim, common, rppd
from arnside.draw.common import write_gds

ROOT     = Path(__file__).resolve().parent.parent
XSCHEM   = ROOT / "build" / "netlist"
KPEX     = ROOT / "build" / "venv312" / "bin" / "kpex"
NO_KPEX  = "build/venv312/bin/kpex is absent, so no size is extracted; make setup-kpex installs it"


# -- Helpers -------------------------------------------------------------------

def run(monkeypatch, capsys, folder: Path, words: str | list[str]) -> tuple[int, str, str]:
    """arnside.build in folder, its status, stdout and stderr."""
    monkeypatch.chdir(folder)
    argv = words.split() if isinstance(words, str) else words
    code = build.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def refused(monkeypatch, capsys, folder: Path, words: str | list[str]) -> str:
    """The one line of a refusal, after checking that it exits 2 and leaves folder empty."""
    code, out, err = run(monkeypatch, capsys, folder, words)
    assert code == 2, (out, err)
    assert err.count("\n") == 1 and "Traceback" not in err, err
    assert out == ""
    assert not list(folder.iterdir())
    return err.strip()


def written(folder: Path) -> list[str]:
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*") if p.is_file())


def files(name: str, folder: str = "", diode: bool = False) -> list[str]:
    """What the size route writes for a cell: layout, netlist, symbol and schematic, and the ESD diode's symbol."""
    names = [f"{name}.{suffix}" for suffix in ("gds", "spice", "sym", "sch")]
    names += [schematic.ESD_SYMBOL] if diode else []
    return sorted(os.path.join(folder, n) for n in names)


Device = tuple[str, str, tuple[str, ...], tuple[tuple[str, str], ...]]


def parse(text: str) -> tuple[str, list[str], list[Device]]:
    """The one .subckt of a netlist: its name, ports and devices, each line read or refused."""
    name, ports, devices, ends = None, [], [], 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            assert name is None, line
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            ends += 1
        elif words[0][0] in "Xx":
            head = [w for w in words if "=" not in w]
            values = tuple(sorted(tuple(w.split("=", 1)) for w in words if "=" in w))
            devices.append((head[0], head[-1], tuple(head[1:-1]), values))
        else:
            raise AssertionError(f"unread line {line!r}")
    assert name is not None and ends == 1, text[:200]
    return name, ports, sorted(devices)


def gds_bytes(ly: kdb.Layout, top: kdb.Cell, path: Path) -> bytes:
    write_gds(ly, top, path)
    return path.read_bytes()


def r_for(l_um: float, w_um: float = 0.5, nseg: int = 2) -> str:
    """The r whose segments rppd_string draws l_um long, as typed on the command line."""
    return repr(nseg * rppd.segment_ohm(w_um, l_um))


def c_for(side_um: float) -> str:
    """The c whose square cmim draws side_um wide, as typed on the command line."""
    return repr(cmim.capacitance(side_um, side_um))


# -- The named cells' sizes ----------------------------------------------------

@pytest.mark.parametrize("words, cell", [
    ("swfet cells=4 nf=12 wf=2 rows=4", "swfet_4"),
    ("sw_unit nf=12 wf=2",              "sw_unit_12x2"),
    ("rppd_string r=5000",              "rppd_5k"),
    ("cmim c=200",                      "cmim_200f"),
])
def test_named_sizes_have_xschems_devices_and_the_named_layout(monkeypatch, capsys, tmp_path, words, cell):
    reference = XSCHEM / f"{cell}.spice"
    assert reference.is_file(), f"{reference} is absent; make views writes it from xschem/{cell}.sch"

    folder = tmp_path / "size"
    folder.mkdir()
    code, out, err = run(monkeypatch, capsys, tmp_path, f"{words} name={cell} --out size")
    assert (code, err) == (0, ""), err
    assert written(folder) == files(cell)

    # same ports and devices, value spelling and node names included
    name, ports, devices = parse((folder / f"{cell}.spice").read_text(encoding="ascii"))
    xname, xports, xdevices = parse(reference.read_text())
    assert (name, ports) == (xname, xports)
    assert devices == xdevices

    # the layout the named cell's recipe draws
    ly, top = build.CELLS[cell].make(cell)
    assert (folder / f"{cell}.gds").read_bytes() == gds_bytes(ly, top, tmp_path / "named.gds")


@pytest.mark.parametrize("words, name", [
    ("swfet cells=4 nf=12 wf=2",                 "swfet_4_12x2"),
    ("swfet cells=4 nf=12 wf=2 rows=4",          "swfet_4_12x2"),
    ("swfet cells=4 nf=12 wf=2 rows=2",          "swfet_4_12x2_rows2"),
    ("swfet cells=2 nf=3 wf=2",                  "swfet_2_3x2"),
    ("sw_unit nf=12 wf=2",                       "sw_unit_12x2"),
    ("sw_unit nf=3 wf=0.45",                     "sw_unit_3x0p45"),
    ("rppd_string r=5000",                       "rppd_5000"),
    ("rppd_string r=5e3 w=0.5 nseg=2",           "rppd_5000"),
    ("rppd_string r=2500.5 w=1 nseg=3",          "rppd_2500p5_w1_nseg3"),
    ("sw_unit nf=4 wf=1 name=switch_a",          "switch_a"),
    ("cmim c=200",                               "cmim_200f"),
    ("cmim c=2e2",                               "cmim_200f"),
    ("cmim w=10 l=20.5",                         "cmim_10x20p5"),
    ("cmim l=20 w=10",                           "cmim_10x20"),
    ("sw_unit nf=4 wf=1 l=0.13",                 "sw_unit_4x1"),
    ("sw_unit nf=4 wf=1 l=0.5",                  "sw_unit_4x1_l0p5"),
    ("swfet cells=2 nf=4 wf=1 l=0.135",          "swfet_2_4x1_l0p135"),
    ("swfet cells=2 nf=4 wf=1 rows=1 l=1",       "swfet_2_4x1_rows1_l1"),
])
def test_default_folder_and_name(monkeypatch, capsys, tmp_path, words, name):
    code, out, err = run(monkeypatch, capsys, tmp_path, words)
    assert (code, err) == (0, ""), err
    assert written(tmp_path) == files(name, "build/size")
    paths = [f"build/size/{name}.{suffix}" for suffix in ("gds", "spice", "sym", "sch")]
    assert out == f"arnside.build: {name}: wrote {', '.join(paths[:3])} and {paths[3]}\n"

    # one name in both files
    ly = kdb.Layout()
    ly.read(str(tmp_path / "build" / "size" / f"{name}.gds"))
    assert [c.name for c in ly.top_cells()] == [name]
    assert parse((tmp_path / "build" / "size" / f"{name}.spice").read_text())[0] == name


def test_rppd_inner_nets_and_third_terminal(monkeypatch, capsys, tmp_path):
    assert run(monkeypatch, capsys, tmp_path, "rppd_string r=3000 nseg=3 --out .")[0] == 0
    _, ports, devices = parse((tmp_path / "rppd_3000_nseg3.spice").read_text())
    assert ports == ["A", "B"]
    assert [d[2] for d in devices] == [("A", "mid1", "sub!"), ("mid1", "mid2", "sub!"), ("mid2", "B", "sub!")]


# -- Rules of the generators ---------------------------------------------------

# Each case gives the value at a rule, which builds, and the value one step past it, which is refused with a
# message naming the value and the rule. The limits are those of each generator's check_params.
LIMITS = [
    # swfet: cells 1..64, rows 1..cells dividing cells in at most 2 columns, nf 1..64, wf 0.45..10 on 5 nm
    ("swfet cells low",    "swfet cells=1 nf=4 wf=1",             "swfet cells=0 nf=4 wf=1",
     ["cells = 0 ", "1..64"]),
    ("swfet cells high",   "swfet cells=64 nf=4 wf=1 rows=32",    "swfet cells=65 nf=4 wf=1 rows=33",
     ["cells = 65 ", "1..64"]),
    ("swfet nf low",       "swfet cells=2 nf=1 wf=1",             "swfet cells=2 nf=0 wf=1",
     ["nf = 0 ", "1..64"]),
    ("swfet nf high",      "swfet cells=2 nf=64 wf=1",            "swfet cells=2 nf=65 wf=1",
     ["nf = 65 ", "1..64"]),
    ("swfet wf low",       "swfet cells=2 nf=4 wf=0.45",          "swfet cells=2 nf=4 wf=0.445",
     ["wf = 0.445 um", "below 0.45 um", "M1.d"]),
    ("swfet wf high",      "swfet cells=2 nf=4 wf=10",            "swfet cells=2 nf=4 wf=10.005",
     ["wf = 10.005 um", "at most 10 um"]),
    ("swfet wf grid",      "swfet cells=2 nf=4 wf=1.005",         "swfet cells=2 nf=4 wf=1.001",
     ["wf = 1.001 um", "5 nm drawing grid"]),
    ("swfet rows low",     "swfet cells=2 nf=4 wf=1 rows=1",      "swfet cells=2 nf=4 wf=1 rows=0",
     ["rows = 0 ", "1..2"]),
    ("swfet rows high",    "swfet cells=2 nf=4 wf=1 rows=2",      "swfet cells=2 nf=4 wf=1 rows=3",
     ["rows = 3 ", "1..2"]),
    ("swfet rows fill",    "swfet cells=3 nf=4 wf=1 rows=3",      "swfet cells=3 nf=4 wf=1 rows=2",
     ["cells = 3 ", "rows = 2 ", "equal rows"]),
    ("swfet columns",      "swfet cells=4 nf=4 wf=1 rows=2",      "swfet cells=4 nf=4 wf=1 rows=1",
     ["rows = 1 ", "4 columns, more than 2"]),
    ("swfet l low",        "swfet cells=2 nf=4 wf=1 l=0.13",      "swfet cells=2 nf=4 wf=1 l=0.125",
     ["l = 0.125 um", "Gat.a1", "0.13 um", "1.2 V NFET"]),
    ("swfet l high",       "swfet cells=2 nf=4 wf=1 l=1",         "swfet cells=2 nf=4 wf=1 l=1.005",
     ["l = 1.005 um", "at most 1 um"]),
    ("swfet l grid",       "swfet cells=2 nf=4 wf=1 l=0.135",     "swfet cells=2 nf=4 wf=1 l=0.1325",
     ["l = 0.1325 um", "5 nm drawing grid"]),

    # sw_unit: nf 1..64, wf 0.45..10 on 5 nm
    ("sw_unit nf low",     "sw_unit nf=1 wf=1",                   "sw_unit nf=0 wf=1",
     ["nf = 0 ", "1..64"]),
    ("sw_unit nf high",    "sw_unit nf=64 wf=1",                  "sw_unit nf=65 wf=1",
     ["nf = 65 ", "1..64"]),
    ("sw_unit wf low",     "sw_unit nf=4 wf=0.45",                "sw_unit nf=4 wf=0.445",
     ["wf = 0.445 um", "below 0.45 um", "M1.d"]),
    ("sw_unit wf high",    "sw_unit nf=4 wf=10",                  "sw_unit nf=4 wf=10.005",
     ["wf = 10.005 um", "at most 10 um"]),
    ("sw_unit wf grid",    "sw_unit nf=4 wf=1.005",               "sw_unit nf=4 wf=1.001",
     ["wf = 1.001 um", "5 nm drawing grid"]),
    ("sw_unit l low",      "sw_unit nf=2 wf=2 l=0.13",            "sw_unit nf=2 wf=2 l=0.125",
     ["l = 0.125 um", "Gat.a1", "0.13 um", "1.2 V NFET"]),
    ("sw_unit l high",     "sw_unit nf=2 wf=2 l=1",               "sw_unit nf=2 wf=2 l=1.005",
     ["l = 1.005 um", "at most 1 um"]),
    ("sw_unit l grid",     "sw_unit nf=2 wf=2 l=0.135",           "sw_unit nf=2 wf=2 l=0.1325",
     ["l = 0.1325 um", "5 nm drawing grid"]),

    # rppd_string: r whose segments are 0.5..50 um long, w 0.5..10 on 5 nm, nseg 1..64
    ("rppd r low",         f"rppd_string r={r_for(0.5)}",        f"rppd_string r={r_for(0.495)}",
     ["r = 788.696 Ohm", "l = 0.495 um", "Rppd.e"]),
    ("rppd r high",        f"rppd_string r={r_for(50.0)}",       f"rppd_string r={r_for(50.005)}",
     ["r = 51668.5 Ohm", "l = 50.005 um", "at most 50 um"]),
    ("rppd r positive",    "rppd_string r=1000 nseg=1",           "rppd_string r=0 nseg=1",
     ["r = 0", "not a positive resistance"]),
    ("rppd w low",         "rppd_string r=2000 w=0.5",            "rppd_string r=2000 w=0.495",
     ["w = 0.495 um", "Rppd.a"]),
    ("rppd w high",        "rppd_string r=2000 w=10",             "rppd_string r=2000 w=10.005",
     ["w = 10.005 um", "at most 10 um"]),
    ("rppd w grid",        "rppd_string r=2000 w=0.505",          "rppd_string r=2000 w=0.502",
     ["w = 0.502 um", "5 nm drawing grid"]),
    ("rppd nseg low",      "rppd_string r=2000 nseg=1",           "rppd_string r=2000 nseg=0",
     ["nseg = 0 ", "1..64"]),
    ("rppd nseg high",     "rppd_string r=50000 nseg=64",         "rppd_string r=50000 nseg=65",
     ["nseg = 65 ", "1..64"]),

    # cmim: w and l 1.14..1000 on 5 nm, w x l 1.3..5625 um2, c through the square it needs
    ("cmim w low",         "cmim w=1.14 l=2",                     "cmim w=1.135 l=2",
     ["w = 1.135 um", "MIM.a"]),
    ("cmim l low",         "cmim w=2 l=1.14",                     "cmim w=2 l=1.135",
     ["l = 1.135 um", "MIM.a"]),
    ("cmim area low",      "cmim w=1.14 l=1.145",                 "cmim w=1.14 l=1.14",
     ["1.2996 um2", "MIM.f"]),
    ("cmim area high",     "cmim w=75 l=75",                      "cmim w=75 l=75.005",
     ["75 x 75.005 um", "MIM.g"]),
    ("cmim side high",     "cmim w=1.14 l=1000",                  "cmim w=1.14 l=1000.005",
     ["l = 1000 um", "cmim_maxLW"]),
    ("cmim w grid",        "cmim w=10.005 l=10",                  "cmim w=10.002 l=10",
     ["w = 10.002 um", "5 nm drawing grid"]),
    ("cmim c low",         f"cmim c={c_for(1.145)}",              f"cmim c={c_for(1.14)}",
     ["square of 1.14 um", "MIM.f"]),
    ("cmim c high",        f"cmim c={c_for(75.0)}",               f"cmim c={c_for(75.005)}",
     ["square of 75.005 um", "MIM.g"]),
    ("cmim c positive",    "cmim c=200",                          "cmim c=0",
     ["c = 0.0", "not a positive capacitance"]),
]


@pytest.mark.parametrize("at, past, words", [case[1:] for case in LIMITS], ids=[case[0] for case in LIMITS])
def test_value_past_each_rule_is_refused(monkeypatch, capsys, tmp_path, at, past, words):
    built = tmp_path / "at"
    built.mkdir()
    code, _, err = run(monkeypatch, capsys, built, at)
    assert (code, err) == (0, ""), err
    assert len(written(built)) == 4

    empty = tmp_path / "past"
    empty.mkdir()
    line = refused(monkeypatch, capsys, empty, past)
    assert line.startswith(f"arnside.build: {past.split()[0]}: "), line
    for word in words:
        assert word in line + " ", (word, line)


# -- Refused words -------------------------------------------------------------

@pytest.mark.parametrize("words, expected", [
    ("nokit cells=2 nf=4 wf=1",            ["unknown generator 'nokit'", "swfet, sw_unit, rppd_string"]),
    ("sw_unit nf=4 wf=1 rows=2",           ["no key 'rows'", "nf, wf, l and name"]),
    ("rppd_string r=2000 l=4",             ["no key 'l'", "r, w, nseg and name"]),
    ("sw_unit nf=4 wf=1 l=abc",            ["l = 'abc' is not a finite number"]),
    ("sw_unit nf=4 wf=1 l=",               ["l = '' is not a finite number"]),
    ("swfet cells=2 nf=4 wf=1 l=1e400",    ["l = '1e400' is not a finite number"]),
    ("sw_unit nf=4 wf=1 l=-0.13",          ["l = -0.13 um", "Gat.a1"]),
    ("sw_unit nf=4 wf=1 l=0.2 l=0.3",      ["key 'l' is given twice"]),
    ("sw_unit nf=abc wf=1",                ["nf = 'abc' is not a whole number"]),
    ("sw_unit nf=1e400 wf=1",              ["nf = '1e400' is not a whole number"]),
    ("sw_unit nf=-4 wf=1",                 ["nf = -4 ", "1..64"]),
    ("sw_unit nf=4 wf=-1",                 ["wf = -1 um", "below 0.45 um"]),
    ("rppd_string r=-5000",                ["r = -5000.0", "not a positive resistance"]),
    ("sw_unit nf=4 wf=1 name=rppd",        ["name 'rppd' is taken", "sg13_lv_nmos, rppd"]),
    ("sw_unit nf=4 wf=1 name=ISOLBOX",     ["name 'ISOLBOX' is taken", "in any case"]),
    ("esd k=3 perimeter=100 name=idiodevss_2kv", ["name 'idiodevss_2kv' is taken"]),
    ("cmim c=200 name=lab_pin",            ["name 'lab_pin' is taken"]),
    ("sw_unit nf=4 wf=1 nf=5",             ["key 'nf' is given twice"]),
    ("sw_unit nf=4 wf=1 name=a name=b",    ["key 'name' is given twice"]),
    ("sw_unit nf=4",                       ["the key wf is missing"]),
    ("swfet nf=4",                         ["the keys cells and wf are missing"]),
    ("rppd_string w=0.5",                  ["the key r is missing"]),
    ("sw_unit nf=4 wf=1 out.gds",          ["'out.gds' is not KEY=VALUE"]),
    ("sw_unit nf=4 wf=1 =4",               ["'=4' is not KEY=VALUE"]),
    ("sw_unit nf=2u wf=1",                 ["nf = '2u' is not a whole number"]),
    ("sw_unit nf=2.5 wf=1",                ["nf = '2.5' is not a whole number"]),
    ("sw_unit nf= wf=1",                   ["nf = '' is not a whole number"]),
    ("sw_unit nf=4 wf=2u",                 ["wf = '2u' is not a finite number"]),
    ("sw_unit nf=4 wf=nan",                ["wf = 'nan' is not a finite number"]),
    ("sw_unit nf=4 wf=inf",                ["wf = 'inf' is not a finite number"]),
    ("sw_unit nf=4 wf=",                   ["wf = '' is not a finite number"]),
    ("sw_unit nf=4 wf=1_0",                ["wf = '1_0' is not a finite number"]),
    ("rppd_string r=1e400",                ["r = '1e400' is not a finite number"]),
    ("cmim c=200 w=10",                    ["c = 200 fF is given with w or l"]),
    ("cmim",                               ["neither c nor w and l is given"]),
    ("cmim w=10",                          ["w is given without l"]),
    ("cmim c=200f",                        ["c = '200f' is not a finite number"]),
    ("cmim c=200 r=5",                     ["no key 'r'", "c, w, l and name"]),
    ("sw_unit nf=4 wf=1 name=1x",          ["name '1x' is not an identifier"]),
    ("sw_unit nf=4 wf=1 name=../x",        ["name '../x' is not an identifier"]),
    ("sw_unit nf=4 wf=1 --out missing",    ["missing/sw_unit_4x1.gds", "its folder missing does not exist"]),
    ("sw_unit nf=4 wf=1 --out",            ["--out needs a folder"]),
    ("sw_unit nf=4 wf=1 --out= ",          ["--out names an empty folder"]),
    ("sw_unit nf=4 wf=1 --out a --out b",  ["--out is given twice"]),
    ("sw_unit nf=4 wf=1 --out /proc",      ["cannot write into the folder /proc", "takes no new file"]),
])
def test_garbled_input_is_refused(monkeypatch, capsys, tmp_path, words, expected):
    line = refused(monkeypatch, capsys, tmp_path, words)
    for word in expected:
        assert word in line, (word, line)


def test_a_refusal_and_a_build_exit_as_processes(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    command = [sys.executable, "-m", "arnside.build"]
    p = subprocess.run(command + ["sw_unit", "nf=65", "wf=1"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60, env=env)
    assert (p.returncode, p.stdout) == (2, "")
    assert p.stderr.startswith("arnside.build: sw_unit: nf = 65 ") and p.stderr.count("\n") == 1, p.stderr
    assert not list(tmp_path.iterdir())

    p = subprocess.run(command + ["sw_unit", "nf=2", "wf=1"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=60, env=env)
    assert (p.returncode, p.stderr) == (0, "")
    assert written(tmp_path) == files("sw_unit_2x1", "build/size")


# -- Output paths --------------------------------------------------------------

@pytest.mark.parametrize("blocked", files("sw_unit_4x1"))
def test_every_path_is_checked_before_any_is_written(monkeypatch, capsys, tmp_path, blocked):
    (tmp_path / blocked).mkdir()
    code, out, err = run(monkeypatch, capsys, tmp_path, "sw_unit nf=4 wf=1 --out .")
    assert (code, out) == (2, "")
    assert blocked in err and "is a folder" in err, err
    assert sorted(p.name for p in tmp_path.iterdir()) == [blocked]
    assert not list((tmp_path / blocked).iterdir())


def test_failed_netlist_write_leaves_no_gds(monkeypatch, capsys, tmp_path):
    real = os.fdopen

    def fail(descriptor, *args, **kwargs):
        stream = real(descriptor, *args, **kwargs)
        if "b" not in (args[0] if args else kwargs.get("mode", "r")):
            stream.close()
            raise OSError(errno.ENOSPC, "No space left on device")
        return stream

    monkeypatch.setattr(common.os, "fdopen", fail)
    code, out, err = run(monkeypatch, capsys, tmp_path, "sw_unit nf=4 wf=1 --out .")
    assert (code, out) == (1, "")
    assert "(No space left on device)" in err and "sw_unit_4x1.gds was removed" in err, err
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("stale", [False, True], ids=["no old views", "old views"])
def test_failed_rename_of_a_view_leaves_no_half_set(monkeypatch, capsys, tmp_path, stale):
    if stale:
        for file in files("sw_unit_4x1")[1:]:
            (tmp_path / file).write_text("an earlier build\n")
    real = os.replace

    # the views are renamed netlist, symbol, schematic; the symbol's fails
    def fail_symbol(source, target):
        if str(target).endswith(".sym"):
            raise OSError(errno.EIO, "Input/output error")
        real(source, target)

    monkeypatch.setattr(common.os, "replace", fail_symbol)
    code, out, err = run(monkeypatch, capsys, tmp_path, "sw_unit nf=4 wf=1 --out .")
    assert (code, out) == (1, "")
    assert "Input/output error" in err and "sw_unit_4x1.spice removed again" in err, err
    assert "sw_unit_4x1.gds was removed" in err, err

    # the new netlist is removed again, and the old symbol and schematic are left as they were
    left = sorted(p.name for p in tmp_path.iterdir())
    assert left == (["sw_unit_4x1.sch", "sw_unit_4x1.sym"] if stale else []), left
    for name in left:
        assert (tmp_path / name).read_text() == "an earlier build\n"


@pytest.mark.parametrize("code, reason, words, status", [
    (errno.EROFS,  "Read-only file system", "because it is on a read-only file system", 2),
    (errno.EACCES, "Permission denied",     "because it is not writable",               2),
    (errno.ENOSPC, "No space left on device", "(No space left on device)",                1),
])
def test_folder_that_takes_no_file_writes_nothing(monkeypatch, capsys, tmp_path, code, reason, words, status):
    def refuse(*args, **kwargs):
        raise OSError(code, reason)

    monkeypatch.setattr(common.tempfile, "mkstemp", refuse)
    status_, out, err = run(monkeypatch, capsys, tmp_path, "sw_unit nf=4 wf=1 --out .")
    assert (status_, out) == (status, "")
    assert "cannot write into the folder ." in err and words in err, err
    assert not list(tmp_path.iterdir())


def test_default_folder_that_cannot_be_made_is_refused(monkeypatch, capsys, tmp_path):
    (tmp_path / "build").write_text("a file where the folder goes\n")
    code, out, err = run(monkeypatch, capsys, tmp_path, "sw_unit nf=4 wf=1")
    assert (code, out) == (2, "")
    assert "cannot make the folder build/size" in err, err
    assert [p.name for p in tmp_path.iterdir()] == ["build"]


# -- Names ---------------------------------------------------------------------

def test_generator_names_are_no_cell_names():
    assert build.clashes() == []


def test_a_clash_of_names_is_refused(monkeypatch, capsys, tmp_path):
    monkeypatch.setitem(build.CELLS, "swfet", build.CELLS["swfet_1"])
    line = refused(monkeypatch, capsys, tmp_path, "swfet cells=2 nf=4 wf=1")
    assert "swfet would name both a cell and a generator" in line, line


def test_named_cell_route_takes_a_cell_before_key_words(monkeypatch, capsys, tmp_path):
    # an output path holding '=' is still an output path of the named cell route
    code, _, err = run(monkeypatch, capsys, tmp_path, ["sw_unit_1x2", "a=b.gds"])
    assert (code, err) == (0, "")
    assert written(tmp_path) == ["a=b.gds"]


# -- Layout against netlist ----------------------------------------------------

# Each size is one that no named cell has; the neighbour differs in one value and must not match.
SIZES = [
    ("swfet cells=2 nf=4 wf=1 rows=2",        "swfet cells=2 nf=5 wf=1 rows=2",        "swfet_2_4x1"),
    ("sw_unit nf=4 wf=1",                     "sw_unit nf=5 wf=1",                     "sw_unit_4x1"),
    ("rppd_string r=2000 nseg=3",             "rppd_string r=2500 nseg=3",             "rppd_2000_nseg3"),
    ("sw_unit nf=4 wf=1 l=0.5",               "sw_unit nf=4 wf=1 l=0.52",              "sw_unit_4x1_l0p5"),
    ("swfet cells=2 nf=4 wf=1 rows=2 l=0.3",  "swfet cells=2 nf=4 wf=1 rows=2 l=0.305", "swfet_2_4x1_l0p3"),
]


@pytest.mark.slow
@pytest.mark.parametrize("words, neighbour, name", SIZES, ids=[s[2] for s in SIZES])
def test_built_size_matches_its_netlist_in_lvs(monkeypatch, capsys, tmp_path, words, neighbour, name):
    assert KPEX.is_file(), NO_KPEX
    assert run(monkeypatch, capsys, tmp_path, f"{words} --out .")[0] == 0
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"

    # kpex as the Makefile runs it
    work = tmp_path / "pex"
    status = pex.main(["--kpex", str(KPEX), "--work", str(work), name, str(gds), str(spice),
                       str(tmp_path / f"{name}.pex.spice")])
    out, err = capsys.readouterr()
    assert (status, err) == (0, ""), err
    layout = work / f"{name}__{name}" / f"{name}_extracted.cir"

    assert lvs.main([name, str(layout), str(spice)]) == 0
    out, err = capsys.readouterr()
    assert out.startswith(f"lvs {name}: match, ") and err == "", (out, err)

    # the neighbour's netlist under the same name
    other = tmp_path / "other"
    other.mkdir()
    assert run(monkeypatch, capsys, tmp_path, f"{neighbour} name={name} --out other")[0] == 0
    assert lvs.main([name, str(layout), str(other / f"{name}.spice")]) == 1
    out, _ = capsys.readouterr()
    assert out.splitlines()[-1] == f"lvs {name}: mismatch", out


# -- The ESD diode's subcircuit ------------------------------------------------

def test_esd_size_netlist_holds_the_diode_subcircuit_once(monkeypatch, capsys, tmp_path):
    code, _, err = run(monkeypatch, capsys, tmp_path, "esd k=3 perimeter=100 --out .")
    assert code == 0, err
    text = (tmp_path / "esd_3_100.spice").read_text()
    assert len(re.findall(r"^\.subckt idiodevss_2kv ", text, re.MULTILINE)) == 1
    assert text.index(".subckt esd_3_100 ") < text.index(".subckt idiodevss_2kv ")


def test_esd_size_without_the_model_library_writes_nothing(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(pex, "MODELS", str(tmp_path / "missing.lib"))
    code, out, err = run(monkeypatch, capsys, tmp_path, "esd k=3 perimeter=100 --out .")
    assert code == 1, (out, err)
    assert "idiodevss_2kv" in err and "missing.lib" in err
    assert list(tmp_path.iterdir()) == []
