# ==============================================================================
# test_sizing.py
# The SPDT's sizing: refusals, constraints, ties, output.
# ==============================================================================
from __future__ import annotations

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from arnside import model as M
from arnside import sizing as S

ROOT = Path(__file__).resolve().parents[1]

SMALL = S.Space(series=(M.Fet(6, 12, 2.0), M.Fet(8, 12, 2.0), M.Fet(10, 12, 2.0)),
                shunt=(M.Fet(1, 12, 2.0), M.Fet(2, 12, 2.0), M.Fet(3, 12, 2.0)),
                perimeters=(100.0, 125.0, 150.0),
                spirals=("ind_0n8",))


def fake_shares(space: S.Space) -> dict:
    # a share rising with the perimeter and falling with the switches, as the study's runs do
    return {S.share_key(d): min(1.0, 0.72 + d.perimeter / 500 - d.s_tx.width_um / 4000)
            for d in S.designs(space)}


@pytest.fixture(scope="module")
def setting():
    mdl = M.Model.load()
    corner_list = M.corners()
    crossings = M.CrossingTable()
    records = S.search(mdl, SMALL, corner_list, crossings, fake_shares(SMALL))
    return mdl, corner_list, crossings, records


# -- Refusals ------------------------------------------------------------------

def test_a_series_pair_that_differs_is_refused():
    d = S.design_of(M.Fet(8, 12, 2.0), M.Fet(2, 12, 2.0), 125.0, "ind_0n8")
    with pytest.raises(S.SizingError, match="series pair differs"):
        S.check_design(replace(d, s_rx=M.Fet(7, 12, 2.0)))


def test_a_shunt_pair_that_differs_is_refused():
    d = S.design_of(M.Fet(8, 12, 2.0), M.Fet(2, 12, 2.0), 125.0, "ind_0n8")
    with pytest.raises(S.SizingError, match="shunt pair differs"):
        S.check_design(replace(d, h_tx=M.Fet(2, 8, 2.0)))


@pytest.mark.parametrize("nf", [6, 10, 2])
def test_nf_not_a_multiple_of_4_is_refused(nf):
    with pytest.raises(S.SizingError, match=f"NF = {nf} is not a multiple of 4"):
        S.check_fet(M.Fet(8, nf, 2.0), "S_TX")


@pytest.mark.parametrize("nf, wf", [(16, 2.0), (12, 2.5)])
def test_a_cell_past_nf_12_by_wf_2_is_refused(nf, wf):
    with pytest.raises(S.SizingError, match="exceeds NF 12 x WF 2 um"):
        S.check_fet(M.Fet(8, nf, wf), "S_TX")


def test_a_size_outside_the_table_is_refused_in_the_search():
    space = replace(SMALL, series=(M.Fet(8, 12, 0.5),))
    with pytest.raises(M.ModelError, match="outside the characterised"):
        S.search(M.Model.load(), space, M.corners(), M.CrossingTable(), fake_shares(space))


def test_a_string_outside_the_table_is_refused_in_the_search():
    space = replace(SMALL, perimeters=(250.0,))
    with pytest.raises(M.ModelError, match="outside the characterised"):
        S.search(M.Model.load(), space, M.corners(), M.CrossingTable(), fake_shares(space))


def test_the_locked_limits_carry_the_margins():
    limits = S.locked_limits()
    assert (limits.il_max_db, limits.iso_min_db, limits.rl_min_db) == (1.4, 28.0, 12.0)
    assert limits.rise_max_ps == pytest.approx(648.0)
    assert limits.share_min == 0.92


def test_a_limits_file_without_a_row_fails(tmp_path):
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "il_tx"\nmax = 1.4\n')
    with pytest.raises(S.SizingError, match="lacks the row or bound"):
        S.locked_limits(broken)


# -- Choice --------------------------------------------------------------------

def test_the_choice_meets_every_constraint_with_the_least_loss(setting):
    _, _, _, records = setting
    limits = S.locked_limits()
    chosen, feasible = S.choose(records, limits)
    assert feasible and chosen.meets(limits)
    assert all(r.il_db >= chosen.il_db for r in records if r.meets(limits))


