# ==============================================================================
# test_esd_model.py
# The ESD diode model, HBM source and their refusals.
# ==============================================================================
from __future__ import annotations

import math

import pytest

from arnside import esdmodel, ngspice
from arnside.esdmodel import DiodeFigures, HbmPulse
from arnside.handcheck import HandCheckError
from arnside.ngspice import NgspiceError

HBM_V = 2000.0


# -- HBM source ----------------------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("volts", [HBM_V, -HBM_V])
def test_hbm_into_a_short(tmp_path, volts):
    pulse = esdmodel.hbm_into_short(volts, tmp_path)
    print(f"hbm {volts:+g} V: peak {pulse.peak_a:.4g} A, decay {pulse.tau_s * 1e9:.4g} ns, "
          f"rise {pulse.rise_s * 1e9:.3g} ns")
    assert math.copysign(1, pulse.peak_a) == math.copysign(1, volts)
    assert abs(pulse.peak_a - volts / 1.5e3) <= 0.10 * abs(volts / 1.5e3)
    assert abs(pulse.tau_s - 150e-9) <= 0.10 * 150e-9
    assert esdmodel.hbm_agrees(pulse, volts)

    # the 3 uH's rise, inside JS-001's
    assert esdmodel.RISE_MIN_S <= pulse.rise_s <= esdmodel.RISE_MAX_S
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("volts", [HBM_V, -HBM_V])
@pytest.mark.parametrize("field, reference", [("peak_a", HBM_V / 1.5e3), ("tau_s", 150e-9)])
def test_hbm_tolerance_both_sides(volts, field, reference):
    sign = math.copysign(1, volts) if field == "peak_a" else 1.0
    base = {"peak_a": volts / 1.5e3, "tau_s": 150e-9, "rise_s": 4e-9}
    for factor, ok in ((1.101, False), (0.899, False), (1.099, True), (0.901, True)):
        pulse = HbmPulse(**{**base, field: sign * reference * factor})
        assert esdmodel.hbm_agrees(pulse, volts) is ok, (field, factor)


def test_hbm_peak_of_the_wrong_sign_fails():
    assert not esdmodel.hbm_agrees(HbmPulse(peak_a=-1.3, tau_s=150e-9, rise_s=4e-9), HBM_V)
    assert not esdmodel.hbm_agrees(HbmPulse(peak_a=1.3, tau_s=150e-9, rise_s=4e-9), -HBM_V)


GOOD = {"top": 1.27, "bottom": 0.0, "crest": 1.27, "rise_from": 1.2e-9, "rise_to": 5e-9,
        "tail_from": 0.98, "tail_to": 0.25}


@pytest.mark.parametrize("change, match", [
    ({"tail_to": 0.0}, "not a decay"),
    ({"tail_to": 1.2}, "not a decay"),
    ({"tail_to": -0.25}, "not a decay"),
    ({"rise_to": None}, "rise_to"),
])
def test_hbm_garbled_tail_or_missing_figure(change, match):
    figures = {name: value for name, value in {**GOOD, **change}.items() if value is not None}
    with pytest.raises(HandCheckError, match=match):
        esdmodel.hbm_pulse(figures, HBM_V)


def test_hbm_tail_gives_the_time_constant():
    pulse = esdmodel.hbm_pulse({**GOOD, "tail_to": GOOD["tail_from"] * math.exp(-200 / 150)}, HBM_V)
    assert pulse.tau_s == pytest.approx(150e-9)
    assert pulse.peak_a == GOOD["top"]


@pytest.mark.parametrize("volts", [0, math.nan, "2000", True])
def test_hbm_refuses_a_bad_voltage(tmp_path, volts):
    with pytest.raises(HandCheckError, match="HBM voltage"):
        esdmodel.hbm_into_short(volts, tmp_path)


def test_hbm_source_missing(tmp_path):
    with pytest.raises(HandCheckError, match="missing"):
        esdmodel.hbm_into_short(HBM_V, tmp_path / "run", hbm=tmp_path / "hbm.inc")


@pytest.mark.slow
def test_hbm_source_garbled(tmp_path):
    broken = tmp_path / "hbm.inc"
    broken.write_text(esdmodel.HBM.read_text().replace("Rhbm    coil   pin    1.5k", "Rhbm coil pin"))
    with pytest.raises(NgspiceError):
        esdmodel.hbm_into_short(HBM_V, tmp_path / "run", hbm=broken)


# -- Diode against the kit -----------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("project", list(esdmodel.PAIRS))
def test_project_diode_against_the_kit(tmp_path, project):
    mine, kit = esdmodel.diode_pair(tmp_path, project)
    for k, current in enumerate(esdmodel.FORWARD_A):
        print(f"{project} {current:g} A: {mine.forward_v[k]:.5g} V, kit {kit.forward_v[k]:.5g} V")
    print(f"{project} reverse: {mine.reverse_ua:.4g} uA, kit {kit.reverse_ua:.4g} uA")
    assert esdmodel.forward_agrees(mine, kit)

    # the n+ junction alone carries the cathode's reverse current in both
    assert mine.reverse_ua == pytest.approx(kit.reverse_ua, rel=0.01)
    assert 0 < mine.reverse_ua < 1.0


