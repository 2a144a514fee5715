# ==============================================================================
# test_esdchar.py
# Tests of the ESD string's characterisation and its tables.
# ==============================================================================
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from arnside import esdchar, handcheck
from arnside.unitcell import TableError

ROOT    = Path(__file__).resolve().parents[1]
VALUES  = {"i_leak_pos_ua": 0.0012, "i_leak_neg_ua": 0.0011, "i_leak_max_ua": 0.0012, "onset_pos_v": 2.31,
           "onset_neg_v": 2.29, "onset_min_v": 2.29, "c_ant_0v_ff": 120.5, "il_2g45_db": 0.021, "il_5g_db": 0.083,
           "c_ant_pos_ff": 118.2, "c_ant_neg_ff": 118.3}
LINE    = "esd_ac tt: c_ant_0v_ff=120.5, il_2g45_db=0.021, il_5g_db=0.083, c_ant_pos_ff=118.2, c_ant_neg_ff=118.3"
DECKS   = [deck for deck, _ in esdchar.BENCHES.values()] + [esdchar.HBM_DECK]
HBM     = "hbm_string tt: i_ant_pos_a=1.27, v_ant_pos_v=9.8, i_ant_neg_a=1.26, v_ant_neg_v=9.7"
CORNERS = ["tt", "ss_hot"]
TT      = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SS_HOT  = {"name": "ss_hot", "process": "ss", "vdd": 1.08, "temp": 85, "res": "wcs", "cap": "wcs"}
SIZE    = esdchar.Size(3, 100.0)

# a deck seeded for esd_ant's K = 4, as benches/esd.sp may seed it
SEEDED  = """* seeded
Xdut   antd 0    vdd esd_ant
Vdd    vdd  0    dc {vdd}
.nodeset v(xdut.nwell_p1)={vdd} v(xdut.nwell_p2)={vdd} v(xdut.nwell_p3)={vdd} v(xdut.nwell_p4)={vdd}
+        v(xdut.nwell_n1)={vdd} v(xdut.nwell_n2)={vdd} v(xdut.nwell_n3)={vdd} v(xdut.nwell_n4)={vdd}
+        v(xdut.p1)={bias * 3 / 4} v(xdut.p2)={bias / 2} v(xdut.p3)={bias / 4}
+        v(xdut.n1)={bias / 4} v(xdut.n2)={bias / 2} v(xdut.n3)={bias * 3 / 4}
.control
op
.endc
"""


