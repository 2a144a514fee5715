# ==============================================================================
# schematic.py
# Writes xschem views of the generators' cells.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys

from arnside import netlist, pex, tech
from arnside.draw import cmim, esd, fet, ind, swfet
from arnside.draw.common import OutputPathError, WriteError, check_folder, write_texts

# Every device of the layout stands here with the layout's own values, from the device list that
# arnside.netlist reads off the floor plan, so the netlist and the GDS come from one set of parameters.

HEADER       = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
STEP         = 200                                       # xschem units between devices
MOS_PINS     = ((20, -30), (-20, 0), (20, 30), (20, 0))  # D G S B ends of the kit's sg13_lv_nmos symbol
CMIM_PINS    = ((0, -30), (0, 30))                       # top and bottom plate ends of the kit's cap_cmim
L_NAMED      = 0.13                                      # um, the gate length of every named cell

COMMAND      = "python -m arnside.schematic"             # the writer the named cells' views credit

EXIT_REFUSED = 2                                         # arnside.build's statuses
EXIT_FAILED  = 1


# -- Parameters of the named cells ---------------------------------------------

CELLS: dict[str, tuple[int, int, float, int]] = {
    "swfet_4": (4, 12, 2.0, 4),
    "swfet_8": (8, 12, 2.0, 8),
    "swfet_1": (1, 12, 2.0, 1),
    "swfet_2_3x2": (2, 3, 2.0, 2),
}


# -- Schematic -----------------------------------------------------------------

def _banner(name: str, about: str, x: int, y: int, hidden: bool = False) -> str:
    rule = "=" * 80
    attrs = "{hide=instance}" if hidden else "{}"
    return f"T {{{rule}\n{name}\n{about}\n{rule}}} {x} {y} 0 0 0.3 0.3 {attrs}\n"


def _credit(by: str) -> str:
    return f"T {{Written by {by} from the floor plan that draws the layout.}} -200 -250 0 0 0.2 0.2 {{}}\n"


def _label(net: str, x: float, y: float, k: int, flip: bool = False) -> str:
    return f"C {{lab_pin.sym}} {x:g} {y:g} 0 {1 if flip else 0} {{name=l{k} sig_type=std_logic lab={net}}}\n"


def swfet_schematic(name: str, cells: int, nf: int, wf: float, rows: int, l: float = L_NAMED,
                    by: str = COMMAND) -> str:
    p = swfet.check_params(cells, nf, wf, rows, l)
    length = "" if l == L_NAMED else f", L = {l:g} um"
    lines = [HEADER, _banner(f"{name}.sch", f"Switch FET, {cells} cells of {nf} x {wf:g} um{length}, generated.",
                             -200, -400)]
    lines.append(_credit(by))
    labels = 0

    # ports
    for i, (port, way) in enumerate(netlist.SWFET_PORTS):
        symbol = "ipin.sym" if way == "I" else "iopin.sym"
        lines.append(f"C {{{symbol}}} {-200} {i * 40} 0 0 {{name=p{i + 1} lab={port}}}\n")

    # One column per group, the FET or isolation box at the top, string segments below.
    columns: dict[str, int] = {}
    segments: dict[str, int] = {}
    for device in netlist.swfet_devices(p):
        x = columns.setdefault(device.group, len(columns)) * STEP
        value = dict(device.values)
        if device.model == netlist.MOS:
            lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} 0 0 0 {{name={device.name}\nl={value['l']}\n"
                         f"w={value['w']}\nng={value['ng']}\nm={value['m']}\nmodel={device.model}\nspiceprefix=X\n}}\n")
            places = [(x + dx, dy, dx < 0) for dx, dy in MOS_PINS]
        elif device.model == netlist.RPPD:
            y = 200 + segments.setdefault(device.group, 0) * 80
            segments[device.group] += 1
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={device.name}\nw={value['w']}\n"
                         f"l={value['l']}\nmodel={device.model}\nbody={device.nets[2]}\nspiceprefix=X\n"
                         f"b={value['b']}\nm={value['m']}\n}}\n")
            places = [(x, y - 30, False), (x, y + 30, False)]
        else:
            lines.append(f"C {{sg13g2_pr/isolbox.sym}} {x} 0 0 0 {{name={device.name}\nmodel={device.model}\n"
                         f"l={value['l']}\nw={value['w']}\nspiceprefix=X\n}}\n")
            places = [(x, -60, False), (x, 0, False), (x, 60, False)]
        for net, (x_pin, y_pin, flip) in zip(device.nets, places):
            labels += 1
            lines.append(_label(net, x_pin, y_pin, labels, flip))
    return "".join(lines)


