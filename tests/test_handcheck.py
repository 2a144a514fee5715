# ==============================================================================
# test_handcheck.py
# Comparison, refusals, exit status and real runs of handcheck.
# ==============================================================================
from __future__ import annotations

import math
import os
import random
from pathlib import Path

import pytest

from arnside import build, handcheck, ngspice
from arnside.handcheck import HandCheckError, OffCaps, error_pct, within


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
    assert len(lines) == 6
    assert lines[0].startswith("ron_extracted_vs_schematic: cannot run: ") and "make views" in lines[0]
    assert lines[1].startswith(f"rppd_vs_sheet: cannot run: {gds}: cannot read the GDS, garbled or truncated (")
    assert lines[2].startswith("rise_vs_rc: cannot run: ") and "make views" in lines[2]
    assert lines[3].startswith("coff_vs_op: cannot run: ") and "make views" in lines[3]
    assert lines[4].startswith("port_c_vs_sp: cannot run: ") and "make views" in lines[4]
    assert lines[5].startswith("cmim_vs_area: cannot run: ") and "make views" in lines[5]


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
        f"rise_vs_rc: cannot run: {work}/rise_vs_rc/signoff (Not a directory)",
        f"coff_vs_op: cannot run: {work}/coff_vs_op/op_extracted (Not a directory)",
        f"port_c_vs_sp: cannot run: {work}/port_c_vs_sp/sp (Not a directory)",
        f"cmim_vs_area: cannot run: {work}/cmim_vs_area/signoff (Not a directory)",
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


# -- Gate rise against 2.2 RC --------------------------------------------------

CG_TT   = 1.9552    # fF/um, the unit bench at tt
RISE_TT = 544.06    # ps


def test_gate_string_resistance():
    # 2 x (140 + rsh x 4.595 / 0.506) Ohm, the drawn string at each sheet resistance
    assert handcheck.gate_string_ohm("tt") == pytest.approx(5002.13, abs=0.01)
    assert handcheck.gate_string_ohm("ss") == pytest.approx(5474.35, abs=0.01)
    assert handcheck.gate_string_ohm("ff") == pytest.approx(4529.92, abs=0.01)
    with pytest.raises(HandCheckError, match="nokit"):
        handcheck.gate_string_ohm("nokit")


def test_rise_reference():
    # 2.2 x 5002.13 Ohm x 1.9552 fF/um x 24 um
    assert handcheck.rise_reference_ps(5002.13, CG_TT, 24.0) == pytest.approx(516.39, abs=0.01)
    assert error_pct(RISE_TT, handcheck.rise_reference_ps(5002.13, CG_TT, 24.0)) == pytest.approx(5.36, abs=0.01)
    # round figures, 2.0 fF/um and 540 ps
    assert error_pct(540.0, handcheck.rise_reference_ps(5002.13, 2.0, 24.0)) == pytest.approx(2.23, abs=0.01)


@pytest.mark.parametrize("r, cg, w", [(0.0, CG_TT, 24.0), (5002.13, -CG_TT, 24.0), (5002.13, math.nan, 24.0),
                                      (5002.13, CG_TT, 0.0), (None, CG_TT, 24.0), (5002.13, True, 24.0)])
def test_rise_reference_refuses(r, cg, w):
    with pytest.raises(HandCheckError, match="not a positive number"):
        handcheck.rise_reference_ps(r, cg, w)


def unit_run(monkeypatch, values: dict[str, float]) -> list[tuple]:
    """bench_figures answering from values, and the calls it was given."""
    calls = []

    def answer(bench, figures, out, root=handcheck.ROOT, corner="tt", timeout_s=600.0):
        calls.append((bench, tuple(figures), corner))
        return {figure: values[figure] for figure in figures}

    monkeypatch.setattr(handcheck, "bench_figures", answer)
    return calls


@pytest.mark.parametrize("past", [15.1, -15.1, 14.9, -14.9])
def test_rise_vs_rc_at_its_tolerance(tmp_path, monkeypatch, past):
    reference = handcheck.rise_reference_ps(handcheck.gate_string_ohm("tt"), CG_TT, 24.0)
    calls = unit_run(monkeypatch, {"cg_ff_per_um": CG_TT, "rise_ps": reference * (1 + past / 100)})
    figure, got, error = handcheck.rise_vs_rc(tmp_path)
    assert calls == [("unit", ("cg_ff_per_um", "rise_ps"), "tt")]   # one run gives both
    assert got == pytest.approx(reference) and error == pytest.approx(past)
    assert within(figure, got, handcheck.RISE_TOL_PCT) == (abs(past) < handcheck.RISE_TOL_PCT)