def _write(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


def _table(tmp_path: Path, rows: list) -> Path:
    return _write(tmp_path, esdchar.table(rows, "make esd-data", "abc1234", "t.csv"))


def _hbm(tmp_path: Path, rows: list) -> Path:
    return _write(tmp_path, esdchar.hbm_table(rows, "make esd-data", "abc1234", "t.csv"))


def _both_corners(size: esdchar.Size = SIZE) -> list:
    return [(size, TT, VALUES), (size, SS_HOT, VALUES)]


# -- Sizes ---------------------------------------------------------------------

def test_sizes_are_eight_with_names_of_their_own():
    found = esdchar.sizes()
    assert len(found) == 8 and len({size.name for size in found}) == 8
    assert esdchar.Size(3, 58.3).name == "esd_3_58p3"


def test_committed_size_has_esd_ants_drawn_perimeter_and_isolbox():
    size = esdchar.Size(4, 58.3)
    assert size.drawn_perimeter == pytest.approx(58.3)
    assert size.isolbox == (13.02, 40.46)


def test_drawn_perimeter_is_at_least_the_asked():
    assert all(size.drawn_perimeter >= size.perimeter - 1e-9 for size in esdchar.sizes())


# -- Decks and configuration ---------------------------------------------------

def _deck(deck: str, size: esdchar.Size = SIZE) -> tuple[str, str]:
    text = (ROOT / deck).read_text()
    return text, esdchar.size_deck(size, text, deck)


def _changed(a: str, b: str) -> list[tuple[str, str]]:
    return [(old, new) for old, new in zip(a.splitlines(), b.splitlines()) if old != new]


@pytest.mark.parametrize("deck", DECKS)
def test_size_deck_of_esd_ants_k_swaps_the_cell_alone(deck):
    text, swapped = _deck(deck, esdchar.Size(4, 100.0))
    changed = _changed(text, swapped)
    assert len(changed) == 1 and len(text.splitlines()) == len(swapped.splitlines())
    assert changed[0][0].startswith("Xdut") and changed[0][1].split()[-1] == "esd_4_100"
    assert changed[0][1].split()[:-1] == changed[0][0].split()[:-1]


def test_size_deck_of_esd_ants_k_keeps_its_seeds():
    assert esdchar.size_deck(esdchar.Size(4, 58.3), SEEDED, "s.sp") == SEEDED.replace(" esd_ant", " esd_4_58p3")


def test_size_deck_seeds_the_inner_nets_of_its_k():
    swapped = esdchar.size_deck(esdchar.Size(3, 100.0), SEEDED, "s.sp")
    given = dict(esdchar.SEED.findall(swapped))
    assert set(given) == {"nwell_p1", "nwell_p2", "nwell_p3", "nwell_n1", "nwell_n2", "nwell_n3",
                          "p1", "p2", "n1", "n2"}
    assert given["p1"] == "{bias * 2 / 3}" and given["n1"] == "{bias / 3}" and given["nwell_n3"] == "{vdd}"
    assert "v(xdut.p3)" not in swapped and "esd_3_100" in swapped


def test_seeds_split_the_bias_evenly_either_way():
    assert esdchar.seeds(4, "{vdd}")["p1"] == "{bias * 3 / 4}"
    assert esdchar.seeds(4, "{vdd}")["n1"] == "{bias / 4}"
    assert esdchar.seeds(8, "{vdd}")["p4"] == "{bias / 2}"
    assert len(esdchar.seeds(8, "{vdd}")) == 2 * 8 + 2 * 7


@pytest.mark.parametrize("deck", DECKS)
def test_size_deck_without_the_instance_fails(deck):
    text = (ROOT / deck).read_text().replace(" esd_ant\n", " other\n")
    with pytest.raises(TableError, match=f"{deck}: an instance of esd_ant stands 0 times"):
        esdchar.size_deck(SIZE, text, deck)


def test_size_deck_with_two_instances_fails():
    with pytest.raises(TableError, match="stands 2 times"):
        esdchar.size_deck(SIZE, SEEDED + "Xtwo antd 0 vdd esd_ant\n", "s.sp")


@pytest.mark.parametrize("old, new", [
    ("v(xdut.p2)={bias / 2}", "v(xdut.p2)={bias / 3}"),
    ("v(xdut.n3)={bias * 3 / 4}", ""),
    ("v(xdut.nwell_n4)={vdd}", "v(xdut.nwell_n4)=1.2"),
])
def test_size_deck_with_seeds_it_cannot_rewrite_fails(old, new):
    assert old in SEEDED
    with pytest.raises(TableError, match="s.sp: the .nodeset seeds"):
        esdchar.size_deck(SIZE, SEEDED.replace(old, new), "s.sp")


def test_size_deck_with_two_nodesets_fails():
    text = SEEDED.replace(".control", ".nodeset v(xdut.p1)=0\n.control", 1)
    with pytest.raises(TableError, match="nodeset stands 2 times"):
        esdchar.size_deck(SIZE, text, "s.sp")


SETTINGS = {"esd_leak": {"as_printed": ["i_leak_max_ua"]}, "esd": {}, "esd_ac": {},
            "hbm_string": {"minutes": esdchar.HBM_MINUTES}}


def test_size_config_reads_back_with_corners_models_and_benches():
    folder = ROOT / "build" / "test_esdchar" / SIZE.name
    corner_list = esdchar.corners(ROOT / esdchar.CONFIG)
    data = tomllib.loads(esdchar.size_config(SIZE, folder, corner_list, SETTINGS, ROOT))
    assert data["corner"] == corner_list
    assert data["spice"] == {"include": ["models/esd.lib"]}
    assert data["library"]["cells"] == ["esd_3_100"]
    assert data["library"]["schematic"] == "build/test_esdchar/esd_3_100/{cell}.spice"
    assert data["cell"] == [{"name": "esd_3_100", "ports": "ANT VSS VDD", "joined": ["VSS"], "parasitics": "rc",
                             "extracted": "build/test_esdchar/esd_3_100/esd_3_100.pex.spice"}]
    folder = "build/test_esdchar/esd_3_100"
    assert data["bench"] == [{"name": "esd_leak", "deck": f"{folder}/esd_leak.sp", "as_printed": ["i_leak_max_ua"]},
                             {"name": "esd", "deck": f"{folder}/esd.sp"},
                             {"name": "esd_ac", "deck": f"{folder}/esd_ac.sp"},
                             {"name": "hbm_string", "deck": f"{folder}/hbm_string.sp",
                              "minutes": esdchar.HBM_MINUTES}]


def test_bench_settings_follow_the_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[bench]]\nname = "esd_leak"\ndeck = "x.sp"\nas_printed = ["i_leak_max_ua"]\n\n'
                      '[[bench]]\nname = "hbm_string"\ndeck = "y.sp"\nminutes = 50\n\n'
                      '[[bench]]\nname = "unit"\ndeck = "z.sp"\nminutes = 9\n')
    found = esdchar.bench_settings(config)
    assert found == {"esd_leak": {"as_printed": ["i_leak_max_ua"]}, "esd": {}, "esd_ac": {},
                     "hbm_string": {"minutes": 50}}
    assert esdchar.timeout_s(found["hbm_string"]) == 50 * 60 + esdchar.GRACE_S
    assert esdchar.timeout_s(found["esd"]) == esdchar.MINUTES * 60 + esdchar.GRACE_S


