# ==============================================================================
# test_indsearch.py
# Tests of the spirals' geometry search and drawn models.
# ==============================================================================
from __future__ import annotations

import math
import os
from pathlib import Path

import pytest

from arnside import build, indmodel, indsearch
from arnside.draw import ind
from arnside.draw.common import write_gds

ROOT = Path(__file__).resolve().parents[1]


def found(q: float, l_nh: float = 0.8, r: float = 3.0, d: float = 60.0) -> indsearch.Found:
    return indsearch.Found(2.5, 8.0, 2.0, d, 120.0, 140.0, l_nh, r, q, q / 2, l_nh)


def drawn_model(tmp_path: Path, turns: float, w: float, s: float, d: float) -> indmodel.Model:
    ly, top = ind.ind(turns, w, s, d, name="drawn")
    gds = tmp_path / "drawn.gds"
    write_gds(ly, top, gds)
    return indmodel.model(indmodel.read_spiral(gds, "drawn"))


# -- Choice --------------------------------------------------------------------

TARGET = indsearch.Target("ind_0n8", 0.8, 0.10, 1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_best_takes_the_greater_q_in_either_order(order):
    pair = [found(7.0, d=60.0), found(7.5, d=64.0)]
    chosen, met = indsearch.best(pair if order == 0 else pair[::-1], TARGET)
    assert (chosen.q_5g, chosen.d, met) == (7.5, 64.0, False)


def test_best_keeps_to_its_margin_of_l():
    # 0.8 nH within 5 %: 0.839 is in, 0.841 out, whatever its Q
    chosen, _ = indsearch.best([found(7.0, l_nh=0.839), found(9.0, l_nh=0.841)], TARGET)
    assert chosen.l_nh == 0.839
    chosen, _ = indsearch.best([found(7.0, l_nh=0.761), found(9.0, l_nh=0.759)], TARGET)
    assert chosen.l_nh == 0.761


def test_best_says_whether_the_r_bound_holds():
    assert indsearch.best([found(7.0, r=1.2)], TARGET)[1] is True
    assert indsearch.best([found(7.0, r=1.21)], TARGET)[1] is False
    assert indsearch.best([found(7.0, r=9.0)], indsearch.Target("ind_1n", 0.8, 0.10, None))[1] is True


def test_best_of_no_geometry_in_the_band_fails():
    with pytest.raises(indsearch.SearchError, match="no geometry of the grid gives ind_0n8's 0.8 nH"):
        indsearch.best([found(7.0, l_nh=0.5)], TARGET)
    with pytest.raises(indsearch.SearchError):
        indsearch.best([], TARGET)


def test_a_geometry_past_a_rule_or_the_outline_is_left_out(tmp_path):
    assert indsearch.evaluate(2.5, 12.0, 2.0, 40.0, str(tmp_path)) is None      # d below the kit's least
    assert indsearch.evaluate(4.0, 20.0, 3.0, 140.0, str(tmp_path)) is None     # beyond 150 x 150 um
    kept = indsearch.evaluate(2.5, 8.0, 2.0, 55.49, str(tmp_path))
    assert kept is not None and kept.width <= 150.0 and kept.height <= 150.0


def test_jobs_below_one_are_refused(tmp_path, capsys):
    assert indsearch.main([str(tmp_path / "t.csv"), "--jobs", "0"]) == 1
    assert "--jobs 0 is below 1" in capsys.readouterr().err
    assert not (tmp_path / "t.csv").exists()


@pytest.mark.slow
def test_the_named_cells_are_the_searchs_choice():
    chosen = {t.cell: indsearch.best(indsearch.search(jobs=2), t)[0] for t in indsearch.TARGETS}
    for cell, f in chosen.items():
        assert build.IND_CELLS[cell] == (f.turns, f.w, f.s, f.d), cell


def test_the_committed_table_names_the_named_cells():
    text = (ROOT / "data" / "ind_search.csv").read_text()
    for cell, (turns, w, s, d) in build.IND_CELLS.items():
        assert f"# {cell}: turns {turns:g}, w {w:g}, s {s:g}, d {d:g} um" in text, cell


# -- L two ways on drawn spirals -----------------------------------------------

# The current-sheet expression holds a spiral of whole turns. At a half turn the inner end lies at the top and
# the underpass crosses the opening, whose current the Neumann sum counts against the winding's.
MISS = "listed miss: at half turns past 2 the Neumann sum lies 5.3 to 6.3 % below the current-sheet value"


@pytest.mark.parametrize("turns, w, s, d", [
    (1.5, 6.0, 2.0, 60.0),
    pytest.param(2.5, 6.0, 2.0, 60.0, marks=pytest.mark.xfail(strict=True, reason=MISS)),
    pytest.param(4.5, 6.0, 2.0, 60.0, marks=pytest.mark.xfail(strict=True, reason=MISS)),
    (3.0, 6.0, 2.0, 49.83),                                            # ind_1n
    pytest.param(2.5, 8.0, 2.0, 55.49, marks=pytest.mark.xfail(strict=True, reason=MISS)),   # ind_0n8
    (1.5, 10.0, 2.0, 80.0),
])
def test_l_two_ways_within_5_percent_on_drawn_spirals(tmp_path, turns, w, s, d):
    m = drawn_model(tmp_path, turns, w, s, d)
    assert abs(m.l_h / m.l_sheet_h - 1) <= 0.05, (m.l_h, m.l_sheet_h)


@pytest.mark.parametrize("cell", ["ind_0n8", "ind_1n"])
def test_named_cells_meet_their_l_in_the_model(tmp_path, cell):
    m = drawn_model(tmp_path, *build.IND_CELLS[cell])
    target = {"ind_0n8": 0.8, "ind_1n": 1.0}[cell]
    l_nh = float(indmodel.impedance(m, 2.45e9).imag) / (2 * 3.141592653589793 * 2.45e9) * 1e9
    assert abs(l_nh / target - 1) <= 0.05, l_nh


# -- The bench against the closed form -----------------------------------------

# Bench ind runs in the sign-off on the extracted cell, which holds, besides the model, kpex's wiring outside the
# inductor's recognition. Its largest part is port B's TopVia2 cluster, 1.1 Ohm over its via count in series.
# The second calculation is the model's closed form with that cluster added; the rest is the leads' few mOhm.
BENCH_TOL = 0.03


@pytest.mark.parametrize("cell, tag", [("ind_0n8", "0n8"), ("ind_1n", "1n")])
def test_bench_l_q_and_r_at_2g45_against_the_closed_form(cell, tag):
    from arnside import handcheck
    figures = (f"l_{tag}_2g45_nh", f"q_{tag}_2g45", f"r_{tag}_2g45_ohm")
    got = handcheck.logged_figures("ind", figures, "tt", ROOT,
                                   newer_than=(ROOT / "build" / "pex" / f"{cell}.spice", ROOT / "benches" / "ind.sp"))
    m = indmodel.model(indmodel.read_spiral(ROOT / "build" / "gds" / f"{cell}.gds", cell))
    f = 2.45e9
    outer = indmodel.R_TV2 / m.spiral.outer_vias
    z = complex(indmodel.impedance(m, f)) + outer
    series = complex(indmodel.series_impedance(m, f)).real + outer
    reference = {figures[0]: z.imag / (2 * math.pi * f) * 1e9, figures[1]: z.imag / z.real, figures[2]: series}
    for name in figures:
        assert abs(got[name] / reference[name] - 1) <= BENCH_TOL, (name, got[name], reference[name])
