# ==============================================================================
# handcheck.py
# Bench figures checked against a second calculation.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from arnside import ngspice, tech
from arnside.draw import fet, rppd
from arnside.draw.common import ReadError, read_gds

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"

# -- Cells, bias and tolerances ------------------------------------------------

UNIT_CELL  = "sw_unit_12x2"
UNIT       = fet.SwUnit(nf=12, wf=2.0)   # as arnside.build draws sw_unit_12x2
UNIT_PORTS = ("D", "G", "S", "B")
VDS        = 0.01                        # V
VGS        = 1.2                         # V, the tt corner's vdd
RES_CELL   = "rppd_5k"

RON_TOL_PCT  = 15.0
RPPD_TOL_PCT = 5.0

# reference Ron on the schematic netlist, at tt and 27 C like the bench figures
RON_DECK = """\
* ron: {cell} ({netlist_kind}), DC, Vds = {vds:g} V, gate at {vgs:g} V, S and B at 0 V; W = {w:g} um
.include "{netlist}"
Xdut d g s b {cell}
Vd d 0 dc {vds:g}
Vg g 0 dc {vgs:g}
Vs s 0 dc 0
Vb b 0 dc 0
.control
op
let ron_ohm_um = {vds:g} / abs(i(vd)) * {w:g}
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
"""


class HandCheckError(RuntimeError):
    """A hand check that cannot run: a missing or unreadable view, a failed run, a netlist without the cell."""


# -- Comparison ----------------------------------------------------------------

