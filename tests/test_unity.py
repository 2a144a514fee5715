# ==============================================================================
# test_unity.py
# Tests of the two-port characterisation and its table.
# ==============================================================================
from __future__ import annotations

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arnside import handcheck, unitcell, unity
from arnside.unitcell import Size, TableError

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "unity" / "two_rows.csv"
WORK    = ROOT / "build" / "test_unity"
CORNERS = [c["name"] for c in unitcell.corners(ROOT / unity.CONFIG)]
TOL_PCT = 0.5                                        # agreement with bench unit at 5 GHz


def _log(grid: str = "0", drop: str = "", swap: tuple[str, str] = ("", "")) -> str:
    """A bench log with every figure, each value its index in mS per mm."""
    lines = ["No. of Data Rows : 99"]
    for n, name in enumerate(unity.figures()[:-1]):
        if name != drop:
            lines.append(f"{name} = {n}")
    lines.append(f"{unity.GRID} = {grid}")
    return "\n".join(lines).replace(*swap) + "\n"


def _values(scale: float = 1.0) -> dict:
    return {(state, f): {v: scale * (i + 1) * f for i, v in enumerate(unity.VALUES)}
            for state in unity.STATES for f in unity.FREQS_GHZ}


def _rows(cells: list[str], corners: list[str]) -> list[dict]:
    return [{"cell": cell, "cells": 4, "nf": 12, "wf_um": 2.0, "corner": corner, "state": state, "f_ghz": f,
             **values} for cell in cells for corner in corners for (state, f), values in _values().items()]


# -- Figures -------------------------------------------------------------------

def test_labels_name_the_frequency():
    assert [unity.label(f) for f in (0.1, 0.25, 1.0, 4.5, 5.0)] == ["0g1", "0g25", "1g0", "4g5", "5g0"]
    assert unity.figure("y_ds", "on", "re", 1.0) == "y_ds_on_re_1g0_ms_per_mm"


def test_figures_cover_every_state_frequency_and_branch():
    names = unity.figures()
    assert len(names) == len(set(names)) == 2 * 12 * 6 + 1
    assert names[-1] == unity.GRID


def test_the_deck_reads_the_tables_frequencies_from_its_grid():
    deck = (ROOT / unity.DECK).read_text()
    labels = re.search(r"^foreach label (.+)$", deck, re.M).group(1).split()
    points = [int(p) for p in re.search(r"^compose points\s+values (.+)$", deck, re.M).group(1).split()]
    targets = [float(t) for t in re.search(r"^compose targets values (.+)$", deck, re.M).group(1).split()]
    assert labels == [unity.label(f) for f in unity.FREQS_GHZ]
    assert targets == [f * 1e9 for f in unity.FREQS_GHZ]
    assert points == [round((f - 0.1) / 0.05) for f in unity.FREQS_GHZ]
    assert deck.count("ac lin 99 0.1g 5g") == 4


# -- Parsing -------------------------------------------------------------------

def test_parse_gives_the_pi_in_ms_per_um():
    values = unity.parse(_log(), "tt")
    assert len(values) == 24
    assert values[("on", 0.1)]["y_ds_re"] == pytest.approx(0.0)
    assert values[("on", 0.1)]["y_s_im"] == pytest.approx(5e-3)
    assert values[("off", 5.0)]["y_s_im"] == pytest.approx(143e-3)


@pytest.mark.parametrize("grid", ["1.0", "0.99"])
def test_parse_takes_a_grid_at_its_limit(grid):
    assert unity.parse(_log(grid=grid), "tt")


@pytest.mark.parametrize("text, says", [
    (_log(grid="1.01"), "1.01 ppm"),
    (_log(drop="y_s_off_im_2g5_ms_per_mm"), "y_s_off_im_2g5_ms_per_mm missing"),
    (_log(swap=("y_d_on_re_1g0_ms_per_mm = 20", "y_d_on_re_1g0_ms_per_mm = 2x0")), "not a number"),
    (_log() + "Error: no such vector y_ds\n", "error"),
    ("", "no figure"),
])
def test_parse_refuses(text, says):
    with pytest.raises(TableError, match=says):
        unity.parse(text, "tt")