def fake_signoff(tmp_path: Path, monkeypatch, line: str) -> None:
    """A signoff on PATH that prints one bench line and exits 0."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho '{line}'\nexit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_rise_vs_rc_without_the_rise(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "unit tt: ron_ohm_um=774.25, coff_ff_per_um=0.47703, cg_ff_per_um=1.9552")
    with pytest.raises(HandCheckError, match="no figure rise_ps"):
        handcheck.rise_vs_rc(tmp_path / "work")


def test_rise_vs_rc_with_a_garbled_cg(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "unit tt: cg_ff_per_um=1.9.5, rise_ps=544.06")
    with pytest.raises(HandCheckError, match="not a number"):
        handcheck.rise_vs_rc(tmp_path / "work")


# -- C of the MIM capacitor against its area -----------------------------------

CORNER_CAP = """\
.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ
.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""
CMIM_MODEL = ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n"
C_200F     = 1.5 * 11.495 ** 2 + 0.04 * 4 * 11.495                 # fF, 200.0417, the drawn cmim_200f


def test_kit_cap_density_and_perimeter():
    models = ngspice.models_folder()
    kit = (models / "cornerCAP.lib").read_text()
    assert handcheck.cap_carea(kit, "cap_typ") == pytest.approx(1.5)
    assert handcheck.cap_carea(kit, "cap_wcs") == pytest.approx(1.65)
    assert handcheck.cap_carea(kit, "cap_bcs") == pytest.approx(1.35)
    assert handcheck.cmim_cjsw((models / "capacitors_mod.lib").read_text()) == pytest.approx(0.04)


@pytest.mark.parametrize("text, section, match", [
    (CORNER_CAP,                                    "nokit",   "0 cap_carea lines in section nokit"),
    ("",                                            "cap_typ", "0 cap_carea lines in section cap_typ"),
    (CORNER_CAP.replace("1.5E-15\n", "1.5E-15f\n"), "cap_typ", "not a number or a product"),
    (CORNER_CAP.replace("1.1*1.5", "1.1*x"),        "cap_wcs", "not a number or a product"),
    (CORNER_CAP.replace(".ENDL cap_typ\n", ""),     "cap_wcs", "section cap_wcs opens inside cap_typ"),
    (CORNER_CAP.replace(".ENDL cap_wcs\n", ""),     "cap_typ", "ends inside section cap_wcs"),
    (CORNER_CAP.replace(".ENDL cap_typ", ".param cap_carea = 2E-15\n.ENDL cap_typ"), "cap_typ", "2 cap_carea lines"),
])
def test_cap_carea_refuses(text, section, match):
    with pytest.raises(HandCheckError, match=match):
        handcheck.cap_carea(text, section)


def test_cap_carea_of_a_product():
    assert handcheck.cap_carea(CORNER_CAP, "cap_wcs") == pytest.approx(1.65)


@pytest.mark.parametrize("text, match", [
    ("",                                          "no .model cmim_core"),
    (CMIM_MODEL.replace("cmim_core", "nokit"),    "no .model cmim_core"),
    (CMIM_MODEL.replace(" CJSW=40E-18", ""),      "no numeric CJSW"),
    (CMIM_MODEL.replace("40E-18", "40x"),         "no numeric CJSW"),
    (CMIM_MODEL.replace("40E-18", "cjsw_par"),    "no numeric CJSW"),
])
def test_cmim_cjsw_refuses(text, match):
    with pytest.raises(HandCheckError, match=match):
        handcheck.cmim_cjsw(text)


@pytest.fixture()
def cmim_gds(tmp_path: Path) -> Path:
    """cmim_200f as arnside.build writes it."""
    path = tmp_path / "cmim_200f.gds"
    build.build(handcheck.CMIM_CELL, str(path))
    return path


def test_drawn_mim_gives_the_model_capacitance(cmim_gds):
    assert handcheck.drawn_mims(cmim_gds, handcheck.CMIM_CELL) == [pytest.approx((11.495, 11.495))]
    assert handcheck.cmim_reference(cmim_gds) == pytest.approx(C_200F, rel=1e-9)


@pytest.mark.parametrize("how", GARBLED + ["missing"])
def test_garbled_cmim_gds_is_refused(cmim_gds, how):
    bad = garble(cmim_gds, how)
    words = "no such file" if how == "missing" else "cannot read the GDS, garbled or truncated"
    with pytest.raises(HandCheckError, match=words) as caught:
        handcheck.cmim_reference(bad)
    assert str(bad) in str(caught.value)


def test_cmim_gds_without_the_cell_or_a_mim(cmim_gds, tmp_path):
    with pytest.raises(HandCheckError, match="no cell nokit"):
        handcheck.drawn_mims(cmim_gds, "nokit")
    ly, top = build.CELLS["rppd_5k"].make("cmim_200f")
    other = tmp_path / "no_mim.gds"
    ly.write(str(other))
    with pytest.raises(HandCheckError, match="no MIM layer"):
        handcheck.drawn_mims(other, handcheck.CMIM_CELL)


