# ==============================================================================
# test_model.py
# The SPDT model: tables, refusals and a hand check.
# ==============================================================================
from __future__ import annotations

import math
import shutil

import numpy as np
import pytest

from arnside import indmodel
from arnside import model as M

SERIES = M.Fet(8, 12, 2.0)
SHUNT  = M.Fet(2, 12, 2.0)


@pytest.fixture(scope="module")
def mdl():
    return M.Model.load()


@pytest.fixture(scope="module")
def corners():
    return {c.name: c for c in M.corners()}


def design(series=SERIES, shunt=SHUNT, k=3, perimeter=125.0, bleed=30000.0):
    return M.Design(series, series, shunt, shunt, k, perimeter, "ind_0n8", bleed)


# -- Tables --------------------------------------------------------------------

@pytest.mark.parametrize("nf, wf", [(20, 2.0), (2, 2.0), (12, 0.5), (12, 4.5)])
def test_a_size_outside_the_table_is_refused(mdl, nf, wf):
    with pytest.raises(M.ModelError, match="outside the characterised"):
        mdl.unit.figures(nf, wf, "tt")


def test_a_size_between_points_lies_between_their_figures(mdl):
    lo, hi, mid = (mdl.unit.figures(12, wf, "tt") for wf in (1.0, 2.0, 1.5))
    for key in M.FET_FIGURES:
        assert mid[key] == pytest.approx((lo[key] + hi[key]) / 2)


def test_an_unknown_corner_is_refused(mdl):
    with pytest.raises(M.ModelError, match="no corner 'nokit'"):
        mdl.unit.figures(12, 2.0, "nokit")


@pytest.mark.parametrize("perimeter", [50.0, 210.0])
def test_a_string_outside_the_table_is_refused(mdl, perimeter):
    with pytest.raises(M.ModelError, match="outside the characterised"):
        mdl.esd.figures(3, perimeter, "tt")


def test_a_string_without_a_solution_at_a_corner_is_refused(mdl):
    with pytest.raises(M.ModelError, match="no solution at ff_cold"):
        mdl.esd.figures(4, 58.3, "ff_cold")


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(M.ModelError, match="cannot read"):
        M.UnitTable(tmp_path / "none.csv")


def test_a_garbled_figure_fails(tmp_path):
    garbled = tmp_path / "unit_cell.csv"
    text = M.UNIT_CSV.read_text().splitlines()
    row = next(i for i, line in enumerate(text) if line.startswith("swfet_4_12x2,") and ",tt," in line)
    fields = text[row].split(",")
    fields[15] = "7 4.25"
    text[row] = ",".join(fields)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(M.ModelError, match="ron_5g_ohm_um = '7 4.25', not a number"):
        M.UnitTable(garbled)


def test_a_table_with_a_size_missing_at_a_corner_fails(tmp_path):
    short = tmp_path / "unit_cell.csv"
    text = [line for line in M.UNIT_CSV.read_text().splitlines()
            if not (line.startswith("swfet_4_8x2,") and ",ss_cold," in line)]
    short.write_text("\n".join(text) + "\n")
    with pytest.raises(M.ModelError, match="no row for NF 8, WF 2 um at ss_cold"):
        M.UnitTable(short)


def test_a_corner_with_uncharacterised_resistors_is_refused():
    with pytest.raises(M.ModelError, match="not bcs 85 C"):
        M.resistor_scale(M.Corner("odd", "ff", 1.2, 85.0, "bcs", "bcs"))


def test_spot_names_follow_the_benches():
    assert [M.spot_name(f) for f in M.SPOTS_HZ] == ["0g9", "2g45", "5g"]


# -- Network -------------------------------------------------------------------

def test_the_modes_mirror_each_other_with_equal_pairs(mdl, corners):
    tx = M.rows(mdl.network(design(), corners["tt"], "tx"), "tx")
    rx = M.rows(mdl.network(design(), corners["tt"], "rx"), "rx")
    assert rx["il_max_db"] == pytest.approx(tx["il_max_db"], abs=1e-9)
    assert rx["iso_min_db"] == pytest.approx(tx["iso_min_db"], abs=1e-9)
    assert rx["rl_rx_min_db"] == pytest.approx(tx["rl_tx_min_db"], abs=1e-9)


def test_the_network_is_reciprocal_and_passive(mdl, corners):
    net = mdl.network(design(), corners["ss_hot"], "tx")
    assert np.allclose(net.s, net.s.transpose(0, 2, 1), atol=1e-12)
    assert np.all(np.linalg.eigvalsh(np.eye(3) - np.conj(net.s.transpose(0, 2, 1)) @ net.s) > -1e-12)


def test_a_wider_series_pair_lowers_the_loss_at_low_frequency(mdl, corners):
    def loss(fet):
        return M.db(mdl.network(design(series=fet), corners["tt"], "tx").s[0, 1, 0])
    assert loss(M.Fet(10, 12, 2.0)) < loss(M.Fet(6, 12, 2.0))


def test_a_wider_shunt_pair_raises_the_isolation(mdl, corners):
    def isolation(fet):
        return M.rows(mdl.network(design(shunt=fet), corners["tt"], "tx"), "tx")["iso_min_db"]
    assert isolation(M.Fet(3, 12, 2.0)) > isolation(M.Fet(1, 12, 2.0))


def test_the_string_costs_loss_at_5_ghz(mdl, corners):
    with_string = M.rows(mdl.network(design(), corners["tt"], "tx"), "tx")["il_5g_db"]
    without = M.rows(mdl.network(design(k=None), corners["tt"], "tx"), "tx")["il_5g_db"]
    assert with_string > without


# -- Hand check ----------------------------------------------------------------

