# ==============================================================================
# test_plot.py
# Tests of the unit-cell plot's inputs.
# ==============================================================================
from __future__ import annotations

from pathlib import Path

import pytest

from arnside import plot, unitcell

ROOT = Path(__file__).resolve().parents[1]


def test_limits_are_the_rows_maxima():
    assert plot.limits(ROOT / unitcell.CONFIG) == {"ron_ohm_um": 1100.0, "coff_ff_per_um": 0.5,
                                                   "cg_ff_per_um": 2.1, "rise_ps": 720.0}


def test_limits_without_a_row_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "ron_w"\nmax = 1100\n[[spec]]\nname = "coff_w"\nmax = 0.5\n'
                      '[[spec]]\nname = "rise"\nmax = 720\n')
    with pytest.raises(plot.PlotError, match="no row cg_w"):
        plot.limits(config)


def test_limits_of_a_row_without_a_max_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "ron_w"\nmin = 1\n')
    with pytest.raises(plot.PlotError, match="no row ron_w with a max"):
        plot.limits(config)


def test_a_garbled_table_is_refused_before_plotting(tmp_path, capsys):
    table = tmp_path / "t.csv"
    table.write_text("cell,corner\nx,tt\n")
    assert plot.main([str(table), str(tmp_path / "p.png")]) == 1
    assert "header" in capsys.readouterr().err
    assert not (tmp_path / "p.png").exists()
