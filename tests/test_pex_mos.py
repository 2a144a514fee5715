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


# -- Spirals -------------------------------------------------------------------

SPIRAL_NETLIST = """\
.subckt ind2 A B VSS
XL1 A.P0.TopMetal2 B.P0.TopMetal1 VSS inductor w=6e-06 s=2e-06  d={d}e-06 nr_r=1
Rext_1 A A.P0.TopMetal2 0.0128
Rext_2 B B.P0.TopMetal1 1.1
Cext_1 A VSS 0.6f
.ends ind2
"""


@pytest.fixture()
def spiral_gds(tmp_path):
    from arnside.draw import ind
    ly, top = ind.ind(1.5, 6.0, 2.0, 60.0, name="ind2")
    write_gds(ly, top, tmp_path / "ind2.gds")
    return str(tmp_path / "ind2.gds"), ind.deck_params(ind.check_params(1.5, 6.0, 2.0, 60.0))["d"]


def test_a_spiral_keeps_the_kits_name():
    text, summary = pex.restrict_ports(SPIRAL_NETLIST.format(d=76.1), "ind2", ["A", "B", "VSS"])
    assert "XL1 A.P0.TopMetal2 B.P0.TopMetal1 VSS inductor w=6e-06 s=2e-06  d=76.1e-06 nr_r=1" in text
    assert summary.devices == {"inductor": 1}


def test_a_spiral_gains_its_capacitances_and_substrate_inside_the_cell(spiral_gds):
    gds, d = spiral_gds
    text, _ = pex.restrict_ports(SPIRAL_NETLIST.format(d=d), "ind2", ["A", "B", "VSS"])
    lines = pex.spiral_model(text, "ind2", gds).splitlines()
    assert lines[-1] == ".ends ind2"
    added = lines[lines.index(next(l for l in lines if l.startswith("* the spiral's capacitances"))) + 1:-1]
    assert [l.split()[0] for l in added] == ["Cs_L1", "Coxa_L1", "Rsia_L1", "Csia_L1", "Coxb_L1", "Rsib_L1", "Csib_L1"]
    assert added[0].split()[1:3] == ["A.P0.TopMetal2", "B.P0.TopMetal1"]
    assert added[2].split()[1:3] == ["L1_sa", "VSS"] and added[5].split()[1:3] == ["L1_sb", "VSS"]

    # the call keeps the kit's device, whose series branch build/ind/inductor.lib gives
    assert any(" VSS inductor w=6e-06 " in l for l in lines)
    assert not any(l.lower().startswith(".subckt inductor") for l in lines)


def test_a_spiral_whose_call_differs_from_its_drawing_is_refused(spiral_gds):
    gds, d = spiral_gds
    text, _ = pex.restrict_ports(SPIRAL_NETLIST.format(d=round(d * 1.02, 3)), "ind2", ["A", "B", "VSS"])
    with pytest.raises(pex.PexError, match="has d = .* where the model reads"):
        pex.spiral_model(text, "ind2", gds)


def test_a_spiral_without_its_drawing_is_refused(tmp_path):
    ly, top = new_layout(), None
    top = ly.create_cell("ind2")
    top.shapes(ly.layer(*tech.LAYERS["Metal1"])).insert(kdb.Box(0, 0, 1000, 1000))
    write_gds(ly, top, tmp_path / "ind2.gds")
    text, _ = pex.restrict_ports(SPIRAL_NETLIST.format(d=76.1), "ind2", ["A", "B", "VSS"])
    with pytest.raises(pex.PexError, match="the drawn spiral gives no model"):
        pex.spiral_model(text, "ind2", str(tmp_path / "ind2.gds"))


def test_two_spirals_in_one_cell_are_refused():
    two = SPIRAL_NETLIST.format(d=76.1).replace("Rext_1", "XL2 A B VSS inductor w=6e-06 s=2e-06 d=8e-05 nr_r=1\nRext_1")
    with pytest.raises(pex.PexError, match="more than one spiral"):
        pex.restrict_ports(two, "ind2", ["A", "B", "VSS"])