def test_bench_settings_give_hbm_string_its_minutes_where_the_configuration_has_none(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('kind = "analog"\n')
    assert esdchar.bench_settings(config)["hbm_string"] == {"minutes": esdchar.HBM_MINUTES}


def test_bench_settings_of_a_garbled_configuration_fail(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text("[[bench]\n")
    with pytest.raises(TableError, match="cannot read"):
        esdchar.bench_settings(config)


# -- Figures -------------------------------------------------------------------

def test_benches_print_the_tables_figures_once_each():
    assert esdchar.FIGURES == ("i_leak_pos_ua", "i_leak_neg_ua", "i_leak_max_ua", "onset_pos_v", "onset_neg_v",
                               "onset_min_v", "c_ant_0v_ff", "il_2g45_db", "il_5g_db", "c_ant_pos_ff", "c_ant_neg_ff")
    assert len(set(esdchar.FIGURES)) == len(esdchar.FIGURES)


@pytest.mark.parametrize("bench", list(esdchar.BENCHES))
def test_every_figure_of_a_bench_stands_in_its_deck(bench):
    deck, figures = esdchar.BENCHES[bench]
    text = (ROOT / deck).read_text()
    assert all(f'echo "{figure} = ' in text for figure in figures)


def test_parse_takes_the_benchs_figures():
    values = esdchar.parse(f"noise\n{LINE}\nrow esd_leak, met\n", "esd_ac", "tt")
    assert values == {figure: VALUES[figure] for figure in esdchar.BENCHES["esd_ac"][1]}
    assert esdchar.parse(HBM, "hbm_string", "tt")["v_ant_neg_v"] == 9.7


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
    with pytest.raises(TableError, match="printed no v_ant_neg_v"):
        esdchar.parse(HBM.replace(", v_ant_neg_v=9.7", ""), "hbm_string", "tt")


def test_characterise_merges_the_benches_of_a_size_and_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(esdchar, "views", lambda size, folder, root: None)
    monkeypatch.setattr(esdchar, "prepare", lambda size, corner_list, settings, work, root: f"{size.name}.toml")
    asked = []

    def run(bench, corner, out, config, root, timeout):
        asked.append((config, corner, out.name))
        return {figure: VALUES[figure] + (corner == "ss_hot") for figure in esdchar.BENCHES[bench][1]}

    monkeypatch.setattr(esdchar, "run", run)
    plan = [SIZE, esdchar.Size(4, 58.3)]
    rows, configs = esdchar.characterise(plan, [TT, SS_HOT], SETTINGS, tmp_path, ROOT, jobs=1)
    assert [(size.name, corner["name"]) for size, corner, _ in rows] == [
        ("esd_3_100", "tt"), ("esd_3_100", "ss_hot"), ("esd_4_58p3", "tt"), ("esd_4_58p3", "ss_hot")]
    assert rows[0][2] == VALUES and rows[1][2]["il_5g_db"] == VALUES["il_5g_db"] + 1
    assert len(asked) == 2 * 2 * len(esdchar.BENCHES) and len(set(asked)) == len(asked)
    assert configs == {SIZE: "esd_3_100.toml", plan[1]: "esd_4_58p3.toml"}


# -- Unconverged HBM runs ------------------------------------------------------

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


def _failing(*args, **kwargs):
    raise handcheck.HandCheckError("signoff sim printed 0 lines starting 'hbm_string tt:', not one")


def test_run_hbm_keeps_the_reason_of_a_transient_without_a_solution(tmp_path, monkeypatch):
    monkeypatch.setattr(handcheck, "bench_figures", _failing)
    log = tmp_path / "spec" / "hbm_string" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Error: doAnalyses: TRAN:  Timestep too small; time = 3e-09\n")
    outcome = esdchar.run_hbm(tmp_path, "c.toml")
    assert outcome == esdchar.Unconverged("Error: doAnalyses: TRAN: Timestep too small; time = 3e-09")


@pytest.mark.parametrize("log", [None, "Error: unknown subckt: hbm_source\n", "Warning: singular matrix: xdut.p2\n"])
def test_run_hbm_fails_on_any_other_failure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(handcheck, "bench_figures", _failing)
    if log is not None:
        path = tmp_path / "spec" / "hbm_string" / "tt" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(log)
    with pytest.raises(TableError, match="0 lines"):
        esdchar.run_hbm(tmp_path, "c.toml")


# -- Table of bench esd --------------------------------------------------------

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


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="none.csv: cannot read"):
        esdchar.read(tmp_path / "none.csv", CORNERS)


def test_read_of_a_wrong_header_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    path.write_text(path.read_text().replace(",c_ant_neg_ff", ",c_ant_neg"))
    with pytest.raises(TableError, match="t.csv: row 4: the header"):
        esdchar.read(path, CORNERS)


def test_read_of_a_garbled_number_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",0.083,", ",0.0.83,")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="t.csv: row 6: il_5g_db = '0.0.83' is not a number"):
        esdchar.read(path, CORNERS)