@pytest.mark.parametrize("past", [10.1, -10.1, 9.9, -9.9])
def test_cmim_vs_area_at_its_tolerance(tmp_path, monkeypatch, past):
    root = tmp_path / "project"
    (root / "build" / "gds").mkdir(parents=True)
    build.build(handcheck.CMIM_CELL, str(root / "build" / "gds" / "cmim_200f.gds"))
    calls = unit_run(monkeypatch, {"c_ff": C_200F * (1 + past / 100)})
    figure, reference, error = handcheck.cmim_vs_area(tmp_path / "work", root)
    assert calls == [("cmim", ("c_ff",), "tt")]
    assert reference == pytest.approx(C_200F) and error == pytest.approx(past)
    assert within(figure, reference, handcheck.CMIM_TOL_PCT) == (abs(past) < handcheck.CMIM_TOL_PCT)


def test_cmim_vs_area_without_the_layout(tmp_path):
    with pytest.raises(HandCheckError, match="make views"):
        handcheck.cmim_vs_area(tmp_path / "work", root=tmp_path)


def test_cmim_vs_area_with_a_garbled_figure(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "cmim tt: c_ff=200..96")
    with pytest.raises(HandCheckError, match="not a number"):
        handcheck.cmim_vs_area(tmp_path / "work")


# -- Coff against the operating point ------------------------------------------

# swfet_4 off at tt, as the OP gave them (fF) on each netlist before kpex's MOS lines carried
# pre_layout=0, with the unit bench's Coff of then; a fixed sample for the formulas
CAPS_SAMPLE     = OffCaps(cgd=58.1411, cgs=58.1411, cgb=9.1430, cdb=21.6290, csb=24.5040, cds=-0.0000495,
                          body_nwell=338.167, nwell_sub=57.659)
CAPS_SAMPLE_SCH = OffCaps(cgd=40.6291, cgs=40.6291, cgb=9.1430, cdb=21.6290, csb=24.5040, cds=-0.0000495,
                          body_nwell=338.167, nwell_sub=57.659)
COFF_SAMPLE     = 0.47703   # fF/um

# swfet_4 off at tt as the OP gives them now (fF), pre_layout=0 on the extracted devices
CAPS_PEX_TT = OffCaps(cgd=46.2001, cgs=46.2001, cgb=5.95915, cdb=21.6290, csb=24.5040, cds=-0.0000323,
                      body_nwell=338.167, nwell_sub=57.659)
CAPS_SCH_TT = CAPS_SAMPLE_SCH
WIRING_TT   = 9.6201    # fF, D to S in build/pex/swfet_4.spice


def test_coff_parts():
    # gate 58.14^2 / 125.43, body 21.63 x 24.50 / (46.13 + 9.14 + 49.26)
    parts = handcheck.coff_parts(CAPS_SAMPLE, WIRING_TT)
    assert parts["gate"] == pytest.approx(26.951, abs=1e-3)
    assert parts["body"] == pytest.approx(5.070, abs=1e-3)
    assert parts["wiring"] == WIRING_TT and parts["cds"] == CAPS_SAMPLE.cds
    assert handcheck.coff_parts(CAPS_SAMPLE_SCH, WIRING_TT)["gate"] == pytest.approx(18.260, abs=1e-3)


def test_coff_reference():
    extracted = handcheck.coff_reference(CAPS_SAMPLE, WIRING_TT, 96.0)
    schematic = handcheck.coff_reference(CAPS_SAMPLE_SCH, WIRING_TT, 96.0)
    assert extracted == pytest.approx(0.43377, abs=1e-5) and schematic == pytest.approx(0.34323, abs=1e-5)
    assert error_pct(COFF_SAMPLE, extracted) == pytest.approx(9.97, abs=0.01)
    assert error_pct(COFF_SAMPLE, schematic) == pytest.approx(38.98, abs=0.01)


def test_coff_tolerance_refuses_a_factor_two():
    reference = handcheck.coff_reference(CAPS_SAMPLE, WIRING_TT, 96.0)
    assert not within(2 * reference, reference, handcheck.COFF_TOL_PCT)
    assert not within(reference / 2, reference, handcheck.COFF_TOL_PCT)


@pytest.mark.parametrize("field, value", [("cgd", math.nan), ("cdb", -1.0), ("body_nwell", None),
                                          ("cgb", True), ("wiring", -0.1), ("width", 0.0)])
def test_coff_reference_refuses(field, value):
    caps, wiring, width = CAPS_SAMPLE, WIRING_TT, 96.0
    if field == "wiring":
        wiring = value
    elif field == "width":
        width = value
    else:
        caps = OffCaps(**{**CAPS_SAMPLE.__dict__, field: value})
    with pytest.raises(HandCheckError):
        handcheck.coff_reference(caps, wiring, width)


def fake_off(netlist, work, corner="tt", kind="extracted"):
    """off_capacitances answering by the netlist's folder, build/pex or build/netlist."""
    return {"pex": CAPS_SAMPLE, "netlist": CAPS_SAMPLE_SCH}[Path(netlist).parent.name]