# -- Symbol --------------------------------------------------------------------

def swfet_symbol(name: str) -> str:
    return (
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\n"
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
        "L 4 -60 -60 60 -60 {}\nL 4 60 -60 60 60 {}\nL 4 60 60 -60 60 {}\nL 4 -60 60 -60 -60 {}\n"
        "L 4 0 -80 0 -60 {}\nL 4 0 60 0 80 {}\nL 4 -80 0 -60 0 {}\nL 4 60 -20 80 -20 {}\nL 4 60 20 80 20 {}\n"
        "B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}\n"
        "B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}\n"
        "B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}\n"
        "B 5 77.5 -22.5 82.5 -17.5 {name=VDD dir=inout}\n"
        "B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}\n"
        "T {@symname} -45 -10 0 0 0.2 0.2 {}\nT {@name} 65 -60 0 0 0.2 0.2 {}\n"
        "T {D} 5 -75 0 0 0.15 0.15 {}\nT {S} 5 65 0 0 0.15 0.15 {}\nT {G} -75 -15 0 0 0.15 0.15 {}\n"
        "T {VDD} 40 -35 0 0 0.15 0.15 {}\nT {VSS} 40 5 0 0 0.15 0.15 {}\n"
        + _banner(f"{name}.sym", "Switch FET symbol, generated.", -60, -180, hidden=True)
    )


# -- ESD string ----------------------------------------------------------------

# cell: the test structure or not, k, perimeter
ESD_CELLS: dict[str, tuple[bool, int, float]] = {
    "esd_ant":  (False, 4, 58.3),
    "esd_test": (True,  4, 58.3),
}

ESD_SYMBOL   = "idiodevss_2kv.sym"                   # the project's, pins in the kit deck's order
ESD_PINS     = ((-30, 0), (0, 30), (0, -30))         # nwell, anode, cathode ends of ESD_SYMBOL
ISOLBOX_PINS = ((0, -60), (0, 0), (0, 60))          # isosub, nwell, sub! ends of the kit's isolbox
SPIRAL_PINS  = ((0, -30), (0, 30), (30, 0))          # LA, LB, SUB ends of SPIRAL_SYMBOL


def _part(device: netlist.Device, x: int, y: int) -> tuple[str, list[tuple[int, int, bool]]]:
    """One device's xschem line and the ends of its pins, in the device's net order."""
    value = dict(device.values)
    if device.model == netlist.MOS:
        line = (f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={device.name}\nl={value['l']}\n"
                f"w={value['w']}\nng={value['ng']}\nm={value['m']}\nmodel={device.model}\nspiceprefix=X\n}}\n")
        return line, [(x + dx, y + dy, dx < 0) for dx, dy in MOS_PINS]
    if device.model == netlist.RPPD:
        line = (f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={device.name}\nw={value['w']}\n"
                f"l={value['l']}\nmodel={device.model}\nbody={device.nets[2]}\nspiceprefix=X\n"
                f"b={value['b']}\nm={value['m']}\n}}\n")
        return line, [(x, y - 30, False), (x, y + 30, False)]
    if device.model == netlist.ISOLBOX:
        line = (f"C {{sg13g2_pr/isolbox.sym}} {x} {y} 0 0 {{name={device.name}\nmodel={device.model}\n"
                f"l={value['l']}\nw={value['w']}\nspiceprefix=X\n}}\n")
        return line, [(x + dx, y + dy, False) for dx, dy in ISOLBOX_PINS]
    if device.model == netlist.CMIM:
        line = (f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={device.name}\nmodel={device.model}\n"
                f"w={value['w']}\nl={value['l']}\nm={value['m']}\nspiceprefix=X\n}}\n")
        return line, [(x + dx, y + dy, False) for dx, dy in CMIM_PINS]
    if device.model == netlist.ESD:
        line = (f"C {{{ESD_SYMBOL}}} {x} {y} 0 0 {{name={device.name}\nmodel={device.model}\nspiceprefix=X\n"
                f"area={value['area']}\nperimeter={value['perimeter']}\n}}\n")
        return line, [(x + dx, y + dy, dx < 0) for dx, dy in ESD_PINS]
    if device.model == netlist.SPIRAL:
        line = (f"C {{{SPIRAL_SYMBOL}}} {x} {y} 0 0 {{name={device.name}\nmodel={device.model}\nspiceprefix=X\n"
                f"w={value['w']}\ns={value['s']}\nd={value['d']}\nnr_r={value['nr_r']}\n}}\n")
        return line, [(x + dx, y + dy, dx < 0) for dx, dy in SPIRAL_PINS]
    raise ValueError(f"device {device.name} is a {device.model}, which has no xschem symbol here")


