"""arnside.picture: a PNG for a good GDS; a clear refusal, naming the file, for each bad one."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import picture
from arnside.draw import fet
from arnside.draw.common import new_layout, write_gds

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@pytest.fixture()
def good_gds(tmp_path: Path) -> Path:
    ly, top = fet.sw_unit(1, 0.5, name="tiny_unit")
    p = tmp_path / "tiny.gds"
    write_gds(ly, top, str(p))
    return p


def run(outdir: Path, *gds: Path, capsys) -> tuple[int, str]:
    rc = picture.main([str(outdir), *map(str, gds)])
    return rc, capsys.readouterr().err


def test_good_gds_gives_png(tmp_path, good_gds, capsys):
    """Needs $PDK_ROOT (the kit's layer properties), as every view of the project does."""
    out = tmp_path / "img"
    rc, err = run(out, good_gds, capsys=capsys)
    assert rc == 0, err
    png = out / "tiny_unit.png"
    data = png.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert 0 < len(data) < 150_000
    assert [p.name for p in out.iterdir()] == ["tiny_unit.png"]


def test_missing_file(tmp_path, capsys):
    missing = tmp_path / "nothere.gds"
    rc, err = run(tmp_path / "img", missing, capsys=capsys)
    assert rc != 0
    assert str(missing) in err and "no such file" in err
    assert not (tmp_path / "img").exists()


def test_garbled_bytes(tmp_path, capsys):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a layout\n" + bytes(range(256)))
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "not a GDSII file" in err


def test_garbled_after_header(tmp_path, good_gds, capsys):
    data = good_gds.read_bytes()
    bad = tmp_path / "garbled_body.gds"
    bad.write_bytes(data[:6] + bytes((i * 37 + 11) % 256 for i in range(2000)))
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "garbled" in err


def test_empty_file(tmp_path, capsys):
    bad = tmp_path / "empty.gds"
    bad.write_bytes(b"")
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "not a GDSII file" in err


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_gds(tmp_path, good_gds, keep, capsys):
    data = good_gds.read_bytes()
    bad = tmp_path / "truncated.gds"
    bad.write_bytes(data[: int(len(data) * keep)])
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "truncated" in err


def test_truncated_before_endlib(tmp_path, good_gds, capsys):
    data = good_gds.read_bytes()
    end = data.rfind(b"\x00\x04\x04\x00")   # the ENDLIB record
    assert end > 0
    bad = tmp_path / "no_endlib.gds"
    bad.write_bytes(data[:end])
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "truncated" in err


def test_two_top_cells(tmp_path, capsys):
    ly = new_layout()
    for name in ("one", "two"):
        c = ly.create_cell(name)
        c.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    bad = tmp_path / "two_tops.gds"
    write_gds(ly, ly.cell("one"), str(bad))   # write_gds writes every cell
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "2 top cells" in err and "one" in err and "two" in err


def test_no_top_cell(tmp_path, capsys):
    ly = new_layout()
    bad = tmp_path / "no_cell.gds"
    ly.write(str(bad))
    rc, err = run(tmp_path / "img", bad, capsys=capsys)
    assert rc != 0
    assert str(bad) in err and "no top cell" in err


def test_one_bad_file_stops_all(tmp_path, good_gds, capsys):
    missing = tmp_path / "nothere.gds"
    rc, err = run(tmp_path / "img", good_gds, missing, capsys=capsys)
    assert rc != 0
    assert str(missing) in err
    assert not (tmp_path / "img").exists()


def test_no_arguments_fail():
    with pytest.raises(SystemExit) as e:
        picture.main(["outdir"])
    assert e.value.code != 0
