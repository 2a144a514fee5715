# ==============================================================================
# sizing.py
# Sizes the SPDT from Ron, Coff and the string.
# ==============================================================================
from __future__ import annotations

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from arnside import model as M
from arnside import ngspice
from arnside.draw.common import OutputPathError, check_output, write_text

ROOT        = Path(__file__).resolve().parents[1]
OUTPUT      = ROOT / "design" / "spdt.sizing.json"
COMMAND     = "python -m arnside.sizing"
CELLS_INC   = ROOT / "studies" / "review2" / "cells.inc"

# -- Constraints ---------------------------------------------------------------

# The locked rows, each with the sizing's margin (architecture, "Sizing objective"). The 3 dB on
# isolation is the gap between layout simulation and silicon in the 60 GHz paper, section 3.
ISO_MARGIN_DB   = 3.0
RL_MARGIN_DB    = 2.0
RISE_MARGIN     = 0.10
SHARE_MIN       = 0.92                  # the string's share of a +2 kV zap (R4-1)
DRIVER_OHM      = 100.0                 # the rise bench's driver (T3-4)
CROSSING        = "ff_cold_wcs"         # the slowest crossing: ff MOS behind wcs rppd
CROSSING_BASE   = "ff_cold"             # the corner of the same process and temperature
HBM_VOLTS       = 2000.0

# -- Search space --------------------------------------------------------------

# NF a multiple of 4, so that a width fault's quarter is exact (R3-6); the cell at most NF 12 x WF 2 um (R4-3).
NF_CHOICES      = (4, 8, 12)
WF_CHOICES      = (1.0, 1.5, 2.0)
NF_STEP         = 4
CELL_NF_MAX     = 12
CELL_WF_MAX     = 2.0
SERIES_CELLS    = tuple(range(4, 15))
SHUNT_CELLS     = tuple(range(1, 7))
ESD_K           = 3                     # the least K of the leakage rule, the least C
PERIMETERS      = (58.3, 80.0, 100.0, 125.0, 150.0, 175.0, 200.0)
SPIRALS         = ("ind_0n8", "ind_1n")
BLEED_OHM       = 30000.0               # inside 20-50 kOhm at every rppd corner
SEARCH_HZ       = M.BAND_HZ


class SizingError(ValueError):
    """A design or an input the sizing refuses, with the rule it breaks."""


@dataclass(frozen=True)
class Limits:
    il_max_db:   float
    iso_min_db:  float
    rl_min_db:   float
    rise_max_ps: float
    share_min:   float = SHARE_MIN


def locked_limits(path: Path = M.LIMITS) -> Limits:
    """The locked rows with the sizing's margins."""
    try:
        with open(path, "rb") as stream:
            rows = {row["name"]: row for row in tomllib.load(stream).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SizingError(f"{path}: cannot read its rows ({error})") from None
    try:
        il = float(rows["il_tx"]["max"])
        iso = float(rows["iso_tx_rx"]["min"])
        rl = min(float(rows["rl_tx"]["min"]), float(rows["rl_ant"]["min"]))
        rise = float(rows["gate_rise"]["max"])
    except KeyError as error:
        raise SizingError(f"{path} lacks the row or bound {error}") from None
    return Limits(il, iso + ISO_MARGIN_DB, rl + RL_MARGIN_DB, rise * (1 - RISE_MARGIN))


# -- Designs -------------------------------------------------------------------

def check_fet(fet: M.Fet, what: str) -> None:
    if fet.cells < 1:
        raise SizingError(f"{what}: cells = {fet.cells}, at least 1")
    if fet.nf % NF_STEP:
        raise SizingError(f"{what}: NF = {fet.nf} is not a multiple of {NF_STEP}, so a width fault's quarter "
                          f"would not be whole (R3-6)")
    if fet.nf > CELL_NF_MAX or fet.wf > CELL_WF_MAX + 1e-9:
        raise SizingError(f"{what}: a cell of NF {fet.nf} x WF {fet.wf:g} um exceeds NF {CELL_NF_MAX} x WF "
                          f"{CELL_WF_MAX:g} um, the largest whose gate rises in time (R4-3)")


def check_design(design: M.Design) -> None:
    """Pairs equal (R2-1), NF a multiple of 4, the cell within R4-3."""
    if design.s_tx != design.s_rx:
        raise SizingError(f"the series pair differs, S_TX {design.s_tx} and S_RX {design.s_rx}; pairs are "
                          f"sized equal so that RX mode is not starved (R2-1)")
    if design.h_tx != design.h_rx:
        raise SizingError(f"the shunt pair differs, H_TX {design.h_tx} and H_RX {design.h_rx}; pairs are "
                          f"sized equal so that RX mode is not starved (R2-1)")
    for what, fet in (("S_TX", design.s_tx), ("H_TX", design.h_tx)):
        check_fet(fet, what)


def read(path: Path) -> M.Design:
    """A sizing file's design, refused where the sizing would never have written it."""
    try:
        found = json.loads(Path(path).read_text())
        pairs = {}
        for pair, names in (("series", ["S_TX", "S_RX"]), ("shunt", ["H_TX", "H_RX"])):
            entry = found[pair]
            if entry["fets"] != names:
                raise SizingError(f"{path}: the {pair} entry names {entry['fets']}, where it must name {names}")
            pairs[pair] = M.Fet(int(entry["cells"]), int(entry["nf"]), float(entry["wf"]))
        design = design_of(pairs["series"], pairs["shunt"], float(found["esd"]["perimeter"]),
                           str(found["spiral"]["cell"]), int(found["esd"]["k"]), float(found["bleed"]["ohm"]))
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror or error})") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: a key or value is missing or of the wrong kind ({error!r})") from None
    check_design(design)
    return design


