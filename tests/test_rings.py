# ==============================================================================
# test_rings.py
# Tests of the guard-ring closure check.
# ==============================================================================
from __future__ import annotations

import math
import random
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from arnside import tech
from arnside.build import build
from arnside.checks import rings
from arnside.draw import swfet

ROOT  = Path(__file__).resolve().parent.parent
OPEN  = re.compile(r"guard ring open: (\w+) (body|nwell) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\)")
PLACE = re.compile(r" at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\)")
CASES = ROOT / "tests" / "cases" / "rings"
GDS   = ROOT / "build" / "gds"

# test well (um), lower-left corner at the origin
SIDE     = 12.0      # NWell ring's outer box
WELL_W   = 1.05      # NWell ring
NTAP_IN  = 0.24      # NWell ring's edge to the n+ ring
NTAP_W   = 0.57      # n+ ring
BODY_IN  = 1.65      # NWell ring's edge to the body ring
BODY_W   = 0.30      # p+ body ring
PSD_OUT  = 0.03      # pSD beyond the body ring
NBL_IN   = 0.40      # NWell ring's edge to the nBuLay edge
PITCH    = 20.0      # well to well in a cell of two


# -- Helpers -------------------------------------------------------------------

def um(v: float) -> int:
    return tech.dbu(round(v, 6))


def box(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    return kdb.Box(um(x0), um(y0), um(x1), um(y1))


def ring(x0: float, y0: float, x1: float, y1: float, w: float) -> kdb.Region:
    return kdb.Region(box(x0, y0, x1, y1)) - kdb.Region(box(x0 + w, y0 + w, x1 - w, y1 - w))


def body_ring(x: float) -> kdb.Region:
    return ring(x + BODY_IN, BODY_IN, x + SIDE - BODY_IN, SIDE - BODY_IN, BODY_W)


def nplus_ring(x: float) -> kdb.Region:
    return ring(x + NTAP_IN, NTAP_IN, x + SIDE - NTAP_IN, SIDE - NTAP_IN, NTAP_W)


def layout(name: str = "top") -> tuple[kdb.Layout, kdb.Cell]:
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly, ly.create_cell(name)


def put(ly: kdb.Layout, top: kdb.Cell, layer: str, shapes: kdb.Region | kdb.Box) -> None:
    top.shapes(ly.layer(*tech.LAYERS[layer])).insert(shapes)


def device(ly: kdb.Layout, top: kdb.Cell, x: float, y: float, size: float = 2.0) -> None:
    """An n+ Activ square with one GatPoly finger across it, lower-left corner at (x, y)."""
    put(ly, top, "Activ", box(x, y, x + size, y + size))
    put(ly, top, "GatPoly", box(x + 0.4 * size, y - 0.05, x + 0.6 * size, y + size + 0.05))


def well(ly: kdb.Layout, top: kdb.Cell, x: float = 0.0, cuts: tuple[kdb.Box, ...] = (),
         parts: tuple[str, ...] = ("nBuLay", "NWell", "nwell", "body", "pSD")) -> None:
    """An isolated well at x with one device, less cuts out of its Activ."""
    activ = kdb.Region()
    if "nBuLay" in parts:
        put(ly, top, "nBuLay", box(x + NBL_IN, NBL_IN, x + SIDE - NBL_IN, SIDE - NBL_IN))
    if "NWell" in parts:
        put(ly, top, "NWell", ring(x, 0, x + SIDE, SIDE, WELL_W))
    if "nwell" in parts:
        activ += nplus_ring(x)
    if "body" in parts:
        activ += body_ring(x)
    if "pSD" in parts:
        put(ly, top, "pSD", body_ring(x).sized(um(PSD_OUT)))
    for cut in cuts:
        activ -= kdb.Region(cut)
    put(ly, top, "Activ", activ)
    device(ly, top, x + SIDE / 2 - 1.0, SIDE / 2 - 1.0)


def write(ly: kdb.Layout, path: Path) -> str:
    ly.write(str(path))
    return str(path)


def body_cut(x: float, y: float, height: float = 0.001) -> kdb.Box:
    """A cut across the body ring's left side, from y up by height."""
    return box(x + BODY_IN - 0.01, y, x + BODY_IN + BODY_W + 0.01, y + height)


def run(capsys, *paths: str) -> tuple[int, list[str], list[str]]:
    status = rings.main(list(paths))
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def opened(line: str) -> tuple[str, str, int, int]:
    m = OPEN.fullmatch(line)
    assert m, line
    return m[1], m[2], um(float(m[3])), um(float(m[4]))


def cut_gds(source: str, cut: kdb.Box, path: Path) -> str:
    """The source's layout less a cut out of its top cell's Activ."""
    ly = kdb.Layout()
    ly.read(source)
    top = ly.top_cell()
    index = ly.find_layer(*tech.LAYERS["Activ"])
    activ = kdb.Region(top.shapes(index)) - kdb.Region(cut)
    top.shapes(index).clear()
    top.shapes(index).insert(activ)
    return write(ly, path)


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, str]:
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for cell in ("swfet_4", "swfet_1", "sw_unit_12x2"):
        paths[cell] = str(folder / f"{cell}.gds")
        build(cell, paths[cell])
    return paths


