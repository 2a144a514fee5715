# ==============================================================================
# test_esdchar.py
# Tests of the ESD string's characterisation and its tables.
# ==============================================================================
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from arnside import esdchar, handcheck
from arnside.unitcell import TableError

ROOT     = Path(__file__).resolve().parents[1]
VALUES   = {"i_leak_pos_ua": 0.0012, "i_leak_neg_ua": 0.0011, "i_leak_max_ua": 0.0012, "onset_pos_v": 2.31,
            "onset_neg_v": 2.29, "onset_min_v": 2.29, "c_ant_0v_ff": 120.5, "il_2g45_db": 0.021, "il_5g_db": 0.083,
            "c_ant_pos_ff": 118.2, "c_ant_neg_ff": 118.3}
LINE     = "esd_ac tt: c_ant_0v_ff=120.5, il_2g45_db=0.021, il_5g_db=0.083, c_ant_pos_ff=118.2, c_ant_neg_ff=118.3"
DECKS    = [deck for deck, _ in esdchar.BENCHES.values()] + [esdchar.HBM_DECK]
ZAP      = "hbm_string_pos tt: i_ant_a=1.27, v_ant_v=9.8"
HBM      = {"i_ant_pos_a": 1.27, "v_ant_pos_v": 9.8, "i_ant_neg_a": 1.26, "v_ant_neg_v": 9.7}
NEGATIVE = ".param zap = -2000"
CORNERS  = ["tt", "ss_hot"]
TT       = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SS_HOT   = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"}
SIZE     = esdchar.Size(3, 100.0)
OTHER    = esdchar.Size(4, 58.3)
STOPPED  = "doAnalyses: TRAN: Timestep too small; time = 3e-09"


def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


def _table(tmp_path: Path, rows: list) -> Path:
    return _write(tmp_path, esdchar.table(rows, "make esd-data", "abc1234", "t.csv"))


def _hbm(tmp_path: Path, rows: list) -> Path:
    return _write(tmp_path, esdchar.hbm_table(rows, "make esd-data", "abc1234", "t.csv"))


def _both_corners(size: esdchar.Size = SIZE) -> list:
    return [(size, TT, VALUES, ""), (size, SS_HOT, VALUES, "")]


def _without(values: dict, *benches: str) -> dict:
    dropped = {figure for bench in benches for figure in esdchar.BENCHES[bench][1]}
    return {figure: value for figure, value in values.items() if figure not in dropped}


def _hbm_without(side: str) -> dict:
    return {figure: value for figure, value in HBM.items() if figure not in esdchar.HBM_SIDES[side]}


def _log(tmp_path: Path, text: str, bench: str = "hbm_string_pos", corner: str = "tt") -> Path:
    path = tmp_path / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


# -- Sizes ---------------------------------------------------------------------

def test_sizes_are_eight_with_names_of_their_own():
    found = esdchar.sizes()
    assert len(found) == 8 and len({size.name for size in found}) == 8
    assert esdchar.Size(3, 58.3).name == "esd_3_58p3"


def test_committed_size_has_esd_ants_drawn_perimeter_and_isolbox():
    assert OTHER.drawn_perimeter == pytest.approx(58.3)
    assert OTHER.isolbox == (13.02, 40.46)


def test_drawn_perimeter_is_at_least_the_asked():
    assert all(size.drawn_perimeter >= size.perimeter - 1e-9 for size in esdchar.sizes())


# -- Decks ---------------------------------------------------------------------

def _deck(deck: str, size: esdchar.Size = SIZE) -> tuple[str, str]:
    text = (ROOT / deck).read_text()
    return text, esdchar.size_deck(size, text, deck)


def _changed(a: str, b: str) -> list[tuple[str, str]]:
    return [(old, new) for old, new in zip(a.splitlines(), b.splitlines()) if old != new]