# -- Deck and configuration ----------------------------------------------------

def test_size_deck_swaps_unitcells_three_lines():
    deck = unity.size_deck(Size(16, 4.0))
    assert "Xdut d s g vdd 0 swfet_4_16x4\n" in deck
    assert ".csparam width_um = 256\n" in deck
    assert " swfet_4\n" not in deck


def test_size_deck_without_a_line_it_swaps_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / unity.DECK).write_text((ROOT / unity.DECK).read_text().replace(".csparam tstop    = 3n", "* gone"))
    with pytest.raises(TableError, match="benches/unit_y.sp for swfet_4_4x1: .*0 times"):
        unity.size_deck(Size(4, 1.0), tmp_path)


def test_size_config_runs_unit_y_on_the_size():
    folder = WORK / "swfet_4_8x1"
    data = tomllib.loads(unity.size_config(Size(8, 1.0), folder, unitcell.corners(ROOT / unity.CONFIG), ROOT))
    assert [c["name"] for c in data["corner"]] == CORNERS
    assert data["library"]["cells"] == ["swfet_4_8x1"]
    assert data["cell"][0]["extracted"] == "build/test_unity/swfet_4_8x1/swfet_4_8x1.pex.spice"
    assert data["bench"] == [{"name": "unit_y", "deck": "build/test_unity/swfet_4_8x1/unit_y.sp"}]


def test_size_config_without_unitcells_bench_line_fails(monkeypatch):
    text = unitcell.size_config(Size(8, 1.0), WORK / "swfet_4_8x1", unitcell.corners(ROOT / unity.CONFIG), ROOT)
    monkeypatch.setattr(unitcell, "size_config", lambda *args: text.replace('name = "unit"', 'name = "units"'))
    with pytest.raises(TableError, match="'name = \"unit\"' stands 0 times"):
        unity.size_config(Size(8, 1.0), WORK / "swfet_4_8x1", [], ROOT)


def test_run_reads_the_runs_log_and_not_an_earlier_one(monkeypatch):
    out = WORK / "run"
    log = unity.log_path(out, "tt")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(_log())
    monkeypatch.setattr(unitcell, "run_command", lambda *args: None)
    with pytest.raises(TableError, match="swfet_4 at tt: signoff sim left no log"):
        unity.run("c.toml", "swfet_4", "tt", out)

    def command(argv, what, root, timeout_s):
        assert argv[:5] == ["signoff", "sim", "c.toml", "unit_y", "--corner"] and what == "swfet_4 unit_y at tt"
        log.write_text(_log())
    monkeypatch.setattr(unitcell, "run_command", command)
    assert unity.run("c.toml", "swfet_4", "tt", out)[("off", 5.0)]["y_s_im"] == pytest.approx(143e-3)


# -- Table ---------------------------------------------------------------------

def test_the_case_round_trips():
    rows = unity.read(CASE, ["tt"], freqs=(5.0,))
    assert [(r["state"], r["f_ghz"], r["nf"]) for r in rows] == [("on", 5.0, 12), ("off", 5.0, 12)]
    assert rows[1]["y_ds_re"] == -0.00173141
    text = unity.table(rows, "about", "make unit-y", "abc1234", "t.csv")
    body = [line for line in text.splitlines() if not line.startswith("#")]
    assert body == [line for line in CASE.read_text().splitlines() if not line.startswith("#")]
    assert unity.rows_of(text, "t.csv", ["tt"], freqs=(5.0,)) == rows
    assert "Generated by `make unit-y` (python -m arnside.unity) at commit abc1234" in text


def test_a_whole_table_reads_back():
    text = unity.table(_rows(["a", "b"], CORNERS), "about", "make unit-y", "abc1234", "t.csv")
    assert len(unity.rows_of(text, "t.csv", CORNERS)) == 2 * 4 * 2 * 12


