# ==============================================================================
# test_touchstone.py
# Tests of the Touchstone writer, reader and sp post script.
# ==============================================================================
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from arnside import touchstone as ts
from arnside.touchstone import TouchstoneError

CASES    = Path(__file__).parent / "cases" / "touchstone"
COMMENTS = ["Test fixture of tests/test_touchstone.py, a made-up reciprocal 3-port at 4 frequencies.",
            "Written by arnside.touchstone.touchstone_text; the test writes it again and compares."]
TX, RX   = ts.MODES["sp_tx.raw"], ts.MODES["sp_rx.raw"]


def case(name: str) -> Path:
    """A file of tests/cases/touchstone; fails the test when it is missing."""
    path = CASES / name
    if not path.is_file():
        pytest.fail(f"test input {path} is missing", pytrace=False)
    return path


def band(points: int = 99) -> np.ndarray:
    return np.linspace(ts.F_LOW, ts.F_HIGH, points)


def network(points: int = 99) -> np.ndarray:
    """A smooth reciprocal 3-port over the points."""
    k = np.linspace(0, 1, points)[:, None, None]
    i = np.arange(3)[None, :, None]
    j = np.arange(3)[None, None, :]
    s = (0.2 + 0.1 * i + 0.05 * j + 0.3 * k) * np.exp(1j * (2 * k + 0.1 * (i + j)))
    return (s + np.transpose(s, (0, 2, 1))) / 2


def raw_text(freqs: np.ndarray, s: np.ndarray) -> str:
    """An ASCII raw file as ngspice's write makes it after sp."""
    names = ts.s_names()
    lines = ["Title: test", "Date: today", "Plotname: SP Analysis", "Flags: complex",
             f"No. Variables: {1 + len(names)}", f"No. Points: {len(freqs)}", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{k + 1}\t{name}\ts-param" for k, name in enumerate(names)]
    lines.append("Values:")
    for p, (f, matrix) in enumerate(zip(freqs, s)):
        lines.append(f" {p}\t{f:.15e},0.000000000000000e+00")
        lines += [f"\t{v.real:.15e},{v.imag:.15e}" for v in matrix.reshape(-1)]
        lines.append("")
    return "\n".join(lines) + "\n"


# -- Touchstone ----------------------------------------------------------------

def test_fixture_round_trips():
    path = case("three_port.s3p")
    freqs, s = ts.check_touchstone(path)
    assert list(freqs) == [0.1e9, 1.0e9, 2.45e9, 5.0e9]
    assert ts.touchstone_text(freqs, s, COMMENTS) == path.read_text()
    read = ts.read_touchstone(path)
    assert read.nports == 3
    assert np.array_equal(read.f, freqs)
    assert np.allclose(read.s, s, rtol=1e-12, atol=0)


def test_writer_then_scikit_rf(tmp_path):
    freqs, s = band(), network()
    path = tmp_path / "band.s3p"
    ts.write_touchstone(path, freqs, s, ["made by a test"])
    read = ts.read_touchstone(path)
    ts.check_grid(read.f, path)
    assert np.allclose(read.s, s, rtol=1e-11, atol=1e-15)


@pytest.mark.parametrize("name, words", [
    ("garbled.s3p", [":8:", "'1.573696868666x-01' is not a number"]),
    ("nan.s3p",     [":11:", "'nan' is not a finite number"]),
])
def test_bad_fixture_fails(name, words):
    path = case(name)
    with pytest.raises(TouchstoneError) as error:
        ts.read_touchstone(path)
    assert str(path) in str(error.value)
    for word in words:
        assert word in str(error.value)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="missing"):
        ts.read_touchstone(tmp_path / "absent.s3p")


def test_wrong_grid_fixture_fails():
    path = case("wrong_grid.s3p")
    read = ts.read_touchstone(path)
    with pytest.raises(TouchstoneError, match="last frequency is 4.9 GHz, where the band runs from 0.1 to 5 GHz"):
        ts.check_grid(read.f, path)


@pytest.mark.parametrize("text, words", [
    ("# HZ S MA R 50\n", ["option line"]),
    ("1e8 0 0 0 0 0 0\n", ["data before the option line"]),
    ("# HZ S RI R 50\n1e8 0 0 0 0 0\n", [":2:", "6 numbers, where 7"]),
    ("# HZ S RI R 50\n1e8 0 0 0 0 0 0\n", ["7 numbers, not whole points of 19"]),
    ("! only a comment\n", ["no option line"]),
])
def test_bad_touchstone_text_fails(tmp_path, text, words):
    path = tmp_path / "bad.s3p"
    path.write_text(text)
    with pytest.raises(TouchstoneError) as error:
        ts.check_touchstone(path)
    for word in words:
        assert word in str(error.value)


