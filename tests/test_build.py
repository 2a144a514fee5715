"""python -m arnside.build CELL OUT.gds: an unknown cell is refused by name; a known one gives a readable GDS."""
from __future__ import annotations

import subprocess
import sys

import klayout.db as kdb
import pytest

from arnside import build
from arnside.draw import fet


def run_build(*args: str, cwd) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arnside.build", *args], cwd=cwd, capture_output=True,
                          text=True, timeout=120)


def test_unknown_cell_is_refused(tmp_path):
    out = tmp_path / "out.gds"
    p = run_build("nokit_cell", str(out), cwd=tmp_path)
    assert p.returncode != 0
    assert "nokit_cell" in p.stderr
    assert not out.exists()


def test_missing_argument_is_refused(tmp_path):
    p = run_build("sw_unit_1x2", cwd=tmp_path)
    assert p.returncode != 0
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("cell", ["sw_unit_1x2", "rppd_5k"])
def test_known_cell_writes_gds(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    p = run_build(cell, str(out), cwd=tmp_path)
    assert p.returncode == 0, p.stderr
    ly = kdb.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == [cell]
    assert ly.dbu == pytest.approx(0.001)
    assert not ly.top_cell().bbox().empty()


def test_out_of_rule_cell_exits_2_naming_cell_and_value(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(build.CELLS, "sw_unit_0x2", lambda name: fet.sw_unit(0, 2.0, name=name))
    out = tmp_path / "bad.gds"
    assert build.main(["sw_unit_0x2", str(out)]) == 2
    err = capsys.readouterr().err
    assert "sw_unit_0x2" in err and "nf = 0" in err
    assert not out.exists()