def devices_schematic(name: str, about: str, ports: tuple[tuple[str, str], ...],
                      devices: list[netlist.Device], by: str = COMMAND) -> str:
    """A schematic of the devices, one column per group: the diode or FET, its box, its string."""
    lines = [HEADER, _banner(f"{name}.sch", about, -200, -400), _credit(by)]
    for i, (port, way) in enumerate(ports):
        symbol = "ipin.sym" if way == "I" else "iopin.sym"
        lines.append(f"C {{{symbol}}} {-200} {i * 40} 0 0 {{name=p{i + 1} lab={port}}}\n")

    columns: dict[str, int] = {}
    segments: dict[str, int] = {}
    labels = 0
    for device in devices:
        x = columns.setdefault(device.group, len(columns)) * STEP
        if device.model == netlist.RPPD:
            y = 400 + segments.setdefault(device.group, 0) * 80
            segments[device.group] += 1
        elif device.model == netlist.ISOLBOX:
            y = 200
        else:
            y = 0
        line, places = _part(device, x, y)
        lines.append(line)
        for net, (x_pin, y_pin, flip) in zip(device.nets, places):
            labels += 1
            lines.append(_label(net, x_pin, y_pin, labels, flip))
    return "".join(lines)


def esd_schematic(name: str, test: bool, k: int, perimeter: float, by: str = COMMAND) -> str:
    p = esd.check_params(k, perimeter)
    if test:
        about = f"ESD test structure, the string and a {esd.TEST_NF} x {esd.TEST_WF:g} um series cell, generated."
        return devices_schematic(name, about, netlist.ESD_TEST_PORTS, netlist.esd_test_devices(p), by)
    about = f"ESD string, two stacks of {p.k} diodes of {p.drawn_perimeter:g} um, generated."
    return devices_schematic(name, about, netlist.ESD_PORTS, netlist.esd_devices(p), by)


def esd_views(name: str, test: bool, k: int, perimeter: float, by: str = COMMAND) -> dict[str, str]:
    """The schematic and symbol of an ESD cell, and the diode's symbol that the schematic places."""
    ports = netlist.ESD_TEST_PORTS if test else netlist.ESD_PORTS
    about = "ESD test structure symbol, generated." if test else "ESD string symbol, generated."
    return {ESD_SYMBOL:     esd_symbol(),
            f"{name}.sym":  ports_symbol(name, about, ports),
            f"{name}.sch":  esd_schematic(name, test, k, perimeter, by)}


# -- ESD diode symbol ----------------------------------------------------------

# xschem writes spice_sym_def once, after the top cell's .ends, as the subcircuit's definition, so the
# schematic's netlist carries the block of models/esd.lib. Braces and quotes in it are escaped.

def _escaped(text: str) -> str:
    for plain, escaped in (("\\", "\\\\"), ('"', '\\"'), ("{", "\\{"), ("}", "\\}")):
        text = text.replace(plain, escaped)
    return text


