# ==============================================================================
# test_lvs.py
# Tests of the layout against schematic netlist check.
# ==============================================================================
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from arnside import lvs

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "lvs"
LAYOUT    = CASES / "fet2.cir"
SCHEMATIC = CASES / "fet2.spice"
MATCH     = "lvs fet2: match, 5 devices, 8 nets"


# -- Helpers -------------------------------------------------------------------

def edited(tmp_path: Path, source: Path, *changes: tuple[str, str]) -> Path:
    """A copy of source in tmp_path with each old text replaced everywhere."""
    text = source.read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    out = tmp_path / source.name
    out.write_text(text)
    return out


def run(capsys, layout=LAYOUT, schematic=SCHEMATIC, cell="fet2") -> tuple[int, list[str], list[str]]:
    code = lvs.main([cell, str(layout), str(schematic)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err.splitlines()


def mismatch(capsys, **files) -> list[str]:
    code, out, err = run(capsys, **files)
    assert (code, out[-1], err) == (1, "lvs fet2: mismatch", [])
    return out[:-1]


def refusal(capsys, path: Path, **files) -> str:
    code, out, err = run(capsys, **files)
    assert (code, out, len(err)) == (2, [], 1)
    assert str(path) in err[0]
    return err[0]


# -- Matches -------------------------------------------------------------------

def test_match(capsys):
    assert run(capsys) == (0, [MATCH], [])


@pytest.mark.parametrize("changes", [
    [(".SUBCKT fet2 G nwell body S gate D VDD VSS", ".SUBCKT fet2 G S D VDD VSS")],
    [(".SUBCKT fet2 G nwell body S gate D VDD VSS", ".SUBCKT fet2 G nwell body S gate D VDD VSS gmid"),
     ("\\$5", "gmid")],
], ids=["schematic pins only", "pin inside the gate string"])
def test_inner_layout_pins_match(capsys, tmp_path, changes):
    assert run(capsys, layout=edited(tmp_path, LAYOUT, *changes)) == (0, [MATCH], [])


def test_one_layout_segment_matches_two(capsys, tmp_path):
    layout = edited(tmp_path, LAYOUT,
                    ("R$4 G \\$5 VSS rppd w=0.5u l=2.16u", "R$4 G gate VSS rppd w=0.5u l=4.32u"),
                    ("R$5 gate \\$5 VSS rppd w=0.5u l=2.16u ps=0u b=0 m=1\n", ""))
    assert run(capsys, layout=layout) == (0, [MATCH], [])


def test_one_schematic_segment_matches_two(capsys, tmp_path):
    schematic = edited(tmp_path, SCHEMATIC,
                       ("XXRg0 gate Rg_1 VSS rppd w=0.5e-6 l=2.16e-6", "XXRg0 gate G VSS rppd w=0.5e-6 l=4.32e-6"),
                       ("XXRg1 Rg_1 G VSS rppd w=0.5e-6 l=2.16e-6 m=1 b=0\n", ""))
    assert run(capsys, schematic=schematic) == (0, [MATCH], [])


def test_two_schematic_devices_match_two_fingers(capsys, tmp_path):
    schematic = edited(tmp_path, SCHEMATIC, ("XM0 D gate S body sg13_lv_nmos w=4u l=0.13u ng=2 m=1",
                                             "XM0 D gate S body sg13_lv_nmos w=2u l=0.13u ng=1 m=1\n"
                                             "XM1 S gate D body sg13_lv_nmos w=2u l=0.13u ng=1 m=1"))
    assert run(capsys, schematic=schematic) == (0, [MATCH], [])


# -- Mismatches ----------------------------------------------------------------

@pytest.mark.parametrize("finger", ["M$1 S gate D", "M$2 D gate S"])
def test_swapped_gate_fails(capsys, tmp_path, finger):
    layout = edited(tmp_path, LAYOUT, (finger, finger.replace("gate", "G")))
    lines = mismatch(capsys, layout=layout)
    assert any("sg13_lv_nmos device M$" in line for line in lines)


# one value off by 1.5 % or 0.5 % of its own size, up and down
VALUES = {
    "W":       ("W=2u",        "W={:.6g}u",      2.0,      "sg13_lv_nmos"),
    "L":       ("L=0.13u",     "L={:.6g}u",      0.13,     "sg13_lv_nmos"),
    "rppd l":  ("l=4.595u",    "l={:.6g}u",      4.595,    "rppd"),
    "rppd w":  ("R$6 body VSS VSS rppd w=0.5u", "R$6 body VSS VSS rppd w={:.6g}u", 0.5, "rppd"),
    "a":       ("a=322.2824p", "a={:.7g}p",      322.2824, "isolbox"),
    "p":       ("p=74.28u",    "p={:.6g}u",      74.28,    "isolbox"),
}


@pytest.mark.parametrize("factor", [1.015, 0.985])
@pytest.mark.parametrize("key", list(VALUES))
def test_value_past_tolerance_fails(capsys, tmp_path, key, factor):
    old, new, value, kind = VALUES[key]
    layout = edited(tmp_path, LAYOUT, (old, new.format(value * factor)))
    lines = mismatch(capsys, layout=layout)
    assert len(lines) == 1
    assert lines[0].startswith(f"lvs fet2: {kind} device ")
    assert "(layout) /" in lines[0] and "(schematic)" in lines[0]
    assert f": {key.split()[-1].upper()} " in lines[0]


@pytest.mark.parametrize("factor", [1.005, 0.995])
@pytest.mark.parametrize("key", list(VALUES))
def test_value_within_tolerance_matches(capsys, tmp_path, key, factor):
    old, new, value, _ = VALUES[key]
    layout = edited(tmp_path, LAYOUT, (old, new.format(value * factor)))
    assert run(capsys, layout=layout) == (0, [MATCH], [])


@pytest.mark.parametrize("side, line, words", [
    ("layout",    "D$3 body nwell VSS isolbox a=322.2824p p=74.28u\n", "isolbox device XD1: in the schematic"),
    ("schematic", "XD1 body nwell VSS isolbox l=23.32u w=13.82u\n",    "isolbox device D$3: in the layout"),
])
def test_missing_isolbox_fails(capsys, tmp_path, side, line, words):
    path = edited(tmp_path, LAYOUT if side == "layout" else SCHEMATIC, (line, ""))
    assert any(words in found for found in mismatch(capsys, **{side: path}))


@pytest.mark.parametrize("segment", ["R$4 G \\$5", "R$5 gate \\$5"])
@pytest.mark.parametrize("width, same", [("0.6", False), ("0.5075", False), ("0.5025", True)])
def test_segment_of_another_width(capsys, tmp_path, segment, width, same):
    layout = edited(tmp_path, LAYOUT, (f"{segment} VSS rppd w=0.5u", f"{segment} VSS rppd w={width}u"))
    if same:
        assert run(capsys, layout=layout) == (0, [MATCH], [])
    else:
        assert any("rppd device R$" in line for line in mismatch(capsys, layout=layout))


def test_missing_schematic_pin_fails(capsys, tmp_path):
    layout = edited(tmp_path, LAYOUT, (".SUBCKT fet2 G nwell body S gate D VDD VSS",
                                       ".SUBCKT fet2 G nwell body S gate D VSS"))
    assert mismatch(capsys, layout=layout) == ["lvs fet2: pin VDD: in the schematic, not a pin of the layout"]


def test_swapped_pin_labels_fail(capsys, tmp_path):
    layout = edited(tmp_path, LAYOUT, ("R$4 G ", "R$4 VDD "), ("R$7 nwell VDD ", "R$7 nwell G "))
    assert mismatch(capsys, layout=layout) == [
        "lvs fet2: pin G (layout) / VDD (schematic): the matched nets carry different pin names",
        "lvs fet2: pin VDD (layout) / G (schematic): the matched nets carry different pin names",
    ]


# -- Refusals ------------------------------------------------------------------

@pytest.mark.parametrize("side", ["layout", "schematic"])
def test_missing_file_is_refused(capsys, tmp_path, side):
    path = tmp_path / "absent.cir"
    assert refusal(capsys, path, **{side: path}).endswith("there is no such file")


def test_folder_is_refused(capsys, tmp_path):
    assert refusal(capsys, tmp_path, layout=tmp_path).endswith("not a file")


@pytest.mark.parametrize("old, new, words", [
    ("R$6 body VSS VSS rppd w=0.5u l=4.595u ps=0u b=0 m=1", "%%% garbled",
     "line 14: cannot read '%%% garbled'"),
    ("R$6 body VSS VSS rppd w=0.5u l=4.595u ps=0u b=0 m=1", "R$6 body VSS VSS rppd w=0.5u l=",
     "line 14: cannot read the R element"),
    ("R$6 body VSS VSS rppd w=0.5u l=4.595u ps=0u b=0 m=1", "R$6 body VSS rppd w=0.5u l=4.595u",
     "line 14: R$6 (rppd) has 2 nets, not 3"),
    ("R$6 body VSS VSS rppd w=0.5u l=4.595u ps=0u b=0 m=1", ".probe body",
     "line 14: cannot read the statement"),
    ("L=0.13u W=2u AS=0.68p", "L=0.13u AS=0.68p",
     "line 8: M$1 (sg13_lv_nmos) has no w"),
    (".ENDS fet2", "",
     "1 .subckt and 0 .ends lines"),
])
def test_garbled_layout_is_refused(capsys, tmp_path, old, new, words):
    layout = edited(tmp_path, LAYOUT, (old, new))
    assert words in refusal(capsys, layout, layout=layout)


def test_garbled_schematic_is_refused(capsys, tmp_path):
    schematic = edited(tmp_path, SCHEMATIC, ("l=23.32u", "l=(23.32u"))
    assert "line 13: Expected ')'" in refusal(capsys, schematic, schematic=schematic)


@pytest.mark.parametrize("side, changes, words", [
    ("layout",    [("R$7 nwell", "C$8 nwell VDD 1f\nR$7 nwell")],
     "line 15: C element of 1f, which is none of sg13_lv_nmos, rppd, isolbox"),
    ("layout",    [("M$1 S gate D body sg13_lv_nmos", "M$1 S gate D body sg13_hv_nmos")],
     "line 8: M element of sg13_hv_nmos, which is none"),
    ("schematic", [("XD1 body nwell VSS isolbox", "XD1 body nwell VSS npn13G2")],
     "line 13: X element of npn13g2, which is none"),
    ("schematic", [("XD1 body", "Xpart1 body nwell part\nXD1 body"),
                   (".ends\n", ".ends\n.subckt part a b\n.ends\n")],
     "line 13: X element of part, which is none"),
    ("schematic", [("w=4u l=0.13u ng=2 m=1", "w=2u l=0.13u ng=1 m=2")],
     "line 8: XM0 (sg13_lv_nmos) has m = 2; multiplied devices are not read"),
], ids=["capacitor", "other transistor", "bipolar", "subcircuit", "multiplier"])
def test_unknown_device_is_refused(capsys, tmp_path, side, changes, words):
    path = edited(tmp_path, LAYOUT if side == "layout" else SCHEMATIC, *changes)
    assert words in refusal(capsys, path, **{side: path})


def test_missing_cell_is_refused(capsys):
    assert refusal(capsys, LAYOUT, cell="fet3").endswith("there is no .subckt fet3")


# -- Files of another kind -----------------------------------------------------

NOT_A_NETLIST = "not a SPICE netlist of the expected kind, since it holds no .subckt line"


@pytest.mark.parametrize("side", ["layout", "schematic"])
@pytest.mark.parametrize("content, words", [
    ("hello\n",                                        NOT_A_NETLIST),
    ("",                                               NOT_A_NETLIST),
    ("* comments alone\n* .subckt fet2 G\n",           NOT_A_NETLIST),
    ("v {xschem version=3.4.6 file_version=1.2}\nG {}\n", NOT_A_NETLIST),
    ("Xdut d s g vdd 0 fet2\n.tran 1p 1n\n.end\n",     NOT_A_NETLIST),
    ("\x00\x06\x00\x02\x02X",                          "a binary file, not a SPICE netlist"),
    (".subckt fet2 G S D VDD VSS\n.ends\n",             "the .subckt fet2 holds no devices"),
], ids=["text", "empty", "comments", "xschem schematic", "bench", "binary", "empty subckt"])
def test_file_of_another_kind_is_refused(capsys, tmp_path, side, content, words):
    path = tmp_path / "other.cir"
    path.write_text(content)
    line = refusal(capsys, path, **{side: path})
    assert words in line, line
    assert "kpex's LVS netlist or xschem's netlist" in line or "holds no devices" in line, line


def test_a_subckt_line_makes_a_netlist_of_the_expected_kind(capsys, tmp_path):
    # the least the check reads, one device in the cell, passes the kind test and fails on the devices
    path = tmp_path / "one.cir"
    path.write_text(".subckt fet2 G S D VDD VSS\nXM0 D G S VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1\n.ends\n")
    assert mismatch(capsys, schematic=path)


def test_parasitic_netlist_is_refused_by_its_kind(capsys, tmp_path):
    layout = edited(tmp_path, LAYOUT, ("R$7 nwell", "C$8 nwell VDD 0.0012573f\nR$7 nwell"))
    line = refusal(capsys, layout, layout=layout)
    assert "line 15: C element of 0.0012573f" in line and "parasitic capacitor" in line, line


@pytest.mark.parametrize("cell, joined, words", [
    ("",       [],           "cell '' is not an identifier"),
    ("../x",   [],           "cell '../x' is not an identifier"),
    ("fet2",   [""],         "--joined port '' is not an identifier"),
    ("fet2",   ["VSS", "a b"], "--joined port 'a b' is not an identifier"),
])
def test_refused_name_exits_2(capsys, cell, joined, words):
    argv = [cell, str(LAYOUT), str(SCHEMATIC)] + [f"--joined={port}" for port in joined]
    assert lvs.main(argv) == lvs.EXIT_REFUSED == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and words in err, err


def test_a_joined_port_that_is_a_name_but_no_net_is_refused(capsys):
    assert lvs.main(["fet2", str(LAYOUT), str(SCHEMATIC), "--joined", "VSSX"]) == 2
    assert "the joined port VSSX is no net of the layout" in capsys.readouterr().err


# -- Built cell ----------------------------------------------------------------

@pytest.mark.slow
def test_swfet_4_from_kpex():
    layout = ROOT / "build" / "pex" / "swfet_4" / "swfet_4__swfet_4" / "swfet_4_extracted.cir"
    schematic = ROOT / "build" / "netlist" / "swfet_4.spice"
    assert layout.is_file(), (f"{layout} is absent; python -m arnside.pex swfet_4 build/gds/swfet_4.gds "
                              "build/netlist/swfet_4.spice build/pex/swfet_4.spice makes it")
    command = [sys.executable, "-m", "arnside.lvs", "swfet_4", str(layout), str(schematic)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("lvs swfet_4: match, ")


# -- The spiral inductor -------------------------------------------------------

IND_LAYOUT    = CASES / "ind2.cir"
IND_SCHEMATIC = CASES / "ind2.spice"


def test_spiral_matches_the_kits_device(capsys):
    assert run(capsys, IND_LAYOUT, IND_SCHEMATIC, "ind2") == (0, ["lvs ind2: match, 1 devices, 3 nets"], [])


def test_spiral_with_its_ports_swapped_matches(capsys, tmp_path):
    schematic = edited(tmp_path, IND_SCHEMATIC, ("XL1 A B VSS", "XL1 B A VSS"))
    assert run(capsys, IND_LAYOUT, schematic, "ind2")[0] == 0


@pytest.mark.parametrize("key, value, same", [("d", "84.3u", True), ("d", "85.4u", False), ("d", "83.2u", False),
                                              ("w", "6.07u", False), ("s", "2.08u", True), ("s", "2.13u", False)])
def test_spiral_size_at_the_tolerance(capsys, tmp_path, key, value, same):
    old = {"d": "d=84.3u", "w": "w=6u", "s": "s=2.1u"}[key]
    schematic = edited(tmp_path, IND_SCHEMATIC, (old, f"{key}={value}"))
    code, out, err = run(capsys, IND_LAYOUT, schematic, "ind2")
    assert code == (0 if same else 1), out
    if not same:
        assert any(f"{key.upper()} " in line for line in out), out


def test_spiral_on_the_substrate_swapped_fails(capsys, tmp_path):
    schematic = edited(tmp_path, IND_SCHEMATIC, ("XL1 A B VSS", "XL1 A VSS B"))
    code, out, _ = run(capsys, IND_LAYOUT, schematic, "ind2")
    assert code == 1 and out[-1] == "lvs ind2: mismatch"


@pytest.mark.parametrize("model", ["inductor2", "inductorx", "inductor_ind2"])
def test_spiral_of_another_model_is_refused(capsys, tmp_path, model):
    schematic = edited(tmp_path, IND_SCHEMATIC, ("inductor w=", f"{model} w="))
    code, out, err = run(capsys, IND_LAYOUT, schematic, "ind2")
    assert (code, out) == (2, []) and f"X element of {model}" in err[0]


def test_spiral_without_its_diameter_is_refused(capsys, tmp_path):
    schematic = edited(tmp_path, IND_SCHEMATIC, (" d=84.3u", ""))
    code, out, err = run(capsys, IND_LAYOUT, schematic, "ind2")
    assert (code, out) == (2, []) and "has no d" in err[0]