def error_pct(figure: float, reference: float) -> float:
    """Signed error of figure against reference, in % of the reference."""
    for what, value in (("figure", figure), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandCheckError(f"{what} {value!r} is not a finite number")
    if reference == 0:
        raise HandCheckError("reference is 0, so there is no relative error")
    return (figure - reference) / abs(reference) * 100.0


def within(figure: float, reference: float, tolerance_pct: float) -> bool:
    """True when figure is within tolerance_pct of reference, either side."""
    return abs(error_pct(figure, reference)) <= tolerance_pct


# -- Inputs --------------------------------------------------------------------

def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise HandCheckError(f"{what} {path} is missing, run `make views` first")
    return path


def schematic_netlist(cell: str, root: Path = ROOT) -> Path:
    return _need(root / "build" / "netlist" / f"{cell}.spice", "the schematic netlist")


def bench_figure(bench: str, figure: str, out: str | Path, root: Path = ROOT, corner: str = "tt",
                 timeout_s: float = 600.0) -> float:
    """A figure of a signoff bench on the extracted netlist, from `signoff sim CONFIG BENCH --corner C`."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]

    # Each check gets its own --out folder, since without one every run shares build/signoff/*.sim.* and
    # signoff refuses a second run there at the same time.
    Path(out).mkdir(parents=True, exist_ok=True)
    command += ["--out", str(Path(out).resolve())]

    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout_s,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError as error:
        raise HandCheckError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise HandCheckError(f"`{' '.join(command)}` timed out after {timeout_s:g} s") from error

    # Exit 1 also means a row on the bench is unmet (one still pending, say), so the figure line decides.
    if result.returncode not in (0, 1):
        raise HandCheckError(f"`{' '.join(command)}` failed (exit {result.returncode}), "
                             f"{(result.stdout + result.stderr).strip()}")
    try:
        return sim_figure(result.stdout, bench, corner, figure)
    except HandCheckError as error:
        if result.returncode == 0:
            raise
        last = ([line for line in (result.stdout + result.stderr).splitlines() if line.strip()] or ["nothing"])[-1]
        raise HandCheckError(f"{error}, and `{' '.join(command)}` exited with {result.returncode} after printing "
                             f"{last.strip()!r}") from None


def sim_figure(text: str, bench: str, corner: str, figure: str) -> float:
    """The value of `figure` on the line `BENCH CORNER: a=1, b=2` of signoff sim's output."""
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise HandCheckError(f"signoff sim printed {len(lines)} lines starting {head!r}, not one")

    # name=value pairs
    values: dict[str, str] = {}
    for part in lines[0][len(head):].split(","):
        name, equals, value = part.strip().partition("=")
        if not equals or not name:
            raise HandCheckError(f"signoff sim line {lines[0]!r}: {part.strip()!r} is not name=value")
        values[name] = value

    # the figure
    if figure not in values:
        raise HandCheckError(f"signoff sim line {lines[0]!r} has no figure {figure}")
    try:
        number = float(values[figure])
    except ValueError:
        raise HandCheckError(f"signoff sim gave {figure} = {values[figure]!r}, not a number") from None
    if not math.isfinite(number):
        raise HandCheckError(f"signoff sim gave {figure} = {values[figure]}")
    return number


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """The port list of `.subckt cell ...` in netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1] == cell:
            return tuple(token for token in tokens[2:] if "=" not in token)
    raise HandCheckError(f"{netlist} has no .subckt {cell}")


def _require_ports(netlist: Path, cell: str, ports: tuple[str, ...]) -> None:
    found = subckt_ports(netlist, cell)
    if tuple(port.upper() for port in found) != ports:
        raise HandCheckError(f"{netlist}: .subckt {cell} has ports {' '.join(found)}, "
                             f"but the deck needs {' '.join(ports)}")


def kit_rsh_rppd(section: str = "res_typ") -> float:
    """rsh_rppd (Ohm/sq) of a section of the kit's cornerRES.lib."""
    library = ngspice.models_folder() / "cornerRES.lib"
    inside = False
    for line in library.read_text().splitlines():
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".lib" and tokens[1] == section:
            inside = True
        elif tokens and tokens[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(r"\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", line)
            if match:
                return float(match.group(1))
    raise HandCheckError(f"{library} has no rsh_rppd in section {section}")


def drawn_bodies(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(w, l) in um of each PolyRes body of cell in gds, w across and l along the current (y)."""
    if not Path(gds).is_file():
        raise HandCheckError(f"{gds}: no such file")
    try:
        layout = read_gds(gds)
    except ReadError as error:
        raise HandCheckError(f"{gds}: cannot read the GDS, garbled or truncated ({error})") from None

    # cell and layer
    top = layout.cell(cell)
    if top is None:
        raise HandCheckError(f"{gds} has no cell {cell}")
    layer = layout.find_layer(*tech.LAYERS["PolyRes"])
    if layer is None:
        raise HandCheckError(f"{gds} has no PolyRes layer")

    # merged rectangles
    bodies = []
    for polygon in kdb.Region(top.begin_shapes_rec(layer)).merged().each():
        if not polygon.is_box():
            raise HandCheckError(f"{gds}: a PolyRes body of {cell} is not a rectangle")
        box = polygon.bbox()
        bodies.append((box.width() * layout.dbu, box.height() * layout.dbu))
    if not bodies:
        raise HandCheckError(f"{gds}: cell {cell} has no PolyRes body")
    return bodies


# -- Checks --------------------------------------------------------------------

def ron_figure(netlist: Path, workdir: Path, kind: str, corner: str = "tt") -> float:
    _require_ports(netlist, UNIT_CELL, UNIT_PORTS)
    deck = RON_DECK.format(cell=UNIT_CELL, netlist=Path(netlist).resolve(), netlist_kind=kind,
                           vds=VDS, vgs=VGS, w=UNIT.w)
    return ngspice.run_deck(deck, workdir, corner=corner, expect=("ron_ohm_um",))["ron_ohm_um"]


def ron_extracted_vs_schematic(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """Ron*W (Ohm um) of sw_unit_12x2, the unit bench on the extracted netlist against own deck on the schematic."""
    reference = ron_figure(schematic_netlist(UNIT_CELL, root), Path(workdir) / "ron_schematic", "schematic")
    _need(root / "build" / "gds" / f"{UNIT_CELL}.gds", "the layout")
    figure = bench_figure("unit", "ron_ohm_um", Path(workdir) / "signoff", root)
    return figure, reference, error_pct(figure, reference)


def rppd_reference(gds: Path, cell: str = RES_CELL) -> float:
    """Series R (Ohm) of the drawn bodies, squares x the kit's typical rsh_rppd plus each segment's contact ends."""
    rsh = kit_rsh_rppd("res_typ")
    return sum(rppd.segment_ohm(w, l, rsh) for w, l in drawn_bodies(gds, cell))


def rppd_vs_sheet(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """R (Ohm) of rppd_5k, the res bench on its extracted netlist against the drawn squares x sheet resistance."""
    gds = _need(root / "build" / "gds" / f"{RES_CELL}.gds", "the layout")
    reference = rppd_reference(gds)
    figure = bench_figure("res", "r_ohm", Path(workdir) / "signoff", root)
    return figure, reference, error_pct(figure, reference)


@dataclass(frozen=True)
class Check:
    name: str
    run: Callable[[Path, Path], tuple[float, float, float]]
    tolerance_pct: float
    unit: str


CHECKS = [
    #     name                          figure and reference        tolerance     unit
    Check("ron_extracted_vs_schematic", ron_extracted_vs_schematic, RON_TOL_PCT,  "Ohm um"),
    Check("rppd_vs_sheet",              rppd_vs_sheet,              RPPD_TOL_PCT, "Ohm"),
]


# -- Command line --------------------------------------------------------------

def one_line(text: str) -> str:
    return " | ".join(line.strip() for line in text.splitlines() if line.strip())


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m arnside.handcheck",
        description="Bench figures at tt and 27 C against a second calculation, one line per check.",
        epilog="Needs `make views`. Exit status 0 when every check is within its tolerance, "
               "1 when one is off by more, 2 when one cannot run.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "handcheck"),
                        help="run folder (default build/handcheck), one subfolder per check")
    args = parser.parse_args(argv)

    status = 0
    for check in CHECKS:
        try:
            figure, reference, error = check.run(Path(args.workdir) / check.name, ROOT)
        except (HandCheckError, ngspice.NgspiceError) as failure:
            print(f"{check.name}: cannot run: {one_line(str(failure))}")
            status = 2
            continue
        except OSError as failure:
            # an unwritable work folder, or a view that cannot be read
            where = f"{failure.filename} " if failure.filename else ""
            print(f"{check.name}: cannot run: {where}({failure.strerror or failure})")
            status = 2
            continue

        passed = abs(error) <= check.tolerance_pct
        print(f"{check.name}: figure {figure:.6g} {check.unit}, reference {reference:.6g} {check.unit}, "
              f"error {error:+.2f} % (tolerance {check.tolerance_pct:g} %) {'pass' if passed else 'FAIL'}")
        if not passed and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
