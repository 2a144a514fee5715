# ==============================================================================
# test_ngspice.py
# Tests of the ngspice runner and its figure parser.
# ==============================================================================
from __future__ import annotations

import time
from pathlib import Path

import pytest

from arnside import ngspice
from arnside.ngspice import NgspiceError, parse_figures

CASES = Path(__file__).parent / "cases" / "ngspice"


def case(name: str) -> str:
    """A deck from tests/cases/ngspice; fails the test when the file is missing."""
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"test input {path} is missing", pytrace=False)
    return path.read_text()


# -- Parser --------------------------------------------------------------------

def test_parse_good_text():
    text = """
Circuit: * arnside.ngspice run, corner tt, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
v(b) = 7.500000e-01
ron_ohm_um = 710.726
r_ohm = 4.94686E+03
qg                  =  -2.34567e-14 from=  0.00000e+00 to=  1.50000e-09
tr = 1.2e-10 targ= 1.3e-10 trig= 1.0e-11
"""
    f = parse_figures(text, expect=("ron_ohm_um", "r_ohm", "qg"))
    assert f == {"ron_ohm_um": 710.726, "r_ohm": 4946.86, "qg": -2.34567e-14, "tr": 1.2e-10}


@pytest.mark.parametrize("text, words", [
    ("ron_ohm_um = abc", ["ron_ohm_um", "abc"]),
    ("= 5", ["without a name"]),
    ("", ["no figure"]),
    ("   \n\n", ["no figure"]),
    ("nan", ["no figure"]),
    ("ron_ohm_um = nan", ["ron_ohm_um", "nan"]),
    ("ron_ohm_um = -INF", ["ron_ohm_um", "-INF"]),
    ("ron_ohm_um = inf", ["ron_ohm_um", "inf"]),
    ("ron_ohm_um = ", ["ron_ohm_um", "no value"]),
    ("ron_ohm_um = 1 2", ["ron_ohm_um", "not a number"]),
    ("ron_ohm_um = 1,5", ["ron_ohm_um", "not a number"]),
    ("qg = 0.00000e+00 from=  nan to=  1.00000e-08", ["qg (from)", "nan"]),
    ("r_ohm = 1\nr_ohm = 2", ["r_ohm", "twice"]),
])
def test_parse_garbled_raises(text, words):
    with pytest.raises(NgspiceError) as e:
        parse_figures(text)
    for w in words:
        assert w in str(e.value), (w, str(e.value))


def test_parse_missing_figure_raises():
    with pytest.raises(NgspiceError, match="cg_ff_per_um"):
        parse_figures("ron_ohm_um = 710.7\n", expect=("ron_ohm_um", "cg_ff_per_um"))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b nosuch",
    "Error on line 5 or its substitute:",
    "    Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1e-21: trouble with node \"x\"",
    "Warning: 'r1 a b' is not a valid resistor instance line, ignored!",
    "Warning from checkvalid: vector nonexist is not available or has zero length.",
])
def test_parse_error_line_raises(line):
    with pytest.raises(NgspiceError, match="error"):
        parse_figures(f"ron_ohm_um = 710.7\n{line}\nr_ohm = 5000\n")


# -- Kit -----------------------------------------------------------------------

def test_missing_pdk_root(monkeypatch, tmp_path):
    deck = case("divider.sp")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.run_deck(deck, tmp_path)


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    deck = case("divider.sp")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="ihp-sg13g2"):
        ngspice.run_deck(deck, tmp_path / "run")


def test_unknown_corner(tmp_path):
    with pytest.raises(NgspiceError, match="nokit"):
        ngspice.run_deck(case("divider.sp"), tmp_path, corner="nokit")


# -- Runs ----------------------------------------------------------------------

def test_divider(tmp_path):
    f = ngspice.run_deck(case("divider.sp"), tmp_path, expect=("vb",))
    assert f["vb"] == pytest.approx(0.75, rel=1e-6)
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    for osdi in ngspice.OSDI:
        assert osdi in init
    deck = (tmp_path / "run.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in deck and ".lib cornerRES.lib res_typ" in deck
    assert "vb = 0.75" in (tmp_path / "run.log").read_text()


def test_corners_order_rppd(tmp_path):
    # Each corner loads its own section, rsh 234 (ff), 260 (tt) and 286 (ss) Ohm/sq. The
    # contact ends give 140 Ohm, and the body's width is w + 0.006 um (weff) + 0.006 um (xw).
    deck = case("rppd_segment.sp")
    r = {c: ngspice.run_deck(deck, tmp_path / c, corner=c, expect=("r_ohm",))["r_ohm"] for c in ("tt", "ss", "ff")}
    assert r["ff"] < r["tt"] < r["ss"]
    assert r["tt"] == pytest.approx(140 + 260 * 4.595 / 0.512, rel=0.01)
    assert r["ss"] == pytest.approx(140 + 286 * 4.595 / 0.512, rel=0.01)


def test_missing_figure_in_run(tmp_path):
    with pytest.raises(NgspiceError, match="r_ohm"):
        ngspice.run_deck(case("divider.sp"), tmp_path, expect=("vb", "r_ohm"))


@pytest.mark.parametrize("line", [
    "R1 a b",                   # a resistor without a value
    "X1 a b nosuch_cell",       # an unknown subcircuit
    "R1 a b 1k\nQ9 a b",        # a device without a model
])
def test_syntax_error_raises(tmp_path, line):
    divider = case("divider.sp")
    deck = divider.replace("R1 a b 1k", line)
    assert deck != divider
    with pytest.raises(NgspiceError):
        ngspice.run_deck(deck, tmp_path)


def test_control_error_raises(tmp_path):
    divider = case("divider.sp")
    deck = divider.replace("let vb = v(b)", "let vb = v(nonexist)")
    with pytest.raises(NgspiceError):
        ngspice.run_deck(deck, tmp_path, expect=("vb",))


def test_timeout_raises(tmp_path):
    deck = case("timeout_loop.sp")
    t0 = time.monotonic()
    with pytest.raises(NgspiceError, match="timed out"):
        ngspice.run_deck(deck, tmp_path, timeout_s=1.0)
    assert time.monotonic() - t0 < 20


# -- Case files ----------------------------------------------------------------

def test_missing_case_file_fails():
    with pytest.raises(pytest.fail.Exception, match="nosuch.sp is missing"):
        case("nosuch.sp")
