# ==============================================================================
# rings.py
# Guard-ring closure around each isolated well's devices.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import sys
from collections import Counter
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


@dataclass
class Report:
    cell: str | None    # None when the file gave no top cell
    findings: list[Finding]


def _place(ly: kdb.Layout, p: kdb.Point) -> str:
    return f"({p.x * ly.dbu:.3f}, {p.y * ly.dbu:.3f})"


def _plural(count: int, word: str) -> str:
    return f"{count} {word}{'' if count == 1 else 's'}"


# -- Layers --------------------------------------------------------------------

def _strict(region: kdb.Region) -> kdb.Region:
    """The region merged with minimum coherence, so pieces touching at a corner stay apart."""
    merged = region.merged(True, 0)
    merged.min_coherence = True
    return merged


def _region(ly: kdb.Layout, top: kdb.Cell, name: str) -> kdb.Region:
    index = ly.find_layer(*tech.LAYERS[name])
    if index is None:
        return _strict(kdb.Region())
    return _strict(kdb.Region(top.begin_shapes_rec(index)))


def _layer_text(name: str) -> str:
    number, datatype = tech.LAYERS[name]
    return f"{name} ({number}/{datatype})"


@dataclass
class Diffusion:
    activ:    kdb.Region    # every Activ island
    p_ring:   kdb.Region    # p+ Activ off the gates
    n_ring:   kdb.Region    # n+ Activ off the gates
    channels: kdb.Region    # Activ under GatPoly
    cathodes: kdb.Region    # n+ Activ under Recog.esd


def _diffusion(ly: kdb.Layout, top: kdb.Cell) -> Diffusion:
    # Read as the kit's LVS deck does (general_derivations.lvs). The n+ Activ is Activ less pSD
    # and nSD.block, and Activ under GatPoly is a channel, which joins no ring.
    activ   = _region(ly, top, "Activ")
    psd     = _region(ly, top, "pSD")
    block   = _region(ly, top, "nSD.block")
    gates   = _region(ly, top, "GatPoly")
    p_activ = activ & psd
    n_activ = activ - (psd + block)

    # An ESD diode's n+ cathode under the kit's ESD recognition is a device too.
    return Diffusion(activ    = activ,
                     p_ring   = _strict(p_activ - gates),
                     n_ring   = _strict(n_activ - gates),
                     channels = _strict(gates & activ),
                     cathodes = _strict(n_activ & _region(ly, top, "Recog.esd")))


# -- Loops ---------------------------------------------------------------------

def _hole_regions(ring: kdb.Region, joined: bool = False) -> list[kdb.Region]:
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            for polygon in ring.merged(not joined, 0).each() for index in range(polygon.holes())]


def _encloses(ring: kdb.Region, devices: kdb.Region, joined: bool = False) -> bool:
    """True when one hole of one polygon holds every device; joined merges corner contacts."""
    return any((devices - hole).is_empty() for hole in _hole_regions(ring, joined))


def _pinches(ring: kdb.Region) -> list[kdb.Point]:
    """Points where the ring's pieces meet at one corner only."""
    count: Counter = Counter()
    for polygon in ring.merged(True, 0).each():
        count.update(polygon.each_point_hull())
        for index in range(polygon.holes()):
            count.update(polygon.each_point_hole(index))
    return [point for point, seen in count.items() if seen > 1]