def design_of(series: M.Fet, shunt: M.Fet, perimeter: float, spiral: str, k: int | None = ESD_K,
              bleed: float = BLEED_OHM) -> M.Design:
    return M.Design(series, series, shunt, shunt, k, perimeter, spiral, bleed)


def fets(cells: tuple[int, ...]) -> list[M.Fet]:
    return [M.Fet(c, nf, wf) for c in cells for nf in NF_CHOICES for wf in WF_CHOICES]


# -- HBM share -----------------------------------------------------------------

# Case 3 of the second review's study (doc/study-review2.md, section 4.4): the lumped SPDT unpowered at ANT, a
# +2 kV zap through 1.5 kOhm and 3 uH from 100 pF, K diodes of a times the kit's 2 kV junction each way. The
# isolbox junctions are left out, since the kit models them in reverse only and the transient then fails.
HBM_DECK = """\
.include {cells}
.param a={a:.6g}
Xsw tx rx ant vctx vcrx spdt cs_tx={cs} cs_rx={cs} ch_tx={ch} ch_rx={ch} nfh_tx={nfh} nfh_rx={nfh} cesd=0
Vctx vctx 0 dc 0
Vcrx vcrx 0 dc 0
Rtx  tx   0 50
Rrx  rx   0 50

.subckt esd_d an ca a=1
D1 an ca diodevss_mod area={{35*a}} pj={{58.08*a}}
.ends esd_d

{stacks}

Chbm hv 0 100p ic={volts:g}
Lhbm hv hl 3u
Rhbm hl hm 1.5k
Vhbm hm ant dc 0

.control
set num_threads=1
option method=gear reltol=1e-3
tran 50p 60n 0 50p uic
let istr = abs(i(vsu) + i(vsd))
let ihbm = abs(i(vhbm))
let share = vecmax(istr) / vecmax(ihbm)
echo "share = $&share"
.endc
"""


def study_cells(fet: M.Fet) -> int:
    """The FET's width as whole cells of 12 x 2 um, the study's lumped cell."""
    return max(1, round(fet.width_um / 24))


def hbm_deck(perimeter: float, k: int, series_cells: int, shunt_cells: int, volts: float = HBM_VOLTS) -> str:
    up = ["Vsu ant u0 dc 0"] + [f"Xu{i + 1} u{i} {'u' + str(i + 1) if i + 1 < k else '0'} esd_d a={{a}}"
                                for i in range(k)]
    down = ["Vsd ant d0 dc 0"] + [f"Xd{i + 1} {'d' + str(i + 1) if i + 1 < k else '0'} d{i} esd_d a={{a}}"
                                  for i in range(k)]
    return HBM_DECK.format(cells=CELLS_INC, a=perimeter / 58.08, cs=series_cells, ch=shunt_cells, nfh=12,
                           stacks="\n".join(up + [""] + down), volts=volts)


