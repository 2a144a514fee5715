# ==============================================================================
# spdt.py
# The SPDT's sizing reader, device list and xschem views.
# ==============================================================================
from __future__ import annotations

import json
import math
import numbers
import os
import re
from dataclasses import dataclass, replace

from arnside import build, netlist, pex, schematic, tech
from arnside.draw import esd, swfet

# The schematic (xschem/spdt.sch) and the assembled netlist (arnside.assemble) read the device list below,
# as the SPDT's layout will, and it reads design/spdt.sizing.json through load_sizing.

SIZING  = "design/spdt.sizing.json"
CELLS   = ("spdt", "spdt_noesd")
COMMON  = "COM"                                      # the switches' common node
SUBDIR  = "spdt"                                     # xschem/spdt holds the views of the sizes placed, alone

# ports in subcircuit order, with xschem's direction (B inout, I in)
PORTS   = (("TX", "B"), ("RX", "B"), ("ANT", "B"), ("VCTX", "I"), ("VCRX", "I"), ("VDD", "B"), ("VSS", "B"))

# the pairs' FETs, as sizing.py names them
PAIRS   = {"series": ("S_TX", "S_RX"),
           "shunt":  ("H_TX", "H_RX")}

class SizingError(tech.RuleError):
    """A sizing file that cannot give the SPDT's sizes, with the value and the rule."""


# -- Sizing file ---------------------------------------------------------------

@dataclass(frozen=True)
class Pair:
    fets:  tuple[str, str]
    cells: int
    nf:    int
    wf:    float


@dataclass(frozen=True)
class Sizing:
    path:      str
    series:    Pair
    shunt:     Pair
    esd_k:     int
    esd_perim: float
    spiral:    str
    bleed_ohm: float


def _section(path: str, data: dict, key: str) -> dict:
    if key not in data:
        raise SizingError(f"{path}: the key {key} is missing (the SPDT needs series, shunt, esd, spiral and bleed)")
    if not isinstance(data[key], dict):
        raise SizingError(f"{path}: {key} = {data[key]!r} is not a table of values")
    return data[key]


def _value(path: str, table: dict, section: str, key: str) -> object:
    if key not in table:
        raise SizingError(f"{path}: the key {section}.{key} is missing")
    return table[key]