def _cells(text: str) -> list[str]:
    return [line.split()[-1] for line in text.splitlines() if line.split() and line.split()[0][0] in "Xx"
            and line.split()[-1].startswith("esd_")]


@pytest.mark.parametrize("deck", DECKS)
def test_size_deck_of_esd_ants_k_swaps_the_cell_alone(deck):
    text, swapped = _deck(deck, esdchar.Size(4, 100.0))
    changed = _changed(text, swapped)
    assert len(changed) == 1 and len(text.splitlines()) == len(swapped.splitlines())
    assert changed[0][0].startswith("Xdut") and changed[0][1].split()[-1] == "esd_4_100"
    assert changed[0][1].split()[:-1] == changed[0][0].split()[:-1]


@pytest.mark.parametrize("deck", DECKS)
def test_size_deck_without_the_instance_fails(deck):
    text = (ROOT / deck).read_text().replace(" esd_ant\n", " other\n")
    with pytest.raises(TableError, match=f"{deck}: an instance of esd_ant stands 0 times"):
        esdchar.size_deck(SIZE, text, deck)


def test_size_deck_with_two_instances_fails():
    text = (ROOT / esdchar.HBM_DECK).read_text() + "Xtwo antd 0 vdd esd_ant\n"
    with pytest.raises(TableError, match="stands 2 times"):
        esdchar.size_deck(SIZE, text, esdchar.HBM_DECK)


def test_hbm_deck_swaps_the_zap_alone():
    text = (ROOT / esdchar.HBM_DECK).read_text()
    assert _changed(text, esdchar.hbm_deck(text, -2000, esdchar.HBM_DECK)) == [(esdchar.HBM_ZAP, NEGATIVE)]


@pytest.mark.parametrize("old, new, times", [
    (esdchar.HBM_ZAP, ".param zap = 1000", 0),
    (esdchar.HBM_ZAP, f"{esdchar.HBM_ZAP}\n{esdchar.HBM_ZAP}", 2),
])
def test_hbm_deck_without_its_zap_line_once_fails(old, new, times):
    text = (ROOT / esdchar.HBM_DECK).read_text()
    assert old in text
    says = f"{esdchar.HBM_DECK}: the line '{esdchar.HBM_ZAP}' stands {times} times"
    with pytest.raises(TableError, match=re.escape(says)):
        esdchar.hbm_deck(text.replace(old, new), -2000, esdchar.HBM_DECK)


def test_decks_swap_the_cell_in_every_bench_and_zap_each_polarity():
    found = esdchar.decks(SIZE, ROOT)
    assert list(found) == [*esdchar.BENCHES, "hbm_string_pos", "hbm_string_neg"]
    for bench, (text, minutes) in found.items():
        assert _cells(text) == ["esd_3_100"], bench
        assert minutes == (esdchar.HBM_MINUTES if bench.startswith(esdchar.HBM_BENCH) else esdchar.MINUTES)

    # polarities
    positive, negative = found["hbm_string_pos"][0], found["hbm_string_neg"][0]
    assert esdchar.HBM_ZAP in positive.splitlines() and NEGATIVE in negative.splitlines()
    assert _changed(positive, negative) == [(esdchar.HBM_ZAP, NEGATIVE)]


# -- Configuration -------------------------------------------------------------