ShareKey = tuple[float, int, int]                    # perimeter, series and shunt cells of the study


def share_key(design: M.Design) -> ShareKey:
    return (design.perimeter, study_cells(design.s_tx), study_cells(design.h_tx))


def hbm_share(key: ShareKey, k: int, work: Path) -> float:
    perimeter, series_cells, shunt_cells = key
    deck = hbm_deck(perimeter, k, series_cells, shunt_cells)
    try:
        figures = ngspice.run_deck(deck, work, corner="tt", expect=("share",), timeout_s=600)
    except ngspice.NgspiceError as error:
        raise SizingError(f"HBM share of the string K = {k}, {perimeter:g} um: {error}") from None
    if not 0 < figures["share"] <= 1.0 + 1e-6:
        raise SizingError(f"HBM share of the string K = {k}, {perimeter:g} um is {figures['share']:g}, "
                          f"not a share")
    return figures["share"]


def shares(keys: set[ShareKey], k: int, work: Path, jobs: int = 4) -> dict[ShareKey, float]:
    """The string's +2 kV share for each perimeter and switch size, one ngspice run each."""
    ordered = sorted(keys)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda key: hbm_share(key, k, work / "hbm_{:g}_{}_{}".format(*key)), ordered)
        return dict(zip(ordered, found))


# -- Evaluation ----------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    design:     M.Design
    il_db:      float               # worst over band and corners, the objective
    iso_db:     float
    rl_db:      float               # least of rl_tx and rl_ant
    rise_ps:    float               # at the slowest crossing, through the driver
    share:      float
    worst:      str                 # the corner of il_db

    def margins(self, limits: Limits) -> dict[str, float]:
        """Each constraint's margin, positive when met."""
        return {"isolation": self.iso_db - limits.iso_min_db,
                "return loss": self.rl_db - limits.rl_min_db,
                "gate rise": limits.rise_max_ps - self.rise_ps,
                "HBM share": self.share - limits.share_min}

    def meets(self, limits: Limits) -> bool:
        return all(v >= 0 for v in self.margins(limits).values())

    def shortfall(self, limits: Limits) -> float:
        # each constraint in units of its own limit, so that dB, ps and a share compare
        scale = {"isolation": limits.iso_min_db, "return loss": limits.rl_min_db,
                 "gate rise": limits.rise_max_ps, "HBM share": limits.share_min}
        return max(max(-v / scale[k], 0.0) for k, v in self.margins(limits).items())


def evaluate(mdl: M.Model, design: M.Design, corner_list: list[M.Corner], crossings: M.CrossingTable,
             share: float, modes: tuple[str, ...] = ("tx",), f_hz: np.ndarray = SEARCH_HZ) -> Record:
    """The worst of each figure over corners and modes."""
    il, iso, rl, worst = -math.inf, math.inf, math.inf, ""
    for corner in corner_list:
        for mode in modes:
            s = mdl.s(design, corner, mode, f_hz)
            if mode == "tx":
                loss, leak, match = M.db(s[:, 1, 0]), M.db(s[:, 2, 0]), np.minimum(M.db(s[:, 0, 0]),
                                                                                 M.db(s[:, 1, 1]))
            else:
                loss, leak, match = M.db(s[:, 2, 1]), M.db(s[:, 0, 2]), np.minimum(M.db(s[:, 2, 2]),
                                                                                 M.db(s[:, 1, 1]))
            if loss.max() > il:
                il, worst = float(loss.max()), corner.name
            iso, rl = min(iso, float(leak.min())), min(rl, float(match.min()))
    rise = M.rise_ps(mdl.unit, design, CROSSING, DRIVER_OHM, crossings, CROSSING_BASE)
    return Record(design, il, iso, rl, rise, share, worst)


def order_key(record: Record) -> tuple:
    """Least loss first; a tie goes to the smaller switches, then the smaller string, whatever the order."""
    d = record.design
    return (round(record.il_db, 9), d.s_tx.width_um, d.h_tx.width_um, d.s_tx.cells, d.s_tx.nf, d.h_tx.cells,
            d.h_tx.nf, d.perimeter, d.spiral)