# -- Closed rings --------------------------------------------------------------

@pytest.mark.parametrize("cell, devices", [("swfet_4", 48), ("swfet_1", 12)])
def test_generator_rings_are_closed(built, capsys, cell, devices):
    status, out, err = run(capsys, built[cell])
    assert (status, out, err) == (0, [f"{cell} well 1: body and nwell rings closed around {devices} devices"], [])


def test_ring_narrowed_to_one_unit_stays_closed(tmp_path, capsys):
    ly, top = layout()
    narrow = box(BODY_IN - 0.01, 5.0, BODY_IN + BODY_W - 0.001, 5.001)
    well(ly, top, cuts=(narrow,))
    status, out, _ = run(capsys, write(ly, tmp_path / "narrow.gds"))
    assert (status, out) == (0, ["top well 1: body and nwell rings closed around 1 device"])


# -- Open rings ----------------------------------------------------------------

def floor_4() -> swfet.Floor:
    return swfet.Floor(swfet.check_params(4, 12, 2.0, 4))


@pytest.mark.parametrize("name", ["body", "nwell"])
def test_one_unit_cut_opens_the_ring_there(built, tmp_path, capsys, name):
    f = floor_4()
    if name == "body":
        x = f.body[0]
        cut = kdb.Box(um(x) - 10, um(3.0), um(x + swfet.TAP_W) + 10, um(3.0) + 1)
    else:
        x, y = f.nwell[0] + 3.0, f.nwell[1]
        cut = kdb.Box(um(x), um(y), um(x) + 1, um(y + swfet.WELL_W))
    status, out, _ = run(capsys, cut_gds(built["swfet_4"], cut, tmp_path / "cut.gds"))
    assert status == 1 and len(out) == 1
    cell, ring_name, px, py = opened(out[0])
    assert (cell, ring_name) == ("swfet_4", name)
    assert cut.enlarged(1, 1).contains(kdb.Point(px, py)), (out[0], cut)


def test_two_cuts_give_two_places(tmp_path, capsys):
    ly, top = layout()
    well(ly, top, cuts=(body_cut(0.0, 8.0), body_cut(0.0, 3.0)))
    status, out, _ = run(capsys, write(ly, tmp_path / "two.gds"))
    assert status == 1
    assert [opened(line)[3] for line in out] == [um(3.0), um(8.0)]


def test_whole_side_gone_is_placed_in_the_mouth(tmp_path, capsys):
    ly, top = layout()
    well(ly, top, cuts=(body_cut(0.0, BODY_IN - 0.01, SIDE - 2 * BODY_IN + 0.02),))
    status, out, _ = run(capsys, write(ly, tmp_path / "side.gds"))
    assert status == 1 and len(out) == 1
    _, name, px, py = opened(out[0])
    assert name == "body"
    assert box(BODY_IN - 0.01, BODY_IN, BODY_IN + 2 * BODY_W, SIDE - BODY_IN).contains(kdb.Point(px, py)), out


def test_device_outside_the_body_ring_is_missed(tmp_path, capsys):
    ly, top = layout()
    well(ly, top)
    device(ly, top, 3.0, WELL_W + 0.1, size=0.4)
    status, out, _ = run(capsys, write(ly, tmp_path / "stray.gds"))
    assert (status, out) == (1, ["guard ring misses a device: top body at (3.200, 1.350)"])


@pytest.mark.parametrize("broken", [0, 1])
def test_two_wells_one_open(tmp_path, capsys, broken):
    ly, top = layout()
    for k in range(2):
        x = k * PITCH
        well(ly, top, x=x, cuts=(body_cut(x, 5.0),) if k == broken else ())
    status, out, _ = run(capsys, write(ly, tmp_path / "two.gds"))
    assert status == 1 and len(out) == 2
    good = 1 - broken
    assert out[good] == f"top well {good + 1}: body and nwell rings closed around 1 device"
    _, name, px, py = opened(out[broken])
    assert name == "body" and body_cut(broken * PITCH, 5.0).enlarged(1, 1).contains(kdb.Point(px, py))