def test_size_config_reads_back_with_corners_models_and_benches():
    folder = ROOT / "build" / "test_esdchar" / SIZE.name
    corner_list = esdchar.corners(ROOT / esdchar.CONFIG)
    minutes = {bench: limit for bench, (_, limit) in esdchar.decks(SIZE, ROOT).items()}
    data = tomllib.loads(esdchar.size_config(SIZE, folder, corner_list, minutes, ROOT))
    assert data["corner"] == corner_list
    assert data["spice"] == {"include": ["models/esd.lib"]}
    assert data["library"]["cells"] == ["esd_3_100"]
    assert data["library"]["schematic"] == "build/test_esdchar/esd_3_100/{cell}.spice"
    assert data["cell"] == [{"name": "esd_3_100", "ports": "ANT VSS VDD", "joined": ["VSS"], "parasitics": "rc",
                             "extracted": "build/test_esdchar/esd_3_100/esd_3_100.pex.spice"}]
    folder = "build/test_esdchar/esd_3_100"
    assert data["bench"] == [{"name": "esd_leak",       "deck": f"{folder}/esd_leak.sp",       "minutes": 10},
                             {"name": "esd",            "deck": f"{folder}/esd.sp",            "minutes": 10},
                             {"name": "esd_ac",         "deck": f"{folder}/esd_ac.sp",         "minutes": 10},
                             {"name": "hbm_string_pos", "deck": f"{folder}/hbm_string_pos.sp", "minutes": 15},
                             {"name": "hbm_string_neg", "deck": f"{folder}/hbm_string_neg.sp", "minutes": 15}]


def test_size_config_keeps_a_fraction_of_a_minute():
    folder = ROOT / "build" / "test_esdchar" / SIZE.name
    data = tomllib.loads(esdchar.size_config(SIZE, folder, [TT], {"esd": 7.5}, ROOT))
    assert data["bench"][0]["minutes"] == 7.5


def test_size_config_of_a_folder_outside_the_checkout_fails(tmp_path):
    with pytest.raises(TableError):
        esdchar.size_config(SIZE, tmp_path / "elsewhere", [TT], {"esd": 10}, tmp_path / "checkout")


def test_prepare_writes_each_deck_and_the_configuration_beside_the_views(tmp_path):
    for deck in DECKS:
        (tmp_path / deck).parent.mkdir(exist_ok=True)
        (tmp_path / deck).write_text((ROOT / deck).read_text())

    # the folder views would have made
    (tmp_path / "work" / SIZE.name).mkdir(parents=True)
    config = esdchar.prepare(SIZE, [TT], tmp_path / "work", tmp_path)
    assert config == "work/esd_3_100/size.toml"
    data = tomllib.loads((tmp_path / config).read_text())
    found = esdchar.decks(SIZE, ROOT)
    assert [bench["name"] for bench in data["bench"]] == list(found)
    assert all((tmp_path / bench["deck"]).read_text() == found[bench["name"]][0] for bench in data["bench"])


# -- Figures -------------------------------------------------------------------

def test_benches_print_the_tables_figures_once_each():
    assert esdchar.FIGURES == ("i_leak_pos_ua", "i_leak_neg_ua", "i_leak_max_ua", "onset_pos_v", "onset_neg_v",
                               "onset_min_v", "c_ant_0v_ff", "il_2g45_db", "il_5g_db", "c_ant_pos_ff", "c_ant_neg_ff")
    assert len(set(esdchar.FIGURES)) == len(esdchar.FIGURES)
    assert esdchar.HBM_FIGURES == ("i_ant_pos_a", "v_ant_pos_v", "i_ant_neg_a", "v_ant_neg_v")
    assert esdchar.COLUMNS[-1] == esdchar.HBM_COLUMNS[-1] == "reason"


@pytest.mark.parametrize("bench", list(esdchar.BENCHES))
def test_every_figure_of_a_bench_stands_in_its_deck(bench):
    deck, figures = esdchar.BENCHES[bench]
    text = (ROOT / deck).read_text()
    assert all(f'echo "{figure} = ' in text for figure in figures)


def test_hbm_deck_prints_what_one_run_gives():
    text = (ROOT / esdchar.HBM_DECK).read_text()
    assert all(f'echo "{figure} = ' in text for figure in esdchar.HBM_RUN)


def test_parse_takes_the_benchs_figures():
    values = esdchar.parse(f"noise\n{LINE}\nrow esd_leak, met\n", "esd_ac", "tt")
    assert values == {figure: VALUES[figure] for figure in esdchar.BENCHES["esd_ac"][1]}
    assert esdchar.parse(ZAP, "hbm_string_pos", "tt") == {"i_ant_a": 1.27, "v_ant_v": 9.8}