def hand_loss_0g1(mdl, corner) -> float:
    """The on arm at 0.1 GHz as a bleed, Ron and the spiral's metal in series, a bleed: ABCD on 50 Ohm."""
    fig = mdl.unit.figures(SERIES.nf, SERIES.wf, corner.name)
    ron = fig["ron_ohm_um"] / SERIES.width_um

    # the spiral's metals at 0.1 GHz, each with its skin factor and its own TC1, and the vias
    m = M.spiral("ind_0n8").model
    hot = corner.temp - indmodel.T_NOMINAL_C
    skin = {t: float(indmodel.skin_factor(0.1e9, t, rs)) for t, rs in ((indmodel.T_TM2_UM, indmodel.RS_TM2),
                                                                        (indmodel.T_TM1_UM, indmodel.RS_TM1))}
    spiral = (m.r_tm2_ohm * (1 + indmodel.TC1_TM2 * hot) * skin[indmodel.T_TM2_UM]
              + m.r_tm1_ohm * (1 + indmodel.TC1_TM1 * hot) * skin[indmodel.T_TM1_UM] + m.r_via_ohm)
    g = 1 / (30000.0 * M.resistor_scale(corner))
    r = ron + spiral
    a = d = 1 + r * g
    b, c = r, 2 * g + r * g * g
    return 20 * math.log10(abs(a + b / 50 + c * 50 + d) / 2)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_the_on_arm_at_0g1_agrees_with_the_hand_calculation(mdl, corners, name):
    # At 0.1 GHz the off arm, the string and the gate strings add about 0.01 dB; a factor of 2 in
    # Ron moves the loss by about 0.35 dB, and TX and RX swapped puts the off arm in the path.
    corner = corners[name]
    hand = hand_loss_0g1(mdl, corner)
    s = mdl.s(design(), corner, "tx", np.array([0.1e9]))
    assert M.db(s[0, 1, 0]) == pytest.approx(hand, abs=0.02)
    assert M.db(s[0, 2, 1]) > 20                     # RX is off in TX mode


def test_the_spiral_model_needs_its_layout(tmp_path):
    M._spirals.pop("ind_0n8", None)
    try:
        with pytest.raises(M.ModelError, match="make views builds"):
            M.spiral("ind_0n8", tmp_path)
    finally:
        M._spirals.pop("ind_0n8", None)


# -- Gate rise -----------------------------------------------------------------

def test_rise_adds_the_driver_charging_every_gate_that_turns_on(mdl):
    d = design()
    alone = M.rise_ps(mdl.unit, d, "tt", 0.0)
    driven = M.rise_ps(mdl.unit, d, "tt", 100.0)
    cg = mdl.unit.figures(12, 2.0, "tt")["cg_ff_per_um"]
    width = SERIES.width_um + SHUNT.width_um
    assert driven - alone == pytest.approx(2.2 * 100 * cg * width * 1e-3, rel=1e-9)


def test_rise_at_the_crossing_is_the_crossings_figure_for_its_own_size(mdl):
    # swfet_4 is 4 cells of 12 x 2 um; with no driver the cell's rise is the crossing's own
    d = design(series=M.Fet(4, 12, 2.0), shunt=M.Fet(1, 12, 2.0))
    crossings = M.CrossingTable()
    rise = M.rise_ps(mdl.unit, d, "ff_cold_wcs", 0.0, crossings, "ff_cold")
    assert rise == pytest.approx(crossings.figure("ff_cold_wcs", "rise_ps"), rel=1e-9)


# -- Two-port table ------------------------------------------------------------

def test_a_frequency_outside_the_two_port_table_is_refused(mdl):
    with pytest.raises(M.ModelError, match="never extrapolates"):
        mdl.y.pi(12, 2.0, "tt", "off", np.array([0.05e9, 1e9]))


def test_the_two_port_table_between_its_frequencies_is_linear_in_c(mdl):
    f = mdl.y.f_hz
    mid = np.array([(f[3] + f[4]) / 2])
    lo, hi, between = (mdl.y.pi(12, 2.0, "tt", "off", np.array([x]))[0][0] for x in (f[3], f[4], mid[0]))
    cap = lambda y, x: y.imag / (2 * math.pi * x)
    assert cap(between, mid[0]) == pytest.approx((cap(lo, f[3]) + cap(hi, f[4])) / 2, rel=1e-9)


def test_the_two_port_table_agrees_with_bench_unit_at_5_ghz(mdl):
    fig = mdl.unit.figures(12, 2.0, "tt")
    y_ds, y_d, y_s = mdl.y.pi(12, 2.0, "tt", "off", np.array([5e9]))
    omega = 2 * math.pi * 5e9
    assert y_ds[0].imag / omega * 1e15 == pytest.approx(fig["coff_ff_per_um"], rel=1e-3)
    assert y_d[0].imag / omega * 1e15 == pytest.approx(fig["cd_off_ff_per_um"], rel=1e-3)


def test_a_two_port_table_missing_a_state_fails(tmp_path):
    short = tmp_path / "unit_y.csv"
    text = [line for line in M.UNIT_Y_CSV.read_text().splitlines()
            if not (line.startswith("swfet_4_8x2,") and ",ss_cold,off," in line)]
    short.write_text("\n".join(text) + "\n")
    with pytest.raises(M.ModelError, match="no off rows for NF 8, WF 2 um at ss_cold"):
        M.YTable(short)


def test_a_two_port_table_with_an_unknown_state_fails(tmp_path):
    odd = tmp_path / "unit_y.csv"
    odd.write_text(M.UNIT_Y_CSV.read_text().replace(",tt,off,0.1,", ",tt,half,0.1,", 1))
    with pytest.raises(M.ModelError, match="state 'half'"):
        M.YTable(odd)