def choose(records: list[Record], limits: Limits) -> tuple[Record, bool]:
    """The least-loss record meeting every constraint, or, if none does, the one nearest to meeting them."""
    if not records:
        raise SizingError("no design to choose from")
    feasible = [r for r in records if r.meets(limits)]
    if feasible:
        return min(feasible, key=order_key), True
    return min(records, key=lambda r: (round(r.shortfall(limits), 9), order_key(r))), False


def binding(records: list[Record], limits: Limits, chosen: Record) -> dict[str, float]:
    """Constraints whose removal would lower the loss, each with the loss it costs."""
    out = {}
    relaxed = {"isolation": replace(limits, iso_min_db=-math.inf),
               "return loss": replace(limits, rl_min_db=-math.inf),
               "gate rise": replace(limits, rise_max_ps=math.inf),
               "HBM share": replace(limits, share_min=-math.inf)}
    for name, loose in relaxed.items():
        best, _ = choose(records, loose)
        if best.il_db < chosen.il_db - 1e-9:
            out[name] = chosen.il_db - best.il_db
    return out


# -- Search --------------------------------------------------------------------

@dataclass(frozen=True)
class Space:
    series:     tuple[M.Fet, ...]
    shunt:      tuple[M.Fet, ...]
    perimeters: tuple[float, ...]
    spirals:    tuple[str, ...]


def default_space() -> Space:
    return Space(tuple(fets(SERIES_CELLS)), tuple(fets(SHUNT_CELLS)), PERIMETERS, SPIRALS)


def designs(space: Space) -> list[M.Design]:
    out = []
    for series, shunt, perimeter, spiral in itertools.product(space.series, space.shunt, space.perimeters,
                                                              space.spirals):
        design = design_of(series, shunt, perimeter, spiral)
        check_design(design)
        out.append(design)
    return out


def search(mdl: M.Model, space: Space, corner_list: list[M.Corner], crossings: M.CrossingTable,
           share_of: dict[ShareKey, float]) -> list[Record]:
    """Every design of the space, evaluated in TX mode; with equal pairs the model's RX mode is its mirror."""
    return [evaluate(mdl, d, corner_list, crossings, share_of[share_key(d)]) for d in designs(space)]


# -- Report --------------------------------------------------------------------

def commit_of(path: Path) -> str:
    """The commit a data file's header names."""
    try:
        head = "".join(line for line in path.open() if line.startswith("#"))
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror or error})") from None
    found = re.search(r"at commit ([0-9a-f]{7,40})", head)
    if not found:
        raise SizingError(f"{path}: its header names no commit")
    return found.group(1)


def head_commit() -> str:
    try:
        out = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizingError(f"git cannot name the commit ({error})") from None
    return out + (" with uncommitted changes" if dirty else "")


def fet_entry(fet: M.Fet, names: list[str]) -> dict:
    return {"fets": names, "cells": fet.cells, "nf": fet.nf, "wf": fet.wf}


def predicted(mdl: M.Model, design: M.Design, corner_list: list[M.Corner]) -> dict:
    return {c.name: {mode: {k: round(v, 4) for k, v in M.rows(mdl.network(design, c, mode), mode).items()}
                     for mode in M.MODES} for c in corner_list}


class StandIn(M.YTable):
    """The two-port table, where an NF below its least takes the per-um figures of its least NF."""

    def __init__(self, table: M.YTable):
        self.__dict__.update(table.__dict__)
        self.cache = {}

    def pi(self, nf: int, wf: float, corner: str, state: str, f_hz: np.ndarray) -> tuple[np.ndarray, ...]:
        return super().pi(max(nf, self.nfs[0]), wf, corner, state, f_hz)