def _breaks(ring: kdb.Region, devices: kdb.Region) -> list[kdb.Point]:
    """Places of the gaps and point contacts that keep the ring from enclosing the devices."""
    box     = ring.bbox()
    pinches = _pinches(ring)

    # Closing by a growing bias, from none, until the closed ring encloses the devices. Sizing keeps
    # right angles sharp, so a rectilinear ring gains nothing but its gaps. Sizing never fills a
    # point contact, so the closing joins corner contacts, and each is reported on its own. A gap
    # or a contact counts when taking it out of the closed ring alone opens it again, which leaves
    # out filled notches and harmless corner contacts.
    bias = 0
    while bias <= max(box.width(), box.height()):
        closed = ring.merged(False, 0)
        if bias:
            closed = closed.sized(bias).sized(-bias)
        if _encloses(closed, devices, joined=True):
            added  = list((closed - ring).merged().each())
            gaps   = [p.bbox().center() for p in added
                      if not _encloses(closed - kdb.Region(p), devices, joined=True)]
            points = [p for p in pinches
                      if not _encloses(closed - kdb.Region(kdb.Box(p, p).enlarged(1, 1)), devices, joined=True)]
            chosen = gaps + points
            if not chosen and added:
                chosen = [max(added, key=lambda p: p.area()).bbox().center()]
            return sorted(chosen, key=lambda c: (c.x, c.y))
        bias = 2 * bias or 1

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
    holes = kdb.Region()
    for hole in _hole_regions(ring):
        holes += hole
    stray = sorted(devices.not_inside(holes).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if stray:
        return [Finding(EXIT_OPEN, f"guard ring misses a device: {cell} {name} at "
                                   f"{_place(ly, stray[0].bbox().center())}")]

    # no hole at all, e.g. a plate
    return [Finding(EXIT_OPEN, f"guard ring open: {cell} {name} at {_place(ly, ring.bbox().center())}")]


# -- Wells ---------------------------------------------------------------------

def _unisolated(ly: kdb.Layout, cell: str, nwell: kdb.Region, nbulay: kdb.Region,
                diffusion: Diffusion) -> list[Finding]:
    """NWell rings around devices with no nBuLay under them."""
    findings = []
    devices = diffusion.channels + diffusion.cathodes
    for hole in sorted(_hole_regions(nwell), key=lambda h: (h.bbox().left, h.bbox().bottom)):
        held = devices.overlapping(hole).count()
        if held and (nbulay & hole).is_empty():
            findings.append(Finding(EXIT_OPEN, f"well not isolated: {cell} NWell ring around "
                                               f"{_plural(held, 'device')} at {_place(ly, hole.bbox().center())} "
                                               f"has no nBuLay under it"))
    return findings


def check_layout(ly: kdb.Layout, path: str, named: frozenset[str] = frozenset()) -> Report:
    """Findings for the layout's top cell; a cell in named must hold an isolated well."""
    tops = ly.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(c.name for c in tops)) or "none"
        raise RingError(f"{path}: has {len(tops)} top cells ({names}), the check takes exactly one")
    top = tops[0]
    cell = top.name
    if top.bbox().empty():
        raise RingError(f"{path}: top cell {cell} holds no shapes")

    # layers
    nbulay    = _region(ly, top, "nBuLay")
    nwell     = _region(ly, top, "NWell")
    diffusion = _diffusion(ly, top)

    # Wells are the merged nBuLay pieces. The buried layer is what isolates the p-well, while
    # Recog.diode and the isolbox text only mark the kit's diode model and may be absent.
    findings = _unisolated(ly, cell, nwell, nbulay, diffusion)
    wells = sorted(nbulay.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    if not wells:
        if cell in named:
            findings.append(Finding(EXIT_OPEN, f"no isolated well: {cell} has no nBuLay, and --wells "
                                               f"names it as a cell that must hold an isolated well"))
        elif not findings:
            findings.append(Finding(0, f"{cell}: no isolated well"))
        return Report(cell, findings)

    missing = [n for n in NEEDED if _region(ly, top, n).is_empty()]
    if missing:
        raise RingError(f"{path}: {cell} has an isolated well but no shapes on "
                        f"{' or '.join(map(_layer_text, missing))}, which the check needs")

    for number, piece in enumerate(wells, 1):
        well  = kdb.Region(piece)
        where = f"{path}: {cell} well {number} at {_place(ly, piece.bbox().center())}"

        # NWell ring, then its n+ ring and the p+ body ring inside it
        nwell_ring = nwell.interacting(well)
        if nwell_ring.is_empty():
            findings.append(Finding(EXIT_REFUSED, f"{where}: no NWell ring on its nBuLay"))
            continue
        inside = well - nwell_ring
        rings  = {"body":  diffusion.p_ring.overlapping(inside),
                  "nwell": diffusion.n_ring.overlapping(nwell_ring)}
        empty = [n for n, r in rings.items() if r.is_empty()]
        if empty:
            what = {"body": "p+ body ring inside its NWell ring", "nwell": "n+ ring on its NWell ring"}
            findings.append(Finding(EXIT_REFUSED, f"{where}: no {' and no '.join(what[n] for n in empty)}"))
            continue

        # A gate across a ring makes a channel on the ring's own Activ island, not a device.
        islands = diffusion.activ.overlapping(rings["body"] + rings["nwell"])
        devices = (diffusion.channels.overlapping(inside).not_overlapping(islands)
                   + diffusion.cathodes.overlapping(inside))

        # loops
        opened = []
        for name, ring in rings.items():
            opened += _check_ring(ly, cell, name, ring, devices)
        if opened:
            findings += opened
        else:
            findings.append(Finding(0, f"{cell} well {number}: body and nwell rings closed "
                                       f"around {_plural(devices.count(), 'device')}"))
    return Report(cell, findings)


def check_file(path: str, named: frozenset[str] = frozenset()) -> Report:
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
    return check_layout(ly, path, named)


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m arnside.checks.rings",
        description="Checks that each isolated well's body and n+ guard rings are closed loops around "
                    "its devices, in the top cell of each GDS file.",
        epilog=f"Rings are read as the kit's LVS reads them. Pieces that meet at one corner are apart, n+ "
               f"Activ is Activ less pSD and nSD.block, and Activ under GatPoly is no ring. Exit status is 0 "
               f"when every ring is closed or a cell has no isolated well and needs none, {EXIT_OPEN} when a "
               f"ring is open, a cell named by --wells has no isolated well or an NWell ring around devices "
               f"has no nBuLay, and {EXIT_REFUSED} for a refused input (file, layout, layer, missing ring or a "
               f"--wells name that no file holds). Every file is checked and the status is the worst.")
    parser.add_argument("gds", metavar="GDS", nargs="+", help="GDS files, each with one top cell")
    parser.add_argument("--wells", metavar="CELL", nargs="+", default=[],
                        help="top cells that must hold at least one isolated well")
    args = parser.parse_args(argv)
    for name in args.wells:
        try:
            tech.require_name("--wells cell", name)
        except tech.RuleError as error:
            parser.error(str(error))
    named = frozenset(args.wells)

    # A fault raised inside klayout refuses that file alone, and the other files still run.
    status = 0
    seen   = set()
    for path in args.gds:
        try:
            report = check_file(path, named)
        except RingError as error:
            report = Report(None, [Finding(EXIT_REFUSED, str(error))])
        except RuntimeError as error:
            report = Report(None, [Finding(EXIT_REFUSED, f"{path}: the check failed ({error})")])
        seen.add(report.cell)

        for finding in report.findings:
            if finding.status == EXIT_REFUSED:
                print(f"arnside.checks.rings: {finding.line}", file=sys.stderr)
            else:
                print(finding.line)
            status = max(status, finding.status)

    # A name in --wells that no file holds is a list gone stale, never a pass.
    for name in sorted(named - seen):
        print(f"arnside.checks.rings: --wells names {name}, the top cell of none of the GDS files given",
              file=sys.stderr)
        status = EXIT_REFUSED
    return status


if __name__ == "__main__":
    sys.exit(main())