@pytest.mark.parametrize("text, says", [
    ("", "0 lines"),
    (LINE.replace("il_5g_db=0.083", "il_5g_db=0.0x3"), "not a number"),
    (LINE.replace("il_5g_db=0.083", "il_5g_db=nan"), "il_5g_db = nan"),
    (LINE.replace("il_5g_db=0.083", "il_5g_db"), "not name=value"),
    (LINE.replace(", il_5g_db=0.083", ""), "printed no il_5g_db"),
])
def test_parse_refuses(text, says):
    with pytest.raises(TableError, match=says):
        esdchar.parse(text, "esd_ac", "tt")


def test_parse_of_hbm_without_a_figure_fails():
    with pytest.raises(TableError, match="printed no v_ant_v"):
        esdchar.parse(ZAP.replace(", v_ant_v=9.8", ""), "hbm_string_pos", "tt")


# -- Runs without a solution ---------------------------------------------------

def test_no_solution_finds_ngspices_words_past_its_warnings():
    log = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.p2\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n")
    assert esdchar.no_solution(log) == "doAnalyses: TRAN: Timestep too small; time = 1.2e-09"


def test_no_solution_keeps_every_analysis_that_stopped():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 2.9e-09\nReset re-loads circuit\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.0e-09\n")
    assert esdchar.no_solution(log) == ("doAnalyses: TRAN: Timestep too small; time = 2.9e-09 | "
                                        "doAnalyses: TRAN: Timestep too small; time = 1.0e-09")


def test_no_solution_of_a_log_with_warnings_alone_is_none():
    assert esdchar.no_solution("Warning: singular matrix:  check node xdut.p2\nDoing analysis at TEMP = 27\n") is None


def test_unconverged_takes_ngspices_words_from_the_log(tmp_path):
    log = _log(tmp_path, "Warning: singular matrix:  check node xdut.p2\ndoAnalyses: TRAN:  Timestep too small; "
                         "time = 3e-09\n")
    outcome = esdchar.unconverged(RuntimeError("signoff sim printed 0 lines"), log, esdchar.HBM_MINUTES)
    assert outcome == esdchar.Unconverged(STOPPED)


def test_unconverged_of_a_time_out_with_ngspices_words_keeps_the_words(tmp_path):
    log = _log(tmp_path, f"{STOPPED}\n")
    assert esdchar.unconverged(RuntimeError("timed out after 1200 s"), log, 15) == esdchar.Unconverged(STOPPED)


@pytest.mark.parametrize("log", [None, "Warning: singular matrix:  check node xdut.p2\n"])
def test_unconverged_of_a_time_out_gives_its_minutes(tmp_path, log):
    path = _log(tmp_path, log) if log else tmp_path / "none.log"
    outcome = esdchar.unconverged(RuntimeError("`signoff sim` timed out after 1200 s"), path, 15)
    assert outcome == esdchar.Unconverged("no solution within 15 minutes")


@pytest.mark.parametrize("log", [None, "Error: unknown subckt: hbm_source\n",
                                 "Warning: singular matrix:  check node xdut.p2\nWarning: singular matrix: xdut.n1\n"])
def test_unconverged_of_any_other_failure_fails(tmp_path, log):
    path = _log(tmp_path, log) if log else tmp_path / "none.log"
    with pytest.raises(TableError, match="signoff sim printed 0 lines"):
        esdchar.unconverged(RuntimeError("signoff sim printed 0 lines"), path, 15)


def _failing(*args, **kwargs):
    raise handcheck.HandCheckError("signoff sim printed 0 lines starting 'hbm_string_pos tt:', not one")


def _failing_after(tmp_path: Path, text: str | None):
    """A run that writes text as its log, as signoff does, and then fails."""
    def run(*args, **kwargs):
        if text is not None:
            _log(tmp_path, text)
        _failing()
    return run


