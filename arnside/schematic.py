# ==============================================================================
# schematic.py
# Writes the xschem schematic and symbol of a switch FET.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys

from arnside import tech
from arnside.draw import swfet
from arnside.draw.common import OutputPathError, check_output, write_text

# Every device of the layout stands here with the layout's own values, read from the same floor plan, so
# the netlist and the GDS come from one set of parameters.

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PORTS  = ("D", "S", "G", "VDD", "VSS")
STEP   = 200                                         # xschem units between devices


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


def _string(lines: list[str], labels: list[int], name: str, a: str, b: str, nseg: int, l_um: float,
            x: int, y: int) -> None:
    """nseg rppd segments in series from net a to net b, in a column at x."""
    nodes = [a] + [f"{name}_{i}" for i in range(1, nseg)] + [b]
    for i in range(nseg):
        yi = y + i * 80
        lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {yi} 0 0 {{name=X{name}{i}\nw=0.5e-6\nl={l_um:g}e-6\n"
                     f"model=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1\n}}\n")
        for net, dy in ((nodes[i], -30), (nodes[i + 1], 30)):
            labels[0] += 1
            lines.append(_label(net, x, yi + dy, labels[0]))


def swfet_schematic(name: str, cells: int, nf: int, wf: float, rows: int) -> str:
    p = swfet.check_params(cells, nf, wf, rows)
    f = swfet.Floor(p)
    lines = [HEADER, _banner(f"{name}.sch", f"Switch FET, {cells} cells of {nf} x {wf:g} um, generated.", -200, -400)]
    lines.append("T {Written by python -m arnside.schematic from the floor plan that draws the layout.} "
                 "-200 -250 0 0 0.2 0.2 {}\n")
    labels = [0]

    # ports
    for i, port in enumerate(PORTS):
        symbol = "ipin.sym" if port == "G" else "iopin.sym"
        lines.append(f"C {{{symbol}}} {-200} {i * 40} 0 0 {{name=p{i + 1} lab={port}}}\n")

    # unit cells, each through its gate resistor
    for k in range(p.cells):
        x = k * STEP
        lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} 0 0 0 {{name=M{k}\nl={p.l:g}u\nw={p.nf * p.wf:g}u\n"
                     f"ng={p.nf}\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n}}\n")
        for net, dx, dy in (("D", 20, -30), (swfet.gate_net(k), -20, 0), ("S", 20, 30), ("body", 20, 0)):
            labels[0] += 1
            lines.append(_label(net, x + dx, dy, labels[0], flip=dx < 0))
        _string(lines, labels, f"Rg{k}", swfet.gate_net(k), "G", swfet.GATE_NSEG, f.gate_l, x, 200)

    # body and NWell resistors
    x = p.cells * STEP
    _string(lines, labels, "Rb", "body", "VSS", swfet.BODY_NSEG, f.body_l, x, 200)
    _string(lines, labels, "Rn", "nwell", "VDD", swfet.NWELL_NSEG, f.nwell_l, x + STEP, 200)

    # isolation box: isolated p-well, NWell, substrate
    l_um, w_um = f.isolbox
    x = p.cells * STEP + 2 * STEP
    lines.append(f"C {{sg13g2_pr/isolbox.sym}} {x} 0 0 0 {{name=D1\nmodel=isolbox\nl={l_um:g}u\nw={w_um:g}u\n"
                 f"spiceprefix=X\n}}\n")
    for net, dy in (("body", -60), ("nwell", 0), ("VSS", 60)):
        labels[0] += 1
        lines.append(_label(net, x, dy, labels[0]))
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


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.schematic",
                                      description="Writes CELL.sch and CELL.sym of a named switch FET into a folder.")
    command.add_argument("cell", metavar="CELL", help=", ".join(CELLS))
    command.add_argument("folder", metavar="FOLDER")
    args = command.parse_args(argv)
    try:
        tech.require_name("cell", args.cell)
        if args.cell not in CELLS:
            raise tech.RuleError(f"unknown cell {args.cell!r}, known cells are {', '.join(CELLS)}")
        text = swfet_schematic(args.cell, *CELLS[args.cell])
        sch = os.path.join(args.folder, f"{args.cell}.sch")
        sym = os.path.join(args.folder, f"{args.cell}.sym")
        check_output(sch)
        check_output(sym)
        write_text(sym, swfet_symbol(args.cell))
        write_text(sch, text)
    except (tech.RuleError, OutputPathError) as error:
        print(f"arnside.schematic: {args.cell}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"arnside.schematic: {args.cell}: could not write ({error.strerror or error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
