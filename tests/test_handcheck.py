# ==============================================================================
# test_handcheck.py
# Comparison, refusals, exit status and real runs of handcheck.
# ==============================================================================
from __future__ import annotations

import math
import random
from pathlib import Path

import pytest

from arnside import build, handcheck
from arnside.handcheck import HandCheckError, error_pct, within


# -- Comparison ----------------------------------------------------------------

@pytest.mark.parametrize("tolerance", [15.0, 5.0])
def test_within_bounds_both_sides(tolerance):
    reference = 665.74
    assert not within(reference * (1 + (tolerance + 0.1) / 100), reference, tolerance)   # above, just past
    assert not within(reference * (1 - (tolerance + 0.1) / 100), reference, tolerance)   # below, just past
    assert within(reference * (1 + (tolerance - 0.1) / 100), reference, tolerance)       # above, just inside
    assert within(reference * (1 - (tolerance - 0.1) / 100), reference, tolerance)       # below, just inside


def test_error_sign_and_size():
    assert error_pct(115.1, 100.0) == pytest.approx(15.1)
    assert error_pct(84.9, 100.0) == pytest.approx(-15.1)
    assert not within(115.1, 100.0, 15.0) and not within(84.9, 100.0, 15.0)
    assert within(114.9, 100.0, 15.0) and within(85.1, 100.0, 15.0)
    # same two numbers swapped
    assert error_pct(100.0, 86.8) == pytest.approx(15.207, abs=1e-3)
    assert error_pct(86.8, 100.0) == pytest.approx(-13.2)


def test_factor_two_is_caught():
    assert not within(2 * 665.74, 665.74, handcheck.RON_TOL_PCT)
    assert not within(665.74 / 2, 665.74, handcheck.RON_TOL_PCT)


@pytest.mark.parametrize("figure, reference", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), ("710", 665.0),
                                               (None, 1.0), (True, 1.0)])
def test_garbled_numbers_raise(figure, reference):
    with pytest.raises(HandCheckError):
        error_pct(figure, reference)


# -- Inputs --------------------------------------------------------------------

def test_missing_views_are_named(tmp_path):
    with pytest.raises(HandCheckError, match="make views"):
        handcheck.schematic_netlist("sw_unit_12x2", root=tmp_path)
    with pytest.raises(HandCheckError, match="make views"):
        handcheck.rppd_vs_sheet(tmp_path / "work", root=tmp_path)


SIM = "unit tt: ron_ohm_um=710.73, qg=-4.4095e-14, cg_ff_per_um=1.5311\nrow ron_w, met: ...\n"


def test_sim_figure_reads_the_bench_line():
    assert handcheck.sim_figure(SIM, "unit", "tt", "ron_ohm_um") == 710.73
    assert handcheck.sim_figure(SIM, "unit", "tt", "cg_ff_per_um") == 1.5311


@pytest.mark.parametrize("text, figure, match", [
    (SIM,                                   "rise_ps",    "no figure rise_ps"),   # missing figure
    ("",                                    "ron_ohm_um", "printed 0 lines"),     # no output
    (SIM.replace("unit tt", "unit ss_hot"), "ron_ohm_um", "printed 0 lines"),     # another corner
    (SIM + SIM,                             "ron_ohm_um", "printed 2 lines"),     # twice
    (SIM.replace("710.73", "abc"),          "ron_ohm_um", "not a number"),        # garbled value
    (SIM.replace("710.73", "nan"),          "ron_ohm_um", "nan"),                 # not finite
    (SIM.replace("qg=", "qg "),             "ron_ohm_um", "not name=value"),      # garbled pair
])
def test_sim_figure_refuses(text, figure, match):
    with pytest.raises(HandCheckError, match=match):
        handcheck.sim_figure(text, "unit", "tt", figure)


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt other D G S B\n.ends\n")
    with pytest.raises(HandCheckError, match="no .subckt sw_unit_12x2"):
        handcheck.subckt_ports(netlist, "sw_unit_12x2")