# -- Refused inputs ------------------------------------------------------------

def test_missing_garbled_and_empty_files_are_refused(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(11).randbytes(4096))
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    missing = tmp_path / "missing.gds"
    status, out, err = run(capsys, str(missing), str(garbled), str(empty))
    assert (status, out) == (2, [])
    assert err == [f"arnside.checks.rings: {missing}: no such file",
                   f"arnside.checks.rings: {garbled}: cannot be read as GDS (Stream has unknown format: {garbled})",
                   f"arnside.checks.rings: {empty}: is empty"]


@pytest.mark.parametrize("parts, words", [
    (("nBuLay", "NWell", "nwell", "pSD"),  "no p+ body ring inside its NWell ring"),
    (("nBuLay", "NWell", "body", "pSD"),   "no n+ ring on its NWell ring"),
    (("nBuLay", "nwell", "body", "pSD"),   "no shapes on NWell (31/0)"),
])
def test_well_without_a_ring_is_refused(tmp_path, capsys, parts, words):
    ly, top = layout()
    well(ly, top, parts=parts)
    path = write(ly, tmp_path / "ringless.gds")
    status, out, err = run(capsys, path)
    assert (status, out) == (2, [])
    assert len(err) == 1 and err[0].startswith(f"arnside.checks.rings: {path}: ") and words in err[0], err


@pytest.mark.parametrize("layer, words", [("pSD", "pSD (14/0)"), ("Activ", "Activ (1/0)")])
def test_well_without_a_needed_layer_is_refused(tmp_path, capsys, layer, words):
    ly, top = layout()
    well(ly, top)
    ly.clear_layer(ly.find_layer(*tech.LAYERS[layer]))
    path = write(ly, tmp_path / "layerless.gds")
    status, out, err = run(capsys, path)
    assert (status, out) == (2, [])
    assert err == [f"arnside.checks.rings: {path}: top has an isolated well but no shapes on {words}, "
                   f"which the check needs"]


def test_empty_top_cell_and_two_top_cells_are_refused(tmp_path, capsys):
    ly, _ = layout()
    blank = write(ly, tmp_path / "blank.gds")
    ly, top = layout()
    well(ly, top)
    ly.create_cell("other")
    pair = write(ly, tmp_path / "pair.gds")
    status, out, err = run(capsys, blank, pair)
    assert (status, out) == (2, [])
    assert err == [f"arnside.checks.rings: {blank}: top cell top holds no shapes",
                   f"arnside.checks.rings: {pair}: has 2 top cells (other, top), the check takes exactly one"]


# -- Cells without a well ------------------------------------------------------

def test_cell_without_a_well_is_reported(built, tmp_path, capsys):
    ly, top = layout("plain")
    device(ly, top, 0.0, 0.0)
    status, out, err = run(capsys, write(ly, tmp_path / "plain.gds"), built["sw_unit_12x2"])
    assert (status, out, err) == (0, ["plain: no isolated well", "sw_unit_12x2: no isolated well"], [])


# -- Runs over several files ---------------------------------------------------

