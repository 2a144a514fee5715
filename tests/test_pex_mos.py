# ==============================================================================
# test_pex_mos.py
# Tests of pre_layout=0 on extracted MOS lines.
# ==============================================================================
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import pex, tech
from arnside.draw.common import OutputPathError, new_layout, write_gds

ROOT  = Path(__file__).resolve().parent.parent
PORTS = ["D", "S", "G", "VDD", "VSS"]

# every cell that make pex extracts holds MOS lines or none
WELLS = ("swfet_4", "swfet_8", "swfet_1", "swfet_2_3x2", "esd_ant", "esd_test")
WITH_MOS = ("swfet_4", "swfet_8", "swfet_1", "swfet_2_3x2", "esd_test")

KPEX_NETLIST = """\
.subckt swfet_4 VSS gate0 D body
+ S G VDD nwell
X$1 D gate0 S body sg13_lv_nmos w=2e-06 l=1.3e-07
X$2 S gate0 D body sg13_lv_nmos
+ w=2e-06 l=1.3e-07
X$3 G gate0 VSS rppd w=5e-07 l=4.595e-06
X$4 body nwell VSS isolbox w=2.4e-05 l=2.2e-05
C1 D S 2.5f
.ends swfet_4
"""


# -- The flag ------------------------------------------------------------------

def test_a_mos_line_gains_the_flag():
    assert pex.post_layout("X$1 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07") == \
        "X$1 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07 pre_layout=0"


@pytest.mark.parametrize("given", ["pre_layout=1", "PRE_LAYOUT = 1", "pre_layout=0"])
def test_a_flag_kpex_gave_becomes_0(given):
    line = pex.post_layout(f"X$1 d g s b sg13_lv_nmos w=2e-06 {given} l=1.3e-07")
    assert line == "X$1 d g s b sg13_lv_nmos w=2e-06 pre_layout=0 l=1.3e-07"


def test_restrict_ports_flags_every_mos_and_nothing_else():
    text, summary = pex.restrict_ports(KPEX_NETLIST, "swfet_4", PORTS)
    lines = text.splitlines()
    assert summary.devices["sg13_lv_nmos"] == 2
    assert [line.endswith(" pre_layout=0") for line in lines if "sg13_lv_nmos" in line] == [True, True]
    assert not any("pre_layout" in line for line in lines if "sg13_lv_nmos" not in line)
    assert pex.check_post_layout(text) == 2


# -- The check -----------------------------------------------------------------

@pytest.mark.parametrize("line, said", [
    ("X$1 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07",              "no flag"),
    ("X$1 d g s b sg13_lv_nmos w=2e-06 l=1.3e-07 pre_layout=1", "pre_layout=1"),
    ("X$1 d g s b sg13_lv_pmos w=2e-06\n+ l=1.3e-07",           "no flag"),
])
def test_check_fails_on_a_mos_line_without_the_flag(line, said):
    text = f".subckt c d g s b\n{line}\n.ends c\n"
    with pytest.raises(pex.PexError) as e:
        pex.check_post_layout(text)
    assert "X$1 is a MOS without pre_layout=0" in str(e.value) and said in str(e.value)


def test_check_counts_no_mos_in_a_netlist_of_resistors():
    assert pex.check_post_layout(".subckt c a b\nX$1 a b rppd w=5e-07 l=4.6e-06\n.ends c\n") == 0


# -- The built netlists --------------------------------------------------------

@pytest.mark.parametrize("cell", WELLS)
def test_every_built_mos_line_carries_the_flag(cell):
    netlist = ROOT / "build" / "pex" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is absent; make pex writes it"
    count = pex.check_post_layout(netlist.read_text())
    assert (count > 0) == (cell in WITH_MOS), f"{cell}: {count} MOS lines"


# -- Output before the run -----------------------------------------------------

def test_a_missing_output_folder_fails_before_kpex_runs(tmp_path):
    ly = new_layout()
    top = ly.create_cell("cell")
    top.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "cell.gds"
    write_gds(ly, top, gds)
    schematic = tmp_path / "cell.spice"
    schematic.write_text(".subckt cell D S\n.ends\n")
    out = tmp_path / "none" / "cell.pex.spice"

    # a kpex that would run is named, so only the output's check can stop it
    with pytest.raises(OutputPathError) as e:
        pex.extract(str(ROOT / "build" / "venv312" / "bin" / "kpex"), str(gds), str(schematic), "cell",
                    str(tmp_path / "work"), str(out))
    assert str(out) in str(e.value) and "does not exist" in str(e.value)
    assert not (tmp_path / "work").exists()
