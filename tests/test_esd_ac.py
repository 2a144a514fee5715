# ==============================================================================
# test_esd_ac.py
# The string's line loss against its shunt admittance.
# ==============================================================================
from __future__ import annotations

import math
from pathlib import Path

import pytest

from arnside import ngspice

ROOT      = Path(__file__).resolve().parent.parent
DECK      = ROOT / "benches" / "esd_ac.sp"
MODELS    = ROOT / "models" / "esd.lib"
NETLIST   = ROOT / "build" / "netlist" / "esd_ant.spice"
Z0        = 50.0
TOLERANCE = 0.005                                    # relative, on the loss in dB
FIGURES   = ("il_2g45_db", "il_5g_db", "g_ant_0v_2g45_us", "g_ant_0v_5g_us", "c_ant_0v_2g45_ff", "c_ant_0v_ff")


# -- Hand calculation ----------------------------------------------------------

def shunt_loss_db(g_us: float, c_ff: float, f_hz: float) -> float:
    """The loss of a shunt G + jwC between two Z0 lines, 20 log |1 + Y Z0 / 2|."""
    y = complex(g_us * 1e-6, 2 * math.pi * f_hz * c_ff * 1e-15)
    return 20 * math.log10(abs(1 + y * Z0 / 2))


def test_hand_loss_of_a_pure_capacitance():
    # 100 fF at 5 GHz: x = w C Z0 = 0.1571, loss = 10 log(1 + x^2 / 4)
    x = 2 * math.pi * 5e9 * 100e-15 * Z0
    assert shunt_loss_db(0.0, 100.0, 5e9) == pytest.approx(10 * math.log10(1 + x * x / 4), rel=1e-9)


def test_hand_loss_grows_with_each_part():
    assert shunt_loss_db(50.0, 100.0, 5e9) > shunt_loss_db(0.0, 100.0, 5e9) > shunt_loss_db(0.0, 50.0, 5e9)


# -- The bench on esd_ant's schematic ------------------------------------------

def run_bench(tmp_path: Path) -> dict[str, float]:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make views writes it")
    # Only the 0 V point; ngspice's runner here refuses the warnings that gmin stepping prints at +-1.41 V.
    body = DECK.read_text()
    cut = body.index("* at +1.41 V")
    deck = f'.param vdd = 1.2\n.include "{MODELS}"\n.include "{NETLIST}"\n{body[:cut]}.endc\n.end\n'
    return ngspice.run_deck(deck, tmp_path / "run", corner="tt", temp=27.0, expect=FIGURES)


def test_bench_loss_matches_the_hand_loss_of_its_admittance(tmp_path):
    found = run_bench(tmp_path)
    for loss, g, c, f in (("il_2g45_db", "g_ant_0v_2g45_us", "c_ant_0v_2g45_ff", 2.45e9),
                          ("il_5g_db", "g_ant_0v_5g_us", "c_ant_0v_ff", 5e9)):
        assert found[loss] == pytest.approx(shunt_loss_db(found[g], found[c], f), rel=TOLERANCE), loss


def test_bench_loss_is_not_the_capacitance_alone(tmp_path):
    # The conductance is no rounding error: without it the loss at 2.45 GHz is about half.
    found = run_bench(tmp_path)
    alone = shunt_loss_db(0.0, found["c_ant_0v_2g45_ff"], 2.45e9)
    assert found["il_2g45_db"] > 1.5 * alone