def esd_symbol(models: str = pex.MODELS) -> str:
    """The project's symbol of the kit deck's isolated ESD diode, its subcircuit from the models library."""
    block = pex.model_block(models, netlist.ESD)
    defaults = pex.model_defaults(models, netlist.ESD)
    definition = f"* {netlist.ESD} from {pex.repository_path(models)}\n{block}".rstrip("\n")
    return (
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\n"
        "K {type=subcircuit\n"
        "format=\"@spiceprefix@name @pinlist @model area=@area perimeter=@perimeter\"\n"
        f"template=\"name=D1\nmodel={netlist.ESD}\nspiceprefix=X\narea={defaults['area']}\n"
        f"perimeter={defaults['perimeter']}\n\"\n"
        f"spice_sym_def=\"{_escaped(definition)}\"\n}}\n"
        "V {}\nS {}\nE {}\n"
        "L 4 0 -30 0 -6 {}\nL 4 0 6 0 30 {}\nL 4 -12 -6 12 -6 {}\nL 4 -30 0 -22 0 {}\n"
        "L 4 -22 -22 22 -22 {}\nL 4 22 -22 22 22 {}\nL 4 22 22 -22 22 {}\nL 4 -22 22 -22 -22 {}\n"
        "B 5 -32.5 -2.5 -27.5 2.5 {name=nwell dir=inout sim_pinnumber=1}\n"
        "B 5 -2.5 27.5 2.5 32.5 {name=anode dir=inout sim_pinnumber=2}\n"
        "B 5 -2.5 -32.5 2.5 -27.5 {name=cathode dir=inout sim_pinnumber=3}\n"
        "P 4 4 0 -6 -12 6 12 6 0 -6 {fill=true}\n"
        "T {@name} 27 2.5 2 1 0.2 0.2 {}\nT {@model} 27 -12.5 2 1 0.2 0.2 {}\n"
        "T {area=@area} 27 22.5 2 1 0.2 0.2 {}\nT {perimeter=@perimeter} 27 37.5 2 1 0.2 0.2 {}\n"
        "T {nwell} -28 -12.5 0 1 0.15 0.15 {layer=7}\nT {anode} 4 30 0 1 0.15 0.15 {layer=7}\n"
        "T {cathode} 4 -42 0 1 0.15 0.15 {layer=7}\n"
        + _banner(ESD_SYMBOL, "The kit deck's isolated ESD diode, generated.", -60, -180, hidden=True)
    )


# -- Spiral inductor -----------------------------------------------------------

# The call of the kit's spiral device, inductor, with the values the kit's LVS deck measures. The kit's
# inductor.sym would add m=1, which the deck's device does not take. The model itself is no part of the
# netlist: the extracted netlist holds the drawn spiral's (arnside.pex), and a schematic bench includes
# the .lib that python -m arnside.indmodel writes.
SPIRAL_SYMBOL = "spiral_model.sym"


def spiral_symbol() -> str:
    return (
        "v {xschem version=3.4.6 file_version=1.2}\nG {}\n"
        "K {type=inductor\n"
        "format=\"@spiceprefix@name @pinlist @model w=@w s=@s d=@d nr_r=@nr_r\"\n"
        f"template=\"name=L1\nmodel={netlist.SPIRAL}\nspiceprefix=X\nw=8u\ns=2u\nd=60u\nnr_r=1\n\"\n}}\n"
        "V {}\nS {}\nE {}\n"
        "L 4 0 -30 0 -22.5 {}\nL 4 0 22.5 0 30 {}\nL 4 15 0 30 0 {}\nL 4 15 -22.5 15 22.5 {}\n"
        "A 4 0 15 7.5 90 180 {}\nA 4 0 0 7.5 90 180 {}\nA 4 0 -15 7.5 90 180 {}\n"
        "B 5 -2.5 -32.5 2.5 -27.5 {name=LA dir=inout sim_pinnumber=1}\n"
        "B 5 -2.5 27.5 2.5 32.5 {name=LB dir=inout sim_pinnumber=2}\n"
        "B 5 27.5 -2.5 32.5 2.5 {name=SUB dir=inout sim_pinnumber=3}\n"
        "T {@name} 20 -37.5 0 0 0.2 0.2 {}\nT {@model} 20 -25 0 0 0.2 0.2 {}\n"
        "T {w=@w s=@s} 20 7.5 0 0 0.2 0.2 {}\nT {d=@d nr_r=@nr_r} 20 20 0 0 0.2 0.2 {}\n"
        "T {LA} 4 -42 0 1 0.15 0.15 {layer=7}\nT {LB} 4 30 0 1 0.15 0.15 {layer=7}\n"
        "T {SUB} 24 -12.5 0 1 0.15 0.15 {layer=7}\n"
        + _banner(SPIRAL_SYMBOL, "A call of the kit's spiral device, generated.", -60, -180, hidden=True)
    )


