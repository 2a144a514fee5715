"""Build the layout of a named cell: python -m arnside.build CELL OUT.gds

The named cells and their parameters are in CELLS; every signed-off layout is made here."""
from __future__ import annotations

import argparse
import sys

from arnside import tech
from arnside.draw import fet, rppd
from arnside.draw.common import write_gds

CELLS = {
    "sw_unit_12x2": lambda name: fet.sw_unit(12, 2.0, name=name),
    "sw_unit_3x2": lambda name: fet.sw_unit(3, 2.0, name=name),
    "sw_unit_1x2": lambda name: fet.sw_unit(1, 2.0, name=name),
    "rppd_5k": lambda name: rppd.rppd_string(5000.0, name=name),
}


def build(cell: str, out: str) -> None:
    if cell not in CELLS:
        raise SystemExit(f"arnside.build: unknown cell {cell!r}; known: {', '.join(sorted(CELLS))}")
    ly, top = CELLS[cell](cell)
    write_gds(ly, top, out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("out")
    a = ap.parse_args(argv)
    try:
        build(a.cell, a.out)
    except tech.RuleError as e:
        print(f"arnside.build: {a.cell}: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