def test_command_reports_every_file_after_a_break(built, tmp_path):
    ly, top = layout()
    well(ly, top, cuts=(body_cut(0.0, 5.0),))
    broken = write(ly, tmp_path / "broken.gds")
    command = [sys.executable, "-m", "arnside.checks.rings", built["swfet_1"], broken, built["sw_unit_12x2"]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "swfet_1 well 1: body and nwell rings closed around 12 devices"
    assert opened(lines[1])[:2] == ("top", "body")
    assert lines[2:] == ["sw_unit_12x2: no isolated well"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_status_in_either_order(built, tmp_path, capsys, order):
    ly, top = layout()
    well(ly, top, cuts=(body_cut(0.0, 5.0),))
    broken = write(ly, tmp_path / "broken.gds")
    missing = str(tmp_path / "missing.gds")
    for pair, worst in (([built["swfet_1"], broken], 1), ([broken, missing], 2)):
        if order:
            pair.reverse()
        status, out, err = run(capsys, *pair)
        assert status == worst
        assert len(out) + len(err) == 2


def test_well_without_its_own_nwell_ring_is_refused_beside_a_good_one(tmp_path, capsys):
    ly, top = layout()
    well(ly, top)
    well(ly, top, x=PITCH, parts=("nBuLay", "nwell", "body", "pSD"))
    path = write(ly, tmp_path / "half.gds")
    status, out, err = run(capsys, path)
    assert (status, out) == (2, ["top well 1: body and nwell rings closed around 1 device"])
    assert err == [f"arnside.checks.rings: {path}: top well 2 at (26.000, 6.000): no NWell ring on its nBuLay"]


# -- Cells named by --wells ----------------------------------------------------

def test_named_cell_with_a_well_passes(built, capsys):
    status, out, err = run(capsys, built["swfet_1"], "--wells", "swfet_1")
    assert (status, out, err) == (0, ["swfet_1 well 1: body and nwell rings closed around 12 devices"], [])


def test_named_cell_without_a_well_fails(built, capsys):
    status, out, err = run(capsys, built["sw_unit_12x2"], built["swfet_1"], "--wells", "sw_unit_12x2", "swfet_1")
    assert (status, err) == (1, [])
    assert out == ["no isolated well: sw_unit_12x2 has no nBuLay, and --wells names it as a cell that must hold "
                   "an isolated well",
                   "swfet_1 well 1: body and nwell rings closed around 12 devices"]


def test_wells_name_that_no_file_holds_is_refused(built, capsys):
    status, out, err = run(capsys, built["swfet_1"], "--wells", "swfet_1", "swfet_9")
    assert (status, out) == (2, ["swfet_1 well 1: body and nwell rings closed around 12 devices"])
    assert err == ["arnside.checks.rings: --wells names swfet_9, the top cell of none of the GDS files given"]


def test_wells_name_that_is_no_cell_name_is_refused(built, capsys):
    with pytest.raises(SystemExit) as stop:
        rings.main([built["swfet_1"], "--wells", "9swfet"])
    assert stop.value.code == 2
    assert "--wells cell '9swfet' is not an identifier" in capsys.readouterr().err


def test_nwell_ring_around_devices_without_nbulay_fails(tmp_path, capsys):
    ly, top = layout()
    well(ly, top)
    well(ly, top, x=PITCH, parts=("NWell", "nwell", "body", "pSD"))
    status, out, err = run(capsys, write(ly, tmp_path / "unburied.gds"))
    assert (status, err) == (1, [])
    assert out == ["well not isolated: top NWell ring around 1 device at (26.000, 6.000) has no nBuLay under it",
                   "top well 1: body and nwell rings closed around 1 device"]


def test_make_passes_its_wells_to_the_check():
    recipe = re.search(r"^check-rings:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.M)
    assert recipe, "Makefile has no check-rings rule"
    assert "-m arnside.checks.rings $(GDS) --wells $(WELLS)" in recipe[1], recipe[1]


# -- Case files ----------------------------------------------------------------

# One TOML file per case in tests/cases/rings. Each names a built cell, the edits on its top cell in
# um and whether the check must flag the result.

CASE_KEYS = {"cell", "flag", "named", "finding", "within", "xfail", "edit"}
EDIT_KEYS = {"do", "layer", "box"}
DOINGS    = ("add", "cut", "clear")


class CaseError(ValueError):
    """A case file the harness cannot run."""


@dataclass(frozen=True)
class Edit:
    do:    str
    layer: str
    box:   kdb.Box | None


@dataclass(frozen=True)
class Case:
    name:    str
    cell:    str
    flag:    bool               # the check must flag it
    named:   bool               # run with --wells CELL, as make does
    finding: str | None         # start of a line the check must print
    within:  kdb.Box | None     # where that line's places must lie
    xfail:   str | None         # a listed miss
    edits:   tuple[Edit, ...]


def makefile_wells() -> list[str]:
    """The Makefile's WELLS, as make expands it."""
    result = subprocess.run(["make", "-s", "--no-print-directory", "print-WELLS"], cwd=ROOT, capture_output=True,
                            text=True)
    if result.returncode != 0 or not result.stdout.split():
        raise CaseError(f"make print-WELLS gives no cells, which the ring cases need: {result.stderr.strip()}")
    return result.stdout.split()


def case_box(where: str, value: object, solid: bool) -> kdb.Box:
    numbers = isinstance(value, list) and len(value) == 4 and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value)
    if not numbers:
        raise CaseError(f"{where}: box {value!r} is not four finite numbers [x0, y0, x1, y1] in um")
    try:
        x0, y0, x1, y1 = (tech.dbu(v) for v in value)
    except tech.RuleError as error:
        raise CaseError(f"{where}: box {value!r} is off the grid ({error})") from None
    if x0 > x1 or y0 > y1 or (solid and (x0 == x1 or y0 == y1)):
        raise CaseError(f"{where}: box {value!r} is not x0 < x1 and y0 < y1" if solid else
                        f"{where}: box {value!r} is not x0 <= x1 and y0 <= y1")
    return kdb.Box(x0, y0, x1, y1)


def load_case(path: Path, gds: Path = GDS, wells: list[str] | None = None) -> Case:
    wells = makefile_wells() if wells is None else wells
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: is not TOML ({error})") from None

    # keys
    unknown = sorted(set(data) - CASE_KEYS)
    if unknown:
        raise CaseError(f"{path}: unknown key {unknown[0]!r}, the keys are {', '.join(sorted(CASE_KEYS))}")
    for key, kind in (("cell", str), ("flag", bool), ("edit", list)):
        if not isinstance(data.get(key), kind):
            raise CaseError(f"{path}: {key} is missing or not a {kind.__name__}")
    for key, kind in (("named", bool), ("finding", str), ("xfail", str)):
        if key in data and not isinstance(data[key], kind) or data.get(key) == "":
            raise CaseError(f"{path}: {key} is not a non-empty {kind.__name__}")

    # cell and outcome
    cell, flag, named = data["cell"], data["flag"], data.get("named", True)
    if not (gds / f"{cell}.gds").is_file():
        raise CaseError(f"{path}: cell {cell!r} has no GDS file {gds / cell}.gds; make gds builds the named cells")
    if named and cell not in wells:
        raise CaseError(f"{path}: named is true, but the Makefile's WELLS ({' '.join(wells)}) lacks {cell}")
    if flag != ("finding" in data):
        raise CaseError(f"{path}: a case to flag needs a finding, and a case to pass takes none")
    if "within" in data and "finding" not in data:
        raise CaseError(f"{path}: within needs a finding")
    within = case_box(f"{path}: within", data["within"], solid=False) if "within" in data else None

    # edits
    if not data["edit"]:
        raise CaseError(f"{path}: has no [[edit]]")
    edits = []
    for number, edit in enumerate(data["edit"], 1):
        where = f"{path}: edit {number}"
        if not isinstance(edit, dict) or set(edit) - EDIT_KEYS:
            raise CaseError(f"{where}: is not a table of {', '.join(sorted(EDIT_KEYS))}")
        if edit.get("do") not in DOINGS:
            raise CaseError(f"{where}: do {edit.get('do')!r} is not one of {', '.join(DOINGS)}")
        if edit.get("layer") not in tech.LAYERS:
            raise CaseError(f"{where}: layer {edit.get('layer')!r} is not in arnside.tech.LAYERS")
        if (edit["do"] == "clear") == ("box" in edit):
            raise CaseError(f"{where}: {edit['do']} " + ("takes no box" if edit["do"] == "clear" else "needs a box"))
        box = case_box(where, edit["box"], solid=True) if "box" in edit else None
        edits.append(Edit(edit["do"], edit["layer"], box))
    return Case(path.stem, cell, flag, named, data.get("finding"), within, data.get("xfail"), tuple(edits))


def load_cases(folder: Path = CASES) -> list[Case]:
    paths = sorted(folder.glob("*.toml"))
    if not paths:
        raise CaseError(f"{folder}: holds no case files")
    return [load_case(path) for path in paths]


def apply_case(case: Case, folder: Path, gds: Path = GDS) -> str:
    """A copy of the case's built cell, flattened and edited, written to folder."""
    ly = kdb.Layout()
    ly.read(str(gds / f"{case.cell}.gds"))
    top = ly.top_cell()
    top.flatten(True)

    # A cut or clear that removes nothing means the case no longer fits the cell.
    for number, edit in enumerate(case.edits, 1):
        shapes = top.shapes(ly.layer(*tech.LAYERS[edit.layer]))
        region = kdb.Region(shapes)
        if edit.do == "add":
            shapes.insert(edit.box)
            continue
        removed = region if edit.do == "clear" else region & kdb.Region(edit.box)
        if removed.is_empty():
            raise CaseError(f"{case.name}: edit {number} ({edit.do} on {edit.layer}) removes nothing from {case.cell}")
        kept = kdb.Region() if edit.do == "clear" else (region - kdb.Region(edit.box)).merged(True, 0)
        shapes.clear()
        shapes.insert(kept)

    return write(ly, folder / f"{case.cell}.gds")


def case_params() -> list:
    return [pytest.param(case, id=case.name,
                         marks=[pytest.mark.xfail(strict=True, reason=case.xfail)] if case.xfail else [])
            for case in load_cases()]


@pytest.mark.parametrize("case", case_params())
def test_ring_case(case, tmp_path, capsys):
    path = apply_case(case, tmp_path)
    status, out, err = run(capsys, path, *(["--wells", case.cell] if case.named else []))
    assert err == []
    if not case.flag:
        assert status == 0 and out and all(" rings closed around " in line for line in out), out
        return

    assert status == 1, out
    found = [line for line in out if line.startswith(case.finding)]
    assert found, out
    if case.within:
        places = [PLACE.search(line) for line in found]
        assert all(places), found
        area = case.within.enlarged(1, 1)
        assert all(area.contains(kdb.Point(um(float(p[1])), um(float(p[2])))) for p in places), found


# -- Case loader ---------------------------------------------------------------

GOOD_CASE = '''cell = "swfet_4"
flag = false

[[edit]]
do    = "add"
layer = "Metal2"
box   = [0.0, 0.0, 1.0, 1.0]
'''


def test_loader_reads_a_good_case(tmp_path):
    (tmp_path / "good.toml").write_text(GOOD_CASE)
    case = load_case(tmp_path / "good.toml")
    assert (case.cell, case.flag, case.named, case.edits) == ("swfet_4", False, True,
                                                              (Edit("add", "Metal2", kdb.Box(0, 0, 1000, 1000)),))


@pytest.mark.parametrize("old, new, words", [
    ('flag = false',          'flag = [false',             "is not TOML"),
    ('cell = "swfet_4"',      'cell = "swfet_99"',         "cell 'swfet_99' has no GDS file"),
    ('cell = "swfet_4"',      'cell = "sw_unit_12x2"',     "the Makefile's WELLS"),
    ('flag = false',          'flag = "no"',               "flag is missing or not a bool"),
    ('flag = false',          'flag = true',               "a case to flag needs a finding"),
    ('flag = false',          'flag = false\nring = 1',    "unknown key 'ring'"),
    ('layer = "Metal2"',      'layer = "Metal9"',          "layer 'Metal9' is not in arnside.tech.LAYERS"),
    ('do    = "add"',         'do    = "move"',            "do 'move' is not one of add, cut, clear"),
    ('do    = "add"',         'do    = "clear"',           "clear takes no box"),
    ('[0.0, 0.0, 1.0, 1.0]',  '[0.0, 0.0, 1.0]',           "is not four finite numbers"),
    ('[0.0, 0.0, 1.0, 1.0]',  '[0.0, 0.0, 1.0, nan]',      "is not four finite numbers"),
    ('[0.0, 0.0, 1.0, 1.0]',  '[1.0, 0.0, 0.0, 1.0]',      "is not x0 < x1 and y0 < y1"),
    ('[0.0, 0.0, 1.0, 1.0]',  '[0.0, 0.0, 1.0005, 1.0]',   "is off the grid"),
])
def test_loader_refuses_a_bad_case(tmp_path, old, new, words):
    assert old in GOOD_CASE
    (tmp_path / "bad.toml").write_text(GOOD_CASE.replace(old, new))
    with pytest.raises(CaseError, match=re.escape(words)):
        load_case(tmp_path / "bad.toml")


def test_loader_refuses_garbled_bytes_and_an_empty_folder(tmp_path):
    (tmp_path / "garbled.toml").write_bytes(random.Random(17).randbytes(512))
    with pytest.raises(CaseError, match="garbled.toml: (is not TOML|cannot be read)"):
        load_case(tmp_path / "garbled.toml")
    (tmp_path / "empty").mkdir()
    with pytest.raises(CaseError, match="holds no case files"):
        load_cases(tmp_path / "empty")


def test_cut_that_removes_nothing_is_refused(tmp_path):
    case = Case("far", "swfet_4", False, True, None, None, None, (Edit("cut", "Activ", box(100, 100, 101, 101)),))
    with pytest.raises(CaseError, match="edit 1 \\(cut on Activ\\) removes nothing from swfet_4"):
        apply_case(case, tmp_path)


def test_cases_hold_both_outcomes():
    outcomes = [case.flag for case in load_cases()]
    assert outcomes.count(True) >= 10 and outcomes.count(False) >= 3, outcomes