@pytest.mark.parametrize("bench, minutes, figures", [
    ("esd", esdchar.MINUTES, None),
    ("hbm_string_neg", esdchar.HBM_MINUTES, esdchar.HBM_RUN),
])
def test_run_asks_signoff_for_the_benchs_figures_with_its_minutes_and_grace(tmp_path, monkeypatch, bench, minutes,
                                                                            figures):
    asked = []

    def bench_figures(bench, figures, out, root, corner, timeout_s, config):
        asked.append((bench, corner, timeout_s, config))
        return dict.fromkeys(figures, 1.0)

    monkeypatch.setattr(handcheck, "bench_figures", bench_figures)
    outcome = esdchar.run(bench, "ss_hot", tmp_path, "c.toml", ROOT, minutes, figures)
    assert list(outcome) == list(figures or esdchar.BENCHES[bench][1])
    assert asked == [(bench, "ss_hot", 60.0 * minutes + esdchar.GRACE_S, "c.toml")]


def test_run_keeps_the_reason_of_a_transient_without_a_solution(tmp_path, monkeypatch):
    monkeypatch.setattr(handcheck, "bench_figures",
                        _failing_after(tmp_path, "Error: doAnalyses: TRAN:  Timestep too small; time = 3e-09\n"))
    outcome = esdchar.run("hbm_string_pos", "tt", tmp_path, "c.toml", ROOT, esdchar.HBM_MINUTES, esdchar.HBM_RUN)
    assert outcome == esdchar.Unconverged(f"Error: {STOPPED}")


@pytest.mark.parametrize("log", [None, "Error: unknown subckt: hbm_source\n", "Warning: singular matrix: xdut.p2\n"])
def test_run_fails_on_any_other_failure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(handcheck, "bench_figures", _failing_after(tmp_path, log))
    with pytest.raises(TableError, match="c.toml hbm_string_pos tt: signoff sim printed 0 lines"):
        esdchar.run("hbm_string_pos", "tt", tmp_path, "c.toml", ROOT, esdchar.HBM_MINUTES, esdchar.HBM_RUN)


# -- Merging -------------------------------------------------------------------

def test_characterise_merges_the_benches_of_a_size_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(esdchar, "views", lambda size, folder, root: None)
    monkeypatch.setattr(esdchar, "prepare", lambda size, corner_list, work, root: f"{size.name}.toml")
    asked = []

    # two benches of one size without a solution at ss_hot
    def run(bench, corner, out, config, root):
        asked.append((config, corner, out))
        if config == "esd_4_58p3.toml" and corner == "ss_hot" and bench != "esd":
            return esdchar.Unconverged(f"{bench} stopped")
        return {figure: VALUES[figure] + (corner == "ss_hot") for figure in esdchar.BENCHES[bench][1]}

    monkeypatch.setattr(esdchar, "run", run)
    rows, configs = esdchar.characterise([SIZE, OTHER], [TT, SS_HOT], tmp_path, ROOT, jobs=1)
    assert [(size.name, corner["name"]) for size, corner, _, _ in rows] == [
        ("esd_3_100", "tt"), ("esd_3_100", "ss_hot"), ("esd_4_58p3", "tt"), ("esd_4_58p3", "ss_hot")]
    assert rows[0][2:] == (VALUES, "") and rows[1][2]["il_5g_db"] == VALUES["il_5g_db"] + 1 and rows[1][3] == ""
    assert list(rows[3][2]) == list(esdchar.BENCHES["esd"][1])
    assert rows[3][3] == "esd_leak: esd_leak stopped / esd_ac: esd_ac stopped"
    assert len(asked) == 2 * 2 * len(esdchar.BENCHES) and len(set(asked)) == len(asked)
    assert asked[0][2] == tmp_path / "esd_3_100" / "runs" / "tt" / "esd_leak"
    assert configs == {SIZE: "esd_3_100.toml", OTHER: "esd_4_58p3.toml"}

    # the table reads back
    found = esdchar.read(_table(tmp_path, rows), CORNERS)
    assert found[3]["onset_min_v"] == VALUES["onset_min_v"] + 1 and found[3]["il_5g_db"] is None


