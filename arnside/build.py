# ==============================================================================
# build.py
# Builds named cells into GDS files.
# ==============================================================================
from __future__ import annotations

import argparse
import sys
from typing import Callable, NamedTuple

import klayout.db as kdb

from arnside import tech
from arnside.draw import fet, rppd, swfet
from arnside.draw.common import OutputPathError, WriteError, write_gds


# -- Cells ---------------------------------------------------------------------

class Recipe(NamedTuple):
    about: str
    make: Callable[[str], tuple[kdb.Layout, kdb.Cell]]


# every layout is made here; signoff/primitives.toml lists those it signs off
CELLS: dict[str, Recipe] = {
    "sw_unit_12x2": Recipe("switch unit cell, 12 fingers of 2 um", lambda name: fet.sw_unit(12, 2.0, name=name)),
    "sw_unit_3x2":  Recipe("switch unit cell, 3 fingers of 2 um",  lambda name: fet.sw_unit(3, 2.0, name=name)),
    "sw_unit_1x2":  Recipe("switch unit cell, 1 finger of 2 um",   lambda name: fet.sw_unit(1, 2.0, name=name)),
    "rppd_5k":      Recipe("5 kOhm rppd string of 2 segments",     lambda name: rppd.rppd_string(5000.0, name=name)),
    "swfet_4":      Recipe("switch FET, 4 cells of 12 x 2 um",      lambda name: swfet.swfet(4, 12, 2.0, 4, name=name)),
    "swfet_8":      Recipe("switch FET, 8 cells of 12 x 2 um",      lambda name: swfet.swfet(8, 12, 2.0, 8, name=name)),
    "swfet_1":      Recipe("switch FET, 1 cell of 12 x 2 um",       lambda name: swfet.swfet(1, 12, 2.0, 1, name=name)),
    "swfet_2_3x2":  Recipe("switch FET, 2 cells of 3 x 2 um",       lambda name: swfet.swfet(2, 3, 2.0, 2, name=name)),
    "swfet_4_straps": Recipe("swfet_4's Activ, metals and vias, a picture's view",
                             lambda name: swfet.strap_plan(4, 12, 2.0, 4, name=name)),
}

EXIT_REFUSED = 2
EXIT_FAILED  = 1


def recipe(cell: str) -> Recipe:
    """The recipe of a cell name, refusing names that are not identifiers first."""
    tech.require_name("cell", cell)
    if cell not in CELLS:
        raise tech.RuleError(f"unknown cell {cell!r}, known cells are {', '.join(sorted(CELLS))}")
    return CELLS[cell]


def build(cell: str, out: str) -> None:
    ly, top = recipe(cell).make(cell)
    write_gds(ly, top, out)


# -- Command line --------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    width = max(map(len, CELLS))
    cells = "\n".join(f"  {name:<{width}}  {CELLS[name].about}" for name in CELLS)
    return argparse.ArgumentParser(
        prog="python -m arnside.build",
        description="Builds a named cell into a GDS file.",
        epilog=f"cells:\n{cells}\n\nExit status is 0 when written, {EXIT_REFUSED} for a refused input (cell name, "
               f"parameter or output path) and {EXIT_FAILED} for a failed write.",
        formatter_class=argparse.RawDescriptionHelpFormatter)


def main(argv: list[str] | None = None) -> int:
    command = parser()
    command.add_argument("cell", metavar="CELL", help="a cell named below")
    command.add_argument("out", metavar="OUT", help="the GDS file to write, in a folder that exists")
    args = command.parse_args(argv)

    # build() looks the name up first, so a path-like name is refused as a name
    try:
        build(args.cell, args.out)
    except tech.RuleError as error:
        print(f"arnside.build: {args.cell}: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except OutputPathError as error:
        print(f"arnside.build: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except WriteError as error:
        print(f"arnside.build: {error}", file=sys.stderr)
        return EXIT_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
