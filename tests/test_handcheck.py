"""arnside.handcheck: the comparison at its bounds, the CLI's exit status, and the two checks on the real views.

The two real checks (marked slow) call `signoff sim` and ngspice; they need `make views` and run in
`pytest -q`."""
from __future__ import annotations

import math

import pytest

from arnside import handcheck
from arnside.handcheck import HandCheckError, error_pct, within


# -- the comparison -------------------------------------------------------------------------------------------

@pytest.mark.parametrize("tol", [15.0, 5.0])
def test_within_bounds_both_sides(tol):
    ref = 665.74
    assert not within(ref * (1 + (tol + 0.1) / 100), ref, tol)      # figure above, just past
    assert not within(ref * (1 - (tol + 0.1) / 100), ref, tol)      # figure below, just past
    assert within(ref * (1 + (tol - 0.1) / 100), ref, tol)          # just inside
    assert within(ref * (1 - (tol - 0.1) / 100), ref, tol)


def test_error_sign_and_size():
    assert error_pct(115.1, 100.0) == pytest.approx(15.1)
    assert error_pct(84.9, 100.0) == pytest.approx(-15.1)
    assert not within(115.1, 100.0, 15.0) and not within(84.9, 100.0, 15.0)
    assert within(114.9, 100.0, 15.0) and within(85.1, 100.0, 15.0)
    # the same two numbers swapped: the error is relative to the reference
    assert error_pct(100.0, 86.8) == pytest.approx(15.207, abs=1e-3)
    assert error_pct(86.8, 100.0) == pytest.approx(-13.2)


def test_factor_two_is_caught():
    assert not within(2 * 665.74, 665.74, handcheck.RON_TOL_PCT)
    assert not within(665.74 / 2, 665.74, handcheck.RON_TOL_PCT)


@pytest.mark.parametrize("fig, ref", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0), ("710", 665.0), (None, 1.0),
                                      (True, 1.0)])
def test_garbled_numbers_raise(fig, ref):
    with pytest.raises(HandCheckError):
        error_pct(fig, ref)


# -- inputs ---------------------------------------------------------------------------------------------------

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
    (SIM, "rise_ps", "no figure rise_ps"),                                   # missing figure
    ("", "ron_ohm_um", "printed 0 lines"),                                   # no output
    (SIM.replace("unit tt", "unit ss_hot"), "ron_ohm_um", "printed 0 lines"),  # another corner
    (SIM + SIM, "ron_ohm_um", "printed 2 lines"),                            # twice
    (SIM.replace("710.73", "abc"), "ron_ohm_um", "not a number"),            # garbled value
    (SIM.replace("710.73", "nan"), "ron_ohm_um", "nan"),
    (SIM.replace("qg=", "qg "), "ron_ohm_um", "not name=value"),             # garbled pair
])
def test_sim_figure_refuses(text, figure, match):
    with pytest.raises(HandCheckError, match=match):
        handcheck.sim_figure(text, "unit", "tt", figure)


def test_netlist_without_the_cell(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt other D G S B\n.ends\n")
    with pytest.raises(HandCheckError, match="no .subckt sw_unit_12x2"):
        handcheck.subckt_ports(p, "sw_unit_12x2")


def test_ports_in_another_order_are_refused(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text(".subckt sw_unit_12x2 G D S\n+ B\n.ends\n")
    assert handcheck.subckt_ports(p, "sw_unit_12x2") == ("G", "D", "S", "B")
    with pytest.raises(HandCheckError, match="ports G D S B"):
        handcheck.ron_figure(p, tmp_path / "run", "schematic")


def test_kit_sheet_resistance():
    assert handcheck.kit_rsh_rppd("res_typ") == 260.0
    assert handcheck.kit_rsh_rppd("res_wcs") == 286.0
    assert handcheck.kit_rsh_rppd("res_bcs") == 234.0
    with pytest.raises(HandCheckError, match="nokit"):
        handcheck.kit_rsh_rppd("nokit")


# -- the CLI --------------------------------------------------------------------------------------------------

def fake(fig, ref):
    return lambda work, root: (fig, ref, error_pct(fig, ref))


def broken(work, root):
    raise HandCheckError("build/gds/x.gds is missing: run `make views` first")


@pytest.mark.parametrize("checks, status", [
    ([("a", fake(114.9, 100.0), 15.0), ("b", fake(95.1, 100.0), 5.0)], 0),
    ([("a", fake(115.1, 100.0), 15.0), ("b", fake(95.1, 100.0), 5.0)], 1),
    ([("a", fake(114.9, 100.0), 15.0), ("b", fake(94.9, 100.0), 5.0)], 1),
    ([("a", fake(114.9, 100.0), 15.0), ("b", broken, 5.0)], 2),
    ([("a", broken, 15.0), ("b", fake(94.9, 100.0), 5.0)], 2),
])
def test_cli_status(tmp_path, monkeypatch, capsys, checks, status):
    monkeypatch.setattr(handcheck, "CHECKS", [handcheck.Check(n, f, t, "Ohm") for n, f, t in checks])
    assert handcheck.main(["--workdir", str(tmp_path)]) == status
    lines = capsys.readouterr().out.splitlines()
    assert [l.split(":")[0] for l in lines] == ["a", "b"]


# -- the real checks ------------------------------------------------------------------------------------------

@pytest.mark.slow
def test_ron_extracted_vs_schematic(tmp_path):
    fig, ref, err = handcheck.ron_extracted_vs_schematic(tmp_path)
    assert err == pytest.approx(error_pct(fig, ref))
    assert abs(err) <= handcheck.RON_TOL_PCT, (fig, ref, err)
    assert 100 < ref < 5000 and 100 < fig < 5000       # Ohm um: not a unit slip


@pytest.mark.slow
def test_rppd_vs_sheet(tmp_path):
    fig, ref, err = handcheck.rppd_vs_sheet(tmp_path)
    assert err == pytest.approx(error_pct(fig, ref))
    assert abs(err) <= handcheck.RPPD_TOL_PCT, (fig, ref, err)
    assert ref == pytest.approx(5002.13, abs=0.01)     # 2 x (140 + 260 x 4.595 / 0.506) Ohm, as drawn


@pytest.mark.slow
def test_cli_on_the_real_views(tmp_path, capsys):
    assert handcheck.main(["--workdir", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and all(l.endswith(" pass") for l in out), out
