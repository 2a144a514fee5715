# ==============================================================================
# schematic.py
# Writes xschem views of switch FETs and ESD strings.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys

from arnside import netlist, pex, tech
from arnside.draw import esd, swfet
from arnside.draw.common import OutputPathError, check_output, write_text

# Every device of the layout stands here with the layout's own values, from the device list that
# arnside.netlist reads off the floor plan, so the netlist and the GDS come from one set of parameters.

HEADER   = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
STEP     = 200                                       # xschem units between devices
MOS_PINS = ((20, -30), (-20, 0), (20, 30), (20, 0))  # D G S B ends of the kit's sg13_lv_nmos symbol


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


def _label(net: str, x: float, y: float, k: int, flip: bool = False) -> str:
    return f"C {{lab_pin.sym}} {x:g} {y:g} 0 {1 if flip else 0} {{name=l{k} sig_type=std_logic lab={net}}}\n"


def swfet_schematic(name: str, cells: int, nf: int, wf: float, rows: int) -> str:
    p = swfet.check_params(cells, nf, wf, rows)
    lines = [HEADER, _banner(f"{name}.sch", f"Switch FET, {cells} cells of {nf} x {wf:g} um, generated.", -200, -400)]
    lines.append("T {Written by python -m arnside.schematic from the floor plan that draws the layout.} "
                 "-200 -250 0 0 0.2 0.2 {}\n")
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
    line = (f"C {{{ESD_SYMBOL}}} {x} {y} 0 0 {{name={device.name}\nmodel={device.model}\nspiceprefix=X\n"
            f"area={value['area']}\nperimeter={value['perimeter']}\n}}\n")
    return line, [(x + dx, y + dy, dx < 0) for dx, dy in ESD_PINS]


def devices_schematic(name: str, about: str, ports: tuple[tuple[str, str], ...],
                      devices: list[netlist.Device]) -> str:
    """A schematic of the devices, one column per group: the diode or FET, its box, its string."""
    lines = [HEADER, _banner(f"{name}.sch", about, -200, -400)]
    lines.append("T {Written by python -m arnside.schematic from the floor plan that draws the layout.} "
                 "-200 -250 0 0 0.2 0.2 {}\n")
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


def esd_schematic(name: str, test: bool, k: int, perimeter: float) -> str:
    p = esd.check_params(k, perimeter)
    if test:
        about = f"ESD test structure, the string and a {esd.TEST_NF} x {esd.TEST_WF:g} um series cell, generated."
        return devices_schematic(name, about, netlist.ESD_TEST_PORTS, netlist.esd_test_devices(p))
    about = f"ESD string, two stacks of {p.k} diodes of {p.drawn_perimeter:g} um, generated."
    return devices_schematic(name, about, netlist.ESD_PORTS, netlist.esd_devices(p))


def esd_views(name: str) -> tuple[str, str]:
    """The schematic and symbol of a named ESD cell."""
    test = ESD_CELLS[name][0]
    ports = netlist.ESD_TEST_PORTS if test else netlist.ESD_PORTS
    about = "ESD test structure symbol, generated." if test else "ESD string symbol, generated."
    return esd_schematic(name, *ESD_CELLS[name]), ports_symbol(name, about, ports)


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


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(
        prog="python -m arnside.schematic",
        description="Writes CELL.sch and CELL.sym of a named switch FET or ESD cell into a folder, "
                    "and for an ESD cell its diode's symbol idiodevss_2kv.sym.")
    command.add_argument("cell", metavar="CELL", help=", ".join([*CELLS, *ESD_CELLS]))
    command.add_argument("folder", metavar="FOLDER")
    args = command.parse_args(argv)
    try:
        tech.require_name("cell", args.cell)
        views: dict[str, str] = {}
        if args.cell in CELLS:
            views[f"{args.cell}.sym"] = swfet_symbol(args.cell)
            views[f"{args.cell}.sch"] = swfet_schematic(args.cell, *CELLS[args.cell])
        elif args.cell in ESD_CELLS:
            text, symbol = esd_views(args.cell)
            views[ESD_SYMBOL] = esd_symbol()
            views[f"{args.cell}.sym"] = symbol
            views[f"{args.cell}.sch"] = text
        else:
            raise tech.RuleError(f"unknown cell {args.cell!r}, known cells are {', '.join([*CELLS, *ESD_CELLS])}")
        paths = {os.path.join(args.folder, file): text for file, text in views.items()}
        for path in paths:
            check_output(path)
        for path, text in paths.items():
            write_text(path, text)
    except (tech.RuleError, OutputPathError, pex.PexError) as error:
        print(f"arnside.schematic: {args.cell}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"arnside.schematic: {args.cell}: could not write ({error.strerror or error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
