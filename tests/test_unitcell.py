# ==============================================================================
# test_unitcell.py
# Tests of the unit-cell table writer.
# ==============================================================================
from __future__ import annotations

import csv
import io

import pytest

from arnside import unitcell

LINE = "unit tt: ron_ohm_um=772.95, coff_ff_per_um=0.477, qg=-2.3e-13, cg_ff_per_um=1.9552, rise_ps=549.8"


# -- Parsing -------------------------------------------------------------------

def test_parse_takes_the_four_figures():
    values = unitcell.parse(f"noise\n{LINE}\nrow ron_w, met\n", "tt")
    assert values == {"ron_ohm_um": 772.95, "coff_ff_per_um": 0.477, "cg_ff_per_um": 1.9552, "rise_ps": 549.8}


@pytest.mark.parametrize("text, says", [
    ("", "0 lines"),
    (LINE.replace("unit tt", "unit ss_hot"), "0 lines"),
    (f"{LINE}\n{LINE}", "2 lines"),
    (LINE.replace("rise_ps=549.8", "rise_ps=5x9"), "not a number"),
    (LINE.replace("rise_ps=549.8", "rise_ps=nan"), "rise_ps = nan"),
    (LINE.replace("unit tt", "unit tt").replace("rise_ps=549.8", "rise_ps=549.8, rise_ps=1"), "twice"),
    (LINE.replace("rise_ps=549.8", "rise_ps"), "not name=value"),
    (LINE.replace(", rise_ps=549.8", ""), "no rise_ps"),
    (LINE + ", ron_ohm_um=1", "twice"),
])
def test_parse_refuses(text, says):
    with pytest.raises(unitcell.TableError, match=says):
        unitcell.parse(text, "tt")


# -- Table ---------------------------------------------------------------------

def test_table_names_its_generator_and_keeps_the_corner_order():
    rows = [({"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85}, unitcell.parse(LINE, "tt")),
            ({"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}, unitcell.parse(LINE, "tt"))]
    text = unitcell.table(rows, "abc1234")
    comments = [line for line in text.splitlines() if line.startswith("#")]
    assert any("make data" in line and "abc1234" in line for line in comments)
    body = list(csv.reader(io.StringIO("\n".join(l for l in text.splitlines() if not l.startswith("#")))))
    assert body[0] == ["corner", "process", "vdd_v", "temp_c", *unitcell.FIGURES]
    assert [row[0] for row in body[1:]] == ["ss_hot", "tt"]
    assert body[1][4] == "772.95"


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


def test_write_leaves_no_temporary_when_it_fails(tmp_path, monkeypatch):
    target = tmp_path / "t.csv"

    def broken(*args, **kwargs):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(unitcell.write_text.__globals__["os"], "replace", broken)
    with pytest.raises(OSError):
        unitcell.write_text(target, "x\n")
    assert list(tmp_path.iterdir()) == []