@pytest.mark.parametrize("name", ["isolation", "return loss", "gate rise", "HBM share"])
def test_each_constraint_just_past_the_choice_moves_it(setting, name):
    _, _, _, records = setting
    limits = S.locked_limits()
    chosen, _ = S.choose(records, limits)
    past = {"isolation":   replace(limits, iso_min_db=chosen.iso_db + 1e-6),
            "return loss": replace(limits, rl_min_db=chosen.rl_db + 1e-6),
            "gate rise":   replace(limits, rise_max_ps=chosen.rise_ps - 1e-6),
            "HBM share":   replace(limits, share_min=chosen.share + 1e-6)}[name]
    # the choice moves to another design, or, where none meets the tighter limit, is marked as missing it
    moved, feasible = S.choose(records, past)
    assert moved.design != chosen.design or (not feasible and moved.margins(past)[name] < 0)
    at = {"isolation":   replace(limits, iso_min_db=chosen.iso_db),
          "return loss": replace(limits, rl_min_db=chosen.rl_db),
          "gate rise":   replace(limits, rise_max_ps=chosen.rise_ps),
          "HBM share":   replace(limits, share_min=chosen.share)}[name]
    assert S.choose(records, at)[0].design == chosen.design


def test_the_choice_is_the_same_in_both_orders(setting):
    _, _, _, records = setting
    limits = S.locked_limits()
    assert S.choose(records, limits)[0] == S.choose(records[::-1], limits)[0]


def test_a_tie_goes_to_the_smaller_switch_in_both_orders(setting):
    _, _, _, records = setting
    limits = S.locked_limits()
    chosen, _ = S.choose(records, limits)
    twin = replace(chosen, design=replace(chosen.design, s_tx=M.Fet(9, 12, 2.0), s_rx=M.Fet(9, 12, 2.0)))
    for pool in ([chosen, twin], [twin, chosen]):
        assert S.choose(pool, limits)[0] is chosen


def test_the_worst_corner_is_the_worst_in_both_orders(setting):
    mdl, corner_list, crossings, _ = setting
    d = S.design_of(M.Fet(8, 12, 2.0), M.Fet(2, 12, 2.0), 125.0, "ind_0n8")
    forward = S.evaluate(mdl, d, corner_list, crossings, 0.95)
    backward = S.evaluate(mdl, d, corner_list[::-1], crossings, 0.95)
    assert forward == backward
    assert forward.worst == "ss_hot"


def test_without_a_feasible_design_the_nearest_is_chosen_and_its_shortfall_named(setting):
    _, _, _, records = setting
    limits = replace(S.locked_limits(), iso_min_db=60.0)
    chosen, feasible = S.choose(records, limits)
    assert not feasible
    assert chosen.iso_db == max(r.iso_db for r in records)
    assert chosen.margins(limits)["isolation"] < 0


def test_binding_names_the_constraint_whose_removal_lowers_the_loss(setting):
    _, _, _, records = setting
    limits = replace(S.locked_limits(), share_min=0.9)
    chosen, _ = S.choose(records, limits)
    loose = S.binding(records, limits, chosen)
    for name, cost in loose.items():
        assert cost > 0
    tight = replace(limits, iso_min_db=chosen.iso_db)
    assert "isolation" in S.binding(records, tight, S.choose(records, tight)[0]) or \
        S.choose(records, replace(tight, iso_min_db=-math.inf))[0].il_db == chosen.il_db


def test_an_empty_search_fails():
    with pytest.raises(S.SizingError, match="no design"):
        S.choose([], S.locked_limits())


# -- HBM share -----------------------------------------------------------------

def test_the_share_agrees_with_the_second_review_study(tmp_path):
    # doc/study-review2.md section 4.4: a = 1, K = 3 with 8 series cells carries 0.92 A of 1.27 A
    share = S.hbm_share((58.08, 8, 1), 3, tmp_path)
    assert share == pytest.approx(0.92 / 1.27, abs=0.02)


def test_the_share_grows_with_the_perimeter(tmp_path):
    small = S.hbm_share((100.0, 8, 2), 3, tmp_path / "a")
    large = S.hbm_share((150.0, 8, 2), 3, tmp_path / "b")
    assert large > small


# -- Command line --------------------------------------------------------------