def quarter_rows(mdl: M.Model, design: M.Design, which: str, corner_list: list[M.Corner]) -> dict:
    """A pair's NF quartered, as a width fault plants it. Information only: NF 3 and 1 lie below the table,
    so the least NF's per-um figures stand in for them."""
    fet = design.s_tx if which == "series" else design.h_tx
    small = replace(fet, nf=fet.nf // 4)
    changed = (replace(design, s_tx=small, s_rx=small) if which == "series"
               else replace(design, h_tx=small, h_rx=small))
    stand_in = M.Model(mdl.unit, mdl.esd, StandIn(mdl.y))
    note = ("" if small.nf >= mdl.y.nfs[0] else
            f"NF {small.nf} lies below the table, so NF {mdl.y.nfs[0]}'s figures per um stand in")
    return {"fet": asdict(small), "note": note, "rows": predicted(stand_in, changed, corner_list)}


def report(mdl: M.Model, chosen: Record, feasible: bool, records: list[Record], limits: Limits,
           corner_list: list[M.Corner], crossings: M.CrossingTable) -> dict:
    d = chosen.design
    rise = {c.name: round(M.rise_ps(mdl.unit, d, c.name, DRIVER_OHM), 2) for c in corner_list}
    rise[CROSSING] = round(chosen.rise_ps, 2)
    both = evaluate(mdl, d, corner_list, crossings, chosen.share, modes=M.MODES)
    out = {
        "about": "Sizes of the SPDT. Written by python -m arnside.sizing; do not edit.",
        "generator": COMMAND,
        "run_at": head_commit(),
        "data": {str(p.relative_to(ROOT)): commit_of(p) for p in (M.UNIT_CSV, M.CROSS_CSV, M.ESD_CSV)},
        "series": fet_entry(d.s_tx, ["S_TX", "S_RX"]),
        "shunt": fet_entry(d.h_tx, ["H_TX", "H_RX"]),
        "esd": {"k": d.esd_k, "perimeter": d.perimeter},
        "spiral": {"cell": d.spiral},
        "bleed": {"ohm": d.bleed_ohm},
        "objective": {"il_max_db": round(both.il_db, 4), "worst_corner": both.worst,
                      "designs_searched": len(records)},
        "constraints": {"iso_min_db": limits.iso_min_db, "rl_min_db": limits.rl_min_db,
                        "rise_max_ps": limits.rise_max_ps, "share_min": limits.share_min,
                        "driver_ohm": DRIVER_OHM, "rise_crossing": CROSSING},
        "margins": {k: round(v, 4) for k, v in both.margins(limits).items()},
        "meets_all": feasible,
        "binding": {k: round(v, 4) for k, v in binding(records, limits, chosen).items()} if feasible else
                   {k: round(v, 4) for k, v in both.margins(limits).items() if v < 0},
        "hbm_share": round(chosen.share, 4),
        "rise_ps": rise,
        "rows": predicted(mdl, d, corner_list),
        "information_only": {
            "quarter_series": quarter_rows(mdl, d, "series", corner_list),
            "quarter_shunt": quarter_rows(mdl, d, "shunt", corner_list),
        },
    }
    return out


# -- Command line --------------------------------------------------------------

def run(output: Path, work: Path, jobs: int) -> dict:
    mdl = M.Model.load()
    corner_list = M.corners()
    crossings = M.CrossingTable()
    limits = locked_limits()
    space = default_space()

    share_of = shares({share_key(d) for d in designs(space)}, ESD_K, work, jobs)

    records = search(mdl, space, corner_list, crossings, share_of)
    chosen, feasible = choose(records, limits)
    return report(mdl, chosen, feasible, records, limits, corner_list, crossings)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Sizes the SPDT and writes its sizing file.")
    parser.add_argument("output", nargs="?", default=str(OUTPUT.relative_to(ROOT)))
    parser.add_argument("--work", default="build/sizing", help="folder for the HBM runs")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    output = Path(args.output)
    try:
        check_output(str(output))
        result = run(output, Path(args.work).resolve(), args.jobs)
        write_text(output, json.dumps(result, indent=2) + "\n")
    except (SizingError, M.ModelError, OutputPathError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    d = result
    print(f"{COMMAND}: series {d['series']['cells']} x {d['series']['nf']} x {d['series']['wf']:g} um, shunt "
          f"{d['shunt']['cells']} x {d['shunt']['nf']} x {d['shunt']['wf']:g} um, string K {d['esd']['k']} "
          f"{d['esd']['perimeter']:g} um, {d['spiral']['cell']}; loss {d['objective']['il_max_db']} dB at "
          f"{d['objective']['worst_corner']}; meets all: {d['meets_all']}; binding: {d['binding']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
