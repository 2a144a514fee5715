# ==============================================================================
# indsearch.py
# Chooses each spiral's geometry for the best Q.
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import io
import itertools
import math
import os
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from arnside import indmodel, tech
from arnside.unitcell import commit
from arnside.draw import ind
from arnside.draw.common import OutputPathError, check_output, write_gds, write_text

# -- Targets -------------------------------------------------------------------

# Each cell's L at 2.45 GHz and, for ind_0n8, series R at 5 GHz, from the rows of signoff/primitives.toml;
# the whole cell within OUTLINE on both sides.
@dataclass(frozen=True)
class Target:
    cell:     str
    l_nh:     float
    l_tol:    float
    r_max:    float | None                   # Ohm at 5 GHz, or no bound


TARGETS = (Target("ind_0n8", 0.8, 0.10, 1.2),
           Target("ind_1n",  1.0, 0.10, None))
OUTLINE = 150.0                              # um, each side of the cell's bounding box
MARGIN  = 0.05                               # the chosen L within half the row's 10 %, a design margin
F_L     = 2.45e9
F_Q     = 5e9

# The search grid. s stays at TM2.b and one step above; d rises in steps from the least the rules allow.
TURNS   = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
WIDTHS  = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0, 20.0)
SPACES  = (2.0, 3.0)
D_STEP  = 4.0                                # um

COLUMNS = ("turns", "w_um", "s_um", "d_um", "width_um", "height_um", "l_2g45_nh", "r_5g_ohm", "q_5g", "q_2g45",
           "l_sheet_nh")


class SearchError(RuntimeError):
    """A search that cannot give a geometry, with its reason."""


# -- Candidates ----------------------------------------------------------------

@dataclass(frozen=True)
class Found:
    turns:     float
    w:         float
    s:         float
    d:         float
    width:     float
    height:    float
    l_nh:      float
    r_ohm:     float
    q_5g:      float
    q_2g45:    float
    l_sheet:   float


def evaluate(turns: float, w: float, s: float, d: float, folder: str) -> Found | None:
    """The drawn geometry's model figures, or None when it breaks a rule or the outline."""
    try:
        ly, top = ind.ind(turns, w, s, d, name="candidate")
    except tech.RuleError:
        return None
    box = top.dbbox()
    if box.width() > OUTLINE + 1e-9 or box.height() > OUTLINE + 1e-9:
        return None
    gds = os.path.join(folder, f"c_{os.getpid()}.gds")
    write_gds(ly, top, gds)
    try:
        m = indmodel.model(indmodel.read_spiral(gds, "candidate"))
    except (indmodel.SpiralError, indmodel.ModelError):
        return None
    z = complex(indmodel.impedance(m, F_L))
    return Found(turns, w, s, d, round(box.width(), 3), round(box.height(), 3),
                 z.imag / (2 * math.pi * F_L) * 1e9, float(indmodel.series_impedance(m, F_Q).real),
                 indmodel.quality(m, F_Q), indmodel.quality(m, F_L), m.l_sheet_h * 1e9)


def grid() -> list[tuple[float, float, float, float]]:
    """Every (turns, w, s, d) of the search, d from the least the rules allow up to the outline's reach."""
    points = []
    for turns, w, s in itertools.product(TURNS, WIDTHS, SPACES):
        least = ind.min_d(turns, w, s)[0]
        d = least
        while d < OUTLINE:
            points.append((turns, w, s, d))
            d = round(d + D_STEP, 6)
    return points


def _evaluate(point: tuple[float, float, float, float]) -> Found | None:
    with tempfile.TemporaryDirectory() as folder:
        return evaluate(*point, folder)


def search(jobs: int = 1) -> list[Found]:
    """Every geometry of the grid that draws within the outline."""
    points = grid()
    if jobs == 1:
        found = [_evaluate(p) for p in points]
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(_evaluate, points, chunksize=8))
    return [f for f in found if f is not None]


# -- Choice --------------------------------------------------------------------

def meets(found: Found, target: Target) -> bool:
    return (abs(found.l_nh - target.l_nh) <= target.l_tol * target.l_nh
            and (target.r_max is None or found.r_ohm <= target.r_max))


def best(found: list[Found], target: Target) -> tuple[Found, bool]:
    """The greatest Q at 5 GHz among the geometries whose L lies within MARGIN of the target, and whether it
    meets the R bound too. Ties keep the grid's order."""
    in_band = [f for f in found if abs(f.l_nh - target.l_nh) <= MARGIN * target.l_nh]
    if not in_band:
        raise SearchError(f"no geometry of the grid gives {target.cell}'s {target.l_nh:g} nH within "
                          f"{MARGIN:.0%} inside {OUTLINE:g} x {OUTLINE:g} um")
    chosen = max(in_band, key=lambda f: f.q_5g)
    return chosen, meets(chosen, target)


def table(found: list[Found], chosen: dict[str, tuple[Found, bool]], command: str) -> str:
    """The geometries within any target's L band, with the chosen ones marked."""
    text = io.StringIO()
    text.write("# data/ind_search.csv\n# Spiral geometries within a target's L band inside "
               f"{OUTLINE:g} x {OUTLINE:g} um, from the model of the drawn spiral.\n")
    text.write(f"# Generated by `{command}` (python -m arnside.indsearch) at commit {commit()}; do not edit.\n")
    for cell, (f, met) in chosen.items():
        text.write(f"# {cell}: turns {f.turns:g}, w {f.w:g}, s {f.s:g}, d {f.d:g} um"
                   f"{'' if met else ', which meets no R bound'}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for f in sorted(found, key=lambda f: (f.turns, f.w, f.s, f.d)):
        if not any(abs(f.l_nh - t.l_nh) <= t.l_tol * t.l_nh for t in TARGETS):
            continue
        writer.writerow([f"{f.turns:g}", f"{f.w:g}", f"{f.s:g}", f"{f.d:g}", f"{f.width:g}", f"{f.height:g}",
                         f"{f.l_nh:.5g}", f"{f.r_ohm:.5g}", f"{f.q_5g:.5g}", f"{f.q_2g45:.5g}",
                         f"{f.l_sheet:.5g}"])
    return text.getvalue()


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.indsearch",
                                      description="Chooses ind_0n8's and ind_1n's geometry for the best Q at 5 GHz.")
    command.add_argument("out", metavar="CSV", help="the table to write, data/ind_search.csv")
    command.add_argument("--jobs", type=int, default=1, help="geometries evaluated at once")
    args = command.parse_args(argv)
    try:
        if args.jobs < 1:
            raise SearchError(f"--jobs {args.jobs} is below 1")
        out = check_output(os.path.abspath(args.out))
        found = search(args.jobs)
        chosen = {t.cell: best(found, t) for t in TARGETS}
        write_text(out, table(found, chosen, "make ind-search"))
    except (SearchError, OutputPathError) as error:
        print(f"arnside.indsearch: {error}", file=sys.stderr)
        return 1
    for cell, (f, met) in chosen.items():
        print(f"arnside.indsearch: {cell}: turns {f.turns:g}, w {f.w:g}, s {f.s:g}, d {f.d:g} um, "
              f"{f.width:g} x {f.height:g} um, L {f.l_nh:.4g} nH, R(5 GHz) {f.r_ohm:.4g} Ohm, "
              f"Q(5 GHz) {f.q_5g:.4g}{'' if met else ', meets no R bound'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