def test_an_output_in_a_missing_folder_is_refused_before_any_run(tmp_path):
    out = tmp_path / "none" / "spdt.sizing.json"
    result = subprocess.run([sys.executable, "-m", "arnside.sizing", str(out), "--work", str(tmp_path / "w")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert not out.exists() and not (tmp_path / "w").exists()


# -- The committed sizing ------------------------------------------------------

def test_the_committed_sizing_names_its_generator_and_data():
    found = json.loads((ROOT / "design" / "spdt.sizing.json").read_text())
    assert found["generator"] == S.COMMAND
    for path, commit in found["data"].items():
        assert S.commit_of(ROOT / path) == commit
    assert found["meets_all"] is True


def test_the_committed_sizing_is_a_design_the_sizing_accepts():
    found = json.loads((ROOT / "design" / "spdt.sizing.json").read_text())
    fet = {k: M.Fet(found[k]["cells"], found[k]["nf"], found[k]["wf"]) for k in ("series", "shunt")}
    S.check_design(S.design_of(fet["series"], fet["shunt"], found["esd"]["perimeter"], found["spiral"]["cell"]))


def test_the_committed_file_reads_back_as_the_sizing_wrote_it():
    design = S.read(ROOT / "design" / "spdt.sizing.json")
    assert design.s_tx == design.s_rx and design.h_tx == design.h_rx


@pytest.mark.parametrize("fault, pair", [("series_quarter_width", "series"), ("shunt_quarter_width", "shunt")])
def test_a_width_fault_quarters_nf_of_its_pair_alone(tmp_path, fault, pair):
    (tmp_path / "design").mkdir()
    original = (ROOT / "design" / "spdt.sizing.json").read_text()
    (tmp_path / "design" / "spdt.sizing.json").write_text(original)
    patch = ROOT / "tests" / "cases" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith(f"Deliberate test bug for signoff's fault {fault}")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True, timeout=30)
    before, after = json.loads(original), json.loads((tmp_path / "design" / "spdt.sizing.json").read_text())
    assert after[pair]["nf"] * 4 == before[pair]["nf"]
    other = "shunt" if pair == "series" else "series"
    assert after[other] == before[other]
    with pytest.raises(S.SizingError, match="not a multiple of 4"):
        S.read(tmp_path / "design" / "spdt.sizing.json")


@pytest.mark.parametrize("text, words", [
    ("{", "not JSON"),
    ('{"series": {}}', "missing or of the wrong kind"),
])
def test_a_garbled_sizing_file_is_refused(tmp_path, text, words):
    path = tmp_path / "spdt.sizing.json"
    path.write_text(text)
    with pytest.raises(S.SizingError, match=words):
        S.read(path)


def test_a_sizing_file_with_the_pair_misnamed_is_refused(tmp_path):
    found = json.loads((ROOT / "design" / "spdt.sizing.json").read_text())
    found["series"]["fets"] = ["S_TX", "H_TX"]
    path = tmp_path / "spdt.sizing.json"
    path.write_text(json.dumps(found))
    with pytest.raises(S.SizingError, match="must name"):
        S.read(path)


def test_the_quarter_rows_stand_in_below_the_table_and_say_so(setting):
    mdl, corner_list, _, _ = setting
    d = S.design_of(M.Fet(8, 12, 2.0), M.Fet(2, 12, 2.0), 125.0, "ind_0n8")
    quarter = S.quarter_rows(mdl, d, "series", corner_list)
    assert quarter["fet"]["nf"] == 3 and "stand in" in quarter["note"]
    full = S.predicted(mdl, d, corner_list)
    for corner in full:
        assert quarter["rows"][corner]["tx"]["il_max_db"] > full[corner]["tx"]["il_max_db"] + 0.3
    with pytest.raises(M.ModelError, match="outside the characterised"):
        mdl.y.pi(3, 2.0, "tt", "on", M.BAND_HZ)


def test_the_choice_is_the_same_with_the_tables_rows_reversed(tmp_path, setting):
    _, corner_list, crossings, records = setting
    limits = S.locked_limits()
    for source in (M.UNIT_CSV, M.UNIT_Y_CSV, M.ESD_CSV):
        lines = source.read_text().splitlines()
        head = [line for line in lines if line.startswith("#")] + [next(l for l in lines if not l.startswith("#"))]
        body = [line for line in lines if not line.startswith("#")][1:]
        (tmp_path / source.name).write_text("\n".join(head + body[::-1]) + "\n")
    reversed_model = M.Model(M.UnitTable(tmp_path / M.UNIT_CSV.name), M.EsdTable(tmp_path / M.ESD_CSV.name),
                             M.YTable(tmp_path / M.UNIT_Y_CSV.name))
    again = S.search(reversed_model, SMALL, corner_list, crossings, fake_shares(SMALL))
    assert S.choose(again, limits)[0].design == S.choose(records, limits)[0].design
