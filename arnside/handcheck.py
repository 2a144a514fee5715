# ==============================================================================
# handcheck.py
# Bench figures checked against a second calculation.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from arnside import ngspice, pex, tech
from arnside.draw import fet, rppd, swfet
from arnside.draw.common import ReadError, read_gds

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"

# -- Cells, bias and tolerances ------------------------------------------------

UNIT_CELL    = "sw_unit_12x2"
UNIT         = fet.SwUnit(nf=12, wf=2.0)           # as arnside.build draws sw_unit_12x2
UNIT_PORTS   = ("D", "G", "S", "B")
SWFET_CELL   = "swfet_4"
SWFET        = swfet.check_params(4, 12, 2.0, 4)   # as arnside.build draws swfet_4
SWFET_PORTS  = ("D", "S", "G", "VDD", "VSS")
RES_CELL     = "rppd_5k"
CORNER       = "tt"
VDD          = 1.2                                 # V, the tt corner's vdd
VDS          = 0.01                                # V
VGS          = VDD

# The Coff sum leaves out the extracted wiring from D and S to gate and body, about 10 % of
# the bench's figure, so 20 % passes it and still refuses half or twice the reference.
RON_TOL_PCT  = 15.0
RPPD_TOL_PCT = 5.0
RISE_TOL_PCT = 15.0
COFF_TOL_PCT = 20.0
RISE_FACTOR  = 2.2                                 # 10-90 % of a single RC, ln 9
OFF_BODY_V   = 0.01                                # V, largest body voltage the off state allows

# reference Ron on the schematic netlist, at tt and 27 C like the bench figures
RON_DECK = """\
* ron: {cell} ({netlist_kind}), DC, Vds = {vds:g} V, gate at {vgs:g} V, S and B at 0 V; W = {w:g} um
.include "{netlist}"
Xdut d g s b {cell}
Vd d 0 dc {vds:g}
Vg g 0 dc {vgs:g}
Vs s 0 dc 0
Vb b 0 dc 0
.control
op
let ron_ohm_um = {vds:g} / abs(i(vd)) * {w:g}
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
"""

# device capacitances of swfet_4 off, as the unit bench biases it for Coff
OFF_DECK = """\
* off: {cell} ({netlist_kind}), OP, G, D, S at 0 V, body at 0 V through its string, VDD at {vdd:g} V
{kit}
.include "{netlist}"
Xdut d s g vdd 0 {cell}
Vd d 0 dc 0
Vs s 0 dc 0
Vg g 0 dc 0
Vdd vdd 0 dc {vdd:g}
.nodeset v(xdut.nwell)={vdd:g} v(xdut.body)=0
.control
op
let body_v = v(xdut.body)
echo "body_v = $&body_v"
{reads}
.endc
.end
"""

# kit sections the unit run loads beyond those of ngspice.deck_head
UNIT_KIT = {"tt": (".lib cornerMOShv.lib mos_tt", ".lib cornerHBT.lib hbt_typ", ".include sg13g2_bondpad.lib")}

# PSP 103 operating-point values of each sg13_lv_nmos, capacitances in F
# sdint is -1 where PSP swapped drain and source, and its cgd, cgdol and cjd then belong to the third terminal.
OP_VALUES   = ("cgd", "cgs", "cgb", "cgdol", "cgsol", "cjd", "cjs", "cds")
ORIENTATION = "sdint"
SWITCH_NETS = ("D", "S")

# diodes inside the kit's isolbox, body to NWell (dpwdnw) and NWell to substrate (ddnwpsub)
# The kit picks douteredge0 for xd = 0, which both netlists' isolbox leave at its default.
BODY_NWELL_DIODES = ("dinner", "dinneredge", "dinrevl", "dinrevlside", "dinrevh", "dincaparea")
NWELL_SUB_DIODES  = ("douter", "douteredge0", "doutcapcorner", "doutcaparea")


class HandCheckError(RuntimeError):
    """A hand check that cannot run: a missing or unreadable view, a failed run, a netlist without the cell."""


# -- Comparison ----------------------------------------------------------------