@pytest.mark.slow
@pytest.mark.parametrize("project_size, kit_size", [(1.1, 1.0), (1.0, 1.1), (2.0, 1.0), (1.0, 2.0)])
def test_another_junction_size_fails(tmp_path, project_size, kit_size):
    mine, kit = esdmodel.diode_pair(tmp_path, "idiodevss_2kv", project_size, kit_size)
    current, error = esdmodel.worst_forward(mine, kit)
    assert current == 1.0
    assert not esdmodel.forward_agrees(mine, kit)
    assert (error < 0) == (project_size > kit_size)


def figures(low: float, high: float) -> DiodeFigures:
    return DiodeFigures(forward_v=(low, high), reverse_ua=1e-6, nwell_ua=0.0)


def test_forward_tolerance_both_sides():
    kit = figures(1.0, 7.0)
    tolerance = esdmodel.FORWARD_TOL_PCT / 100
    for factor, ok in ((1 + tolerance * 1.01, False), (1 - tolerance * 1.01, False),
                       (1 + tolerance * 0.99, True), (1 - tolerance * 0.99, True)):
        assert esdmodel.forward_agrees(figures(1.0 * factor, 7.0), kit) is ok, factor
        assert esdmodel.forward_agrees(figures(1.0, 7.0 * factor), kit) is ok, factor


def test_worst_forward_in_both_orders():
    kit = figures(1.0, 7.0)
    assert esdmodel.worst_forward(figures(1.005, 7.14), kit) == (1.0, pytest.approx(2.0))
    assert esdmodel.worst_forward(figures(1.02, 7.035), kit) == (0.01, pytest.approx(2.0))
    assert esdmodel.worst_forward(figures(0.98, 7.035), kit) == (0.01, pytest.approx(-2.0))


@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_forward_garbled_voltage(value):
    with pytest.raises(HandCheckError):
        esdmodel.worst_forward(figures(value, 7.0), figures(1.0, 7.0))


@pytest.mark.parametrize("line, match", [
    ("project_vf_low_v = abc", "not a number"),
    ("project_vf_low_v = nan", "nan"),
    ("project_vf_low_v = ", "no value"),
    ("", "project_vf_low_v"),
])
def test_diode_run_with_a_garbled_or_missing_figure(tmp_path, monkeypatch, line, match):
    printed = "\n".join([line, "kit_vf_low_v = 0.97", "project_vf_high_v = 6.8", "kit_vf_high_v = 6.8"])

    def run_deck(deck, workdir, expect=(), **words):
        return ngspice.parse_figures(printed, expect)

    monkeypatch.setattr(esdmodel.ngspice, "run_deck", run_deck)
    with pytest.raises(NgspiceError, match=match):
        esdmodel.diode_pair(tmp_path, "idiodevss_2kv")


def test_diode_library_missing(tmp_path):
    with pytest.raises(HandCheckError, match="missing"):
        esdmodel.diode_pair(tmp_path, "idiodevss_2kv", models=tmp_path / "esd.lib")


@pytest.mark.slow
def test_diode_library_without_the_device(tmp_path):
    library = tmp_path / "esd.lib"
    library.write_text(esdmodel.MODELS.read_text().replace(".subckt idiodevss_2kv", ".subckt nokit_diode")
                       .replace(".ends idiodevss_2kv", ".ends nokit_diode"))
    with pytest.raises(NgspiceError):
        esdmodel.diode_pair(tmp_path / "run", "idiodevss_2kv", models=library)


@pytest.mark.parametrize("project, size", [("idiodevss_8kv", 1.0), ("idiodevss_2kv", 0.0),
                                           ("idiodevss_2kv", math.nan), ("idiodevss_2kv", True)])
def test_diode_pair_refuses(tmp_path, project, size):
    with pytest.raises(HandCheckError):
        esdmodel.diode_pair(tmp_path, project, project_size=size)


# -- Command line --------------------------------------------------------------

@pytest.mark.parametrize("forward, hbm, status", [(True, True, 0), (False, True, 1), (True, False, 1)])
def test_cli_status(tmp_path, monkeypatch, capsys, forward, hbm, status):
    kit = figures(1.0, 7.0)
    mine = kit if forward else figures(1.0, 7.7)
    pulse = HbmPulse(peak_a=1.27, tau_s=148e-9 if hbm else 120e-9, rise_s=4e-9)
    monkeypatch.setattr(esdmodel, "diode_pair", lambda workdir, project: (mine, kit))
    monkeypatch.setattr(esdmodel, "hbm_into_short",
                        lambda volts, workdir: HbmPulse(math.copysign(pulse.peak_a, volts), pulse.tau_s, pulse.rise_s))
    assert esdmodel.main(["--workdir", str(tmp_path)]) == status
    out = capsys.readouterr().out
    assert "idiodevss_2kv: forward 10 mA" in out and "hbm -2000 V" in out


def test_cli_cannot_run(tmp_path, monkeypatch, capsys):
    def fails(workdir, project):
        raise NgspiceError("ngspice is not on PATH")

    monkeypatch.setattr(esdmodel, "diode_pair", fails)
    assert esdmodel.main(["--workdir", str(tmp_path)]) == 2
    assert "cannot run: ngspice is not on PATH" in capsys.readouterr().out