def test_write_refuses_nan_and_leaves_no_file(tmp_path):
    s = network()
    s[40, 1, 0] = complex(np.nan, 0)
    path = tmp_path / "nan.s3p"
    with pytest.raises(TouchstoneError, match="NaN"):
        ts.write_touchstone(path, band(), s, ["x"])
    assert not path.exists() and not list(tmp_path.iterdir())


# -- Grid ----------------------------------------------------------------------

def test_grid_at_its_limits_passes():
    ts.check_grid(band(ts.MIN_FREQS), "band")


@pytest.mark.parametrize("freqs, words", [
    (band(ts.MIN_FREQS - 1), ["49 frequencies", "at least 50"]),
    (np.linspace(0.15e9, 5e9, 99), ["first frequency is 0.15 GHz"]),
    (np.linspace(0.1e9, 4.95e9, 99), ["last frequency is 4.95 GHz"]),
    (np.concatenate([band()[:10], band()[9:]]), ["frequency 11", "does not rise"]),
])
def test_grid_past_its_limits_fails(freqs, words):
    with pytest.raises(TouchstoneError) as error:
        ts.check_grid(freqs, "band.s3p")
    for word in ["band.s3p", *words]:
        assert word in str(error.value)


# -- Worst of the band ---------------------------------------------------------

def loss_db(points: int = 99) -> np.ndarray:
    """A flat s_db of -3 dB, the losses then set one entry at a time."""
    return np.full((points, 3, 3), -3.0)


@pytest.mark.parametrize("mode", [TX, RX], ids=["tx", "rx"])
@pytest.mark.parametrize("where", [0, 98], ids=["first", "last"])
def test_worst_of_band_in_both_orders(mode, where):
    other = 98 - where

    # largest loss, where the worst point has the larger loss
    s_db = loss_db()
    s_db[:, mode.il[0], mode.il[1]] = -1.0
    s_db[where, mode.il[0], mode.il[1]] = -1.7
    s_db[other, mode.il[0], mode.il[1]] = -1.2
    assert ts.figures(s_db, mode)["il_max_db"] == pytest.approx(1.7)

    # least isolation and return loss, where the worst point has the smaller
    s_db = loss_db()
    s_db[:, mode.iso[0], mode.iso[1]] = -40.0
    s_db[where, mode.iso[0], mode.iso[1]] = -26.0
    s_db[other, mode.iso[0], mode.iso[1]] = -30.0
    for i, j in mode.rl.values():
        s_db[:, i, j] = -20.0
        s_db[where, i, j] = -11.0
        s_db[other, i, j] = -14.0
    found = ts.figures(s_db, mode)
    assert found["iso_min_db"] == pytest.approx(26.0)
    for name in mode.rl:
        assert found[f"{name}_min_db"] == pytest.approx(11.0)


def test_modes_read_their_own_entries():
    # each figure from its own entry: TX mode's loss is S21, RX mode's S32
    s_db = loss_db()
    s_db[:, 1, 0] = -0.5
    s_db[:, 2, 1] = -0.9
    assert ts.figures(s_db, TX)["il_max_db"] == pytest.approx(0.5)
    assert ts.figures(s_db, RX)["il_max_db"] == pytest.approx(0.9)
    assert set(ts.figures(s_db, TX)) == {"il_max_db", "iso_min_db", "rl_tx_min_db", "rl_ant_min_db"}
    assert set(ts.figures(s_db, RX)) == {"il_max_db", "iso_min_db", "rl_rx_min_db", "rl_ant_min_db"}


# -- Raw file ------------------------------------------------------------------

def test_raw_reads_back(tmp_path):
    path = tmp_path / "sp_tx.raw"
    path.write_text(raw_text(band(), network()))
    freqs, s = ts.read_raw(path)
    assert np.allclose(freqs, band(), rtol=1e-14)
    assert np.allclose(s, network(), rtol=1e-13, atol=1e-16)