def ind_views(name: str, turns: float, w: float, s: float, d: float, by: str = COMMAND) -> dict[str, str]:
    """The schematic and symbol of a spiral cell, and the model call's symbol that the schematic places."""
    p = ind.check_params(turns, w, s, d)
    about = f"Spiral inductor, {p.turns:g} turns of {p.w:g} um at {p.s:g} um, drawn d = {p.d:g} um, generated."
    ports = netlist.IND_PORTS
    return {SPIRAL_SYMBOL:  spiral_symbol(),
            f"{name}.sym":  ports_symbol(name, "Spiral inductor symbol, generated.", ports),
            f"{name}.sch":  devices_schematic(name, about, ports, netlist.ind_devices(p), by)}


def ports_symbol(name: str, about: str, ports: tuple[tuple[str, str], ...]) -> str:
    """A box with the ports down its left side, in subcircuit order."""
    height = 40 * len(ports) + 20
    lines = ["v {xschem version=3.4.6 file_version=1.2}\nG {}\n"
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n",
             f"L 4 -60 0 60 0 {{}}\nL 4 60 0 60 {height} {{}}\nL 4 60 {height} -60 {height} {{}}\n"
             f"L 4 -60 {height} -60 0 {{}}\n"]
    for i, (port, way) in enumerate(ports):
        y = 30 + 40 * i
        direction = "in" if way == "I" else "inout"
        lines.append(f"L 4 -80 {y} -60 {y} {{}}\nB 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir={direction}}}\n"
                     f"T {{{port}}} -55 {y - 7.5} 0 0 0.15 0.15 {{}}\n")
    lines.append(f"T {{@symname}} -45 {height + 10} 0 0 0.2 0.2 {{}}\nT {{@name}} 65 0 0 0 0.2 0.2 {{}}\n")
    lines.append(_banner(f"{name}.sym", about, -60, -140, hidden=True))
    return "".join(lines)


# -- Views of a cell -----------------------------------------------------------

def swfet_views(name: str, cells: int, nf: int, wf: float, rows: int, l: float = L_NAMED,
                by: str = COMMAND) -> dict[str, str]:
    return {f"{name}.sym": swfet_symbol(name),
            f"{name}.sch": swfet_schematic(name, cells, nf, wf, rows, l, by)}


def sw_unit_views(name: str, nf: int, wf: float, l: float = L_NAMED, by: str = COMMAND) -> dict[str, str]:
    fet.check_params(nf, wf, l)
    about = f"Switch unit cell, {nf} fingers of {wf:g} um, L = {l:g} um, generated."
    ports = netlist.SW_UNIT_PORTS
    return {f"{name}.sym": ports_symbol(name, "Switch unit cell symbol, generated.", ports),
            f"{name}.sch": devices_schematic(name, about, ports, netlist.sw_unit_devices(nf, wf, l), by)}


def rppd_views(name: str, r: float, w: float, nseg: int, by: str = COMMAND) -> dict[str, str]:
    devices = netlist.rppd_devices(r, w, nseg)
    about = f"rppd string, {r:g} Ohm in {nseg} segments of {w:g} um, generated."
    ports = netlist.RPPD_PORTS
    return {f"{name}.sym": ports_symbol(name, "rppd string symbol, generated.", ports),
            f"{name}.sch": devices_schematic(name, about, ports, devices, by)}


