# ==============================================================================
# rings.py
# Guard-ring closure around each isolated well's devices.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import ReadError, read_gds

EXIT_REFUSED = 2
EXIT_OPEN    = 1

# layers without which no ring can be found in a well
NEEDED = ("Activ", "pSD", "NWell")


class RingError(ValueError):
    """An input the check cannot run on: no file, no layout, no ring."""


# -- Findings ------------------------------------------------------------------

@dataclass
class Finding:
    status: int     # 0, EXIT_OPEN or EXIT_REFUSED
    line: str


def _place(ly: kdb.Layout, p: kdb.Point) -> str:
    return f"({p.x * ly.dbu:.3f}, {p.y * ly.dbu:.3f})"


# -- Layers --------------------------------------------------------------------

def _region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = ly.find_layer(*tech.LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def _layer_text(name: str) -> str:
    number, datatype = tech.LAYERS[name]
    return f"{name} ({number}/{datatype})"


# -- Loops ---------------------------------------------------------------------

def _encloses(ring: kdb.Region, devices: kdb.Region) -> bool:
    """True when one hole of one polygon holds every device."""
    for polygon in ring.each():
        for index in range(polygon.holes()):
            hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            if (devices - hole).is_empty():
                return True
    return False


def _breaks(ring: kdb.Region, devices: kdb.Region) -> list[kdb.Point]:
    """Centres of the gaps that keep the ring from enclosing the devices."""
    box = ring.bbox()

    # Closing by a growing bias, until the closed ring encloses the devices. Sizing keeps right
    # angles sharp, so a rectilinear ring gains nothing but its gaps. A gap counts when taking
    # it out of the closed ring alone opens it again, which leaves out filled notches.
    bias = 1
    while bias <= max(box.width(), box.height()):
        closed = ring.sized(bias).sized(-bias)
        if _encloses(closed, devices):
            added = list((closed - ring).merged().each())
            gaps  = [p for p in added if not _encloses(closed - kdb.Region(p), devices)]
            chosen = gaps or sorted(added, key=lambda p: p.area(), reverse=True)[:1]
            return sorted((p.bbox().center() for p in chosen), key=lambda c: (c.x, c.y))
        bias *= 2

    # A gap too long to close before the hole fills, e.g. a whole side gone. The ring's width is
    # taken as twice its area over its perimeter, and the gap as what its bounding frame lacks.
    width = max(1, round(2 * ring.area() / max(1, ring.perimeter())))
    frame = kdb.Region(box) - kdb.Region(box.enlarged(-width, -width))
    missing = sorted((frame - ring).merged().each(), key=lambda p: p.area(), reverse=True)
    return [missing[0].bbox().center()] if missing else []


def _check_ring(ly: kdb.Layout, cell: str, name: str, ring: kdb.Region, devices: kdb.Region) -> list[Finding]:
    if _encloses(ring, devices):
        return []
    places = _breaks(ring, devices)
    if places:
        return [Finding(EXIT_OPEN, f"guard ring open: {cell} {name} at {_place(ly, p)}") for p in places]

    # closed, but some device lies outside its hole
    holes = kdb.Region([kdb.Polygon(list(polygon.each_point_hole(index)))
                        for polygon in ring.each() for index in range(polygon.holes())])
    stray = sorted(devices.not_inside(holes).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if stray:
        return [Finding(EXIT_OPEN, f"guard ring misses a device: {cell} {name} at "
                                   f"{_place(ly, stray[0].bbox().center())}")]

    # no hole at all, e.g. a plate
    return [Finding(EXIT_OPEN, f"guard ring open: {cell} {name} at {_place(ly, ring.bbox().center())}")]


# -- Wells ---------------------------------------------------------------------

def check_layout(ly: kdb.Layout, path: str) -> list[Finding]:
    tops = ly.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise RingError(f"{path}: has {len(tops)} top cells ({names}), the check takes exactly one")
    top = tops[0]
    cell = top.name
    if top.bbox().empty():
        raise RingError(f"{path}: top cell {cell} holds no shapes")

    # Wells are the merged nBuLay pieces. The buried layer is what isolates the p-well, while
    # Recog.diode and the isolbox text only mark the kit's diode model and may be absent.
    wells = sorted(_region(ly, top, "nBuLay").each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not wells:
        return [Finding(0, f"{cell}: no isolated well")]

    # layers
    missing = [n for n in NEEDED if _region(ly, top, n).is_empty()]
    if missing:
        raise RingError(f"{path}: {cell} has an isolated well but no shapes on "
                        f"{' or '.join(map(_layer_text, missing))}, which the check needs")
    activ    = _region(ly, top, "Activ")
    psd      = _region(ly, top, "pSD")
    p_activ  = (activ & psd).merged()
    n_activ  = (activ - psd).merged()
    nwell    = _region(ly, top, "NWell")
    channels = (_region(ly, top, "GatPoly") & activ).merged()

    # An ESD diode's n+ cathode under the kit's ESD recognition is a device too.
    cathodes = (n_activ & _region(ly, top, "Recog.esd")).merged()

    findings = []
    for number, piece in enumerate(wells, 1):
        well  = kdb.Region(piece)
        where = f"{path}: {cell} well {number} at {_place(ly, piece.bbox().center())}"

        # NWell ring, then its n+ ring and the p+ body ring inside it
        nwell_ring = nwell.interacting(well)
        if nwell_ring.is_empty():
            findings.append(Finding(EXIT_REFUSED, f"{where}: no NWell ring on its nBuLay"))
            continue
        inside  = well - nwell_ring
        devices = channels.overlapping(inside) + cathodes.overlapping(inside)
        rings = {"body":  p_activ.overlapping(inside),
                 "nwell": n_activ.overlapping(nwell_ring)}
        empty = [n for n, r in rings.items() if r.is_empty()]
        if empty:
            what = {"body": "p+ body ring inside its NWell ring", "nwell": "n+ ring on its NWell ring"}
            findings.append(Finding(EXIT_REFUSED, f"{where}: no {' and no '.join(what[n] for n in empty)}"))
            continue

        # loops
        opened = []
        for name, ring in rings.items():
            opened += _check_ring(ly, cell, name, ring, devices)
        if opened:
            findings += opened
        else:
            count = devices.count()
            findings.append(Finding(0, f"{cell} well {number}: body and nwell rings closed "
                                       f"around {count} device{'' if count == 1 else 's'}"))
    return findings


def check_file(path: str) -> list[Finding]:
    if not os.path.lexists(path):
        raise RingError(f"{path}: no such file")
    if os.path.isdir(path):
        raise RingError(f"{path}: is a folder, not a GDS file")
    try:
        if os.path.getsize(path) == 0:
            raise RingError(f"{path}: is empty")
        ly = read_gds(path)
    except ReadError as error:
        raise RingError(f"{path}: cannot be read as GDS ({error})") from None
    except OSError as error:
        raise RingError(f"{path}: cannot be read ({error.strerror or error})") from None
    return check_layout(ly, path)


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m arnside.checks.rings",
        description="Checks that each isolated well's body and n+ guard rings are closed loops around "
                    "its devices, in the top cell of each GDS file.",
        epilog=f"Exit status is 0 when every ring is closed or a cell has no isolated well, {EXIT_OPEN} when "
               f"a ring is open and {EXIT_REFUSED} for a refused input (file, layout, layer or missing ring). "
               f"Every file is checked and the status is the worst.")
    parser.add_argument("gds", metavar="GDS", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)

    # A fault raised inside klayout refuses that file alone, and the other files still run.
    status = 0
    for path in args.gds:
        try:
            findings = check_file(path)
        except RingError as error:
            findings = [Finding(EXIT_REFUSED, str(error))]
        except RuntimeError as error:
            findings = [Finding(EXIT_REFUSED, f"{path}: the check failed ({error})")]

        for finding in findings:
            if finding.status == EXIT_REFUSED:
                print(f"arnside.checks.rings: {finding.line}", file=sys.stderr)
            else:
                print(finding.line)
            status = max(status, finding.status)
    return status


if __name__ == "__main__":
    sys.exit(main())