@pytest.mark.parametrize("edit, words", [
    (lambda t: t.replace("\t2.", "\t2x", 1), [":", "not a complex value"]),
    (lambda t: t.replace("Flags: complex", "Flags: real"), ["Flags"]),
    (lambda t: t.replace("s_3_3", "s_3_4"), ["variables"]),
    (lambda t: t.replace("No. Points: 99", "No. Points: 98"), ["value lines"]),
    (lambda t: t.replace("Values:", "Valeurs:"), ["no 'Values:' line"]),
])
def test_bad_raw_fails(tmp_path, edit, words):
    path = tmp_path / "sp_tx.raw"
    path.write_text(edit(raw_text(band(), network())))
    with pytest.raises(TouchstoneError) as error:
        ts.read_raw(path)
    assert str(path) in str(error.value)
    for word in words:
        assert word in str(error.value)


def test_raw_nan_names_its_line(tmp_path):
    text = raw_text(band(), network()).splitlines()
    text[22] = "\tnan,0.0"
    path = tmp_path / "sp_tx.raw"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(TouchstoneError, match=r"sp_tx.raw:23: 'nan,0.0' is not a finite number"):
        ts.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="missing"):
        ts.read_raw(tmp_path / "sp_tx.raw")


# -- Post script ---------------------------------------------------------------

def deck_log(values: dict[str, float]) -> str:
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"]
    return "\n".join(lines + [f"{name} = {value:.10g}" for name, value in values.items()]) + "\n"


def run_folder(tmp_path: Path, monkeypatch, mode=TX, seed: str = "") -> Path:
    folder = tmp_path / "build" / "runs" / "spec" / mode.bench / "tt"
    folder.mkdir(parents=True)
    (folder / mode.raw).write_text(raw_text(band(), network()))
    values = ts.figures(20 * np.log10(np.abs(network())), mode)
    (folder / "run.log").write_text(deck_log(values))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    return folder


@pytest.mark.parametrize("mode, seed, sample", [(TX, "", "nominal"), (RX, "3", "sample3")], ids=["tx", "rx"])
def test_post_writes_and_prints(tmp_path, monkeypatch, capsys, mode, seed, sample):
    run_folder(tmp_path, monkeypatch, mode, seed)
    assert ts.main([]) == 0
    out = capsys.readouterr().out
    target = tmp_path / "build" / "touchstone" / "runs" / "spec" / mode.bench / "tt" / f"{mode.bench}_tt_{sample}.s3p"
    assert target.is_file()
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}
    names = {f"skrf_{name}" for name in ts.figures(loss_db(), mode)} | {"skrf_diff_max_db"}
    assert set(printed) == names
    assert printed["skrf_diff_max_db"] < 1e-5


def test_post_reports_a_disagreement(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path, monkeypatch)
    text = (folder / "run.log").read_text().splitlines()
    text = [line if not line.startswith("iso_min_db") else f"iso_min_db = {float(line.split('=')[1]) + 0.06:.6g}"
            for line in text]
    (folder / "run.log").write_text("\n".join(text) + "\n")
    assert ts.main([]) == 0
    diff = [line for line in capsys.readouterr().out.splitlines() if line.startswith("skrf_diff_max_db")]
    assert float(diff[0].split("=")[1]) == pytest.approx(0.06, abs=1e-4)


@pytest.mark.parametrize("damage, words", [
    (lambda f: (f / "sp_tx.raw").unlink(), ["one of sp_tx.raw, sp_rx.raw", "found none"]),
    (lambda f: (f / "sp_rx.raw").write_text((f / "sp_tx.raw").read_text()), ["found", " and "]),
    (lambda f: (f / "run.log").write_text("il_max_db = 1\n"), ["iso_min_db 0 times"]),
    (lambda f: (f / "sp_tx.raw").write_text(raw_text(band(49), network(49))), ["49 frequencies"]),
])
def test_post_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage, words):
    folder = run_folder(tmp_path, monkeypatch)
    damage(folder)
    assert ts.main([]) == 1
    err = capsys.readouterr().err
    for word in words:
        assert word in err
    assert not list(tmp_path.glob("build/touchstone/**/*.s3p"))


def test_post_needs_its_environment(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_DIR")
    assert ts.main([]) == 1
    assert "$SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_output_outside_build_is_hashed(tmp_path):
    path = ts.output_path(Path("/elsewhere/spec/sp_tx/tt"), "sp_tx", "tt", "nominal", tmp_path)
    assert path.parts[:3] == ("build", "touchstone", "elsewhere") and path.name == "sp_tx_tt_nominal.s3p"


def test_post_takes_no_arguments(capsys):
    assert ts.main(["sp_tx"]) == 2
    assert "takes no arguments" in capsys.readouterr().err
