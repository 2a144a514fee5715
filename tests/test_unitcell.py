# ==============================================================================
# test_unitcell.py
# Tests of the unit-cell characterisation and its table.
# ==============================================================================
from __future__ import annotations

import csv
import io
import tomllib
from pathlib import Path

import pytest

from arnside import unitcell

ROOT    = Path(__file__).resolve().parents[1]
LINE    = ("unit tt: ron_ohm_um=772.95, coff_ff_per_um=0.477, cd_off_ff_per_um=0.19237, cs_off_ff_per_um=0.23914, "
           "ron_5g_ohm_um=770.62, cd_on_ff_per_um=0.18387, cs_on_ff_per_um=0.24138, qg=-2.3e-13, "
           "cg_ff_per_um=1.9552, rise_ps=549.8")
PORTS   = {"ron_5g_ohm_um": 770.62, "cd_off_ff_per_um": 0.19237, "cs_off_ff_per_um": 0.23914,
           "cd_on_ff_per_um": 0.18387, "cs_on_ff_per_um": 0.24138}
CORNERS = ["tt", "ss_hot"]
HEADER  = ",".join(unitcell.COLUMNS)


def _row(cell: str, corner: str, rise: str = "500", nf: int = 12, wf: float = 2.0) -> str:
    return f"{cell},4,{nf},{wf:g},{nf * wf:g},{corner},tt,1.2,27,typ,typ,774.2,0.477,1.955,{rise},770.6,0.19,0.24,0.18,0.24"


def _table(tmp_path: Path, *rows: str) -> Path:
    path = tmp_path / "t.csv"
    path.write_text("# a table\n" + HEADER + "\n" + "\n".join(rows) + "\n")
    return path


# -- Parsing -------------------------------------------------------------------

def test_parse_takes_the_nine_figures():
    values = unitcell.parse(f"noise\n{LINE}\nrow ron_w, met\n", "tt")
    assert values == {"ron_ohm_um": 772.95, "coff_ff_per_um": 0.477, "cg_ff_per_um": 1.9552, "rise_ps": 549.8,
                      **PORTS}


@pytest.mark.parametrize("text, says", [
    ("", "0 lines"),
    (LINE.replace("unit tt", "unit ss_hot"), "0 lines"),
    (f"{LINE}\n{LINE}", "2 lines"),
    (LINE.replace("rise_ps=549.8", "rise_ps=5x9"), "not a number"),
    (LINE.replace("rise_ps=549.8", "rise_ps=nan"), "rise_ps = nan"),
    (LINE.replace("rise_ps=549.8", "rise_ps=549.8, rise_ps=1"), "twice"),
    (LINE.replace("rise_ps=549.8", "rise_ps"), "not name=value"),
    (LINE.replace(", rise_ps=549.8", ""), "no rise_ps"),
    (LINE.replace(", cs_on_ff_per_um=0.24138", ""), "no cs_on_ff_per_um"),
    (LINE + ", ron_ohm_um=1", "twice"),
])
def test_parse_refuses(text, says):
    with pytest.raises(unitcell.TableError, match=says):
        unitcell.parse(text, "tt")


# -- Configuration -------------------------------------------------------------

def test_corners_of_a_file_without_any_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('kind = "analog"\n')
    with pytest.raises(unitcell.TableError, match="no \\[\\[corner\\]\\]"):
        unitcell.corners(config)


