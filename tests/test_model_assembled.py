# ==============================================================================
# test_model_assembled.py
# The sizing model against the assembled SPDT's benches.
# ==============================================================================
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from arnside import model as M
from arnside import sizing as S
from arnside import touchstone

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model import hand_loss_0g1  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
RUNS    = ROOT / "build" / "touchstone" / "assembled" / "sim"
POINTS  = (0.1e9, 2.45e9, 5e9)

# the tolerances, per figure
TOLERANCE_DB = {"loss": 0.1, "isolation": 1.0, "return loss": 1.5}

# each mode's paths in TX, ANT, RX order: (figure, row, column)
PATHS = {"tx": (("loss", 1, 0), ("isolation", 2, 0), ("return loss", 0, 0), ("return loss", 1, 1)),
         "rx": (("loss", 2, 1), ("isolation", 0, 2), ("return loss", 2, 2), ("return loss", 1, 1))}

# Listed misses. At 0.1 GHz the model's isolation lies 1.1 to 1.2 dB above the assembled SPDT's: the model scales
# swfets of 4 cells by width, while an 8-cell swfet holds 17 % more off D-S coupling per um at 0.1 GHz (its longer
# column straps) and 2 % more at 5 GHz (doc/spdt.md section 6).
MISSES = {("tt", "tx", "isolation", 0.1e9), ("tt", "rx", "isolation", 0.1e9),
          ("ss_hot", "tx", "isolation", 0.1e9), ("ss_hot", "rx", "isolation", 0.1e9)}


def assembled(bench: str, corner: str):
    """The Touchstone file that make assembled-sim's run of the bench left at the corner."""
    found = sorted(RUNS.glob(f"**/{bench}_{corner}_nominal.s3p"))
    if len(found) != 1:
        raise AssertionError(f"{RUNS}: {len(found)} files {bench}_{corner}_nominal.s3p, where make assembled-sim "
                             f"leaves one")
    return touchstone.read_touchstone(found[0])


@pytest.fixture(scope="module")
def mdl():
    return M.Model.load()


@pytest.fixture(scope="module")
def design():
    return S.read(ROOT / "design" / "spdt.sizing.json")


CASES = [(corner, mode, figure, row, col, f)
         for corner in ("tt", "ss_hot") for mode in ("tx", "rx") for figure, row, col in PATHS[mode]
         for f in POINTS]


@pytest.mark.parametrize("corner, mode, figure, row, col, f", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason="listed miss: model isolation at 0.1 GHz"))
    if (case[0], case[1], case[2], case[5]) in MISSES else case
    for case in CASES], ids=lambda v: f"{v / 1e9:g}GHz" if isinstance(v, float) else str(v))
def test_the_model_agrees_with_the_assembled_spdt(mdl, design, corner, mode, figure, row, col, f):
    network = assembled(f"sp_{mode}", corner)
    k = int(np.argmin(np.abs(network.f - f)))
    assert abs(network.f[k] - f) < 1e3
    corners = {c.name: c for c in M.corners()}
    s = mdl.s(design, corners[corner], mode, np.array([f]))
    bench = -20 * math.log10(abs(network.s[k, row, col]))
    model = M.db(s[0, row, col])
    assert model == pytest.approx(bench, abs=TOLERANCE_DB[figure])


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_the_hand_calculation_agrees_with_the_assembled_spdt_at_0g1(mdl, corner):
    # A factor of 2 in Ron moves the loss by about 0.35 dB; TX and RX swapped puts the off arm in the path.
    network = assembled("sp_tx", corner)
    k = int(np.argmin(np.abs(network.f - 0.1e9)))
    hand = hand_loss_0g1(mdl, {c.name: c for c in M.corners()}[corner])
    assert -20 * math.log10(abs(network.s[k, 1, 0])) == pytest.approx(hand, abs=0.05)
    assert -20 * math.log10(abs(network.s[k, 2, 1])) > 20
