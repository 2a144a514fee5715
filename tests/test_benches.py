# ==============================================================================
# test_benches.py
# Tests of the SPDT's decks on made-up stand-ins.
# ==============================================================================
from __future__ import annotations

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arnside import benches, touchstone
from arnside.blocks.spdt import SizingError, load_sizing

ROOT     = Path(__file__).resolve().parents[1]
SIZING   = load_sizing(str(ROOT / "design" / "spdt.sizing.json"))
SERIES   = SIZING.series.cells
SHUNT    = SIZING.shunt.cells
LIMIT_PS = benches.rise_limit(root=ROOT)

# The stand-ins are ideal elements with the instance and net names the decks probe. A switch is a resistor,
# on or off by the state of TX mode, with the isolated well's two nets that the nodesets name; the ESD string
# is its wells and inner nodes alone.
WELLS = "Rn nwell VDD 1k\nRb body VSS 1k"
ESD   = "\n".join([".subckt esd_wells ANT VSS VDD",
                   *(f"R{s}{i} nwell_{s}{i} VDD 1k" for s in "pn" for i in range(1, SIZING.esd_k + 1)),
                   *(f"R{s}{i}i {s}{i} VSS 1G" for s in "pn" for i in range(1, SIZING.esd_k)),
                   ".ends esd_wells"])


def switch(name: str, ohm: float, ports: str = "D S G VDD VSS") -> str:
    return f".subckt {name} {ports}\nRds D S {ohm}\n{WELLS}\n.ends {name}"


def spdt(tx_path: str, extra: str = "") -> str:
    """TX mode with S_TX and H_RX on; tx_path joins ANT to COM."""
    return "\n".join([
        ".param vdd=1.2",
        switch("on", 4.0), switch("off", 1e9), ESD,
        ".subckt spdt TX RX ANT VCTX VCRX VDD VSS", "XESD ANT VSS VDD esd_wells",
        "XS_TX COM TX  VCTX VDD VSS on",  "XS_RX COM RX  VCRX VDD VSS off",
        "XH_TX TX  VSS VCRX VDD VSS off", "XH_RX RX  VSS VCTX VDD VSS on",
        "Coff  COM RX 60f", tx_path, extra, ".ends spdt"])