def error_pct(figure: float, reference: float) -> float:
    """Signed error of figure against reference, in % of the reference."""
    for what, value in (("figure", figure), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandCheckError(f"{what} {value!r} is not a finite number")
    if reference == 0:
        raise HandCheckError("reference is 0, so there is no relative error")
    return (figure - reference) / abs(reference) * 100.0


def within(figure: float, reference: float, tolerance_pct: float) -> bool:
    """True when figure is within tolerance_pct of reference, either side."""
    return abs(error_pct(figure, reference)) <= tolerance_pct


# -- Inputs --------------------------------------------------------------------

def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise HandCheckError(f"{what} {path} is missing, run `make views` first")
    return path


def schematic_netlist(cell: str, root: Path = ROOT) -> Path:
    return _need(root / "build" / "netlist" / f"{cell}.spice", "the schematic netlist")


def bench_figures(bench: str, figures: tuple[str, ...] | list[str], out: str | Path, root: Path = ROOT,
                  corner: str = "tt", timeout_s: float = 600.0, config: str = CONFIG) -> dict[str, float]:
    """Figures of a signoff bench on the extracted netlist, from `signoff sim CONFIG BENCH --corner C`."""
    command = ["signoff", "sim", config, bench, "--corner", corner]

    # Each check gets its own --out folder, since without one every run shares build/signoff/*.sim.* and
    # signoff refuses a second run there at the same time.
    Path(out).mkdir(parents=True, exist_ok=True)
    command += ["--out", str(Path(out).resolve())]

    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout_s,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise HandCheckError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise HandCheckError(f"`{' '.join(command)}` timed out after {timeout_s:g} s") from error

    # Exit 1 also means a row on the bench is unmet (one still pending, say), so the figure line decides.
    if result.returncode not in (0, 1):
        raise HandCheckError(f"`{' '.join(command)}` failed (exit {result.returncode}), "
                             f"{(result.stdout + result.stderr).strip()}")
    try:
        values = sim_figures(result.stdout, bench, corner)
        missing = [figure for figure in figures if figure not in values]
        if missing:
            raise HandCheckError(f"signoff sim's {bench} {corner} line has no figure {', '.join(missing)}")
        return {figure: values[figure] for figure in figures}
    except HandCheckError as error:
        if result.returncode == 0:
            raise
        last = ([line for line in (result.stdout + result.stderr).splitlines() if line.strip()] or ["nothing"])[-1]
        raise HandCheckError(f"{error}, and `{' '.join(command)}` exited with {result.returncode} after printing "
                             f"{last.strip()!r}") from None


def bench_figure(bench: str, figure: str, out: str | Path, root: Path = ROOT, corner: str = "tt",
                 timeout_s: float = 600.0) -> float:
    """One figure of a signoff bench on the extracted netlist."""
    return bench_figures(bench, (figure,), out, root, corner, timeout_s)[figure]


# -- Figures of the sign-off's own run -----------------------------------------

# signoff run leaves each bench's ngspice log at spec/BENCH/CORNER/run.log under its folder. A test reads the
# figures there instead of simulating the bench again.
SIGNOFF_RUNS = Path("build") / "signoff" / "primitives" / "spec"


def logged_figures(bench: str, figures: tuple[str, ...] | list[str], corner: str = CORNER, root: Path = ROOT,
                   newer_than: tuple[Path, ...] = ()) -> dict[str, float]:
    """Figures that signoff run's bench printed at a corner, from a log newer than every input."""
    log = root / SIGNOFF_RUNS / bench / corner / "run.log"
    if not log.is_file():
        raise HandCheckError(f"{log} is absent; make signoff writes it")
    for source in newer_than:
        if not source.is_file():
            raise HandCheckError(f"{source} is absent; make views writes it")
        if source.stat().st_mtime > log.stat().st_mtime:
            raise HandCheckError(f"{log} is older than {source}; make signoff runs the bench again")
    try:
        values = ngspice.parse_figures(log.read_text(errors="replace"), figures)
    except ngspice.NgspiceError as error:
        raise HandCheckError(f"{log}: {error}") from None
    return {figure: values[figure] for figure in figures}


def sim_figures(text: str, bench: str, corner: str) -> dict[str, float]:
    """The figures on the line `BENCH CORNER: a=1, b=2` of signoff sim's output."""
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise HandCheckError(f"signoff sim printed {len(lines)} lines starting {head!r}, not one")

    # name=value pairs
    values: dict[str, float] = {}
    for part in lines[0][len(head):].split(","):
        name, equals, value = part.strip().partition("=")
        if not equals or not name:
            raise HandCheckError(f"signoff sim line {lines[0]!r}: {part.strip()!r} is not name=value")
        if name in values:
            raise HandCheckError(f"signoff sim line {lines[0]!r} prints {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise HandCheckError(f"signoff sim gave {name} = {value!r}, not a number") from None
        if not math.isfinite(number):
            raise HandCheckError(f"signoff sim gave {name} = {value}")
        values[name] = number
    return values


def sim_figure(text: str, bench: str, corner: str, figure: str) -> float:
    """The value of `figure` on the line `BENCH CORNER: a=1, b=2` of signoff sim's output."""
    values = sim_figures(text, bench, corner)
    if figure not in values:
        head = f"{bench} {corner}:"
        line = next(line for line in text.splitlines() if line.startswith(head))
        raise HandCheckError(f"signoff sim line {line!r} has no figure {figure}")
    return values[figure]


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """The port list of `.subckt cell ...` in netlist, continuation lines joined."""
    try:
        return tuple(pex.subckt_ports(Path(netlist).read_text(), cell))
    except pex.PexError:
        raise HandCheckError(f"{netlist} has no .subckt {cell}") from None


def subckt_instances(netlist: Path, cell: str) -> list[tuple[str, tuple[str, ...], str]]:
    """(name, nodes, model) of each X instance inside `.subckt cell`, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    instances, inside, closed = [], False, False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) >= 2 and tokens[1] == cell
        elif keyword == ".ends":
            closed = closed or inside
            inside = False
        elif inside and keyword.startswith("x"):
            words = [token for token in tokens[1:] if "=" not in token]
            if not words:
                raise HandCheckError(f"{netlist}: instance {tokens[0]} has neither nodes nor model")
            instances.append((tokens[0], tuple(words[:-1]), words[-1]))

    # A netlist cut short loses devices without a word, so the .ends must be there.
    if not closed:
        raise HandCheckError(f"{netlist}: .subckt {cell} has no .ends, so the netlist is cut short")
    return instances


def _require_ports(netlist: Path, cell: str, ports: tuple[str, ...]) -> None:
    found = subckt_ports(netlist, cell)
    if tuple(port.upper() for port in found) != ports:
        raise HandCheckError(f"{netlist}: .subckt {cell} has ports {' '.join(found)}, "
                             f"but the deck needs {' '.join(ports)}")


def kit_rsh_rppd(section: str = "res_typ") -> float:
    """rsh_rppd (Ohm/sq) of a section of the kit's cornerRES.lib."""
    library = ngspice.models_folder() / "cornerRES.lib"
    inside = False
    for line in library.read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".lib" and tokens[1] == section:
            inside = True
        elif tokens and tokens[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(r"\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", line)
            if match:
                return float(match.group(1))
    raise HandCheckError(f"{library} has no rsh_rppd in section {section}")


def spice_number(text: str) -> float:
    """A SPICE value with its scale suffix, 0.0012573f or 4.5e-15."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip(),
                         re.IGNORECASE)
    if not match:
        raise HandCheckError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
             "a": 1e-18, None: 1.0}[match.group(2) and match.group(2).lower()]
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise HandCheckError(f"{text!r} is not a finite number")
    return value


def wiring_f(extracted: Path, cell: str, net_a: str, net_b: str) -> float:
    """Sum (F) of the extracted capacitors between nets net_a and net_b, nodes named NET or NET.suffix."""
    if not Path(extracted).is_file():
        raise HandCheckError(f"{extracted}: no such file")
    if cell not in _subckt_names(extracted):
        raise HandCheckError(f"{extracted} has no .subckt {cell}")

    # capacitor lines, each node cut to its net
    total, found, pair = 0.0, 0, {net_a, net_b}
    for n, line in enumerate(Path(extracted).read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or not tokens[0].upper().startswith("C"):
            continue
        if len(tokens) < 4:
            raise HandCheckError(f"{extracted} line {n}: capacitor {line.strip()!r} has no value")
        if {tokens[1].split(".")[0], tokens[2].split(".")[0]} != pair:
            continue
        try:
            value = spice_number(tokens[3])
        except HandCheckError as error:
            raise HandCheckError(f"{extracted} line {n}: {error}") from None
        if value < 0:
            raise HandCheckError(f"{extracted} line {n}: capacitor {tokens[0]} is negative ({tokens[3]})")
        total += value
        found += 1
    if not found:
        raise HandCheckError(f"{extracted} has no capacitor between {net_a} and {net_b}")
    return total


def _subckt_names(netlist: Path) -> list[str]:
    return [line.split()[1] for line in Path(netlist).read_text().splitlines()
            if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"]


def drawn_rectangles(gds: Path, cell: str, layer_name: str, what: str) -> list[tuple[float, float]]:
    """(w, h) in um of each merged rectangle on a layer of cell in gds; what names one in messages."""
    if not Path(gds).is_file():
        raise HandCheckError(f"{gds}: no such file")
    try:
        layout = read_gds(gds)
    except ReadError as error:
        raise HandCheckError(f"{gds}: cannot read the GDS, garbled or truncated ({error})") from None

    # cell and layer
    top = layout.cell(cell)
    if top is None:
        raise HandCheckError(f"{gds} has no cell {cell}")
    layer = layout.find_layer(*tech.LAYERS[layer_name])
    if layer is None:
        raise HandCheckError(f"{gds} has no {layer_name} layer")

    # merged rectangles
    found = []
    for polygon in kdb.Region(top.begin_shapes_rec(layer)).merged().each():
        if not polygon.is_box():
            raise HandCheckError(f"{gds}: a {what} of {cell} is not a rectangle")
        box = polygon.bbox()
        found.append((box.width() * layout.dbu, box.height() * layout.dbu))
    if not found:
        raise HandCheckError(f"{gds}: cell {cell} has no {what}")
    return found


def drawn_bodies(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(w, l) in um of each PolyRes body of cell in gds, w across and l along the current (y)."""
    return drawn_rectangles(gds, cell, "PolyRes", "PolyRes body")


# -- Checks --------------------------------------------------------------------

def ron_figure(netlist: Path, workdir: Path, kind: str, corner: str = "tt") -> float:
    _require_ports(netlist, UNIT_CELL, UNIT_PORTS)
    deck = RON_DECK.format(cell=UNIT_CELL, netlist=Path(netlist).resolve(), netlist_kind=kind,
                           vds=VDS, vgs=VGS, w=UNIT.w)
    return ngspice.run_deck(deck, workdir, corner=corner, expect=("ron_ohm_um",))["ron_ohm_um"]


def ron_extracted_vs_schematic(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """Ron*W (Ohm um) of sw_unit_12x2, the lone bench on the extracted netlist against own deck on the schematic."""
    reference = ron_figure(schematic_netlist(UNIT_CELL, root), Path(workdir) / "ron_schematic", "schematic")
    _need(root / "build" / "gds" / f"{UNIT_CELL}.gds", "the layout")
    figure = bench_figure("lone", "ron_ohm_um", Path(workdir) / "signoff", root)
    return figure, reference, error_pct(figure, reference)


def rppd_reference(gds: Path, cell: str = RES_CELL) -> float:
    """Series R (Ohm) of the drawn bodies, squares x the kit's typical rsh_rppd plus each segment's contact ends."""
    rsh = kit_rsh_rppd("res_typ")
    return sum(rppd.segment_ohm(w, l, rsh) for w, l in drawn_bodies(gds, cell))


def rppd_vs_sheet(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """R (Ohm) of rppd_5k, the res bench on its extracted netlist against the drawn squares x sheet resistance."""
    gds = _need(root / "build" / "gds" / f"{RES_CELL}.gds", "the layout")
    reference = rppd_reference(gds)
    figure = bench_figure("res", "r_ohm", Path(workdir) / "signoff", root)
    return figure, reference, error_pct(figure, reference)


# -- Gate rise against 2.2 RC --------------------------------------------------

def gate_string_ohm(corner: str = CORNER) -> float:
    """R (Ohm) of one cell's gate string in swfet_4, its drawn segments at the kit's rsh_rppd for the corner."""
    if corner not in ngspice.CORNERS:
        raise HandCheckError(f"corner {corner!r} is not one of {', '.join(ngspice.CORNERS)}")
    rsh = kit_rsh_rppd(ngspice.CORNERS[corner]["cornerRES.lib"])
    return swfet.GATE_NSEG * rppd.segment_ohm(swfet.RES_W, swfet.Floor(SWFET).gate_l, rsh)


def rise_reference_ps(r_ohm: float, cg_ff_per_um: float, cell_w_um: float) -> float:
    """2.2 R C in ps, C the gate charge per um over 0 -> vdd times one cell's width."""
    for what, value in (("R", r_ohm), ("Cg", cg_ff_per_um), ("cell width", cell_w_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandCheckError(f"{what} = {value!r} is not a positive number")
    return RISE_FACTOR * r_ohm * cg_ff_per_um * cell_w_um * 1e-3


def rise_vs_rc(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """Gate rise (ps) of swfet_4, the unit bench's slowest gate against 2.2 R C of one cell.

    Cg and the rise come from one unit run at tt. R is the gate string as drawn, GATE_NSEG segments of
    RES_W x Floor.gate_l at the res_typ sheet resistance, the kit section that run loads, so that R, C and the
    rise share a corner. The res bench's r_ohm is a separate run on another cell's extraction, and is not used.
    The single RC with the average Cg leaves out the string's own capacitance and the larger Cg once the channel
    forms, and both make the edge slower than the reference (doc/swfet.md section 6.4 gives the run).
    """
    _need(root / "build" / "gds" / f"{SWFET_CELL}.gds", "the layout")
    _need(root / "build" / "pex" / f"{SWFET_CELL}.spice", "the extracted netlist")
    r_ohm = gate_string_ohm(CORNER)
    figures = bench_figures("unit", ("cg_ff_per_um", "rise_ps"), Path(workdir) / "signoff", root, CORNER)
    reference = rise_reference_ps(r_ohm, figures["cg_ff_per_um"], SWFET.w / SWFET.cells)
    figure = figures["rise_ps"]
    return figure, reference, error_pct(figure, reference)


# -- Coff against the operating point ------------------------------------------

@dataclass(frozen=True)
class OffCaps:
    """Capacitances (fF) of the whole switch off, summed over its devices."""
    cgd:        float   # gate to net D, intrinsic and overlap
    cgs:        float   # gate to net S
    cgb:        float
    cdb:        float   # junctions on net D
    csb:        float   # junctions on net S
    cds:        float   # the model's direct D-S term
    body_nwell: float   # isolation box, body to NWell
    nwell_sub:  float   # isolation box, NWell to substrate


@dataclass(frozen=True)
class SwitchFet:
    """One sg13_lv_nmos between the switch's D and S."""
    name:  str   # instance, as the netlist spells it
    first: str   # net of the first terminal, D or S
    third: str   # net of the third terminal, the other one


def switch_fets(netlist: Path, instances: list[tuple[str, tuple[str, ...], str]]) -> list[SwitchFet]:
    """Every sg13_lv_nmos of instances, each from net D to net S (nodes named NET or NET.suffix)."""
    fets = []
    for name, nodes, model in instances:
        if model != "sg13_lv_nmos":
            continue
        if len(nodes) != 4:
            raise HandCheckError(f"{netlist}: {name} has {len(nodes)} nodes, not the 4 of sg13_lv_nmos")
        if not re.fullmatch(r"[Xx][A-Za-z0-9_$]+", name):
            raise HandCheckError(f"{netlist}: instance name {name!r} has characters the OP read cannot name")
        first, third = nodes[0].split(".")[0].upper(), nodes[2].split(".")[0].upper()
        if sorted((first, third)) != sorted(SWITCH_NETS):
            raise HandCheckError(f"{netlist}: {name} runs from {nodes[0]} to {nodes[2]}, not from net D to net S")
        fets.append(SwitchFet(name, first, third))

    # devices and their names
    if not fets:
        raise HandCheckError(f"{netlist}: .subckt {SWFET_CELL} has no sg13_lv_nmos")
    names = [device.name.lower() for device in fets]
    if len(set(names)) != len(names):
        raise HandCheckError(f"{netlist}: .subckt {SWFET_CELL} names an sg13_lv_nmos twice")
    return fets


def op_path(instance: str) -> str:
    """The instance's name inside an ngspice vector of the control language."""
    # The control language reads $1 as a variable. ${} passes the $ through, and the empty braces drop out
    # after the variable step (ngspice 45).
    return instance.lower().replace("$", "${}")


def off_capacitances(netlist: Path, workdir: str | Path, corner: str = CORNER,
                     kind: str = "extracted") -> OffCaps:
    """Device capacitances of swfet_4 in the off state, from an ngspice OP on netlist."""
    if corner not in UNIT_KIT:
        raise HandCheckError(f"corner {corner!r} has no unit run to follow, only {', '.join(UNIT_KIT)}")
    _require_ports(netlist, SWFET_CELL, SWFET_PORTS)
    instances = subckt_instances(netlist, SWFET_CELL)
    fets = switch_fets(netlist, instances)
    boxes = [name for name, _, model in instances if model == "isolbox"]
    if len(boxes) != 1:
        raise HandCheckError(f"{netlist}: .subckt {SWFET_CELL} has {len(boxes)} isolbox instances, not one")

    # one echo per device and value
    # The kit's sg13_lv_nmos is a subcircuit around one PSP element, Nsg13_lv_nmos.
    box = op_path(boxes[0])
    vectors = [(f"fet{k}_{value}", f"@n.xdut.{op_path(device.name)}.nsg13_lv_nmos[{value}]")
               for k, device in enumerate(fets) for value in OP_VALUES + (ORIENTATION,)]
    vectors += [(f"box_{diode}", f"@d.xdut.{box}.xdpwdnw.{diode}[cd]") for diode in BODY_NWELL_DIODES]
    vectors += [(f"box_{diode}", f"@d.xdut.{box}.xdnwpsub.{diode}[cd]") for diode in NWELL_SUB_DIODES]
    reads = []
    for name, vector in vectors:
        reads += [f"let {name} = {vector}", f'echo "{name} = $&{name}"']

    # operating point
    deck = OFF_DECK.format(cell=SWFET_CELL, netlist=Path(netlist).resolve(), netlist_kind=kind, vdd=VDD,
                           kit="\n".join(UNIT_KIT[corner]), reads="\n".join(reads))
    expect = tuple(name for name, _ in vectors) + ("body_v",)
    got = ngspice.run_deck(deck, workdir, corner=corner, expect=expect)
    require_off(got["body_v"])
    return sum_off(fets, got)


def sum_off(fets: list[SwitchFet], got: dict[str, float]) -> OffCaps:
    """OffCaps (fF) from the OP's fet{k}_{value} and box_{diode} (F), each device's sides put on their nets."""
    gate     = dict.fromkeys(SWITCH_NETS, 0.0)
    junction = dict.fromkeys(SWITCH_NETS, 0.0)
    cgb = cds = 0.0
    for k, device in enumerate(fets):
        value = {name: got[f"fet{k}_{name}"] for name in OP_VALUES + (ORIENTATION,)}

        # the model's drain and source
        if value[ORIENTATION] not in (1.0, -1.0):
            raise HandCheckError(f"{device.name}: {ORIENTATION} = {value[ORIENTATION]:g}, not 1 or -1")
        drain, source = (device.first, device.third) if value[ORIENTATION] > 0 else (device.third, device.first)

        # sums by net
        gate[drain]      += value["cgd"] + value["cgdol"]
        gate[source]     += value["cgs"] + value["cgsol"]
        junction[drain]  += value["cjd"]
        junction[source] += value["cjs"]
        cgb += value["cgb"]
        cds += value["cds"]

    # isolation box
    body_nwell = sum(got[f"box_{diode}"] for diode in BODY_NWELL_DIODES)
    nwell_sub  = sum(got[f"box_{diode}"] for diode in NWELL_SUB_DIODES)
    return OffCaps(cgd=gate["D"] * 1e15, cgs=gate["S"] * 1e15, cgb=cgb * 1e15,
                   cdb=junction["D"] * 1e15, csb=junction["S"] * 1e15, cds=cds * 1e15,
                   body_nwell=body_nwell * 1e15, nwell_sub=nwell_sub * 1e15)


def require_off(body_v: float) -> None:
    """Refuses an OP whose body left 0 V, as the isolation box's diodes allow at a wrong start."""
    if not abs(body_v) <= OFF_BODY_V:
        raise HandCheckError(f"the OP has the body at {body_v:g} V, not within {OFF_BODY_V:g} V of the off "
                             f"state's 0 V")


def _series(a: float, b: float) -> float:
    return a * b / (a + b) if a + b > 0 else 0.0


def coff_parts(caps: OffCaps, wiring_ff: float) -> dict[str, float]:
    """Coff's parts (fF): the gate path, the body path, the model's Cds and the D-S wiring."""
    values = [(name, getattr(caps, name)) for name in caps.__dataclass_fields__] + [("wiring", wiring_ff)]
    for name, value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandCheckError(f"{name} = {value!r} is not a finite number")
        if value < 0 and name != "cds":
            raise HandCheckError(f"{name} = {value:g} is negative")
    if caps.cgd + caps.cgs <= 0 or caps.cdb + caps.csb <= 0:
        raise HandCheckError("the gate's or the body's capacitances are zero")

    # paths through the gate and the body
    # Each takes the other's node as AC ground. The body's other capacitance is Cgb and the isolation box,
    # whose NWell floats at RF behind its 100 kOhm string.
    body_other = caps.cgb + _series(caps.body_nwell, caps.nwell_sub)
    return {"gate":   caps.cgd * caps.cgs / (caps.cgd + caps.cgs + caps.cgb),
            "body":   caps.cdb * caps.csb / (caps.cdb + caps.csb + body_other),
            "cds":    caps.cds,
            "wiring": wiring_ff}


def coff_reference(caps: OffCaps, wiring_ff: float, w_um: float) -> float:
    """Coff (fF/um): the sum of coff_parts over the width."""
    if isinstance(w_um, bool) or not isinstance(w_um, (int, float)) or not math.isfinite(w_um) or w_um <= 0:
        raise HandCheckError(f"width = {w_um!r} is not a positive number")
    return sum(coff_parts(caps, wiring_ff).values()) / w_um


def coff_vs_op(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float, str]:
    """Coff (fF/um) of swfet_4, the unit bench at tt against its devices' off-state capacitances plus D-S wiring.

    The reference reads the 48 one-finger devices of the extracted netlist, the one the unit run simulates, in
    an OP with that run's kit sections and nodesets. The kit's model counts the gate's outer fringe once per
    device, so the schematic's one ng = 12 device per cell has less overlap capacitance than its 12 extracted
    fingers. The reference of the schematic's devices is printed beside, and not judged. The sum leaves out the
    extracted wiring from D and S to gate and body, so the bench's figure lies about 10 % above it (doc/swfet.md,
    section 6.4, gives the run's figures).
    """
    schematic = schematic_netlist(SWFET_CELL, root)
    extracted = _need(root / "build" / "pex" / f"{SWFET_CELL}.spice", "the extracted netlist")
    wiring_ff = wiring_f(extracted, SWFET_CELL, "D", "S") * 1e15

    # reference, and the schematic's beside it
    caps = off_capacitances(extracted, Path(workdir) / "op_extracted", CORNER, "extracted")
    reference = coff_reference(caps, wiring_ff, SWFET.w)
    schematic_caps = off_capacitances(schematic, Path(workdir) / "op_schematic", CORNER, "schematic")
    schematic_reference = coff_reference(schematic_caps, wiring_ff, SWFET.w)

    # bench
    figure = bench_figure("unit", "coff_ff_per_um", Path(workdir) / "signoff", root, CORNER)
    beside = error_pct(figure, schematic_reference)
    note = (f"schematic reference {schematic_reference:.6g} fF/um, error {beside:+.2f} % "
            f"(one {SWFET.nf}-finger device per cell, not judged)")
    return figure, reference, error_pct(figure, reference), note


# -- Port capacitances against an S-parameter run -------------------------------

# The same extracted netlist, off as the unit bench biases it, in an ngspice sp analysis with 50 Ohm
# ports at D and S; Y = (1 - S)(1 + S)^-1 / Z0. D and S differ by about a fifth at tt, so 5 % tells
# them apart and refuses a factor of 2.
PORT_TOL_PCT = 5.0
PORT_FREQ    = 5e9                                 # Hz, the unit bench's frequency
PORT_Z0      = 50.0                                # Ohm
S_TERMS      = ("1_1", "1_2", "2_1", "2_2")

SP_DECK = """\
* sp: {cell} ({netlist_kind}), off, D and S as 50 Ohm ports, G at 0 V, VDD at {vdd:g} V
{kit}
.include "{netlist}"
Xdut d s g vdd 0 {cell}
Vd d 0 dc 0 ac 1 portnum 1 z0 {z0:g}
Vs s 0 dc 0 ac 1 portnum 2 z0 {z0:g}
Vg g 0 dc 0
Vdd vdd 0 dc {vdd:g}
.nodeset v(xdut.nwell)={vdd:g} v(xdut.body)=0
.control
sp lin 3 {freq:.10g} {stop:.10g}
{reads}
.endc
.end
"""


def port_capacitances(s: dict[str, complex], z0: float = PORT_Z0, freq: float = PORT_FREQ) -> tuple[float, float]:
    """Each port's capacitance to ground (fF), D then S, from a two-port's S matrix."""
    try:
        s11, s12, s21, s22 = (complex(s[term]) for term in S_TERMS)
    except KeyError as error:
        raise HandCheckError(f"the S matrix has no S_{error.args[0]}") from None
    values = (s11, s12, s21, s22)
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) for v in values):
        raise HandCheckError(f"the S matrix {values} holds a value that is not finite")

    # Y = (1 - S)(1 + S)^-1 / z0, the 2 x 2 inverse written out
    a11, a12, a21, a22 = 1 + s11, s12, s21, 1 + s22
    det = a11 * a22 - a12 * a21
    if det == 0:
        raise HandCheckError("1 + S is singular, so the S matrix gives no Y matrix")
    i11, i12, i21, i22 = a22 / det, -a12 / det, -a21 / det, a11 / det
    b11, b12, b21, b22 = 1 - s11, -s12, -s21, 1 - s22
    y11 = (b11 * i11 + b12 * i21) / z0
    y12 = (b11 * i12 + b12 * i22) / z0
    y21 = (b21 * i11 + b22 * i21) / z0
    y22 = (b21 * i12 + b22 * i22) / z0
    omega = 2 * math.pi * freq
    return (y11 + y12).imag / omega * 1e15, (y22 + y21).imag / omega * 1e15


def sp_port_capacitances(netlist: Path, workdir: str | Path, corner: str = CORNER,
                         kind: str = "extracted") -> tuple[float, float]:
    """D's and S's capacitance to ground (fF) of swfet_4 off, from an ngspice sp run on netlist."""
    if corner not in UNIT_KIT:
        raise HandCheckError(f"corner {corner!r} has no unit run to follow, only {', '.join(UNIT_KIT)}")
    _require_ports(netlist, SWFET_CELL, SWFET_PORTS)
    reads, expect = [], []
    for term in S_TERMS:
        for part in ("real", "imag"):
            name = f"s{term.replace('_', '')}_{part}"
            reads += [f"let {name} = {part}(S_{term}[0])", f'echo "{name} = $&{name}"']
            expect.append(name)
    deck = SP_DECK.format(cell=SWFET_CELL, netlist=Path(netlist).resolve(), netlist_kind=kind, vdd=VDD,
                          kit="\n".join(UNIT_KIT[corner]), z0=PORT_Z0, freq=PORT_FREQ,
                          stop=PORT_FREQ * (1 + 1e-6), reads="\n".join(reads))
    got = ngspice.run_deck(deck, workdir, corner=corner, expect=tuple(expect))
    s = {term: complex(got[f"s{term.replace('_', '')}_real"], got[f"s{term.replace('_', '')}_imag"])
         for term in S_TERMS}
    return port_capacitances(s)


def worse_error(pairs: list[tuple[str, float, float]]) -> tuple[str, float, float, float]:
    """The (name, figure, reference, error %) whose error is largest in size; the first on a tie."""
    if not pairs:
        raise HandCheckError("no figure to compare")
    found = [(name, figure, reference, error_pct(figure, reference)) for name, figure, reference in pairs]
    return max(found, key=lambda item: abs(item[3]))


def port_c_vs_sp(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float, str]:
    """cd_off and cs_off of the unit bench at tt against the Y matrix of an sp run on the same netlist.

    The figure returned is the one of the two that lies further from its reference, and the note gives both.
    """
    extracted = _need(root / "build" / "pex" / f"{SWFET_CELL}.spice", "the extracted netlist")
    cd_ref, cs_ref = (c / SWFET.w for c in sp_port_capacitances(extracted, Path(workdir) / "sp", CORNER))
    got = bench_figures("unit", ("cd_off_ff_per_um", "cs_off_ff_per_um"), Path(workdir) / "signoff", root, CORNER)
    pairs = [("cd_off_ff_per_um", got["cd_off_ff_per_um"], cd_ref),
             ("cs_off_ff_per_um", got["cs_off_ff_per_um"], cs_ref)]
    name, figure, reference, error = worse_error(pairs)
    note = "; ".join(f"{n} {f:.6g} against {r:.6g}" for n, f, r in pairs) + f"; judged on {name}"
    return figure, reference, error, note


# -- C of the MIM capacitor against its area -----------------------------------

CMIM_CELL    = "cmim_200f"
CMIM_TOL_PCT = 10.0
CMIM_CORNER  = "cap_typ"                           # the cornerCAP.lib section of the tt corner
NUMBER       = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def cap_carea(text: str, section: str = CMIM_CORNER) -> float:
    """cap_carea (fF/um2) of a section of cornerCAP.lib's text, a number or a product of numbers."""
    current, values = None, []
    for n, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""

        # sections, each closed before the next opens
        if keyword == ".lib" and len(tokens) >= 2:
            if current is not None:
                raise HandCheckError(f"cornerCAP.lib line {n}: section {tokens[1]} opens inside {current}")
            current = tokens[1]
        elif keyword == ".endl":
            current = None
        elif current == section:
            match = re.match(r"\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", line)
            if match:
                values.append(match.group(1))
    if current is not None:
        raise HandCheckError(f"cornerCAP.lib ends inside section {current}, so it is cut short")

    # one value, a product of numbers
    if len(values) != 1:
        raise HandCheckError(f"cornerCAP.lib has {len(values)} cap_carea lines in section {section}, not one")
    factors = values[0].split("*")
    if not all(re.fullmatch(NUMBER, factor) for factor in factors):
        raise HandCheckError(f"cornerCAP.lib section {section}: cap_carea = {values[0]!r} is not a number or a "
                             f"product of numbers")
    return math.prod(float(factor) for factor in factors) * 1e15


def cmim_cjsw(text: str) -> float:
    """CJSW (fF/um) of the cmim_core model in capacitors_mod.lib's text."""
    match = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\((.*)\)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise HandCheckError("capacitors_mod.lib has no .model cmim_core C (...) line")
    value = re.search(rf"\bCJSW\s*=\s*({NUMBER})(?=[\s)]|$)", match.group(1), re.IGNORECASE)
    if not value:
        raise HandCheckError(f"the cmim_core model {match.group(0).strip()!r} has no numeric CJSW")
    return float(value.group(1)) * 1e15


def drawn_mims(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(w, l) in um of each MIM rectangle of cell in gds."""
    return drawn_rectangles(gds, cell, "MIM", "MIM")


def cmim_reference(gds: Path, cell: str = CMIM_CELL) -> float:
    """C (fF) of the drawn MIMs, area x the kit's typical cap_carea plus perimeter x CJSW."""
    models = ngspice.models_folder()
    carea = cap_carea((models / "cornerCAP.lib").read_text(), CMIM_CORNER)
    cjsw = cmim_cjsw((models / "capacitors_mod.lib").read_text())
    return sum(carea * w * l + cjsw * 2 * (w + l) for w, l in drawn_mims(gds, cell))


def cmim_vs_area(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """C (fF) of cmim_200f, the cmim bench at tt on its extracted netlist against the drawn MIM."""
    gds = _need(root / "build" / "gds" / f"{CMIM_CELL}.gds", "the layout")
    reference = cmim_reference(gds)
    figure = bench_figure("cmim", "c_ff", Path(workdir) / "signoff", root)
    return figure, reference, error_pct(figure, reference)


# -- Check list ----------------------------------------------------------------

# A check's run gives figure, reference and error, and may add a note that is printed and not judged.
@dataclass(frozen=True)
class Check:
    name: str
    run: Callable[[Path, Path], tuple[float, float, float] | tuple[float, float, float, str]]
    tolerance_pct: float
    unit: str


CHECKS = [
    #     name                          figure and reference        tolerance     unit
    Check("ron_extracted_vs_schematic", ron_extracted_vs_schematic, RON_TOL_PCT,  "Ohm um"),
    Check("rppd_vs_sheet",              rppd_vs_sheet,              RPPD_TOL_PCT, "Ohm"),
    Check("rise_vs_rc",                 rise_vs_rc,                 RISE_TOL_PCT, "ps"),
    Check("coff_vs_op",                 coff_vs_op,                 COFF_TOL_PCT, "fF/um"),
    Check("port_c_vs_sp",               port_c_vs_sp,               PORT_TOL_PCT, "fF/um"),
    Check("cmim_vs_area",               cmim_vs_area,               CMIM_TOL_PCT, "fF"),
]


# -- Command line --------------------------------------------------------------

def one_line(text: str) -> str:
    return " | ".join(line.strip() for line in text.splitlines() if line.strip())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m arnside.handcheck",
        description="Bench figures at tt and 27 C against a second calculation, one line per check.",
        epilog="Needs `make views`. Exit status 0 when every check is within its tolerance, "
               "1 when one is off by more, 2 when one cannot run.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "handcheck"),
                        help="run folder (default build/handcheck), one subfolder per check")
    args = parser.parse_args(argv)

    status = 0
    for check in CHECKS:
        try:
            figure, reference, error, *notes = check.run(Path(args.workdir) / check.name, ROOT)
        except (HandCheckError, ngspice.NgspiceError) as failure:
            print(f"{check.name}: cannot run: {one_line(str(failure))}")
            status = 2
            continue
        except OSError as failure:
            # an unwritable work folder, or a view that cannot be read
            where = f"{failure.filename} " if failure.filename else ""
            print(f"{check.name}: cannot run: {where}({failure.strerror or failure})")
            status = 2
            continue

        passed = abs(error) <= check.tolerance_pct
        beside = "".join(f", {note}" for note in notes)
        print(f"{check.name}: figure {figure:.6g} {check.unit}, reference {reference:.6g} {check.unit}, "
              f"error {error:+.2f} % (tolerance {check.tolerance_pct:g} %){beside} {'pass' if passed else 'FAIL'}")
        if not passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
