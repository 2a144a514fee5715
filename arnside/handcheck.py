"""Hand checks at one point each: a figure that a signoff bench reports against a second way of getting it.

    python -m arnside.handcheck [--workdir DIR]      (needs `make views`; run from anywhere)

| check                      | figure (the bench's, as the row judges it)          | reference                              | tol. |
|----------------------------|-----------------------------------------------------|----------------------------------------|------|
| ron_extracted_vs_schematic | unit.ron_ohm_um of sw_unit_12x2, extracted netlist  | own deck on the schematic netlist, W from the generator | 15 % |
| rppd_vs_sheet              | res.r_ohm of rppd_5k, extracted netlist             | drawn squares x kit sheet R + contacts | 5 %  |

Both at tt, 27 C. The figure comes from `signoff sim signoff/primitives.toml BENCH --corner tt`, the bench deck
that the rows use, on the netlist that signoff extracts; so a slip in the bench deck (a wrong width, a swapped
sign) shows here too. Reference Ron: DC, Vds = 10 mV, gate at 1.2 V, source and body at 0 V, on the xschem
netlist (pre-layout). One line per check; the exit status is 1 when a check is off by more than its tolerance,
2 when one cannot run.
"""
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

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"

UNIT_CELL = "sw_unit_12x2"
UNIT = fet.SwUnit(nf=12, wf=2.0)            # as arnside.build draws sw_unit_12x2
UNIT_PORTS = ("D", "G", "S", "B")
VDS = 0.01                                  # V
VGS = 1.2                                   # V, the tt corner's vdd
RES_CELL = "rppd_5k"

RON_TOL_PCT = 15.0
RPPD_TOL_PCT = 5.0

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
    """A hand check that cannot run: a missing view, a failed extraction, a netlist without the cell."""