def test_hbm_keeps_one_polarity_where_the_other_has_no_solution(tmp_path, monkeypatch):
    asked = []

    def run(bench, corner, out, config, root, minutes, figures):
        asked.append((bench, corner, out, minutes, figures))
        if config == "esd_4_58p3.toml" and bench == "hbm_string_neg":
            return esdchar.Unconverged("stopped")
        side = bench.rsplit("_", 1)[1]
        return dict(zip(esdchar.HBM_RUN, (HBM[figure] for figure in esdchar.HBM_SIDES[side])))

    monkeypatch.setattr(esdchar, "run", run)
    rows = esdchar.hbm({SIZE: "esd_3_100.toml", OTHER: "esd_4_58p3.toml"}, tmp_path, ROOT, jobs=1)
    assert rows == [(SIZE, HBM, ""), (OTHER, _hbm_without("neg"), "neg: stopped")]
    assert len(asked) == 4 and {(corner, minutes, figures) for _, corner, _, minutes, figures in asked} == {
        ("tt", esdchar.HBM_MINUTES, esdchar.HBM_RUN)}
    assert asked[1][2] == tmp_path / "esd_3_100" / "runs" / "hbm_string_neg"


# -- Table of benches at every corner ------------------------------------------

def test_table_reads_back_with_sizes_and_corners(tmp_path):
    path = _table(tmp_path, _both_corners())
    text = path.read_text()
    assert "make esd-data" in text.splitlines()[2] and "abc1234" in text.splitlines()[2]
    rows = esdchar.read(path, CORNERS)
    assert [row["corner"] for row in rows] == CORNERS
    assert rows[0]["k"] == 3 and rows[0]["perimeter_um"] == 100.0
    assert rows[0]["perimeter_drawn_um"] == SIZE.drawn_perimeter
    assert (rows[0]["isolbox_l_um"], rows[0]["isolbox_w_um"]) == SIZE.isolbox
    assert rows[1]["res"] == "wcs" and rows[0]["res"] == "typ" and rows[0]["il_5g_db"] == 0.083
    assert rows[0]["reason"] == rows[1]["reason"] == ""


@pytest.mark.parametrize("bench", list(esdchar.BENCHES))
def test_table_tells_an_unconverged_bench_from_the_others(tmp_path, bench):
    rows = esdchar.read(_table(tmp_path, [(SIZE, TT, VALUES, ""),
                                          (SIZE, SS_HOT, _without(VALUES, bench), f"{bench}: stopped, at 3 ns")]),
                        CORNERS)
    assert rows[0] == {**rows[0], **VALUES} and rows[0]["reason"] == ""
    assert all(rows[1][figure] is None for figure in esdchar.BENCHES[bench][1])
    assert all(rows[1][figure] == value for figure, value in _without(VALUES, bench).items())
    assert rows[1]["reason"] == f"{bench}: stopped, at 3 ns"
    assert f",{esdchar.UNCONVERGED}," in (tmp_path / "t.csv").read_text()


def _table_lines(tmp_path: Path, rows: list | None = None) -> tuple[Path, list[str]]:
    path = _table(tmp_path, rows or _both_corners())
    return path, path.read_text().splitlines()


@pytest.mark.parametrize("old, new, says", [
    (",0.083,", ",0.0.83,", "t.csv: row 6: il_5g_db = '0.0.83' is not a number"),
    (",0.083,", ",,", "row 6: il_5g_db = '' is not a number"),
    (",0.083,", ",inf,", "row 6: il_5g_db = inf is not finite"),
    (",0.083,", ",not converged,", "il_5g_db = 'not converged' beside numbers of the same run"),
    (",118.3,", ",118.3,why", "row 6: reason = 'why' beside figures"),
    (",3,", ",3.0,", "row 6: k = '3.0' is not a whole number"),
])
def test_read_refuses(tmp_path, old, new, says):
    path, lines = _table_lines(tmp_path)
    assert old in lines[5]
    lines[5] = lines[5].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=says):
        esdchar.read(path, CORNERS)


