# ==============================================================================
# pex.py
# Runs klayout-pex on a cell and writes its simulation netlist.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from arnside import indmodel, tech
from arnside.draw.common import OutputPathError, ReadError, check_output, read_gds, write_text

# kpex makes a port of every label in the top cell. The labels that name inner nets (gate0, body, nwell)
# are therefore added to the schematic that kpex reads, and taken off the port list of the netlist it
# writes, which keeps their names for probes.

# kpex has no model mapping for the kit's ESD diodes and by default stops. Kept, they come out as KLayout
# writes them, a Q element named by the device class, and are called as subcircuits below.
KPEX_ARGS = ["--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--threads", "1", "--unmapped-devices", "keep"]
TEXT_TYPE = 25                                       # datatype of the metals' text layers
TIMEOUT   = 900                                      # seconds for one cell
ROOT      = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS    = os.path.join(ROOT, "models", "esd.lib")  # the ESD diodes' subcircuits


class PexError(RuntimeError):
    """A failed extraction or an unreadable input, with its reason."""


# -- Inputs --------------------------------------------------------------------

def subckt_ports(netlist: str, cell: str) -> list[str]:
    """The ports of .subckt cell in a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise PexError(f"the netlist has no .subckt {cell}")


def open_cell(gds: str, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """A GDS and its cell named cell."""
    try:
        layout = read_gds(gds)
    except ReadError as error:
        raise PexError(f"{gds}: cannot read the GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    return layout, top


def labels(gds: str, cell: str) -> list[str]:
    """Names of the texts on the top cell's metal text layers, in sorted order."""
    layout, top = open_cell(gds, cell)
    names = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_TYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return sorted(names)


def probe_schematic(netlist: str, cell: str, inner: list[str]) -> str:
    """The schematic with the inner labelled nets added to its .subckt line's ports."""
    lines = without_esd_blocks(re.sub(r"\n\+", " ", netlist).splitlines())
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            params = [w for w in words[2:] if "=" in w]
            lines[i] = " ".join(words[:2] + ports + inner + params)
            return "\n".join(lines) + "\n"
    raise PexError(f"the netlist has no .subckt {cell}")


def without_esd_blocks(lines: list[str]) -> list[str]:
    """The lines without the ESD diodes' subcircuits, so that kpex takes each call as the deck's device."""
    kept, inside = [], False
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1:2] and words[1] in UNMAPPED_OK:
            inside = True
        if not inside:
            kept.append(line)
        elif words[:1] and words[0].lower() == ".ends":
            inside = False
    return kept


# -- Output --------------------------------------------------------------------

@dataclass
class Summary:
    ports: list[str]
    devices: dict[str, int]
    wiring_ff: float
    resistors: int
    joined: list[str] = field(default_factory=list)
    pieces: list[str] = field(default_factory=list)
    stripes: list[Size] = field(default_factory=list)


VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise PexError(f"cannot read the value {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise PexError(f"cannot read the value {text!r}") from None


def capacitor_ff(words: list[str]) -> float:
    """The value in fF of a capacitor line split into words, an inline $ comment left out."""
    if "$" in words:
        words = words[:words.index("$")]
    if len(words) != 4:
        raise PexError(f"cannot read the capacitor line {' '.join(words)!r}")
    return spice_number(words[3]) * 1e15


def joined_nets(have: list[str], ports: list[str]) -> dict[str, str]:
    """kpex's names of nets that join a port to inner labels (VSS|body), each to its port's name."""
    renames = {}
    for name in have:
        parts = name.split("|")
        if len(parts) < 2:
            continue
        held = [p for p in parts if p in ports]
        if len(held) > 1:
            raise PexError(f"the layout joins the ports {' and '.join(held)} in one net ({name})")
        if held:
            renames[name] = held[0]
    return renames


def _rename(line: str, renames: dict[str, str]) -> str:
    """A line with each joined net, and each node kpex derived from it (VSS|body.P0.Metal1), renamed."""
    words = line.split(" ")
    for i, word in enumerate(words):
        for old, new in renames.items():
            if word == old or word.startswith(old + "."):
                words[i] = new + word[len(old):]
    return " ".join(words)


def restrict_ports(netlist: str, cell: str, ports: list[str], joined: tuple[str, ...] = ()) -> tuple[str, Summary]:
    """kpex's netlist with exactly the schematic's ports, in its order, and what it holds."""
    text = re.sub(r"\n\+", " ", netlist)
    out: list[str] = []
    devices: dict[str, int] = {}
    wiring = 0.0
    resistors = 0
    found = False
    renames: dict[str, str] = {}
    pieces: list[str] = []
    for line in text.splitlines():
        if renames:
            line = _rename(line, renames)
        line = call_unmapped(line)
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:

            # A short in the layout joins a port to an inner net. The netlist keeps it under the port's
            # name, as an extractor does, and LVS then finds the short.
            renames = joined_nets(words[2:], ports)
            pieces = further_pieces(words[2:], joined)
            renames.update({piece: piece.split("$")[0] for piece in pieces})
            have = [renames.get(w, w) for w in words[2:]]
            missing = [p for p in ports if p not in have]
            if missing:
                raise PexError(f"kpex's netlist of {cell} lacks the ports {', '.join(missing)}; "
                               f"it has {', '.join(have)}")
            out.append(f".subckt {cell} " + " ".join(ports))
            found = True
            continue
        if words and words[0][0] in "Cc":
            wiring += capacitor_ff(words)
        elif words and words[0][0] in "Rr":
            resistors += 1
        elif words and words[0][0] in "Xx":
            model = next((w for w in words[1:] if "=" not in w and not w.startswith(("\\", "$")) and
                          w in KNOWN), None)
            if model:
                devices[model] = devices.get(model, 0) + 1
            if model in MOS:
                line = post_layout(line)
            if model == INDUCTOR and devices[model] > 1:
                raise PexError(f"{cell} holds more than one spiral, and each would need its own model; "
                               f"only a cell of one spiral is extracted")
        out.append(line)
    if not found:
        raise PexError(f"kpex's netlist has no .subckt {cell}")
    joins = sorted(name for name in renames if name not in pieces)
    return "\n".join(out) + "\n", Summary(ports, devices, wiring, resistors, joins, pieces)


KNOWN = ("sg13_lv_nmos", "rppd", "isolbox", "idiodevss_2kv", "inductor")


# -- Spirals -------------------------------------------------------------------

# kpex writes the kit deck's spiral as a call of `inductor`, the kit's device, which no library defines,
# and extracts no wiring inside the inductor's recognition. The model of the drawn spiral
# (arnside.indmodel) fills both: its capacitances and substrate become elements of the cell, and its
# series branch is the kit device's subcircuit in build/ind/inductor.lib, chosen there by the call's w,
# s and d.
INDUCTOR = "inductor"
SPIRAL_W = 0.01                                      # relative, the call's w, s and d against the model's


def spiral_model(text: str, cell: str, gds: str) -> str:
    """The netlist with the cell's spiral's model, read from the drawn polygons in gds."""
    lines = text.splitlines()
    calls = [i for i, line in enumerate(lines)
             if line.split()[:1] and line.split()[0][0] in "Xx" and INDUCTOR in line.split()[1:]]
    if not calls:
        return text
    words = lines[calls[0]].split()
    nets = words[1:words.index(INDUCTOR)]
    if len(nets) != 3:
        raise PexError(f"kpex's spiral line {lines[calls[0]].strip()!r} of {cell} has {len(nets)} nets, not 3")
    try:
        model = indmodel.model(indmodel.read_spiral(gds, cell))
    except (indmodel.SpiralError, indmodel.ModelError) as error:
        raise PexError(f"{cell}: the drawn spiral gives no model ({error})") from None

    # the call's sizes are the deck's measure of the same drawing
    given = dict(w.split("=", 1) for w in words if "=" in w)
    for key in ("w", "s", "d"):
        found = spice_number(given.get(key, "nan")) * 1e6
        drawn = getattr(model.lvs, key)
        if not abs(found - drawn) <= SPIRAL_W * drawn:
            raise PexError(f"kpex's spiral of {cell} has {key} = {found:g} um, where the model reads "
                           f"{drawn:g} um from the drawing")

    # elements in the cell, before its .ends
    ends = [i for i, line in enumerate(lines) if line.split()[:2] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise PexError(f"kpex's netlist of {cell} has no .ends")
    tag = words[0][1:].replace("$", "")
    inside = ["* the spiral's capacitances and substrate, from its drawn polygons (arnside.indmodel)",
              *indmodel.shunt_lines(model, *nets, tag)]
    return "\n".join(lines[:ends[-1]] + inside + lines[ends[-1]:]) + "\n"


# -- MOS lines -----------------------------------------------------------------

# The kit's MOS models add their own estimate of the gate's overlap unless pre_layout=0. An extracted
# netlist already holds that wiring, so each MOS line passed on carries pre_layout=0 (T3-6).
MOS        = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PRE_LAYOUT = re.compile(r"(?i)\bpre_layout\s*=\s*\S+")


def post_layout(line: str) -> str:
    """A MOS line with pre_layout=0, in place of any value kpex gave."""
    if PRE_LAYOUT.search(line):
        return PRE_LAYOUT.sub("pre_layout=0", line)
    return line.rstrip() + " pre_layout=0"


def check_post_layout(text: str) -> int:
    """The count of MOS lines, after checking that each carries pre_layout=0."""
    count = 0
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(w in MOS for w in words[1:]):
            continue
        count += 1
        flags = [w.split("=", 1)[1] for w in words if w.lower().startswith("pre_layout=")]
        if flags != ["0"]:
            raise PexError(f"line {number} {words[0]} is a MOS without pre_layout=0 "
                           f"({'pre_layout=' + flags[0] if flags else 'no flag'}), so the model would count "
                           f"the extracted wiring's overlap capacitance twice")
    return count


# -- Pieces and unmapped devices -----------------------------------------------

# A port drawn in labelled pieces (signoff's joined) comes out of kpex as VSS, VSS$1 and so on. The
# pieces are joined in the netlist under the port's name, as the level above joins them.
UNMAPPED    = re.compile(r"^\* Unmapped LVS device: (\S+)\s*$")
UNMAPPED_OK = ("idiodevss_2kv",)                     # the kit's isolated ESD diode, C B E


def further_pieces(names: list[str], joined: tuple[str, ...]) -> list[str]:
    """The subcircuit's nets that are further pieces of a joined port, e.g. VSS$1 of VSS."""
    return [name for name in names for port in joined if re.fullmatch(re.escape(port) + r"\$\d+", name)]


def call_unmapped(line: str) -> str:
    """A kept ESD diode's Q line as a subcircuit call; any other unmapped class is refused."""
    match = UNMAPPED.match(line)
    if match and match.group(1) not in UNMAPPED_OK:
        raise PexError(f"kpex has no model for the device class {match.group(1)}, "
                       f"and only {', '.join(UNMAPPED_OK)} is called as a subcircuit")
    words = line.split()
    if words and words[0][0] in "Qq":
        model = [w for w in words[1:] if "=" not in w][-1:]
        if model and model[0] in UNMAPPED_OK:
            return "X" + line
    return line


# -- ESD diodes' drawn size ----------------------------------------------------

# kpex writes each ESD diode with m=1 alone. Its size is read off the GDS as the kit's deck finds the
# cathode (idiodevss_2kv_e): Activ in the ESD recognition over nBuLay, outside NWell and pSD. Stripes of
# unequal size are told apart by each diode's position in kpex's LVS database, the centre of its cathode,
# under the number that kpex's Q line carries.
STRIPE_IN  = ("Activ", "Recog.esd", "nBuLay")
STRIPE_OUT = ("NWell", "pSD")

# A stripe 1 dbu longer or wider has 2 dbu more perimeter and at most half its perimeter in dbu more area.
SAME_DBU   = 1


@dataclass(frozen=True)
class Size:
    area:      float                                 # um2
    perimeter: float                                 # um


@dataclass(frozen=True)
class Stripe:
    size:    Size
    polygon: kdb.Polygon                             # dbu of the GDS
    dbu:     float


def _drawn(layout: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def esd_stripes(gds: str, cell: str) -> list[Stripe]:
    """The ESD diodes' cathode stripes of the cell, bottom row first, each with its area and perimeter."""
    layout, top = open_cell(gds, cell)
    region = _drawn(layout, top, STRIPE_IN[0])
    for name in STRIPE_IN[1:]:
        region &= _drawn(layout, top, name)
    for name in STRIPE_OUT:
        region -= _drawn(layout, top, name)
    dbu = layout.dbu
    stripes = [Stripe(Size(round(p.area() * dbu * dbu, 6), round(p.perimeter() * dbu, 6)), p, dbu)
               for p in region.merged().each()]
    return sorted(stripes, key=lambda s: (s.polygon.bbox().bottom, s.polygon.bbox().left))


def same_size(stripes: list[Stripe]) -> Size | None:
    """The stripes' mean size when all agree within SAME_DBU, else None."""
    dbu = stripes[0].dbu
    perimeters = [s.size.perimeter for s in stripes]
    areas = [s.size.area for s in stripes]
    if max(perimeters) - min(perimeters) > 2 * SAME_DBU * dbu + 1e-9:
        return None
    if max(areas) - min(areas) > SAME_DBU * dbu * max(perimeters) / 2 + 1e-9:
        return None
    return Size(round(sum(areas) / len(areas), 6), round(sum(perimeters) / len(perimeters), 6))


def sizes_found(sizes: list[Size]) -> str:
    """The distinct sizes, each with its count, e.g. '5 of 35.14 um2 and 58.3 um, 1 of 40 um2 and 66 um'."""
    counts: dict[Size, int] = {}
    for size in sizes:
        counts[size] = counts.get(size, 0) + 1
    return ", ".join(f"{n} of {size.area:g} um2 and {size.perimeter:g} um" for size, n in counts.items())


def device_positions(lvsdb: str, cell: str) -> dict[str, tuple[float, float]]:
    """Each ESD diode's position (um) in the LVS database of kpex's run, under kpex's name Q$n."""
    if not os.path.isfile(lvsdb):
        raise PexError(f"there is no LVS database {lvsdb}")
    database = kdb.LayoutVsSchematic()
    try:
        database.read(lvsdb)
    except RuntimeError as error:
        raise PexError(f"{lvsdb}: cannot read the LVS database ({str(error).splitlines()[0]})") from None
    circuit = database.netlist().circuit_by_name(cell) if database.netlist() else None
    if circuit is None:
        raise PexError(f"{lvsdb} has no circuit {cell}")
    return {f"Q{d.expanded_name()}": (d.trans.disp.x, d.trans.disp.y)
            for d in circuit.each_device() if d.device_class().name in UNMAPPED_OK}


def _differ(cell: str, stripes: list[Stripe], why: str) -> PexError:
    found = sizes_found([s.size for s in stripes])
    return PexError(f"the ESD diodes' cathode stripes of {cell} differ ({found}), and {why}, "
                    f"so no call can be given its own size")


def match_stripes(cell: str, names: list[str], stripes: list[Stripe],
                  positions: dict[str, tuple[float, float]]) -> list[Size]:
    """Each named diode's stripe size, by the stripe that holds the diode's position."""
    taken: dict[int, str] = {}
    sizes = []
    for name in names:
        if name not in positions:
            raise _differ(cell, stripes, f"kpex's LVS database has no position for {name}")
        x, y = positions[name]
        holders = [i for i, s in enumerate(stripes)
                   if s.polygon.inside(kdb.Point(round(x / s.dbu), round(y / s.dbu)))]
        if len(holders) != 1:
            raise _differ(cell, stripes, f"{name} at ({x:g}, {y:g}) um lies in {len(holders)} stripes")
        if holders[0] in taken:
            raise _differ(cell, stripes, f"{taken[holders[0]]} and {name} lie in one stripe")
        taken[holders[0]] = name
        sizes.append(stripes[holders[0]].size)
    return sizes


def _call(line: str) -> tuple[list[str], str, dict[str, str]] | None:
    """An ESD diode call's head words, its class and its parameters, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    head = [w for w in words if "=" not in w]
    if len(head) < 2 or head[-1] not in UNMAPPED_OK:
        return None
    values = {key.lower(): value for key, value in (w.split("=", 1) for w in words if "=" in w)}
    return head, head[-1], values


def size_calls(text: str, cell: str, stripes: list[Stripe], lvsdb: str | None = None) -> str:
    """The netlist with each ESD call's m=1 replaced by its stripe's area and perimeter."""
    lines = text.splitlines()
    calls = [i for i, line in enumerate(lines) if _call(line)]
    if len(calls) != len(stripes):
        raise PexError(f"kpex calls {len(calls)} ESD diodes in {cell}, but the GDS draws {len(stripes)} "
                       f"cathode stripes")
    if not calls:
        return text

    # one size for all, else each call by its position in kpex's LVS database
    size = same_size(stripes)
    if size is not None:
        sizes = [size] * len(calls)
    else:
        if not lvsdb:
            raise _differ(cell, stripes, "no LVS database of kpex's run is given")
        try:
            positions = device_positions(lvsdb, cell)
        except PexError as error:
            raise _differ(cell, stripes, str(error)) from None
        sizes = match_stripes(cell, [lines[i].split()[0][1:] for i in calls], stripes, positions)

    for i, size in zip(calls, sizes):
        head, _, values = _call(lines[i])
        if values != {"m": "1"}:
            given = " ".join(f"{k}={v}" for k, v in values.items()) or "no parameter"
            raise PexError(f"kpex's line {lines[i].strip()!r} of {cell} gives {given}, where m=1 alone is expected")
        lines[i] = " ".join(head) + f" area={size.area:.10g} perimeter={size.perimeter:.10g}"
    return "\n".join(lines) + "\n"


def check_sized(text: str) -> list[str]:
    """The ESD classes called, after checking that each call gives area and perimeter and no m."""
    called = []
    for line in text.splitlines():
        found = _call(line)
        if not found:
            continue
        _, kind, values = found
        if "m" in values:
            raise PexError(f"the call {line.strip()!r} gives m, which the project's subcircuits do not take")
        for key in ("area", "perimeter"):
            if key not in values:
                raise PexError(f"the call {line.strip()!r} gives no {key}")
            try:
                value = float(values[key])
            except ValueError:
                raise PexError(f"the call {line.strip()!r} gives {key} = {values[key]!r}, not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise PexError(f"the call {line.strip()!r} gives {key} = {values[key]}, not a positive size")
        if kind not in called:
            called.append(kind)
    return called


# -- ESD diodes' subcircuits ---------------------------------------------------

def model_block(models: str, name: str) -> str:
    """The lines of .subckt name in the models library, as written, after checking its ports and sizes."""
    if not os.path.isfile(models):
        raise PexError(f"there is no models library {models}")
    with open(models, encoding="utf-8", errors="replace") as stream:
        lines = stream.read().splitlines()
    starts = [i for i, line in enumerate(lines) if [w.lower() for w in line.split()[:1]] == [".subckt"]
              and line.split()[1:2] == [name]]
    if not starts:
        raise PexError(f"{models} has no .subckt {name}")
    start = starts[0]
    block = []
    for line in lines[start:]:
        words = line.split()
        if block and words and words[0].lower() == ".subckt":
            break
        block.append(line)
        if words and words[0].lower() == ".ends":
            break
    if not block[-1].split() or block[-1].split()[0].lower() != ".ends":
        raise PexError(f"{models}: .subckt {name} has no .ends")

    # three terminals, area and perimeter, no m
    header = re.sub(r"\n\+", " ", "\n".join(block)).splitlines()[0].split()[2:]
    ports = [w for w in header if "=" not in w]
    keys = [w.split("=", 1)[0].lower() for w in header if "=" in w]
    if len(ports) != 3 or "area" not in keys or "perimeter" not in keys or "m" in keys:
        raise PexError(f"{models}: .subckt {name} takes {' '.join(header)}, where three terminals, area and "
                       f"perimeter and no m are expected")
    return "\n".join(block) + "\n"


def model_defaults(models: str, name: str) -> dict[str, str]:
    """The parameters of .subckt name in the models library, as written."""
    header = re.sub(r"\n\+", " ", model_block(models, name)).splitlines()[0].split()
    return dict(w.split("=", 1) for w in header if "=" in w)


def repository_path(path: str) -> str:
    """A path relative to the repository when it lies inside."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


def model_blocks(models: str, called: list[str]) -> str:
    """The subcircuits of the called ESD classes, each under a comment naming its source."""
    source = repository_path(models)
    return "".join(f"* {name} from {source}, which kpex has no model for\n{model_block(models, name)}"
                   for name in called)


def simulation_netlist(netlist: str, cell: str, ports: list[str], joined: tuple[str, ...] = (),
                       stripes: list[Stripe] | None = None, models: str = MODELS,
                       lvsdb: str | None = None, gds: str | None = None) -> tuple[str, Summary]:
    """kpex's netlist with the schematic's ports, sized ESD calls and their subcircuits."""
    text, summary = restrict_ports(netlist, cell, ports, joined)
    if gds:
        text = spiral_model(text, cell, gds)
    text = size_calls(text, cell, stripes or [], lvsdb)
    text += model_blocks(models, check_sized(text))
    check_post_layout(text)
    summary.stripes = [s.size for s in stripes or []]
    return text, summary


# -- Wiring capacitance --------------------------------------------------------

# The issue asks that kpex's netlist hold at least the wiring capacitance that Magic's flat extraction
# of the same cell finds. Both sums take every capacitor of the file, whichever subcircuit holds it.

def capacitance_ff(netlist: str) -> float:
    """The sum in fF of a SPICE netlist's capacitors."""
    text = re.sub(r"\n\+", " ", netlist)
    total = 0.0
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            total += capacitor_ff(words)
            count += 1
    if count == 0:
        raise PexError("the netlist holds no capacitor")
    return total


def wiring_ratio(extracted: str, reference: str) -> float:
    """An extracted netlist's capacitance over a reference netlist's."""
    total = capacitance_ff(extracted)
    base = capacitance_ff(reference)
    if base <= 0.0:
        raise PexError(f"the reference netlist's capacitors sum to {base:g} fF, which cannot scale a ratio")
    return total / base


# -- Run -----------------------------------------------------------------------

def extract(kpex: str, gds: str, schematic: str, cell: str, work: str, out: str,
            joined: tuple[str, ...] = (), models: str = MODELS) -> Summary:
    tech.require_name("cell", cell)

    # inputs and the output's folder before kpex's run of many seconds
    check_output(out)
    for path in (gds, schematic):
        if not os.path.isfile(path):
            raise PexError(f"there is no file {path}")
    with open(schematic, encoding="utf-8", errors="replace") as stream:
        source = stream.read()
    ports = subckt_ports(source, cell)
    inner = [n for n in labels(gds, cell) if n not in ports]
    stripes = esd_stripes(gds, cell)

    # kpex in its own run folder
    os.makedirs(work, exist_ok=True)
    probe = os.path.join(work, f"{cell}.probe.spice")
    write_text(probe, probe_schematic(source, cell, inner))
    netlist = os.path.join(work, f"{cell}.kpex.spice")

    # kpex's run folder is named by the GDS file and the cell. A database left by an earlier run must not
    # place this run's diodes.
    lvsdb = os.path.join(work, f"{os.path.splitext(os.path.basename(gds))[0]}__{cell}", f"{cell}.lvsdb.gz")
    for old in (netlist, lvsdb):
        if os.path.exists(old):
            os.unlink(old)
    command = [kpex, "extract", *KPEX_ARGS, "--gds", gds, "--cell", cell, "--schematic", probe,
               "--out-dir", work, "--out-netlist", netlist]
    log = os.path.join(work, "kpex.txt")
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except FileNotFoundError:
            raise PexError(f"kpex is not installed at {kpex}; make setup-kpex makes it") from None
        except OSError as error:
            raise PexError(f"kpex at {kpex} cannot run ({error.strerror or error})") from None
        except subprocess.TimeoutExpired:
            raise PexError(f"kpex did not finish {cell} in {TIMEOUT} s; its log is {log}") from None
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise PexError(f"kpex failed on {cell} (exit {result.returncode}); its log is {log}")

    # the netlist with the schematic's ports, sized ESD diodes and their subcircuits
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        text, summary = simulation_netlist(stream.read(), cell, ports, joined, stripes, models, lvsdb, gds)
    header = (f"* {cell}: klayout-pex {' '.join(KPEX_ARGS)}, written by python -m arnside.pex\n"
              f"* inner labelled nets: {' '.join(inner) or 'none'}\n")
    if stripes:
        header += f"* ESD diodes sized by their cathode stripes in the GDS, {sizes_found(summary.stripes)}\n"
    write_text(out, header + text)
    return summary


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.pex",
                                      description="Extracts a cell with klayout-pex into a simulation netlist.")
    command.add_argument("cell", metavar="CELL")
    command.add_argument("gds", metavar="GDS")
    command.add_argument("schematic", metavar="SCHEMATIC", help="the cell's schematic netlist")
    command.add_argument("out", metavar="OUT", help="the netlist to write")
    command.add_argument("--kpex", default="build/venv312/bin/kpex")
    command.add_argument("--work", default=None, help="run folder (default build/pex/CELL)")
    command.add_argument("--joined", metavar="PORT", action="append", default=[],
                         help="a port drawn in labelled pieces that the level above joins (signoff's joined)")
    command.add_argument("--models", default=MODELS, help="the ESD diodes' subcircuits (default models/esd.lib)")
    args = command.parse_args(argv)
    work = args.work or os.path.join("build", "pex", args.cell)
    try:
        summary = extract(args.kpex, args.gds, args.schematic, args.cell, work, args.out, tuple(args.joined),
                          args.models)
    except (PexError, tech.RuleError, OutputPathError) as error:
        print(f"arnside.pex: {args.cell}: {error}", file=sys.stderr)
        return 1
    for name in summary.joined:
        print(f"arnside.pex: {args.cell}: note: the layout joins the nets {name.replace('|', ' and ')}",
              file=sys.stderr)
    for piece in summary.pieces:
        print(f"arnside.pex: {args.cell}: the further piece {piece} of a joined port is joined to "
              f"{piece.split('$')[0]}")
    if summary.stripes:
        print(f"arnside.pex: {args.cell}: ESD diodes sized by their cathode stripes, {sizes_found(summary.stripes)}")
    kinds = ", ".join(f"{n} {k}" for k, n in sorted(summary.devices.items()))
    print(f"arnside.pex: {args.cell}: {kinds}; wiring {summary.wiring_ff:.2f} fF in "
          f"{summary.resistors} resistors' network -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
