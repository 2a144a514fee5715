# ==============================================================================
# test_build.py
# Tests of arnside.build and the GDS writer.
# ==============================================================================
from __future__ import annotations

import errno
import os
import resource
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import build, schematic
from arnside.draw import common, fet

SIZE_LIMIT = 8 * 1024   # bytes, as `ulimit -f 8`


# -- Helpers -------------------------------------------------------------------

def run_build(*args: str, cwd: Path, size_limit: int | None = None) -> subprocess.CompletedProcess:
    def limit() -> None:
        resource.setrlimit(resource.RLIMIT_FSIZE, (size_limit, size_limit))

    # no bytecode writes, so the size limit meets only the GDS
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "arnside.build", *args], cwd=cwd, capture_output=True,
                          text=True, timeout=120, env=env, preexec_fn=limit if size_limit else None)


def klayout_bytes(ly: kdb.Layout, path: Path) -> bytes:
    """What klayout's own file writer gives with write_gds's options."""
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_all_cells()
    ly.write(str(path), options)
    return path.read_bytes()


def one_line(stderr: str) -> str:
    lines = stderr.splitlines()
    assert len(lines) == 1, stderr
    assert "Traceback" not in stderr
    return lines[0]


# -- Cells that build ----------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(build.CELLS))
def test_known_cell_writes_gds(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    p = run_build(cell, str(out), cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    assert p.stderr == ""

    ly = kdb.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [cell]
    assert ly.dbu == pytest.approx(0.001)
    assert not ly.top_cell().bbox().empty()

    # the target alone, no temporary left
    assert [f.name for f in tmp_path.iterdir()] == [out.name]


def test_help_lists_cells_and_exit_statuses(tmp_path):
    p = run_build("--help", cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    for name, recipe in build.CELLS.items():
        assert any(line.split()[:1] == [name] and recipe.about in line for line in p.stdout.splitlines()), name
    assert ("Exit status is 0 when written, 2 for a refused input (cell name, parameter or output path) "
            "and 1 for a failed write.") in p.stdout.splitlines()
    assert not list(tmp_path.iterdir())


# -- Refused inputs, exit 2 ----------------------------------------------------

def test_unknown_cell_is_refused(tmp_path):
    out = tmp_path / "out.gds"
    p = run_build("nokit_cell", str(out), cwd=tmp_path)
    assert p.returncode == 2
    line = one_line(p.stderr)
    assert "unknown cell 'nokit_cell'" in line and "sw_unit_12x2" in line
    assert not list(tmp_path.iterdir())


def test_missing_argument_is_refused(tmp_path):
    p = run_build("sw_unit_1x2", cwd=tmp_path)
    assert p.returncode == 2
    assert "OUT" in p.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("cell, words", [
    ("../../x",  ["cell '../../x'", "not an identifier"]),
    ("",         ["cell ''", "not an identifier"]),
    ("1x2",      ["cell '1x2'", "not an identifier"]),
    ("sw_ünit",  ["cell 'sw_ünit'", "not an identifier"]),
    ("a" * 65,   ["65 characters", "more than 64"]),
    ("a" * 64,   ["unknown cell 'aaaa"]),
])
def test_cell_name_is_refused_before_lookup(tmp_path, cell, words):
    out = tmp_path / "out.gds"
    p = run_build(cell, str(out), cwd=tmp_path)
    assert p.returncode == 2
    line = one_line(p.stderr)
    for word in words:
        assert word in line, (word, line)
    assert not list(tmp_path.iterdir())


def test_out_of_rule_cell_exits_2_naming_cell_and_value(tmp_path, monkeypatch, capsys):
    recipe = build.Recipe("no fingers", lambda name: fet.sw_unit(0, 2.0, name=name))
    monkeypatch.setitem(build.CELLS, "sw_unit_0x2", recipe)
    out = tmp_path / "bad.gds"
    assert build.main(["sw_unit_0x2", str(out)]) == 2
    line = one_line(capsys.readouterr().err)
    assert "sw_unit_0x2" in line and "nf = 0" in line
    assert not list(tmp_path.iterdir())


def make_fifo(path: Path) -> None:
    os.mkfifo(path)


def make_parent_file(path: Path) -> None:
    path.parent.write_bytes(b"")


def make_folder(path: Path) -> None:
    path.mkdir()


def make_parent(path: Path) -> None:
    path.parent.mkdir()


@pytest.mark.parametrize("target, setup, words", [
    ("missing/out.gds", None,             ["missing/out.gds", "its folder missing does not exist"]),
    ("out.gds",         make_folder,      ["out.gds", "is a folder"]),
    (".",               None,             ["cannot write .", "is a folder"]),
    ("",                None,             ["output path is empty"]),
    ("plain/out.gds",   make_parent_file, ["plain/out.gds", "plain is not a folder"]),
    ("out.gds",         make_fifo,        ["out.gds", "not a regular file"]),
    ("cells=4",         None,             ["cells=4 is no output of a named cell", "ends in .gds",
                                           "swfet, sw_unit"]),
    ("out.oas",         None,             ["cannot write out.oas", "must end in .gds"]),
    ("out.gd",          None,             ["cannot write out.gd", "must end in .gds"]),
    ("out.GDS",         None,             ["cannot write out.GDS", "must end in .gds"]),
    ("out.gds.tmp",     None,             ["cannot write out.gds.tmp", "must end in .gds"]),
    (".gds",            None,             ["cannot write .gds", "nothing before .gds"]),
    ("sub/.gds",        make_parent,      ["cannot write sub/.gds", "nothing before .gds"]),
    ("/proc/out.gds",   None,             ["cannot write into the folder /proc", "takes no new file"]),
])
def test_bad_output_path_is_refused(tmp_path, target, setup, words):
    if setup:
        setup(tmp_path / target)
    before = sorted(os.listdir(tmp_path))

    p = run_build("sw_unit_1x2", target, cwd=tmp_path)
    assert p.returncode == 2
    line = one_line(p.stderr)
    for word in words:
        assert word in line, (word, line)

    # nothing written, nothing removed
    assert sorted(os.listdir(tmp_path)) == before
    if setup is make_folder:
        assert not list((tmp_path / target).iterdir())
    if setup is make_parent:
        assert not list((tmp_path / target).parent.iterdir())


@pytest.mark.parametrize("out", ["a.gds", "sub/b.gds", "x=y.gds", "..gds"])
def test_output_just_inside_the_rule_is_written(tmp_path, out):
    (tmp_path / "sub").mkdir()
    p = run_build("sw_unit_1x2", out, cwd=tmp_path)
    assert (p.returncode, p.stderr) == (0, "")
    assert (tmp_path / out).is_file()


@pytest.mark.parametrize("words", [["cells=4", "nf=12"], ["out.gds", "nf=12"], ["nf=12", "out.gds"]])
def test_named_cell_with_keys_is_refused_naming_the_key(tmp_path, words):
    p = run_build("swfet_4", *words, cwd=tmp_path)
    assert p.returncode == 2
    line = one_line(p.stderr)
    key = next(w for w in words if "=" in w)
    assert line.startswith(f"arnside.build: swfet_4: {key} is no output of a named cell"), line
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("code, reason, words, status", [
    (errno.EROFS,  "Read-only file system",   "because it is on a read-only file system", 2),
    (errno.EACCES, "Permission denied",       "because it is not writable",               2),
    (errno.ENOENT, "No such file or directory", "because it takes no new file",           2),
    (errno.ENOSPC, "No space left on device", "(No space left on device)",                1),
])
def test_folder_that_takes_no_file_is_named(tmp_path, monkeypatch, capsys, code, reason, words, status):
    def refuse(*args, **kwargs):
        raise OSError(code, reason)

    monkeypatch.setattr(common.tempfile, "mkstemp", refuse)
    assert build.main(["sw_unit_1x2", str(tmp_path / "out.gds")]) == status
    line = one_line(capsys.readouterr().err)
    assert f"cannot write into the folder {tmp_path} " in line and words in line, line
    assert not list(tmp_path.iterdir())


def test_statuses_are_one_set():
    assert (build.EXIT_REFUSED, build.EXIT_FAILED) == (schematic.EXIT_REFUSED, schematic.EXIT_FAILED) == (2, 1)


# -- Failed writes, exit 1 -----------------------------------------------------

def test_size_limit_lies_between_the_cells(tmp_path):
    cells = ("sw_unit_12x2", "sw_unit_1x2")
    sizes = {cell: len(klayout_bytes(build.CELLS[cell].make(cell)[0], tmp_path / f"{cell}.gds")) for cell in cells}
    assert sizes["sw_unit_12x2"] > SIZE_LIMIT > sizes["sw_unit_1x2"], sizes


@pytest.mark.parametrize("stale", [False, True], ids=["no target", "stale target"])
def test_write_past_size_limit_leaves_no_file(tmp_path, stale):
    out = tmp_path / "sw_unit_12x2.gds"
    if stale:
        out.write_bytes(b"an earlier build")

    p = run_build("sw_unit_12x2", str(out), cwd=tmp_path, size_limit=SIZE_LIMIT)
    assert p.returncode == 1
    line = one_line(p.stderr)
    assert str(out) in line and "File too large" in line and "no file is left" in line
    assert not list(tmp_path.iterdir())


def test_write_inside_size_limit_succeeds(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    out = folder / "sw_unit_1x2.gds"
    out.write_bytes(b"an earlier build")
    p = run_build("sw_unit_1x2", str(out), cwd=folder, size_limit=SIZE_LIMIT)
    assert p.returncode == 0, p.stderr
    reference = klayout_bytes(build.CELLS["sw_unit_1x2"].make("sw_unit_1x2")[0], tmp_path / "reference.gds")
    assert out.read_bytes() == reference
    assert [f.name for f in folder.iterdir()] == [out.name]


# -- write_gds -----------------------------------------------------------------

def test_write_gds_gives_klayout_bytes_through_a_temporary_beside_the_target(tmp_path, monkeypatch):
    ly, top = fet.sw_unit(1, 2.0, name="sw_unit_1x2")
    out = tmp_path / "sub" / "a.gds"
    out.parent.mkdir()
    renames = []
    replace = os.replace

    def record(source, target):
        renames.append((source, target))
        replace(source, target)

    monkeypatch.setattr(common.os, "replace", record)
    common.write_gds(ly, top, out)
    [(source, target)] = renames
    assert target == str(out)
    assert os.path.dirname(source) == str(out.parent) and source != target
    assert out.read_bytes() == klayout_bytes(ly, tmp_path / "reference.gds")
    assert [f.name for f in out.parent.iterdir()] == ["a.gds"]


@pytest.mark.parametrize("stale", [False, True], ids=["no target", "stale target"])
def test_write_gds_failed_rename_leaves_no_file(tmp_path, monkeypatch, stale):
    ly, top = fet.sw_unit(1, 2.0, name="sw_unit_1x2")
    out = tmp_path / "a.gds"
    if stale:
        out.write_bytes(b"an earlier build")

    def fail(source, target):
        raise OSError(errno.EIO, "Input/output error")

    monkeypatch.setattr(common.os, "replace", fail)
    with pytest.raises(common.WriteError) as error:
        common.write_gds(ly, top, out)
    assert str(out) in str(error.value) and "Input/output error" in str(error.value)
    assert not list(tmp_path.iterdir())