@pytest.mark.parametrize("reason", ["", " "])
def test_read_of_an_unconverged_bench_without_a_reason_fails(tmp_path, reason):
    path = _table(tmp_path, [(SIZE, TT, VALUES, ""), (SIZE, SS_HOT, _without(VALUES, "esd"), reason)])
    with pytest.raises(TableError, match="row 6: not converged without a reason"):
        esdchar.read(path, CORNERS)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="none.csv: cannot read"):
        esdchar.read(tmp_path / "none.csv", CORNERS)


def test_read_of_a_wrong_header_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    path.write_text(path.read_text().replace(",c_ant_neg_ff", ",c_ant_neg"))
    with pytest.raises(TableError, match="t.csv: row 4: the header"):
        esdchar.read(path, CORNERS)


def test_read_of_a_header_without_rows_fails(tmp_path):
    path, lines = _table_lines(tmp_path)
    path.write_text("\n".join(lines[:4]) + "\n")
    with pytest.raises(TableError, match="t.csv: no rows"):
        esdchar.read(path, CORNERS)


def test_read_of_a_short_row_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    path.write_text(path.read_text().rstrip("\n").rsplit(",", 1)[0] + "\n")
    with pytest.raises(TableError, match="row 6 has 23 fields, where 24"):
        esdchar.read(path, CORNERS)


def test_read_of_a_size_without_a_corner_fails(tmp_path):
    path = _table(tmp_path, _both_corners()[:1])
    with pytest.raises(TableError, match="esd_3_100 has no row at corner ss_hot"):
        esdchar.read(path, CORNERS)


def test_read_of_a_corner_the_configuration_lacks_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    with pytest.raises(TableError, match="rows at corner ss_hot, which the configuration lacks"):
        esdchar.read(path, ["tt"])


def test_read_of_a_repeated_row_fails(tmp_path):
    path = _table(tmp_path, _both_corners() + _both_corners()[:1])
    with pytest.raises(TableError, match="row 7 repeats esd_3_100 at tt \\(row 5\\)"):
        esdchar.read(path, CORNERS)


def test_read_defaults_to_the_configurations_corners(tmp_path):
    path = _table(tmp_path, _both_corners())
    with pytest.raises(TableError, match="no row at corner ff_cold, ss_cold"):
        esdchar.read(path)


# -- Table of bench hbm_string -------------------------------------------------

@pytest.mark.parametrize("side", list(esdchar.HBM_SIDES))
def test_hbm_table_tells_an_unconverged_polarity_from_the_other(tmp_path, side):
    path = _hbm(tmp_path, [(SIZE, HBM, ""), (OTHER, _hbm_without(side), f"{side}: stopped, at 3 ns")])
    rows = esdchar.read_hbm(path)
    assert rows[0] == {**rows[0], **HBM} and rows[0]["reason"] == "" and rows[0]["corner"] == "tt"
    assert all(rows[1][figure] is None for figure in esdchar.HBM_SIDES[side])
    assert all(rows[1][figure] == value for figure, value in _hbm_without(side).items())
    assert rows[1]["reason"] == f"{side}: stopped, at 3 ns"


def test_hbm_table_of_a_size_without_any_solution_reads_back(tmp_path):
    rows = esdchar.read_hbm(_hbm(tmp_path, [(SIZE, {}, "pos: stopped / neg: stopped")]))
    assert all(rows[0][figure] is None for figure in esdchar.HBM_FIGURES)


def _hbm_lines(tmp_path: Path) -> tuple[Path, list[str]]:
    path = _hbm(tmp_path, [(SIZE, HBM, "")])
    return path, path.read_text().splitlines()