def cmim_views(name: str, c: float | None, w: float | None, l: float | None,
               by: str = COMMAND) -> dict[str, str]:
    side_w, side_l = cmim.plate(c, w, l)
    about = f"cap_cmim, {side_w:g} x {side_l:g} um of MIM, top plate at T, generated."
    devices = netlist.cmim_devices(c, w, l)
    ports = netlist.CMIM_PORTS
    return {f"{name}.sym": ports_symbol(name, "cap_cmim symbol, generated.", ports),
            f"{name}.sch": devices_schematic(name, about, ports, devices, by)}


def named_views(cell: str, sizing: str | None = None) -> dict[str, str]:
    """The views of a named switch FET, ESD or spiral cell or of a block, by file name."""
    tech.require_name("cell", cell)
    if cell in block_cells():
        from arnside.blocks import spdt
        return spdt.views(cell, sizing or spdt.SIZING)
    if sizing is not None:
        raise tech.RuleError(f"--sizing is for the blocks ({', '.join(block_cells())}), not for {cell}")
    if cell in CELLS:
        return swfet_views(cell, *CELLS[cell])
    if cell in ESD_CELLS:
        return esd_views(cell, *ESD_CELLS[cell])
    if cell in ind_cells():
        return ind_views(cell, *ind_cells()[cell])
    raise tech.RuleError(f"unknown cell {cell!r}, known cells are {', '.join(named_cells())}; "
                         f"python -m arnside.build writes the views of a generator's size")


def ind_cells() -> dict[str, tuple[float, float, float, float]]:
    """The spirals' geometries, from arnside.build's table."""
    # arnside.build imports this module, so its table is read at call time.
    from arnside import build
    return build.IND_CELLS


def block_cells() -> tuple[str, ...]:
    """The blocks, whose views follow a sizing file (arnside.blocks)."""
    # arnside.blocks.spdt imports arnside.build, which imports this module.
    from arnside.blocks import spdt
    return spdt.CELLS


def named_cells() -> list[str]:
    return [*CELLS, *ESD_CELLS, *ind_cells(), *block_cells()]


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(
        prog="python -m arnside.schematic",
        description="Writes CELL.sch and CELL.sym of a named switch FET, ESD or spiral cell into a folder that "
                    f"exists, for an ESD cell its diode's symbol {ESD_SYMBOL} and for a spiral the model call's "
                    f"symbol {SPIRAL_SYMBOL}. For a block, its views follow the sizing file, and the views of "
                    f"the sizes it places go to FOLDER/spdt, made if missing.",
        epilog=f"Exit status is 0 when written, {EXIT_REFUSED} for a refused input (cell name or folder) and "
               f"{EXIT_FAILED} for a failed write.")
    command.add_argument("cell", metavar="CELL", help=", ".join(named_cells()))
    command.add_argument("folder", metavar="FOLDER")
    command.add_argument("--sizing", metavar="FILE", default=None,
                         help="a block's sizing file (default design/spdt.sizing.json)")
    args = command.parse_args(argv)
    try:
        views = named_views(args.cell, args.sizing)

        # A block's sizes go to a folder beside its views, made once the sizes are read. Views of sizes
        # that it no longer places are removed once the new ones stand.
        if args.cell in block_cells():
            from arnside.blocks import spdt
            check_folder(args.folder)
            os.makedirs(os.path.join(args.folder, spdt.SUBDIR), exist_ok=True)
            write_texts(args.folder, views)
            for path in spdt.stale(args.folder, views):
                os.unlink(path)
        else:
            write_texts(args.folder, views)
    except (tech.RuleError, OutputPathError, pex.PexError) as error:
        print(f"arnside.schematic: {args.cell}: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except OSError as error:
        reason = str(error) if isinstance(error, WriteError) else f"could not write ({error.strerror or error})"
        print(f"arnside.schematic: {args.cell}: {reason}", file=sys.stderr)
        return EXIT_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