def _case_with(old: str, new: str, tmp_path: Path) -> Path:
    path = tmp_path / "t.csv"
    path.write_text(CASE.read_text().replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    (",y_s_im\n", "\n", "the header is"),
    (",0.00758315\n", "\n", "row 2 has 12 fields, where 13"),
    ("0.00577668", "0.0057x668", "y_d_im = '0.0057x668' is not a number"),
    ("0.00577668", "nan", "y_d_im = nan is not finite"),
    ("tt,off", "tt,half", "state 'half'"),
    ("tt,off,5", "tt,off,4.5", "4.5 GHz is none"),
    ("tt,off", "tt,on", "repeats swfet_4_12x2 on at tt, 5 GHz"),
])
def test_read_refuses(old, new, says, tmp_path):
    with pytest.raises(TableError, match=says):
        unity.read(_case_with(old, new, tmp_path), ["tt"], freqs=(5.0,))


def test_a_missing_frequency_at_one_corner_fails():
    rows = [r for r in _rows(["a"], CORNERS) if not (r["corner"] == "ss_cold" and r["state"] == "off"
                                                     and r["f_ghz"] == 2.5)]
    text = unity.table(rows, "about", "make unit-y", "abc1234", "t.csv")
    with pytest.raises(TableError, match="a off at ss_cold has no row at 2.5 GHz"):
        unity.rows_of(text, "t.csv", CORNERS)


def test_a_missing_corner_fails():
    text = unity.table(_rows(["a"], CORNERS[:3]), "about", "make unit-y", "abc1234", "t.csv")
    with pytest.raises(TableError, match=f"a has no row at corner {CORNERS[3]}"):
        unity.rows_of(text, "t.csv", CORNERS)


def test_an_empty_or_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no rows"):
        unity.rows_of(",".join(unity.COLUMNS) + "\n", "t.csv", CORNERS)
    with pytest.raises(TableError, match="cannot read"):
        unity.read(tmp_path / "none.csv", CORNERS)


# -- Jobs ----------------------------------------------------------------------

def test_each_keeps_the_order():
    assert unity.each(3, lambda n: n * n, [3, 1, 2]) == [9, 1, 4]


def test_each_fails_on_any_failure():
    def task(n):
        if n == 2:
            raise TableError("two failed")
        return n
    with pytest.raises(TableError, match="two failed"):
        unity.each(2, task, [1, 2, 3])


# -- Command line --------------------------------------------------------------

@pytest.mark.parametrize("found, allowed, passes", [
    ("abc1234", False, True),
    ("abc1234 with uncommitted changes", False, False),
    ("unknown", False, False),
    ("abc1234 with uncommitted changes", True, True),
])
def test_made_at_refuses_a_dirty_tree_unless_told(monkeypatch, found, allowed, passes):
    monkeypatch.setattr(unitcell, "commit", lambda root=ROOT: found)
    if passes:
        assert unity.made_at(allowed) == found
    else:
        with pytest.raises(TableError, match="--allow-dirty"):
            unity.made_at(allowed)


@pytest.fixture()
def fake_runs(monkeypatch):
    """Views and runs answered here; the runs made, and a corner that fails when named."""
    made = {"views": [], "runs": [], "fail": None}

    def views(size, folder, root=ROOT):
        folder.mkdir(parents=True, exist_ok=True)
        made["views"].append(size.name)

    def run(config, cell, corner, out, root=ROOT, timeout_s=unity.TIMEOUT):
        if (cell, corner) == made["fail"]:
            raise TableError(f"{cell} {unity.BENCH} at {corner}: signoff sim exited with 1")
        made["runs"].append((cell, corner))
        return _values(1e-3)

    monkeypatch.setattr(unitcell, "views", views)
    monkeypatch.setattr(unity, "run", run)
    monkeypatch.setattr(unitcell, "commit", lambda root=ROOT: "abc1234")
    monkeypatch.setattr(unitcell, "sizes", lambda: [Size(4, 1.0), Size(8, 2.0)])
    return made


def test_main_writes_every_size_corner_state_and_frequency(fake_runs, tmp_path):
    out = tmp_path / "unit_y.csv"
    assert unity.main([str(out), "--work", str(WORK), "--jobs", "2"]) == 0
    rows = unity.read(out, CORNERS)
    assert len(rows) == 2 * 4 * 2 * 12
    assert sorted(fake_runs["runs"]) == sorted((s, c) for s in ("swfet_4_4x1", "swfet_4_8x2") for c in CORNERS)
    assert "at commit abc1234; do not edit." in out.read_text()
    assert (WORK / "swfet_4_8x2" / "unit_y.sp").read_text().count("Xdut d s g vdd 0 swfet_4_8x2\n") == 1