def test_ports_in_another_order_are_refused(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text(".subckt sw_unit_12x2 G D S\n+ B\n.ends\n")
    assert handcheck.subckt_ports(netlist, "sw_unit_12x2") == ("G", "D", "S", "B")
    with pytest.raises(HandCheckError, match="ports G D S B"):
        handcheck.ron_figure(netlist, tmp_path / "run", "schematic")


def test_kit_sheet_resistance():
    assert handcheck.kit_rsh_rppd("res_typ") == 260.0
    assert handcheck.kit_rsh_rppd("res_wcs") == 286.0
    assert handcheck.kit_rsh_rppd("res_bcs") == 234.0
    with pytest.raises(HandCheckError, match="nokit"):
        handcheck.kit_rsh_rppd("nokit")


# -- Unreadable layouts --------------------------------------------------------

@pytest.fixture()
def rppd_gds(tmp_path: Path) -> Path:
    """rppd_5k as arnside.build writes it."""
    path = tmp_path / "rppd_5k.gds"
    build.build(handcheck.RES_CELL, str(path))
    return path


def garble(good: Path, how: str) -> Path:
    data = good.read_bytes()
    bad = good.with_name(f"bad_{how}.gds")
    if how == "random after header":
        bad.write_bytes(data[:6] + random.Random(9).randbytes(2000))
    elif how == "half":
        bad.write_bytes(data[: len(data) // 2])
    elif how == "nine tenths":
        bad.write_bytes(data[: len(data) * 9 // 10])
    elif how == "no endlib":
        end = data.rfind(b"\x00\x04\x04\x00")   # ENDLIB record
        assert end > 0
        bad.write_bytes(data[:end])
    return bad


GARBLED = ["random after header", "half", "nine tenths", "no endlib"]


def test_good_gds_gives_the_drawn_resistance(rppd_gds):
    assert handcheck.rppd_reference(rppd_gds) == pytest.approx(5002.13, abs=0.01)


@pytest.mark.parametrize("how", GARBLED + ["missing"])
def test_garbled_gds_is_refused(rppd_gds, how):
    bad = garble(rppd_gds, how)
    words = "no such file" if how == "missing" else "cannot read the GDS, garbled or truncated"
    for read in (lambda: handcheck.drawn_bodies(bad, handcheck.RES_CELL), lambda: handcheck.rppd_reference(bad)):
        with pytest.raises(HandCheckError, match=words) as caught:
            read()
        assert str(bad) in str(caught.value)


def test_garbled_gds_prints_nothing_else(capfd, tmp_path):
    """klayout's own reader warnings go to the process's stdout, past capsys."""
    bad = tmp_path / "odd_record.gds"
    bad.write_bytes(b"\x00\x06\x00\x02" + bytes(range(200)))   # HEADER, then a record of odd length
    with pytest.raises(HandCheckError):
        handcheck.drawn_bodies(bad, handcheck.RES_CELL)
    captured = capfd.readouterr()
    assert captured.out == "" and captured.err == ""


@pytest.mark.parametrize("how", GARBLED[:2])
def test_cli_garbled_gds(tmp_path, monkeypatch, capsys, rppd_gds, how):
    """The real checks on a project folder whose rppd_5k.gds is garbled, and which has no other view."""
    root = tmp_path / "project"
    gds = root / "build" / "gds" / "rppd_5k.gds"
    gds.parent.mkdir(parents=True)
    garble(rppd_gds, how).rename(gds)
    monkeypatch.setattr(handcheck, "ROOT", root)
    assert handcheck.main(["--workdir", str(tmp_path / "work")]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("ron_extracted_vs_schematic: cannot run: ") and "make views" in lines[0]
    assert lines[1].startswith(f"rppd_vs_sheet: cannot run: {gds}: cannot read the GDS, garbled or truncated (")


# -- Command line --------------------------------------------------------------

def fake(figure, reference):
    return lambda work, root: (figure, reference, error_pct(figure, reference))


def broken(work, root):
    raise HandCheckError("build/gds/x.gds is missing, run `make views` first")


def broken_over_lines(work, root):
    raise HandCheckError("`signoff sim` failed (exit 3), first line\nsecond line\n")


def unwritable(work, root):
    raise NotADirectoryError(20, "Not a directory", str(work))


@pytest.mark.parametrize("checks, status", [
    ([("a", fake(114.9, 100.0), 15.0), ("b", fake(95.1, 100.0), 5.0)], 0),
    ([("a", fake(115.1, 100.0), 15.0), ("b", fake(95.1, 100.0), 5.0)], 1),
    ([("a", fake(114.9, 100.0), 15.0), ("b", fake(94.9, 100.0), 5.0)], 1),
    ([("a", fake(114.9, 100.0), 15.0), ("b", broken, 5.0)], 2),
    ([("a", broken, 15.0), ("b", fake(94.9, 100.0), 5.0)], 2),
    ([("a", unwritable, 15.0), ("b", fake(94.9, 100.0), 5.0)], 2),
    ([("a", fake(115.1, 100.0), 15.0), ("b", unwritable, 5.0)], 2),
    ([("a", broken_over_lines, 15.0), ("b", fake(95.1, 100.0), 5.0)], 2),
])
def test_cli_status(tmp_path, monkeypatch, capsys, checks, status):
    monkeypatch.setattr(handcheck, "CHECKS", [handcheck.Check(name, run, tolerance, "Ohm")
                                              for name, run, tolerance in checks])
    assert handcheck.main(["--workdir", str(tmp_path)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["a", "b"]


def test_cli_workdir_under_a_file(tmp_path, capsys):
    """Needs the views in build/, and stops before ngspice and signoff sim."""
    blocker = tmp_path / "file.txt"
    blocker.write_text("a file\n")
    work = blocker / "work"
    assert handcheck.main(["--workdir", str(work)]) == 2
    assert capsys.readouterr().out.splitlines() == [
        f"ron_extracted_vs_schematic: cannot run: {work}/ron_extracted_vs_schematic/ron_schematic (Not a directory)",
        f"rppd_vs_sheet: cannot run: {work}/rppd_vs_sheet/signoff (Not a directory)",
    ]
    assert blocker.read_text() == "a file\n"


def test_signoff_not_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(HandCheckError, match="signoff is not on PATH"):
        handcheck.bench_figure("res", "r_ohm", tmp_path / "signoff")


def test_cli_os_error_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(handcheck, "CHECKS", [handcheck.Check("a", unwritable, 15.0, "Ohm")])
    assert handcheck.main(["--workdir", str(tmp_path)]) == 2
    assert capsys.readouterr().out == f"a: cannot run: {tmp_path / 'a'} (Not a directory)\n"


# -- Real checks ---------------------------------------------------------------

# These call `signoff sim` and ngspice on the views in build/gds and build/netlist.

@pytest.mark.slow
def test_ron_extracted_vs_schematic(tmp_path):
    figure, reference, error = handcheck.ron_extracted_vs_schematic(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.RON_TOL_PCT, (figure, reference, error)
    assert 100 < reference < 5000 and 100 < figure < 5000   # Ohm um, not a unit slip


@pytest.mark.slow
def test_rppd_vs_sheet(tmp_path):
    figure, reference, error = handcheck.rppd_vs_sheet(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.RPPD_TOL_PCT, (figure, reference, error)
    assert reference == pytest.approx(5002.13, abs=0.01)    # 2 x (140 + 260 x 4.595 / 0.506) Ohm, as drawn


@pytest.mark.slow
def test_cli_on_the_real_views(tmp_path, capsys):
    assert handcheck.main(["--workdir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 and all(line.endswith(" pass") for line in lines), lines