def error_pct(figure: float, reference: float) -> float:
    """Signed error of figure against reference, in % of the reference."""
    for what, v in (("figure", figure), ("reference", reference)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandCheckError(f"{what} {v!r} is not a finite number")
    if reference == 0:
        raise HandCheckError("reference is 0: no relative error")
    return (figure - reference) / abs(reference) * 100.0


def within(figure: float, reference: float, tolerance_pct: float) -> bool:
    """True when figure is within tolerance_pct of reference (either side)."""
    return abs(error_pct(figure, reference)) <= tolerance_pct


# -- inputs ---------------------------------------------------------------------------------------------------

def _need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise HandCheckError(f"{what} {path} is missing: run `make views` first")
    return path


def schematic_netlist(cell: str, root: Path = ROOT) -> Path:
    return _need(root / "build" / "netlist" / f"{cell}.spice", "the schematic netlist")


def bench_figure(bench: str, figure: str, root: Path = ROOT, corner: str = "tt", timeout_s: float = 600.0) -> float:
    """A figure of a signoff bench at a corner, on the extracted netlist: `signoff sim CONFIG BENCH --corner C`.

    signoff sim prints `BENCH CORNER: name=value, name=value, ...` first; its runs go to build/signoff/*.sim.*,
    apart from the sign-off's report."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    try:
        p = subprocess.run(cmd, cwd=root, capture_output=True, text=True, timeout=timeout_s,
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError as e:
        raise HandCheckError("signoff is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        raise HandCheckError(f"`{' '.join(cmd)}` timed out after {timeout_s:g} s") from e
    # exit 1 also means that a row on the bench is unmet (e.g. one still pending); the figure line decides
    if p.returncode not in (0, 1):
        raise HandCheckError(f"`{' '.join(cmd)}` failed (exit {p.returncode}): {(p.stdout + p.stderr).strip()}")
    return sim_figure(p.stdout, bench, corner, figure)


def sim_figure(text: str, bench: str, corner: str, figure: str) -> float:
    """The value of `figure` on the line `BENCH CORNER: a=1, b=2` of signoff sim's output."""
    head = f"{bench} {corner}:"
    lines = [l for l in text.splitlines() if l.startswith(head)]
    if len(lines) != 1:
        raise HandCheckError(f"signoff sim printed {len(lines)} lines starting {head!r}, not one")
    values: dict[str, str] = {}
    for part in lines[0][len(head):].split(","):
        name, eq, value = part.strip().partition("=")
        if not eq or not name:
            raise HandCheckError(f"signoff sim line {lines[0]!r}: {part.strip()!r} is not name=value")
        values[name] = value
    if figure not in values:
        raise HandCheckError(f"signoff sim line {lines[0]!r} has no figure {figure}")
    try:
        v = float(values[figure])
    except ValueError:
        raise HandCheckError(f"signoff sim: {figure} = {values[figure]!r} is not a number") from None
    if not math.isfinite(v):
        raise HandCheckError(f"signoff sim: {figure} = {values[figure]}")
    return v


def subckt_ports(netlist: Path, cell: str) -> tuple[str, ...]:
    """The port list of `.subckt cell ...` in netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return tuple(x for x in t[2:] if "=" not in x)
    raise HandCheckError(f"{netlist} has no .subckt {cell}")


def _require_ports(netlist: Path, cell: str, ports: tuple[str, ...]) -> None:
    got = subckt_ports(netlist, cell)
    if tuple(p.upper() for p in got) != ports:
        raise HandCheckError(f"{netlist}: .subckt {cell} has ports {' '.join(got)}, the deck needs {' '.join(ports)}")


def kit_rsh_rppd(section: str = "res_typ") -> float:
    """rsh_rppd (Ohm/sq) of a section of the kit's cornerRES.lib."""
    lib = ngspice.models_folder() / "cornerRES.lib"
    inside = False
    for line in lib.read_text().splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".lib" and t[1] == section:
            inside = True
        elif t and t[0].lower() == ".endl":
            inside = False
        elif inside:
            m = re.match(r"\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", line)
            if m:
                return float(m.group(1))
    raise HandCheckError(f"{lib} has no rsh_rppd in section {section}")


def drawn_bodies(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(w, l) in um of each PolyRes body of cell in gds: w across, l along the current (y)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise HandCheckError(f"{gds} has no cell {cell}")
    li = ly.find_layer(*tech.LAYERS["PolyRes"])
    if li is None:
        raise HandCheckError(f"{gds} has no PolyRes layer")
    reg = kdb.Region(top.begin_shapes_rec(li)).merged()
    bodies = []
    for poly in reg.each():
        if not poly.is_box():
            raise HandCheckError(f"{gds}: a PolyRes body of {cell} is not a rectangle")
        b = poly.bbox()
        bodies.append((b.width() * ly.dbu, b.height() * ly.dbu))
    if not bodies:
        raise HandCheckError(f"{gds}: cell {cell} has no PolyRes body")
    return bodies


# -- the checks -----------------------------------------------------------------------------------------------

def ron_figure(netlist: Path, workdir: Path, kind: str, corner: str = "tt") -> float:
    _require_ports(netlist, UNIT_CELL, UNIT_PORTS)
    deck = RON_DECK.format(cell=UNIT_CELL, netlist=Path(netlist).resolve(), netlist_kind=kind,
                           vds=VDS, vgs=VGS, w=UNIT.w)
    return ngspice.run_deck(deck, workdir, corner=corner, expect=("ron_ohm_um",))["ron_ohm_um"]


def ron_extracted_vs_schematic(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """Ron*W (Ohm um) of sw_unit_12x2 at tt: the unit bench on the extracted netlist vs own deck, schematic."""
    work = Path(workdir)
    ref = ron_figure(schematic_netlist(UNIT_CELL, root), work / "ron_schematic", "schematic")
    _need(root / "build" / "gds" / f"{UNIT_CELL}.gds", "the layout")
    fig = bench_figure("unit", "ron_ohm_um", root)
    return fig, ref, error_pct(fig, ref)


def rppd_reference(gds: Path, cell: str = RES_CELL) -> float:
    """Series R (Ohm) of the drawn bodies: squares x the kit's typical rsh_rppd plus each segment's contact ends."""
    rsh = kit_rsh_rppd("res_typ")
    return sum(rppd.segment_ohm(w, l, rsh) for w, l in drawn_bodies(gds, cell))


def rppd_vs_sheet(workdir: str | Path, root: Path = ROOT) -> tuple[float, float, float]:
    """R (Ohm) of rppd_5k at tt: the res bench on its extracted netlist vs the drawn squares x sheet resistance."""
    gds = _need(root / "build" / "gds" / f"{RES_CELL}.gds", "the layout")
    ref = rppd_reference(gds)
    fig = bench_figure("res", "r_ohm", root)
    return fig, ref, error_pct(fig, ref)


@dataclass(frozen=True)
class Check:
    name: str
    run: Callable[[Path, Path], tuple[float, float, float]]
    tolerance_pct: float
    unit: str


CHECKS = [
    Check("ron_extracted_vs_schematic", ron_extracted_vs_schematic, RON_TOL_PCT, "Ohm um"),
    Check("rppd_vs_sheet", rppd_vs_sheet, RPPD_TOL_PCT, "Ohm"),
]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--workdir", default=str(ROOT / "build" / "handcheck"),
                    help="run folder (default build/handcheck); one subfolder per check")
    a = ap.parse_args(argv)
    status = 0
    for c in CHECKS:
        try:
            fig, ref, err = c.run(Path(a.workdir) / c.name, ROOT)
        except (HandCheckError, ngspice.NgspiceError) as e:
            print(f"{c.name}: cannot run: {e}")
            status = 2
            continue
        ok = abs(err) <= c.tolerance_pct
        print(f"{c.name}: figure {fig:.6g} {c.unit}, reference {ref:.6g} {c.unit}, error {err:+.2f} % "
              f"(tolerance {c.tolerance_pct:g} %) {'pass' if ok else 'FAIL'}")
        if not ok and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