def test_a_failed_run_fails_the_whole_table(fake_runs, tmp_path, capsys):
    fake_runs["fail"] = ("swfet_4_8x2", "ss_cold")
    out = tmp_path / "unit_y.csv"
    assert unity.main([str(out), "--work", str(WORK), "--jobs", "2"]) == 1
    assert not out.exists()
    assert "swfet_4_8x2 unit_y at ss_cold" in capsys.readouterr().err


def test_the_output_folder_is_checked_before_any_run(fake_runs, tmp_path, capsys):
    assert unity.main([str(tmp_path / "none" / "unit_y.csv"), "--work", str(WORK)]) == 1
    assert fake_runs["views"] == [] and fake_runs["runs"] == []
    assert "does not exist" in capsys.readouterr().err


def test_a_dirty_tree_stops_before_any_run(fake_runs, monkeypatch, tmp_path):
    monkeypatch.setattr(unitcell, "commit", lambda root=ROOT: "abc1234 with uncommitted changes")
    assert unity.main([str(tmp_path / "unit_y.csv"), "--work", str(WORK)]) == 1
    assert fake_runs["views"] == []


@pytest.mark.parametrize("argv, says", [
    (["--jobs", "0"], "--jobs 0 is below 1"),
    (["--work", "/tmp"], "outside the project"),
])
def test_main_refuses(argv, says, fake_runs, tmp_path, capsys):
    assert unity.main([str(tmp_path / "unit_y.csv"), *argv]) == 1
    assert says in capsys.readouterr().err


# -- Agreement with bench unit -------------------------------------------------

def _named_config(folder: Path) -> str:
    """bench unit_y on the extracted swfet_4 of make views, at the sign-off's corners."""
    text = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in unitcell.corners(ROOT / unity.CONFIG):
        text += ["[[corner]]", *(f"{k} = {unitcell.toml_value(v)}" for k, v in corner.items()), ""]
    text += ["[library]", 'cells = ["swfet_4"]', 'layout = "build/gds/{cell}.gds"',
             'schematic = "build/netlist/{cell}.spice"', "",
             "[[cell]]", 'name = "swfet_4"', 'ports = "D S G VDD VSS"', 'parasitics = "rc"',
             'extracted = "build/pex/swfet_4.spice"', "",
             "[[bench]]", 'name = "unit_y"', f'deck = "{unity.DECK}"', ""]
    path = folder / "unit_y.toml"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text))
    return str(path.relative_to(ROOT))


@pytest.mark.slow
def test_5_ghz_agrees_with_bench_unit():
    folder = WORK / "agreement"
    config = _named_config(folder)
    names = ("coff_ff_per_um", "cd_off_ff_per_um", "cs_off_ff_per_um", "cd_on_ff_per_um", "cs_on_ff_per_um",
             "ron_5g_ohm_um")
    with ThreadPoolExecutor(max_workers=2) as pool:
        unit = pool.submit(handcheck.bench_figures, "unit", names, folder / "unit", ROOT, "tt", unitcell.TIMEOUT)
        pi = pool.submit(unity.run, config, "swfet_4", "tt", folder / "unit_y", ROOT)
        unit, pi = unit.result(), pi.result()

    # mS per um over omega, in fF per um
    on, off = pi[("on", 5.0)], pi[("off", 5.0)]
    to_ff = 1e-3 / (2 * math.pi * 5e9) * 1e15
    found = {"coff_ff_per_um":   off["y_ds_im"] * to_ff,
             "cd_off_ff_per_um": off["y_d_im"] * to_ff,
             "cs_off_ff_per_um": off["y_s_im"] * to_ff,
             "cd_on_ff_per_um":  on["y_d_im"] * to_ff,
             "cs_on_ff_per_um":  on["y_s_im"] * to_ff,
             "ron_5g_ohm_um":    (1 / complex(on["y_ds_re"], on["y_ds_im"]) * 1e3).real}
    for name in names:
        assert handcheck.within(found[name], unit[name], TOL_PCT), (name, found[name], unit[name])