def test_read_of_a_short_row_fails(tmp_path):
    path = _table(tmp_path, _both_corners())
    path.write_text(path.read_text().rstrip("\n").rsplit(",", 1)[0] + "\n")
    with pytest.raises(TableError, match="row 6 has 22 fields, where 23"):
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

def test_hbm_table_tells_an_unconverged_size_from_numbers(tmp_path):
    figures = esdchar.parse(HBM, "hbm_string", "tt")
    other = esdchar.Size(4, 58.3)
    path = _hbm(tmp_path, [(SIZE, TT, figures), (other, TT, esdchar.Unconverged("Timestep too small, at 3 ns"))])
    rows = esdchar.read_hbm(path)
    assert rows[0]["converged"] and rows[0]["i_ant_pos_a"] == 1.27 and rows[0]["reason"] == ""
    assert not rows[1]["converged"] and rows[1]["i_ant_pos_a"] is None
    assert rows[1]["reason"] == "Timestep too small, at 3 ns"


def _hbm_lines(tmp_path: Path) -> tuple[Path, list[str]]:
    path = _hbm(tmp_path, [(SIZE, TT, esdchar.parse(HBM, "hbm_string", "tt"))])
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


def test_read_hbm_of_an_unconverged_size_without_a_reason_fails(tmp_path):
    path = _hbm(tmp_path, [(SIZE, TT, esdchar.Unconverged(" "))])
    with pytest.raises(TableError, match="row 5: not converged without a reason"):
        esdchar.read_hbm(path)


def test_read_hbm_of_a_repeated_size_fails(tmp_path):
    row = (SIZE, TT, esdchar.parse(HBM, "hbm_string", "tt"))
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