def test_corners_of_a_garbled_file_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[[corner]\nname = \n")
    with pytest.raises(unitcell.TableError, match="cannot read"):
        unitcell.corners(config)


def test_rise_limit_is_the_rows_max():
    assert unitcell.rise_limit(ROOT / unitcell.CONFIG) == 720.0


def test_rise_limit_without_the_row_fails(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "ron_w"\nmax = 1\n')
    with pytest.raises(unitcell.TableError, match="no single rise row"):
        unitcell.rise_limit(config)


def test_crossings_add_corners_to_the_signed_off_ones():
    signed = {c["name"] for c in unitcell.corners(ROOT / unitcell.CONFIG)}
    crossing = [c for c in unitcell.corners(ROOT / unitcell.CROSSINGS) if c["name"] not in signed]
    assert {(c["process"], c["vdd"], c["temp"], c.get("res", "typ")) for c in crossing} == {
        ("ff", 1.08, 85, "typ"), ("ss", 1.32, -40, "typ"), ("ff", 1.32, -40, "wcs"), ("ss", 1.08, 85, "bcs")}


# -- Sizes ---------------------------------------------------------------------

def test_sizes_keep_nf_a_multiple_of_four():
    found = unitcell.sizes()
    assert len(found) == 12
    assert all(size.nf % 4 == 0 for size in found)
    assert len({size.name for size in found}) == 12
    assert unitcell.Size(12, 2.0).name == "swfet_4_12x2"
    assert unitcell.Size(4, 1.0).cell_w == 4.0


def test_size_deck_swaps_the_cell_width_and_length():
    deck = unitcell.size_deck(unitcell.Size(16, 4.0), (ROOT / unitcell.DECK).read_text())
    assert "Xdut d s g vdd 0 swfet_4_16x4\n" in deck
    assert ".csparam width_um = 256\n" in deck
    assert ".csparam tstop    = 8n\n" in deck
    assert " swfet_4\n" not in deck


def test_size_deck_of_swfet_4s_size_keeps_its_figures():
    deck = unitcell.size_deck(unitcell.Size(12, 2.0), (ROOT / unitcell.DECK).read_text())
    assert ".csparam width_um = 96\n" in deck and ".csparam tstop    = 3n\n" in deck


@pytest.mark.parametrize("line", ["Xdut d s g vdd 0 swfet_4", ".csparam width_um = 96"])
def test_size_deck_without_a_line_it_swaps_fails(line):
    deck = (ROOT / unitcell.DECK).read_text().replace(line, "* gone")
    with pytest.raises(unitcell.TableError, match="0 times"):
        unitcell.size_deck(unitcell.Size(4, 1.0), deck)


def test_size_config_reads_back_with_the_corners(tmp_path):
    folder = ROOT / "build" / "test_unitcell"
    corner_list = unitcell.corners(ROOT / unitcell.CONFIG)
    text = unitcell.size_config(unitcell.Size(8, 1.0), folder, corner_list, ROOT)
    data = tomllib.loads(text)
    assert data["corner"] == corner_list
    assert data["library"]["cells"] == ["swfet_4_8x1"]
    assert data["cell"][0]["extracted"] == "build/test_unitcell/swfet_4_8x1.pex.spice"
    assert data["bench"][0]["deck"] == "build/test_unitcell/unit.sp"


# -- Table ---------------------------------------------------------------------

def test_table_names_its_generator_and_keeps_the_corner_order():
    values = unitcell.parse(LINE, "tt")
    rows = [("swfet_4_12x2", 4, 12, 2.0, {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85,
                                          "res": "wcs", "cap": "wcs"}, values),
            ("swfet_4_12x2", 4, 12, 2.0, {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}, values)]
    text = unitcell.table(rows, "about", "make data", "abc1234", "data/unit_cell.csv")
    comments = [line for line in text.splitlines() if line.startswith("#")]
    assert any("make data" in line and "abc1234" in line for line in comments)
    body = list(csv.reader(io.StringIO("\n".join(l for l in text.splitlines() if not l.startswith("#")))))
    assert tuple(body[0]) == unitcell.COLUMNS
    assert [row[5] for row in body[1:]] == ["ss_hot", "tt"]
    assert body[1][4] == "24" and body[1][9] == "wcs" and body[2][9] == "typ"
    assert body[1][11] == "772.95"


def test_read_takes_a_whole_table(tmp_path):
    rows = unitcell.read(_table(tmp_path, _row("a", "tt"), _row("a", "ss_hot", "600")), CORNERS)
    assert [row["rise_ps"] for row in rows] == [500.0, 600.0]
    assert rows[0]["cs_off_ff_per_um"] == 0.24 and rows[0]["ron_5g_ohm_um"] == 770.6
    assert rows[0]["nf"] == 12 and rows[0]["cell_w_um"] == 24.0


def test_read_fails_on_a_missing_corner(tmp_path):
    path = _table(tmp_path, _row("a", "tt"), _row("a", "ss_hot"), _row("b", "tt", nf=8))
    with pytest.raises(unitcell.TableError, match="b has no row at corner ss_hot"):
        unitcell.read(path, CORNERS)


def test_read_fails_on_a_corner_the_configuration_lacks(tmp_path):
    path = _table(tmp_path, _row("a", "tt"), _row("a", "ss_hot"), _row("a", "ff_cold"))
    with pytest.raises(unitcell.TableError, match="ff_cold, which the configuration lacks"):
        unitcell.read(path, CORNERS)


@pytest.mark.parametrize("bad, says", [("5x0", "rise_ps = '5x0' is not a number"), ("", "is not a number"),
                                       ("inf", "is not finite")])
def test_read_fails_on_a_garbled_number(tmp_path, bad, says):
    with pytest.raises(unitcell.TableError, match=says):
        unitcell.read(_table(tmp_path, _row("a", "tt", bad), _row("a", "ss_hot")), CORNERS)


def test_read_fails_on_a_duplicated_row(tmp_path):
    path = _table(tmp_path, _row("a", "tt"), _row("a", "ss_hot"), _row("a", "tt", "510"))
    with pytest.raises(unitcell.TableError, match="row 4 repeats a at tt \\(row 2\\)"):
        unitcell.read(path, CORNERS)


def test_read_fails_on_a_short_row_a_wrong_header_or_no_file(tmp_path):
    with pytest.raises(unitcell.TableError, match="fields"):
        unitcell.read(_table(tmp_path, _row("a", "tt").rsplit(",", 1)[0], _row("a", "ss_hot")), CORNERS)
    path = tmp_path / "h.csv"
    path.write_text(HEADER.replace("rise_ps", "rise") + "\n" + _row("a", "tt") + "\n")
    with pytest.raises(unitcell.TableError, match="header"):
        unitcell.read(path, CORNERS)
    with pytest.raises(unitcell.TableError, match="cannot read"):
        unitcell.read(tmp_path / "none.csv", CORNERS)
    with pytest.raises(unitcell.TableError, match="no rows"):
        unitcell.read(_table(tmp_path), CORNERS)


def test_the_committed_table_reads():
    names = [c["name"] for c in unitcell.corners(ROOT / unitcell.CONFIG)]
    rows = unitcell.read(ROOT / "data" / "unit_cell.csv", names)
    assert {(row["nf"], row["wf_um"]) for row in rows} == {(s.nf, s.wf) for s in unitcell.sizes()}


# -- Picks ---------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("500", "600"), ("600", "500")])
def test_worst_takes_the_slower_corner_in_either_order(tmp_path, first, second):
    rows = unitcell.read(_table(tmp_path, _row("a", "tt", first), _row("a", "ss_hot", second)), CORNERS)
    assert unitcell.worst(rows, "a", "rise_ps")["rise_ps"] == 600.0


@pytest.mark.parametrize("order", [0, 1])
def test_largest_width_takes_the_wider_cell_that_meets(tmp_path, order):
    narrow = [_row("n", "tt", "400", nf=8), _row("n", "ss_hot", "450", nf=8)]
    wide = [_row("w", "tt", "600", nf=12), _row("w", "ss_hot", "640", nf=12)]
    rows = unitcell.read(_table(tmp_path, *((narrow + wide) if order == 0 else (wide + narrow))), CORNERS)
    width, row = unitcell.largest_width(rows, 648.0)
    assert (width, row["cell"], row["corner"]) == (24.0, "w", "ss_hot")


def test_largest_width_just_past_the_limit(tmp_path):
    rows = unitcell.read(_table(tmp_path, _row("a", "tt", "648"), _row("a", "ss_hot", "648.01"),
                                _row("b", "tt", "300", nf=4), _row("b", "ss_hot", "310", nf=4)), CORNERS)
    width, row = unitcell.largest_width(rows, 648.0)
    assert (width, row["cell"]) == (8.0, "b")
    assert unitcell.largest_width(rows, 305.0) is None


def test_worst_of_an_unknown_cell_fails(tmp_path):
    rows = unitcell.read(_table(tmp_path, _row("a", "tt"), _row("a", "ss_hot")), CORNERS)
    with pytest.raises(unitcell.TableError, match="no rows of b"):
        unitcell.worst(rows, "b", "rise_ps")


def test_jobs_below_one_are_refused(capsys):
    assert unitcell.main(["--jobs", "0", str(ROOT / "build" / "never.csv")]) == 1
    assert "--jobs 0 is below 1" in capsys.readouterr().err


# -- Places --------------------------------------------------------------------

def test_an_output_in_a_missing_folder_is_refused_before_any_run(tmp_path, capsys):
    out = tmp_path / "none" / "t.csv"
    assert unitcell.main([str(out), "--work", str(ROOT / "build" / "never")]) == 1
    err = capsys.readouterr().err
    assert str(out) in err and "does not exist" in err
    assert not (ROOT / "build" / "never").exists()


def test_a_run_folder_outside_the_project_is_refused(tmp_path, capsys):
    assert unitcell.main([str(tmp_path / "t.csv"), "--work", str(tmp_path / "runs")]) == 1
    assert "lies outside the project" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


def test_places_do_not_follow_the_current_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    out, work = unitcell.places("t.csv", None)
    assert out == str(tmp_path / "t.csv")
    assert work == ROOT / "build" / "unitcell"