@pytest.mark.parametrize("past", [20.1, -20.1, 19.9, -19.9])
def test_coff_vs_op_at_its_tolerance(tmp_path, monkeypatch, past):
    monkeypatch.setattr(handcheck, "off_capacitances", fake_off)
    reference = handcheck.coff_reference(CAPS_SAMPLE, WIRING_TT, 96.0)
    schematic = handcheck.coff_reference(CAPS_SAMPLE_SCH, WIRING_TT, 96.0)
    calls = unit_run(monkeypatch, {"coff_ff_per_um": reference * (1 + past / 100)})
    figure, got, error, note = handcheck.coff_vs_op(tmp_path)
    assert calls == [("unit", ("coff_ff_per_um",), "tt")]
    assert got == pytest.approx(reference, rel=1e-4) and error == pytest.approx(past, abs=0.01)
    assert within(figure, got, handcheck.COFF_TOL_PCT) == (abs(past) < handcheck.COFF_TOL_PCT)
    words = note.split()
    assert words[:2] == ["schematic", "reference"] and float(words[2]) == pytest.approx(schematic, rel=1e-4)
    assert note.endswith("(one 12-finger device per cell, not judged)")


def test_cli_prints_the_note_before_the_verdict(tmp_path, monkeypatch, capsys):
    checks = [handcheck.Check("a", lambda work, root: (119.9, 100.0, 19.9, "beside 80 fF/um, error +49.88 %"),
                              20.0, "fF/um")]
    monkeypatch.setattr(handcheck, "CHECKS", checks)
    assert handcheck.main(["--workdir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == ("a: figure 119.9 fF/um, reference 100 fF/um, error +19.90 % (tolerance 20 %), "
                                       "beside 80 fF/um, error +49.88 % pass\n")


PEX = """\
.subckt swfet_4 D S G VDD VSS
C1 D S 1f
C2 D.P0.nSD S.$805.Metal3 2f
C3 S.P1.nSD D 0.5e-15
C4 D body 9f
C5 DX S 9f
C6 D D.P2.nSD 9f
C7 S VSS 9f
.ends swfet_4
"""


def test_wiring_sums_d_to_s_only(tmp_path):
    pex = tmp_path / "swfet_4.spice"
    pex.write_text(PEX)
    assert handcheck.wiring_f(pex, "swfet_4", "D", "S") == pytest.approx(3.5e-15)


def test_wiring_of_the_extracted_swfet_4():
    pex = handcheck.ROOT / "build" / "pex" / "swfet_4.spice"
    assert handcheck.wiring_f(pex, "swfet_4", "D", "S") * 1e15 == pytest.approx(WIRING_TT, abs=1e-3)


@pytest.mark.parametrize("text, match", [
    (None,                                   "no such file"),                    # missing
    (PEX.replace("swfet_4 D", "other D"),    "no .subckt swfet_4"),              # another cell
    (PEX.replace("C1 D S 1f", "C1 D S"),     "has no value"),                    # value cut off
    (PEX.replace("2f", "2.0.1f"),            "not a SPICE number"),              # garbled value
    (PEX.replace("0.5e-15", "-0.5e-15"),     "negative"),                        # negative
    (".subckt swfet_4 D S G VDD VSS\nC4 D body 9f\n.ends\n", "no capacitor between D and S"),
])
def test_wiring_refuses(tmp_path, text, match):
    pex = tmp_path / "swfet_4.spice"
    if text is not None:
        pex.write_text(text)
    with pytest.raises(HandCheckError, match=match):
        handcheck.wiring_f(pex, "swfet_4", "D", "S")


@pytest.mark.parametrize("body_v, ok", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False),
                                        (math.nan, False)])
def test_off_state_body_limit(body_v, ok):
    if ok:
        handcheck.require_off(body_v)
    else:
        with pytest.raises(HandCheckError, match="not within 0.01 V"):
            handcheck.require_off(body_v)


# -- Devices of the OP ---------------------------------------------------------

DEVICES = """\
.subckt swfet_4 D S G VDD VSS
X$1 D.P0.nSD gate0.P0.GatPoly S.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07 as=6.8e-13 ad=3.8e-13
X$2 S.P1.nSD gate0.P1.GatPoly D.P0.nSD body sg13_lv_nmos w=2e-06 l=1.3e-07
+ as=3.8e-13 ad=6.8e-13
X$49 body nwell VSS isolbox w=2.438e-05 l=2.233e-05
X$50 G.P0.GatPoly \\$10 VSS rppd w=5e-07 l=4.595e-06 ps=0 b=0 m=1
.ENDS swfet_4
"""


def test_switch_fets_of_the_extracted_form(tmp_path):
    netlist = tmp_path / "swfet_4.spice"
    netlist.write_text(DEVICES)
    instances = handcheck.subckt_instances(netlist, "swfet_4")
    assert [(name, model) for name, _, model in instances] == [("X$1", "sg13_lv_nmos"), ("X$2", "sg13_lv_nmos"),
                                                               ("X$49", "isolbox"), ("X$50", "rppd")]
    assert handcheck.switch_fets(netlist, instances) == [handcheck.SwitchFet("X$1", "D", "S"),
                                                         handcheck.SwitchFet("X$2", "S", "D")]
    assert handcheck.op_path("X$12") == "x${}12" and handcheck.op_path("XM0") == "xm0"