def _whole(path: str, table: dict, section: str, key: str) -> int:
    value = _value(path, table, section, key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{path}: {section}.{key} = {value!r} is not a whole number")
    return value


def _real(path: str, table: dict, section: str, key: str) -> float:
    value = _value(path, table, section, key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SizingError(f"{path}: {section}.{key} = {value!r} is not a finite number")
    return float(value)


def _pair(path: str, data: dict, section: str) -> Pair:
    table = _section(path, data, section)
    fets = _value(path, table, section, "fets")
    if fets != list(PAIRS[section]):
        raise SizingError(f"{path}: {section}.fets = {json.dumps(fets)} is not {json.dumps(list(PAIRS[section]))}: "
                          f"the pair's FETs are equal, so one entry sizes both")
    cells, nf, wf = (_whole(path, table, section, "cells"), _whole(path, table, section, "nf"),
                     _real(path, table, section, "wf"))
    # The generator's own range, rows equal to cells. NF a multiple of 4 is the sizing's rule (arnside.sizing
    # refuses a file that breaks it); the views take any NF the generator draws, since a width fault plants NF 3.
    try:
        swfet.check_params(cells, nf, wf, cells, schematic.L_NAMED)
    except tech.RuleError as error:
        raise SizingError(f"{path}: {section}: {error}") from None
    return Pair(PAIRS[section], cells, nf, wf)


def load_sizing(path: str = SIZING) -> Sizing:
    """The sizes of the SPDT from its sizing file, each checked against its rule; other keys are left alone."""
    try:
        with open(path, encoding="utf-8") as stream:
            data = json.load(stream)
    except FileNotFoundError:
        raise SizingError(f"{path}: there is no sizing file (python -m arnside.sizing writes it)") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror or error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: the sizing file is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: the sizing file holds {type(data).__name__}, not a table of sections")

    series, shunt = _pair(path, data, "series"), _pair(path, data, "shunt")

    # ESD string
    table = _section(path, data, "esd")
    k, perimeter = _whole(path, table, "esd", "k"), _real(path, table, "esd", "perimeter")
    try:
        esd.check_params(k, perimeter)
    except tech.RuleError as error:
        raise SizingError(f"{path}: esd: {error}") from None

    # spiral, a named cell whose views and extraction exist
    table = _section(path, data, "spiral")
    cell = _value(path, table, "spiral", "cell")
    if not isinstance(cell, str):
        raise SizingError(f"{path}: spiral.cell = {cell!r} is not a cell name")
    if cell not in build.IND_CELLS:
        raise SizingError(f"{path}: spiral.cell = {cell!r} is not a named spiral ({', '.join(build.IND_CELLS)})")

    # bleeds
    table = _section(path, data, "bleed")
    ohm = _real(path, table, "bleed", "ohm")
    try:
        netlist.rppd_devices(ohm)
    except tech.RuleError as error:
        raise SizingError(f"{path}: bleed: {error}") from None
    return Sizing(path, series, shunt, k, float(perimeter), cell, ohm)


# -- Sizes of the cells --------------------------------------------------------

# Each FET and the string are the size route's cells (python -m arnside.build GENERATOR ...), named as it
# names them, and the spiral is a named cell. A bleed is the size route's rppd string of its own kind below.

def _swfet_words(cells: int, nf: int, wf: float) -> list[str]:
    return ["swfet", f"cells={cells}", f"nf={nf}", f"wf={wf!r}"]


def _rppd_words(ohm: float) -> list[str]:
    return ["rppd_string", f"r={ohm!r}"]


def size_words(s: Sizing) -> dict[str, list[str]]:
    """The size route's words of each part: series, shunt, esd and bleed."""
    return {"series": _swfet_words(s.series.cells, s.series.nf, s.series.wf),
            "shunt":  _swfet_words(s.shunt.cells, s.shunt.nf, s.shunt.wf),
            "esd":    ["esd", f"k={s.esd_k}", f"perimeter={s.esd_perim!r}"],
            "bleed":  _rppd_words(s.bleed_ohm)}


def sizes(s: Sizing, cell: str = "spdt") -> dict[str, build.Size]:
    """The size route's plan of each part that the block places."""
    check_cell(cell)
    return {part: build.size(words) for part, words in size_words(s).items()
            if not (part == "esd" and cell == "spdt_noesd")}


# -- Bleed ---------------------------------------------------------------------

# A bleed is the size route's rppd string with its segments' bulk on VSS, the substrate, in place of the
# lone string's sub!. A sub! that no port reaches floats at DC, and ngspice then finds no operating point.
BLEED_PORTS  = (("A", "B"), ("B", "B"), ("VSS", "B"))
BLEED_SUFFIX = "_vss"


def bleed_devices(size: build.Size) -> list[netlist.Device]:
    """The rppd string's segments with their bulk on VSS."""
    v = size.values
    found = netlist.rppd_devices(v["r"], v["w"], v["nseg"])
    if any(d.nets[2] != netlist.RPPD_BULK for d in found):
        raise ValueError(f"the rppd string's bulk is not {netlist.RPPD_BULK} throughout")
    return [replace(d, nets=(*d.nets[:2], "VSS")) for d in found]


def bleed_about(size: build.Size) -> str:
    v = size.values
    return f"rppd bleed, {v['r']:g} Ohm in {v['nseg']} segments, bulk on VSS"


def bleed_views(size: build.Size, by: str = schematic.COMMAND) -> dict[str, str]:
    name = size.name + BLEED_SUFFIX
    return {f"{name}.sym": schematic.ports_symbol(name, "rppd bleed symbol, generated.", BLEED_PORTS),
            f"{name}.sch": schematic.devices_schematic(name, f"{bleed_about(size)}, generated.", BLEED_PORTS,
                                                       bleed_devices(size), by)}


def bleed_netlist(size: build.Size) -> str:
    return netlist.subckt(size.name + BLEED_SUFFIX, f"{bleed_about(size)}.", BLEED_PORTS, bleed_devices(size))


# -- Device list ---------------------------------------------------------------

# The ports of each part's cell, from arnside.netlist, by the Device's group.
PART_PORTS = {"series": netlist.SWFET_PORTS, "shunt": netlist.SWFET_PORTS, "esd": netlist.ESD_PORTS,
              "spiral": netlist.IND_PORTS, "bleed": BLEED_PORTS}

# instance, part, nets by port; the series FETs have D, the smaller capacitance to VSS, at COM
LIST = (
    ("S_TX",    "series", {"D": COMMON, "S": "TX",  "G": "VCTX", "VDD": "VDD", "VSS": "VSS"}),
    ("S_RX",    "series", {"D": COMMON, "S": "RX",  "G": "VCRX", "VDD": "VDD", "VSS": "VSS"}),
    ("H_TX",    "shunt",  {"D": "TX",   "S": "VSS", "G": "VCRX", "VDD": "VDD", "VSS": "VSS"}),
    ("H_RX",    "shunt",  {"D": "RX",   "S": "VSS", "G": "VCTX", "VDD": "VDD", "VSS": "VSS"}),
    ("ESD",     "esd",    {"ANT": "ANT", "VSS": "VSS", "VDD": "VDD"}),
    ("L1",      "spiral", {"A": "ANT",  "B": COMMON, "VSS": "VSS"}),
    ("RB_TX",   "bleed",  {"A": "TX",   "B": "VSS", "VSS": "VSS"}),
    ("RB_RX",   "bleed",  {"A": "RX",   "B": "VSS", "VSS": "VSS"}),
    ("RB_ANT",  "bleed",  {"A": "ANT",  "B": "VSS", "VSS": "VSS"}),
)


def names(s: Sizing, cell: str = "spdt") -> dict[str, str]:
    """The cell name of each part that the block places."""
    found = {part: size.name for part, size in sizes(s, cell).items()} | {"spiral": s.spiral}
    found["bleed"] += BLEED_SUFFIX
    return found


def check_cell(cell: str) -> str:
    if cell not in CELLS:
        raise tech.RuleError(f"unknown block {cell!r}, the blocks are {', '.join(CELLS)}")
    return cell


def devices(s: Sizing, cell: str = "spdt") -> list[netlist.Device]:
    """The SPDT's instances, each a cell of the project with its nets in that cell's port order."""
    check_cell(cell)
    cells = names(s, cell)
    found = []
    for name, part, nets in LIST:
        if part == "esd" and cell == "spdt_noesd":
            continue
        ports = [port for port, _ in PART_PORTS[part]]
        if sorted(nets) != sorted(ports):
            raise ValueError(f"{name}'s nets {sorted(nets)} are not the ports of its cell {ports}")
        found.append(netlist.Device(name, cells[part], tuple(nets[port] for port in ports), (), part))
    return found


def about(cell: str) -> str:
    check_cell(cell)
    return "TX/RX SPDT with its ESD string" if cell == "spdt" else "TX/RX SPDT without its ESD string"


def subckt(cell: str, instances: list[netlist.Device]) -> list[str]:
    """The block's .subckt lines, one call per instance, as xschem writes them."""
    lines = [f".subckt {cell} {' '.join(port for port, _ in PORTS)}",
             f"*.PININFO {' '.join(f'{port}:{way}' for port, way in PORTS)}"]
    lines += [f"X{d.name} {' '.join(d.nets)} {d.model}" for d in instances]
    return lines + [".ends"]


# -- xschem views --------------------------------------------------------------

COLUMN = 400                                         # xschem units between instances
PIN    = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.MULTILINE)


def pin_ends(symbol: str) -> list[tuple[str, float, float]]:
    """Each pin of a symbol with the centre of its box, in the symbol's (the subcircuit's) order."""
    found = []
    for m in PIN.finditer(symbol):
        x0, y0, x1, y1 = map(float, m.groups()[:4])
        found.append((m[5], (x0 + x1) / 2, (y0 + y1) / 2))
    return found


def cell_views(s: Sizing, by: str = schematic.COMMAND) -> dict[str, str]:
    """The views of the sizes that either block places, by file name in xschem/spdt."""
    views: dict[str, str] = {}
    for part, size in sizes(s).items():
        v = size.values
        if part in ("series", "shunt"):
            views.update(schematic.swfet_views(size.name, v["cells"], v["nf"], v["wf"], v["rows"], v["l"], by))
        elif part == "esd":
            # the diode's symbol stands once, in xschem/, held there by the named cells' test
            written = schematic.esd_views(size.name, False, v["k"], v["perimeter"], by)
            views.update({file: text for file, text in written.items() if file != schematic.ESD_SYMBOL})
        else:
            views.update(bleed_views(size, by))
    return views


def symbols(s: Sizing, cell: str) -> dict[str, tuple[str, str]]:
    """Each placed cell's symbol reference and text."""
    found = {}
    placed = cell_views(s)
    for part, name in names(s, cell).items():
        if part != "spiral":
            found[name] = (f"{SUBDIR}/{name}.sym", placed[f"{name}.sym"])
    spiral = schematic.ind_views(s.spiral, *build.IND_CELLS[s.spiral])
    found[s.spiral] = (f"{s.spiral}.sym", spiral[f"{s.spiral}.sym"])
    return found


def block_schematic(s: Sizing, cell: str, by: str = schematic.COMMAND) -> str:
    """The block's schematic: its ports, then one column per instance, a label on each pin."""
    source = pex.repository_path(s.path)
    lines = [schematic.HEADER, schematic._banner(f"{cell}.sch", f"{about(cell)}, generated.", -400, -400),
             f"T {{Written by {by} {cell} from {source} through arnside.blocks.spdt's device list.}} "
             f"-400 -250 0 0 0.2 0.2 {{}}\n"]
    for i, (port, way) in enumerate(PORTS):
        pin = "ipin.sym" if way == "I" else "iopin.sym"
        lines.append(f"C {{{pin}}} -400 {i * 40} 0 0 {{name=p{i + 1} lab={port}}}\n")

    # instances, each pin's label from the symbol's own pin order
    placed = symbols(s, cell)
    labels = 0
    for column, device in enumerate(devices(s, cell)):
        reference, text = placed[device.model]
        ends = pin_ends(text)
        ports = [port for port, _ in PART_PORTS[device.group]]
        if [name for name, _, _ in ends] != ports:
            raise ValueError(f"the symbol {reference} has the pins {[n for n, _, _ in ends]}, not {ports}")
        x = column * COLUMN
        lines.append(f"C {{{reference}}} {x} 0 0 0 {{name=X{device.name}}}\n")
        for net, (_, dx, dy) in zip(device.nets, ends):
            labels += 1
            lines.append(schematic._label(net, x + dx, dy, labels, dx < 0))
    return "".join(lines)


def views(cell: str, path: str = SIZING, by: str = schematic.COMMAND) -> dict[str, str]:
    """The block's schematic and symbol, and under spdt/ the views of the sizes it places, by file name."""
    check_cell(cell)
    s = load_sizing(path)
    texts = {f"{cell}.sym": schematic.ports_symbol(cell, f"{about(cell)}, symbol, generated.", PORTS),
             f"{cell}.sch": block_schematic(s, cell, by)}
    texts.update({f"{SUBDIR}/{file}": text for file, text in cell_views(s, by).items()})
    return texts


def stale(folder: str, views: dict[str, str]) -> list[str]:
    """Views in FOLDER/spdt that the sizes no longer place, which the writer removes."""
    below = os.path.join(folder, SUBDIR)
    if not os.path.isdir(below):
        return []
    return sorted(os.path.join(below, file) for file in os.listdir(below)
                  if file.endswith((".sch", ".sym")) and f"{SUBDIR}/{file}" not in views)