def run_deck(deck: Path, stand_in: str, folder: Path, swaps: dict[str, str] | None = None) -> str:
    """The deck with the stand-in after its title line, run by ngspice in folder; its output."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH", pytrace=False)
    lines = deck.read_text().splitlines()
    text = "\n".join([lines[0], stand_in, *lines[1:]]) + "\n"
    for old, new in (swaps or {}).items():
        assert text.count(old) == 1, f"{old!r} stands {text.count(old)} times in {deck}"
        text = text.replace(old, new)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, stdin=subprocess.DEVNULL)
    out = result.stdout + result.stderr
    assert result.returncode == 0, out[-2000:]
    assert "rror" not in out and "arning" not in out, out[-2000:]
    return out


def figures(out: str) -> dict[str, float]:
    found = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() and " " not in name.strip():
            try:
                found[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return found


# -- sp_tx and sp_rx -----------------------------------------------------------

# The entries each deck reads, written out here rather than taken from arnside.touchstone.
ENTRIES = {"sp_tx": {"il": (1, 0), "iso": (2, 0), "rl_tx": (0, 0), "rl_ant": (1, 1)},
           "sp_rx": {"il": (2, 1), "iso": (0, 2), "rl_rx": (2, 2), "rl_ant": (1, 1)}}
SPOTS   = {"0g9": 0.9e9, "2g45": 2.45e9, "5g": 5e9}

# A series inductor loses most at the band's top, a series capacitor at its foot.
PATHS   = {"last":  ("L1 ANT COM 3n", 98),
           "first": ("C1 ANT COM 2p", 0)}


@pytest.mark.slow
@pytest.mark.parametrize("bench", ["sp_tx", "sp_rx"])
@pytest.mark.parametrize("order", ["first", "last"])
def test_sp_deck_picks_the_worst(tmp_path, bench, order):
    tx_path, worst = PATHS[order]

    # RX mode: the mirror image of the TX-mode stand-in
    stand_in = spdt(tx_path)
    if bench == "sp_rx":
        stand_in = stand_in.replace("VCTX VDD VSS on", "VCTX VDD VSS off").replace("XS_RX COM RX  VCRX VDD VSS off",
                   "XS_RX COM RX  VCRX VDD VSS on").replace("XH_TX TX  VSS VCRX VDD VSS off",
                   "XH_TX TX  VSS VCRX VDD VSS on").replace("Coff  COM RX 60f", "Coff  COM TX 60f")
    out = run_deck(ROOT / "benches" / f"{bench}.sp", stand_in, tmp_path)
    printed = figures(out)

    # the band from the deck's own S-parameter file
    freqs, s = touchstone.read_raw(tmp_path / f"{bench}.raw")
    touchstone.check_grid(freqs, bench)
    loss = {name: -20 * np.log10(np.abs(s[:, i, j])) for name, (i, j) in ENTRIES[bench].items()}
    assert int(np.argmax(loss["il"])) == worst
    assert printed["il_max_db"] == pytest.approx(loss["il"].max(), abs=1e-4)
    assert printed["iso_min_db"] == pytest.approx(loss["iso"].min(), abs=1e-4)
    for name in ENTRIES[bench]:
        if name.startswith("rl"):
            assert printed[f"{name}_min_db"] == pytest.approx(loss[name].min(), abs=1e-4)
    for spot, hz in SPOTS.items():
        k = int(np.argmin(np.abs(freqs - hz)))
        assert freqs[k] == pytest.approx(hz, rel=1e-9)
        for name in ENTRIES[bench]:
            assert printed[f"{name}_{spot}_db"] == pytest.approx(loss[name][k], abs=1e-4)

    # the on path loses little and the off path isolates, or the ports are crossed
    assert printed["il_0g9_db"] < 3 and printed["iso_0g9_db"] > 20


# -- rise ----------------------------------------------------------------------

@pytest.mark.parametrize("deck", ["sp_tx.sp", "sp_rx.sp", "rise.sp", "dcfloat.sp"])
def test_deck_is_the_writers(deck):
    assert (ROOT / "benches" / deck).read_text() == benches.decks(root=ROOT)[deck]


def test_nodesets_hold_every_well_and_inner_node():
    lines = benches.nodesets(3).splitlines()
    assert len(lines) == 6
    assert lines[4] == (".nodeset v(xdut.xesd.nwell_p1)={vdd} v(xdut.xesd.nwell_p2)={vdd} v(xdut.xesd.nwell_p3)={vdd} "
                        "v(xdut.xesd.p1)=1 v(xdut.xesd.p2)=1")
    assert lines[5].startswith(".nodeset v(xdut.xesd.nwell_n1)={vdd}") and lines[5].endswith("v(xdut.xesd.n2)=1")


def test_rise_probes_every_gate_that_turns_on():
    nets = benches.gate_nets(SERIES, SHUNT)
    assert nets[0] == "xdut.xs_tx.gate0" and nets[-1] == f"xdut.xh_rx.gate{SHUNT - 1}"
    assert len(nets) == len(set(nets)) == SERIES + SHUNT
    assert not any(".xs_rx." in net or ".xh_tx." in net for net in nets)


@pytest.mark.parametrize("series, shunt", [(0, 2), (8, 0), (True, 2), (8, 2.0)])
def test_rise_deck_refuses_bad_cells(series, shunt):
    with pytest.raises(SizingError, match="is not a whole number of at least 1"):
        benches.rise_deck(series, shunt, 3, 720)


def test_rise_limit_is_the_rows():
    assert benches.rise_limit(root=ROOT) == 720
    assert "let limit = 720e-12" in (ROOT / "benches" / "rise.sp").read_text()


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = \"gate_rise\"\nmin = 1\n",
                                  "[[spec]]\nname = \"gate_rise\"\nmax = \"720\"\n",
                                  "[[spec]]\nname = \"gate_rise\"\nmax = 720\n[[spec]]\nname = \"gate_rise\"\nmax = 700\n",
                                  "[[spec]\n"])
def test_rise_limit_refuses_a_bad_row(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(SizingError, match="limits.toml"):
        benches.rise_limit("limits.toml", tmp_path)


def gated(name: str, cells: int, slow: int | None) -> str:
    """A switch whose gates are RC sections from G, gate{slow} three times slower than the others."""
    lines = [f".subckt {name} D S G VDD VSS", "Rds D S 1k", WELLS]
    for k in range(cells):
        lines += [f"Rg{k} G gate{k} {15e3 if k == slow else 5e3:g}", f"Cg{k} gate{k} VSS 30f"]
    return "\n".join(lines + [f".ends {name}"])


def rise_stand_in(slow_series: int | None, slow_shunt: int | None) -> str:
    return "\n".join([
        ".param vdd=1.2",
        gated("ser_on", SERIES, slow_series), gated("ser_off", SERIES, None),
        gated("sh_on", SHUNT, slow_shunt), gated("sh_off", SHUNT, None), ESD,
        ".subckt spdt TX RX ANT VCTX VCRX VDD VSS", "XESD ANT VSS VDD esd_wells",
        "XS_TX COM TX  VCTX VDD VSS ser_on", "XS_RX COM RX  VCRX VDD VSS ser_off",
        "XH_TX TX  VSS VCRX VDD VSS sh_off", "XH_RX RX  VSS VCTX VDD VSS sh_on",
        "R1 ANT COM 1", ".ends spdt"])


@pytest.mark.slow
@pytest.mark.parametrize("slow", ["first", "last"])
def test_rise_finds_the_slowest_gate_and_driver(tmp_path, slow):
    stand_in = rise_stand_in(0, None) if slow == "first" else rise_stand_in(None, SHUNT - 1)
    printed = figures(run_deck(ROOT / "benches" / "rise.sp", stand_in, tmp_path))

    # The slow gate is a 15 kOhm, 30 fF section behind the 100 Ohm driver of all ten gates: 2.2 times
    # its Elmore delay of 480 ps is 1056 ps.
    assert printed["gate_rise_ps"] == pytest.approx(1056, rel=0.05)

    # No driver holds the rise at 720 ps, so the search ends at its floor.
    assert printed["rdrv_max_ohm"] == benches.RDRV_LOW
    assert printed["rise_at_rdrv_max_ps"] > LIMIT_PS


@pytest.mark.slow
def test_rise_driver_limit_meets_the_limit(tmp_path):
    # Gates of 5 kOhm and 30 fF behind the driver rise in 2.2 x 180 ps = 396 ps, so the driver limit lies
    # inside the search.
    printed = figures(run_deck(ROOT / "benches" / "rise.sp", rise_stand_in(None, None), tmp_path))
    assert printed["gate_rise_ps"] == pytest.approx(396, rel=0.03)
    assert printed["rise_at_rdrv_max_ps"] == pytest.approx(LIMIT_PS, abs=0.5)
    assert 100 < printed["rdrv_max_ohm"] < benches.RDRV_TOP
    assert printed["rdrv_runs"] <= benches.RUNS

    # the deck again with its first run at the limit
    again = figures(run_deck(ROOT / "benches" / "rise.sp", rise_stand_in(None, None), tmp_path,
                             {f"set r = {benches.RDRV}": f"set r = {printed['rdrv_max_ohm']:.9g}"}))
    assert again["gate_rise_ps"] == pytest.approx(LIMIT_PS, abs=0.5)


# -- dcfloat -------------------------------------------------------------------

# A current pulled out of TX from 1 ns sets a level of -I x 15 kOhm on TX and ANT (their bleeds in
# parallel, since S_TX joins them), reached with 20 pF x 15 kOhm = 0.3 us.
BLEEDS = "RB_TX TX VSS 30k\nRB_RX RX VSS 30k\nRB_ANT ANT VSS 30k\nIpull TX VSS dc 0 pwl(0 0 1n 0 1.01n {ipull})"


@pytest.mark.slow
@pytest.mark.parametrize("ipull, level_mv", [(0.5e-6, -7.5), (-0.2e-6, 3.0)], ids=["negative", "positive"])
def test_dcfloat_gives_the_magnitude_and_settling(tmp_path, ipull, level_mv):
    stand_in = spdt("L1 ANT COM 1n", BLEEDS.format(ipull=ipull))
    printed = figures(run_deck(ROOT / "benches" / "dcfloat.sp", stand_in, tmp_path))

    # 5 time constants leave e^-5 of the level to come, and the last one moved it by e^-4 - e^-5. The mean
    # over 20 cycles of the 0.14 V swing is good to about 0.03 mV.
    settled = level_mv * (1 - math.exp(-5))
    assert printed["vdc_tx_mv"] == pytest.approx(settled, abs=0.04)
    assert printed["vdc_ant_mv"] == pytest.approx(settled, abs=0.04)
    assert abs(printed["vdc_rx_mv"]) < 0.01
    assert printed["vdc_max_mv"] == pytest.approx(abs(settled), abs=0.04)
    assert printed["settle_max_mv"] == pytest.approx(abs(level_mv) * (math.exp(-4) - math.exp(-5)), rel=0.1)


# -- Command -------------------------------------------------------------------

def test_command_writes_every_deck(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert benches.main(["--out", str(tmp_path)]) == 0
    for deck in ("sp_tx.sp", "sp_rx.sp", "rise.sp", "dcfloat.sp"):
        assert (tmp_path / deck).read_text() == (ROOT / "benches" / deck).read_text()


def test_command_refuses_a_bad_sizing_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    data = json.loads((ROOT / "design" / "spdt.sizing.json").read_text())
    data["esd"]["k"] = "three"
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps(data))
    out = tmp_path / "decks"
    out.mkdir()
    assert benches.main(["--sizing", str(bad), "--out", str(out)]) == 1
    assert "esd.k = 'three' is not a whole number" in capsys.readouterr().err
    assert not list(out.iterdir())