@pytest.mark.parametrize("old, new, says", [
    (",1.27,", ",1.2.7,", "row 5: i_ant_pos_a = '1.2.7' is not a number"),
    (",1.27,", ",,", "row 5: i_ant_pos_a = '' is not a number"),
    (",1.27,", ",not converged,", "i_ant_pos_a = 'not converged' beside numbers"),
    (",9.7,", ",9.7,why", "reason = 'why' beside figures"),
])
def test_read_hbm_refuses(tmp_path, old, new, says):
    path, lines = _hbm_lines(tmp_path)
    lines[4] = lines[4].replace(old, new)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=says):
        esdchar.read_hbm(path)


@pytest.mark.parametrize("corner", ["ss_hot", ""])
def test_read_hbm_of_a_row_off_the_typical_corner_fails(tmp_path, corner):
    path, lines = _hbm_lines(tmp_path)
    lines[4] = lines[4].replace(",tt,", f",{corner},")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="corner"):
        esdchar.read_hbm(path)


@pytest.mark.parametrize("reason", ["", " "])
def test_read_hbm_of_an_unconverged_polarity_without_a_reason_fails(tmp_path, reason):
    path = _hbm(tmp_path, [(SIZE, _hbm_without("pos"), reason)])
    with pytest.raises(TableError, match="row 5: not converged without a reason"):
        esdchar.read_hbm(path)


def test_read_hbm_of_a_repeated_size_fails(tmp_path):
    row = (SIZE, HBM, "")
    with pytest.raises(TableError, match="row 6 repeats esd_3_100 \\(row 5\\)"):
        esdchar.read_hbm(_hbm(tmp_path, [row, row]))


def test_read_hbm_of_a_missing_file_or_wrong_header_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        esdchar.read_hbm(tmp_path / "none.csv")
    path, lines = _hbm_lines(tmp_path)
    path.write_text("\n".join(lines).replace(",reason", ",why") + "\n")
    with pytest.raises(TableError, match="row 4: the header"):
        esdchar.read_hbm(path)


# -- Command line --------------------------------------------------------------

def test_main_refuses_no_jobs(capsys):
    assert esdchar.main(["--jobs", "0"]) == 1
    assert "--jobs 0 is below 1" in capsys.readouterr().err


def test_main_refuses_another_kit(monkeypatch, capsys):
    monkeypatch.setenv("PDK", "other")
    assert esdchar.main(["--jobs", "1"]) == 1
    assert "PDK is 'other'" in capsys.readouterr().err


def test_main_refuses_a_configuration_without_the_hbm_corner(monkeypatch, capsys):
    monkeypatch.setenv("PDK", esdchar.KIT)
    monkeypatch.setattr(esdchar, "corners", lambda config: [SS_HOT])
    assert esdchar.main(["--jobs", "1"]) == 1
    assert "has no corner tt, where bench hbm_string runs" in capsys.readouterr().err


def test_run_does_not_read_a_log_left_by_an_earlier_run(tmp_path, monkeypatch):
    _log(tmp_path, "Error: doAnalyses: TRAN:  Timestep too small; time = 3e-09\n")
    monkeypatch.setattr(handcheck, "bench_figures", _failing)
    with pytest.raises(TableError, match="signoff sim printed 0 lines"):
        esdchar.run("hbm_string_pos", "tt", tmp_path, "c.toml", ROOT, esdchar.HBM_MINUTES, esdchar.HBM_RUN)


# -- Committed tables ----------------------------------------------------------

def test_committed_tables_read_with_every_size_and_corner():
    rows = esdchar.read(ROOT / "data" / "esd.csv")
    assert len(rows) == len(esdchar.sizes()) * 4
    hbm = esdchar.read_hbm(ROOT / "data" / "esd_hbm.csv")
    assert [row["cell"] for row in hbm] == [size.name for size in esdchar.sizes()]