@pytest.mark.parametrize("text, match", [
    (DEVICES.replace(".ENDS swfet_4\n", ""),                  "no .ends, so the netlist is cut short"),
    (DEVICES.replace("X$1 D.P0.nSD ", "X$1 "),                "X\\$1 has 3 nodes"),
    (DEVICES.replace("S.P0.nSD body", "body.P3 body"),        "X\\$1 runs from D.P0.nSD to body.P3"),
    (DEVICES.replace("S.P1.nSD gate0", "D.P1.nSD gate0"),     "X\\$2 runs from D.P1.nSD to D.P0.nSD"),
    (DEVICES.replace("X$2 ", "X{2} "),                        "'X\\{2\\}' has characters"),
    (DEVICES.replace("X$2 ", "x$1 "),                         "names an sg13_lv_nmos twice"),
    (DEVICES.replace("sg13_lv_nmos", "sg13_hv_nmos"),         "no sg13_lv_nmos"),
    (DEVICES.replace("X$49 body nwell VSS isolbox", "X$49 body nwell VSS rppd"), "0 isolbox instances"),
    (DEVICES.replace("swfet_4 D S G", "swfet_4 D G S"),       "ports D G S VDD VSS"),
    (DEVICES.replace("swfet_4 D", "other D"),                 "no .subckt swfet_4"),
])
def test_garbled_netlist_is_refused_before_the_op(tmp_path, text, match):
    netlist = tmp_path / "swfet_4.spice"
    netlist.write_text(text)
    with pytest.raises(HandCheckError, match=match):
        handcheck.off_capacitances(netlist, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_corner_without_a_unit_run(tmp_path):
    netlist = tmp_path / "swfet_4.spice"
    netlist.write_text(DEVICES)
    with pytest.raises(HandCheckError, match="nokit"):
        handcheck.off_capacitances(netlist, tmp_path / "run", corner="nokit")


def op_values(k: int, sdint: float, cjd: float, cjs: float, cgdol: float, cgsol: float) -> dict[str, float]:
    values = dict(cgd=0.0, cgs=0.0, cgb=0.1e-15, cgdol=cgdol, cgsol=cgsol, cjd=cjd, cjs=cjs, cds=0.0, sdint=sdint)
    return {f"fet{k}_{name}": value for name, value in values.items()}


BOX = {f"box_{diode}": 1e-15 for diode in handcheck.BODY_NWELL_DIODES + handcheck.NWELL_SUB_DIODES}


@pytest.mark.parametrize("first, sdint, on_d", [
    ("D", 1.0, "drain"), ("D", -1.0, "source"),   # drain terminal on D, as is and swapped
    ("S", 1.0, "source"), ("S", -1.0, "drain"),   # drain terminal on S, as is and swapped
])
def test_sum_off_puts_each_side_on_its_net(first, sdint, on_d):
    third = "S" if first == "D" else "D"
    fets = [handcheck.SwitchFet("X$1", first, third)]
    got = {**op_values(0, sdint, cjd=1e-15, cjs=2e-15, cgdol=3e-15, cgsol=4e-15), **BOX}
    caps = handcheck.sum_off(fets, got)
    drain_side, source_side = (1.0, 3.0), (2.0, 4.0)
    d, s = (drain_side, source_side) if on_d == "drain" else (source_side, drain_side)
    assert (caps.cdb, caps.cgd) == pytest.approx(d) and (caps.csb, caps.cgs) == pytest.approx(s)
    assert caps.cgb == pytest.approx(0.1) and caps.body_nwell == pytest.approx(6.0)
    assert caps.nwell_sub == pytest.approx(4.0)


def test_sum_off_adds_the_devices():
    fets = [handcheck.SwitchFet("X$1", "D", "S"), handcheck.SwitchFet("X$2", "S", "D")]
    got = {**op_values(0, 1.0, cjd=1e-15, cjs=2e-15, cgdol=0.0, cgsol=0.0),
           **op_values(1, 1.0, cjd=5e-15, cjs=7e-15, cgdol=0.0, cgsol=0.0), **BOX}
    caps = handcheck.sum_off(fets, got)
    assert (caps.cdb, caps.csb, caps.cgb) == pytest.approx((1.0 + 7.0, 2.0 + 5.0, 0.2))


@pytest.mark.parametrize("sdint", [0.0, 0.5, 2.0, math.nan])
def test_sum_off_refuses_an_odd_orientation(sdint):
    got = {**op_values(0, sdint, cjd=1e-15, cjs=2e-15, cgdol=0.0, cgsol=0.0), **BOX}
    with pytest.raises(HandCheckError, match="not 1 or -1"):
        handcheck.sum_off([handcheck.SwitchFet("X$1", "D", "S")], got)


# -- Port capacitances against an S-parameter run -------------------------------

OMEGA = 2 * math.pi * handcheck.PORT_FREQ


def s_of_pi(cd_ff: float, cs_ff: float, cds_ff: float, z0: float = 50.0) -> dict[str, complex]:
    """S of a capacitive pi: cd from port 1 to ground, cs from port 2, cds between them."""
    yd, ys, yds = (1j * OMEGA * c * 1e-15 for c in (cd_ff, cs_ff, cds_ff))
    y11, y12, y22 = yd + yds, -yds, ys + yds
    a11, a12, a21, a22 = 1 + z0 * y11, z0 * y12, z0 * y12, 1 + z0 * y22     # 1 + z0 Y
    b11, b12, b21, b22 = 1 - z0 * y11, -z0 * y12, -z0 * y12, 1 - z0 * y22   # 1 - z0 Y
    det = a11 * a22 - a12 * a21
    i11, i12, i21, i22 = a22 / det, -a12 / det, -a21 / det, a11 / det
    return {"1_1": b11 * i11 + b12 * i21, "1_2": b11 * i12 + b12 * i22,
            "2_1": b21 * i11 + b22 * i21, "2_2": b21 * i12 + b22 * i22}


@pytest.mark.parametrize("cd, cs", [(18.3, 22.7), (22.7, 18.3)])
def test_port_capacitances_of_a_pi_in_either_order(cd, cs):
    assert handcheck.port_capacitances(s_of_pi(cd, cs, 45.9)) == pytest.approx((cd, cs), rel=1e-9)


@pytest.mark.parametrize("s, says", [
    ({"1_1": 0.5, "1_2": 0.1, "2_1": 0.1}, "no S_2_2"),
    ({"1_1": complex(math.nan, 0), "1_2": 0.1, "2_1": 0.1, "2_2": 0.5}, "not finite"),
    ({"1_1": -1, "1_2": 0, "2_1": 0, "2_2": 0.5}, "singular"),
])
def test_port_capacitances_refuse(s, says):
    with pytest.raises(HandCheckError, match=says):
        handcheck.port_capacitances(s)


@pytest.mark.parametrize("pairs, name", [
    ([("cd", 105.0, 100.0), ("cs", 97.0, 100.0)], "cd"),
    ([("cs", 97.0, 100.0), ("cd", 105.0, 100.0)], "cd"),
    ([("cd", 100.0, 100.0), ("cs", 94.0, 100.0)], "cs"),
    ([("cs", 94.0, 100.0), ("cd", 100.0, 100.0)], "cs"),
])
def test_worse_error_in_either_order(pairs, name):
    assert handcheck.worse_error(pairs)[0] == name


def test_worse_error_of_nothing_fails():
    with pytest.raises(HandCheckError, match="no figure"):
        handcheck.worse_error([])


@pytest.mark.parametrize("past, on", [(5.1, "cd"), (-5.1, "cs"), (4.9, "cd"), (-4.9, "cs")])
def test_port_c_vs_sp_at_its_tolerance(tmp_path, monkeypatch, past, on):
    monkeypatch.setattr(handcheck, "sp_port_capacitances", lambda netlist, work, corner: (18.0, 24.0))
    other = {"cd": "cs", "cs": "cd"}[on]
    reference = {"cd": 18.0 / 96, "cs": 24.0 / 96}
    calls = unit_run(monkeypatch, {f"{on}_off_ff_per_um": reference[on] * (1 + past / 100),
                                   f"{other}_off_ff_per_um": reference[other] * (1 + past / 200)})
    figure, got, error, note = handcheck.port_c_vs_sp(tmp_path)
    assert calls == [("unit", ("cd_off_ff_per_um", "cs_off_ff_per_um"), "tt")]
    assert got == pytest.approx(reference[on]) and error == pytest.approx(past, abs=1e-6)
    assert note.endswith(f"judged on {on}_off_ff_per_um")
    assert within(figure, got, handcheck.PORT_TOL_PCT) == (abs(past) < handcheck.PORT_TOL_PCT)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_port_c_vs_sp_refuses_a_factor_two_and_a_swap(tmp_path, monkeypatch, factor):
    monkeypatch.setattr(handcheck, "sp_port_capacitances", lambda netlist, work, corner: (18.3, 22.7))
    unit_run(monkeypatch, {"cd_off_ff_per_um": 18.3 / 96 * factor, "cs_off_ff_per_um": 22.7 / 96})
    assert abs(handcheck.port_c_vs_sp(tmp_path)[2]) > handcheck.PORT_TOL_PCT
    unit_run(monkeypatch, {"cd_off_ff_per_um": 22.7 / 96, "cs_off_ff_per_um": 18.3 / 96})
    assert abs(handcheck.port_c_vs_sp(tmp_path)[2]) > handcheck.PORT_TOL_PCT


# -- Real OP runs --------------------------------------------------------------

def extracted_netlist() -> Path:
    return handcheck.ROOT / "build" / "pex" / "swfet_4.spice"


@pytest.mark.slow
@pytest.mark.parametrize("values, diodes", [
    (handcheck.OP_VALUES + ("cgdx",), handcheck.NWELL_SUB_DIODES),                 # a value PSP does not give
    (handcheck.OP_VALUES, ("douteredgexds",) + handcheck.NWELL_SUB_DIODES),        # a diode the kit leaves out
])
def test_op_that_prints_no_capacitance(tmp_path, monkeypatch, values, diodes):
    monkeypatch.setattr(handcheck, "OP_VALUES", values)
    monkeypatch.setattr(handcheck, "NWELL_SUB_DIODES", diodes)
    with pytest.raises(ngspice.NgspiceError, match="has no value"):
        handcheck.off_capacitances(extracted_netlist(), tmp_path / "run")


@pytest.mark.slow
def test_op_without_one_device(tmp_path, monkeypatch):
    """A device the netlist names and the OP does not have, X$99 beside the 48."""
    switch_fets = handcheck.switch_fets
    monkeypatch.setattr(handcheck, "switch_fets", lambda netlist, instances: switch_fets(netlist, instances)
                        + [handcheck.SwitchFet("X$99", "D", "S")])
    with pytest.raises(ngspice.NgspiceError, match="fet48_cgd has no value"):
        handcheck.off_capacitances(extracted_netlist(), tmp_path / "run")
    assert "no such device or model name n.xdut.x$99.nsg13_lv_nmos" in (tmp_path / "run" / "run.log").read_text()


@pytest.mark.slow
def test_coff_vs_op_without_the_coff(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "unit tt: ron_ohm_um=774.25, cg_ff_per_um=1.9552, rise_ps=544.06")
    with pytest.raises(HandCheckError, match="no figure coff_ff_per_um"):
        handcheck.coff_vs_op(tmp_path / "work")


@pytest.mark.slow
def test_op_with_the_body_at_vdd(tmp_path):
    netlist = tmp_path / "swfet_4.spice"
    text = extracted_netlist().read_text()
    assert text.count("X$61 VSS.P0.GatPoly ") == 1      # the body string's last segment
    netlist.write_text(text.replace("X$61 VSS.P0.GatPoly ", "X$61 VDD "))
    with pytest.raises(HandCheckError, match="not within"):
        handcheck.off_capacitances(netlist, tmp_path / "run")


@pytest.mark.slow
@pytest.mark.parametrize("kind, caps", [("extracted", CAPS_PEX_TT), ("schematic", CAPS_SCH_TT)])
def test_off_capacitances_of_swfet_4(tmp_path, kind, caps):
    netlist = extracted_netlist() if kind == "extracted" else handcheck.schematic_netlist("swfet_4")
    got = handcheck.off_capacitances(netlist, tmp_path, kind=kind)
    for field, value in caps.__dict__.items():
        assert getattr(got, field) == pytest.approx(value, rel=1e-3, abs=1e-6), field
    assert f"* off: swfet_4 ({kind})" in (tmp_path / "run.sp").read_text()


@pytest.mark.slow
def test_extracted_op_reads_all_48_devices(tmp_path):
    handcheck.off_capacitances(extracted_netlist(), tmp_path)
    deck = (tmp_path / "run.sp").read_text()
    for line in handcheck.UNIT_KIT["tt"] + (".nodeset v(xdut.nwell)=1.2 v(xdut.body)=0",):
        assert line in deck
    for n in range(1, 49):
        assert f"@n.xdut.x${{}}{n}.nsg13_lv_nmos[cjd]" in deck
    assert "fet47_sdint = " in (tmp_path / "run.log").read_text()


# -- Figures of the sign-off's own run -----------------------------------------

def signoff_log(root: Path, bench: str, corner: str, text: str) -> Path:
    log = root / handcheck.SIGNOFF_RUNS / bench / corner / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    return log


def test_logged_figures_read_the_echoed_lines(tmp_path):
    signoff_log(tmp_path, "unit", "tt", "Doing analysis at TEMP = 27.000000\nrise_ps = 421.053\n"
                                        "qg                  =  -1.7e-13 from=  0\ncg_ff_per_um = 1.54475\n")
    assert handcheck.logged_figures("unit", ("rise_ps", "cg_ff_per_um"), "tt", tmp_path) == \
        {"rise_ps": 421.053, "cg_ff_per_um": 1.54475}


@pytest.mark.parametrize("text, says", [
    ("rise_ps = 421\nrise_ps = 422\n", "figure rise_ps is printed twice"),
    ("cg_ff_per_um = 1.5\n", "rise_ps missing"),
    ("rise_ps = 4x1\n", "not a number"),
    ("rise_ps = nan\n", "rise_ps is nan"),
])
def test_logged_figures_refuse(tmp_path, text, says):
    signoff_log(tmp_path, "unit", "tt", text)
    with pytest.raises(HandCheckError, match=says):
        handcheck.logged_figures("unit", ("rise_ps",), "tt", tmp_path)


def test_logged_figures_without_the_log_or_older_than_a_view(tmp_path):
    with pytest.raises(HandCheckError, match="absent; make signoff writes it"):
        handcheck.logged_figures("unit", ("rise_ps",), "ss_hot", tmp_path)
    log = signoff_log(tmp_path, "unit", "tt", "rise_ps = 421\n")
    view = tmp_path / "swfet_4.spice"
    view.write_text("* newer\n")
    os.utime(log, (1000, 1000))
    with pytest.raises(HandCheckError, match="is older than"):
        handcheck.logged_figures("unit", ("rise_ps",), "tt", tmp_path, newer_than=(view,))
    with pytest.raises(HandCheckError, match="absent; make views writes it"):
        handcheck.logged_figures("unit", ("rise_ps",), "tt", tmp_path, newer_than=(tmp_path / "none.spice",))


# The unit bench's figures come from the sign-off's own run of the same netlist, which make test runs
# before pytest; the other benches (lone, cmim) have no row and are simulated here.
LOGGED = {"unit": ("build/pex/swfet_4.spice", "benches/unit.sp"),
          "res":  ("build/gds/rppd_5k.gds", "benches/res.sp")}


@pytest.fixture()
def from_signoff(monkeypatch):
    simulate = handcheck.bench_figures

    def figures(bench, names, out, root=handcheck.ROOT, corner="tt", timeout_s=600.0, config=handcheck.CONFIG):
        if bench in LOGGED and config == handcheck.CONFIG:
            inputs = tuple(root / path for path in LOGGED[bench])
            return handcheck.logged_figures(bench, names, corner, root, newer_than=inputs)
        return simulate(bench, names, out, root, corner, timeout_s, config)

    monkeypatch.setattr(handcheck, "bench_figures", figures)


# -- Real checks ---------------------------------------------------------------

# These call ngspice, and `signoff sim` for the benches that have no row, on the views in build/gds and
# build/netlist.

@pytest.mark.slow
def test_ron_extracted_vs_schematic(tmp_path):
    figure, reference, error = handcheck.ron_extracted_vs_schematic(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.RON_TOL_PCT, (figure, reference, error)
    assert 100 < reference < 5000 and 100 < figure < 5000   # Ohm um, not a unit slip


@pytest.mark.slow
def test_rppd_vs_sheet(from_signoff, tmp_path):
    figure, reference, error = handcheck.rppd_vs_sheet(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.RPPD_TOL_PCT, (figure, reference, error)
    assert reference == pytest.approx(5002.13, abs=0.01)    # 2 x (140 + 260 x 4.595 / 0.506) Ohm, as drawn


@pytest.mark.slow
def test_rise_vs_rc(from_signoff, tmp_path):
    figure, reference, error = handcheck.rise_vs_rc(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.RISE_TOL_PCT, (figure, reference, error)
    assert 100 < reference < 2000 and 100 < figure < 2000   # ps, not a unit slip


@pytest.mark.slow
def test_coff_vs_op(from_signoff, tmp_path):
    figure, reference, error, note = handcheck.coff_vs_op(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert 0.1 < reference < 2 and 0.1 < figure < 2         # fF/um, not a unit slip
    assert abs(error) <= handcheck.COFF_TOL_PCT, (figure, reference, error)
    assert reference == pytest.approx(handcheck.coff_reference(CAPS_PEX_TT, WIRING_TT, 96.0), rel=1e-3)

    # the schematic's reference, printed and not judged
    schematic = handcheck.coff_reference(CAPS_SCH_TT, WIRING_TT, 96.0)
    words = note.split()
    assert words[:2] == ["schematic", "reference"] and float(words[2]) == pytest.approx(schematic, rel=1e-3)
    assert float(words[5]) == pytest.approx(error_pct(figure, schematic), abs=0.1)
    assert (tmp_path / "op_extracted" / "run.log").is_file() and (tmp_path / "op_schematic" / "run.log").is_file()


@pytest.mark.slow
def test_sp_port_capacitances_of_swfet_4(tmp_path):
    cd, cs = handcheck.sp_port_capacitances(extracted_netlist(), tmp_path)
    assert cd == pytest.approx(18.467, rel=1e-3) and cs == pytest.approx(22.958, rel=1e-3)


@pytest.mark.slow
def test_port_c_vs_sp(from_signoff, tmp_path):
    figure, reference, error, note = handcheck.port_c_vs_sp(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert 0.05 < reference < 1 and 0.05 < figure < 1       # fF/um, not a unit slip
    assert abs(error) <= handcheck.PORT_TOL_PCT, (figure, reference, error, note)


@pytest.mark.slow
def test_cmim_vs_area(tmp_path):
    figure, reference, error = handcheck.cmim_vs_area(tmp_path)
    assert error == pytest.approx(error_pct(figure, reference))
    assert abs(error) <= handcheck.CMIM_TOL_PCT, (figure, reference, error)
    assert reference == pytest.approx(C_200F, rel=1e-9)         # 1.5 x 11.495^2 + 0.04 x 4 x 11.495 fF, as drawn


@pytest.mark.slow
def test_cli_on_the_real_views(from_signoff, tmp_path, capsys):
    assert handcheck.main(["--workdir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [check.name for check in handcheck.CHECKS]
    assert all(line.endswith(" pass") for line in lines), lines
