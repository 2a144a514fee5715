# ==============================================================================
# esdchar.py
# Characterises the ESD string over K and perimeter.
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from arnside import handcheck
from arnside.build import size_number
from arnside.draw import esd
from arnside.draw.common import OutputPathError, write_text
from arnside.unitcell import KPEX, TableError, commit, corners, every_corner, run_command, toml_value

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = "signoff/primitives.toml"
CELL        = "esd_ant"                              # the cell the decks instantiate
PORTS       = "ANT VSS VDD"
JOINED      = ("VSS",)                               # the string's return and the substrate
MODELS      = ("models/esd.lib",)                    # the kit's ngspice library has no idiodevss_2kv
KIT         = "ihp-sg13g2"

# the sizes the sizing chooses from
K_SET       = (3, 4)
PERIM_SET   = (58.3, 100.0, 150.0, 200.0)            # um per diode, asked

# benches at every corner, each with its deck and figures
BENCHES     = {"esd_leak": ("benches/esd_leak.sp", ("i_leak_pos_ua", "i_leak_neg_ua", "i_leak_max_ua")),
               "esd":      ("benches/esd.sp",      ("onset_pos_v", "onset_neg_v", "onset_min_v")),
               "esd_ac":   ("benches/esd_ac.sp",   ("c_ant_0v_ff", "il_2g45_db", "il_5g_db", "c_ant_pos_ff",
                                                     "c_ant_neg_ff"))}
FIGURES     = tuple(figure for _, figures in BENCHES.values() for figure in figures)

# signoff's limit on each run. At -40 C some operating points of the extracted
# string find no solution and ngspice falls back on a transient that runs for
# tens of minutes; such a run is recorded as not converged. This module waits
# 5 minutes longer, so that signoff reports its own time-out.
MINUTES     = 10
GRACE_S     = 300.0

# bench hbm_string, each polarity its own run at the typical corner, so that a
# zap without a solution keeps the other's figures
HBM_BENCH   = "hbm_string"
HBM_DECK    = "benches/hbm_string.sp"
HBM_ZAP     = ".param zap = 2000"
HBM_ZAPS    = {"pos": 2000, "neg": -2000}
HBM_CORNER  = "tt"
HBM_RUN     = ("i_ant_a", "v_ant_v")                 # what one run prints
HBM_SIDES   = {"pos": ("i_ant_pos_a", "v_ant_pos_v"),
               "neg": ("i_ant_neg_a", "v_ant_neg_v")}
HBM_FIGURES = (*HBM_SIDES["pos"], *HBM_SIDES["neg"])
HBM_MINUTES = 15
UNCONVERGED = "not converged"

# ngspice's words for a solution it could not find. A warning of the same words
# during gmin stepping is no failure, since ngspice goes on to other methods.
NO_SOLUTION = re.compile(r"timestep too small|singular matrix|iteration limit reached|too many iterations",
                         re.IGNORECASE)
ASIDE       = re.compile(r"^\s*(warning|note)\b", re.IGNORECASE)
TIMED_OUT   = re.compile(r"timed out|time-out|timeout", re.IGNORECASE)

COLUMNS     = ("cell", "k", "perimeter_um", "perimeter_drawn_um", "isolbox_l_um", "isolbox_w_um",
               "corner", "process", "vdd_v", "temp_c", "res", "cap", *FIGURES, "reason")
HBM_COLUMNS = ("cell", "k", "perimeter_um", "perimeter_drawn_um", "corner", *HBM_FIGURES, "reason")


# -- Sizes ---------------------------------------------------------------------

class Size(NamedTuple):
    k: int
    perimeter: float

    @property
    def name(self) -> str:
        return f"esd_{self.k}_{size_number(self.perimeter)}"

    @property
    def drawn_perimeter(self) -> float:
        return esd.check_params(self.k, self.perimeter).drawn_perimeter

    @property
    def isolbox(self) -> tuple[float, float]:
        """Each diode's isolation box (l, w) in um, as kpex gives it to the kit's model."""
        return esd.Floor(esd.check_params(self.k, self.perimeter)).isolbox


def sizes() -> list[Size]:
    return [Size(k, perimeter) for k in K_SET for perimeter in PERIM_SET]


def views(size: Size, folder: Path, root: Path = ROOT) -> None:
    """GDS and schematic netlist from the size route, then kpex's netlist, all in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    run_command([sys.executable, "-m", "arnside.build", "esd", f"k={size.k}", f"perimeter={size.perimeter:g}",
              f"name={size.name}", "--out", str(folder)], f"{size.name} build", root)
    joined = [word for port in JOINED for word in ("--joined", port)]
    run_command([sys.executable, "-m", "arnside.pex", "--kpex", str(root / KPEX), "--work", str(folder / "kpex"),
              *joined, size.name, str(folder / f"{size.name}.gds"), str(folder / f"{size.name}.spice"),
              str(folder / f"{size.name}.pex.spice")], f"{size.name} kpex", root)


# -- Decks and configuration ---------------------------------------------------

def size_deck(size: Size, deck: str, path: str) -> str:
    """The deck with the size's cell in place of esd_ant."""
    lines = deck.splitlines()
    places = [i for i, line in enumerate(lines)
              if line.split() and line.split()[0][0] in "Xx" and line.split()[-1] == CELL]
    if len(places) != 1:
        raise TableError(f"{path}: an instance of {CELL} stands {len(places)} times, where the sizes need it once")
    line = lines[places[0]]
    lines[places[0]] = line[:line.rindex(CELL)] + size.name

    return "\n".join(lines) + "\n"


def hbm_deck(deck: str, zap: float, path: str) -> str:
    """The HBM deck at another zap voltage."""
    lines = deck.splitlines()
    places = [i for i, line in enumerate(lines) if line.strip() == HBM_ZAP]
    if len(places) != 1:
        raise TableError(f"{path}: the line {HBM_ZAP!r} stands {len(places)} times, where the polarities need it once")
    lines[places[0]] = f".param zap = {zap:g}"
    return "\n".join(lines) + "\n"


def decks(size: Size, root: Path = ROOT) -> dict[str, tuple[str, float]]:
    """Each bench's deck text for the size, with its minutes."""
    found = {bench: (size_deck(size, (root / deck).read_text(), deck), MINUTES)
             for bench, (deck, _) in BENCHES.items()}
    hbm_text = size_deck(size, (root / HBM_DECK).read_text(), HBM_DECK)
    for side, zap in HBM_ZAPS.items():
        found[f"{HBM_BENCH}_{side}"] = (hbm_deck(hbm_text, zap, HBM_DECK), HBM_MINUTES)
    return found


def inside(folder: Path, root: Path = ROOT) -> Path:
    """folder relative to the checkout, which signoff reads its configuration's paths from."""
    try:
        return folder.resolve().relative_to(root.resolve())
    except ValueError:
        raise TableError(f"the work folder {folder} lies outside the checkout {root}, where signoff reads its "
                         f"configuration's paths from") from None


def size_config(size: Size, folder: Path, corner_list: list[dict], minutes: dict[str, float],
                root: Path = ROOT) -> str:
    """A configuration holding only the size's cell and the benches, for signoff sim."""
    rel = inside(folder, root)
    text = ["# A size's configuration for signoff sim, written by python -m arnside.esdchar.",
            'kind = "analog"', f'kit = "{KIT}"', ""]
    for corner in corner_list:
        text.append("[[corner]]")
        text += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        text.append("")
    text += ["[spice]", "include = [" + ", ".join(f'"{path}"' for path in MODELS) + "]", "",
             "[library]", f'cells = ["{size.name}"]', f'layout = "{rel}/{{cell}}.gds"',
             f'schematic = "{rel}/{{cell}}.spice"', "",
             "[[cell]]", f'name = "{size.name}"', f'ports = "{PORTS}"',
             "joined = [" + ", ".join(f'"{port}"' for port in JOINED) + "]", 'parasitics = "rc"',
             f'extracted = "{rel}/{size.name}.pex.spice"', ""]
    for bench, limit in minutes.items():
        text += ["[[bench]]", f'name = "{bench}"', f'deck = "{rel}/{bench}.sp"', f"minutes = {limit:g}", ""]
    return "\n".join(text)


def prepare(size: Size, corner_list: list[dict], work: Path, root: Path = ROOT) -> str:
    """The size's decks and configuration beside its views; returns the configuration's path from root."""
    folder = work / size.name
    found = decks(size, root)
    for bench, (text, _) in found.items():
        write_text(folder / f"{bench}.sp", text)
    minutes = {bench: limit for bench, (_, limit) in found.items()}
    write_text(folder / "size.toml", size_config(size, folder, corner_list, minutes, root))
    return str(inside(folder / "size.toml", root))


# -- Runs ----------------------------------------------------------------------

class Unconverged(NamedTuple):
    reason: str


def pick(values: dict[str, float], figures: tuple[str, ...], what: str) -> dict[str, float]:
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise TableError(f"{what}: the bench printed no {', '.join(missing)}")
    return {figure: values[figure] for figure in figures}


def parse(text: str, bench: str, corner: str) -> dict[str, float]:
    """The table's figures of one bench on the line `BENCH CORNER: a=1, b=2` that signoff sim prints."""
    figures = BENCHES[bench][1] if bench in BENCHES else HBM_RUN
    try:
        values = handcheck.sim_figures(text, bench, corner)
    except handcheck.HandCheckError as error:
        raise TableError(f"{bench} {corner}: {error}") from None
    return pick(values, figures, f"{bench} {corner}")


def no_solution(log: str) -> str | None:
    """ngspice's lines saying it found no solution, warnings aside, one for each analysis that stopped; or None."""
    found = [" ".join(line.split()).encode("ascii", "replace").decode()[:200]
             for line in log.splitlines() if NO_SOLUTION.search(line) and not ASIDE.match(line)]
    return " | ".join(dict.fromkeys(found)) or None


def unconverged(failure: Exception, log: Path, minutes: float) -> Unconverged:
    """A run that found no solution or ran out of time; any other failure stops the table."""
    try:
        reason = no_solution(log.read_text(errors="replace"))
    except OSError:
        reason = None
    if reason:
        return Unconverged(reason)
    if TIMED_OUT.search(str(failure)):
        return Unconverged(f"no solution within {minutes:g} minutes")
    raise TableError(str(failure))


def run(bench: str, corner: str, out: Path, config: str, root: Path = ROOT, minutes: float = MINUTES,
        figures: tuple[str, ...] | None = None) -> dict[str, float] | Unconverged:
    """One corner of one bench, in its own run folder."""
    figures = figures or BENCHES[bench][1]

    # A log left by an earlier run would speak for this one.
    log = out / "spec" / bench / corner / "run.log"
    if log.exists():
        log.unlink()
    try:
        return handcheck.bench_figures(bench, figures, out, root, corner, 60.0 * minutes + GRACE_S, config)
    except handcheck.HandCheckError as error:
        return unconverged(RuntimeError(f"{config} {bench} {corner}: {error}"), log, minutes)


def characterise(plan: list[Size], corner_list: list[dict], work: Path, root: Path = ROOT,
                 jobs: int = 3) -> tuple[list[tuple[Size, dict, dict[str, float], str]], dict[Size, str]]:
    """Views of every size, then each bench at every corner, one run folder each; also the configurations."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda size: views(size, work / size.name, root), plan))
    configs = {size: prepare(size, corner_list, work, root) for size in plan}

    # one ngspice run a task, merged by size and corner
    tasks = [(size, corner, bench) for size in plan for corner in corner_list for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda task: run(task[2], task[1]["name"],
                                               work / task[0].name / "runs" / task[1]["name"] / task[2],
                                               configs[task[0]], root), tasks))
    merged: dict[tuple[Size, str], tuple[dict[str, float], list[str]]] = {}
    for (size, corner, bench), outcome in zip(tasks, found):
        values, reasons = merged.setdefault((size, corner["name"]), ({}, []))
        if isinstance(outcome, Unconverged):
            reasons.append(f"{bench}: {outcome.reason}")
        else:
            values.update(outcome)
    rows = [(size, corner, *merged[size, corner["name"]]) for size in plan for corner in corner_list]
    return [(size, corner, values, " / ".join(reasons)) for size, corner, values, reasons in rows], configs


def hbm(configs: dict[Size, str], work: Path, root: Path = ROOT,
        jobs: int = 3) -> list[tuple[Size, dict[str, float], str]]:
    """Bench hbm_string on every size at the typical corner, each polarity in its own run folder."""
    tasks = [(size, side) for size in configs for side in HBM_ZAPS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda task: run(f"{HBM_BENCH}_{task[1]}", HBM_CORNER,
                                               work / task[0].name / "runs" / f"{HBM_BENCH}_{task[1]}",
                                               configs[task[0]], root, HBM_MINUTES, HBM_RUN), tasks))
    merged: dict[Size, tuple[dict[str, float], list[str]]] = {size: ({}, []) for size in configs}
    for (size, side), outcome in zip(tasks, found):
        values, reasons = merged[size]
        if isinstance(outcome, Unconverged):
            reasons.append(f"{side}: {outcome.reason}")
        else:
            values.update(dict(zip(HBM_SIDES[side], (outcome[figure] for figure in HBM_RUN))))
    return [(size, values, " / ".join(reasons)) for size, (values, reasons) in merged.items()]


# -- Tables --------------------------------------------------------------------

def _head(about: str, command: str, made_at: str, name: str) -> str:
    return (f"# {name}\n# {about}\n"
            f"# Generated by `{command}` (python -m arnside.esdchar) at commit {made_at}; do not edit.\n")


def _size_fields(size: Size) -> list[str]:
    return [size.name, str(size.k), f"{size.perimeter:g}", f"{size.drawn_perimeter:g}"]


def _corner_fields(corner: dict, vdd: bool = True) -> list[str]:
    return [corner["name"], corner["process"], *([f"{corner['vdd']:g}"] if vdd else []), f"{corner['temp']:g}",
            corner.get("res", "typ"), corner.get("cap", "typ")]


def _cells(values: dict[str, float], figures: tuple[str, ...]) -> list[str]:
    return [f"{values[figure]:.5g}" if figure in values else UNCONVERGED for figure in figures]


def table(rows: list[tuple[Size, dict, dict[str, float], str]], command: str, made_at: str, name: str) -> str:
    """data/esd.csv from (size, corner, figures, reason)."""
    text = io.StringIO()
    perimeters = ", ".join(f"{perimeter:g}" for perimeter in PERIM_SET)
    about = (f"Benches {', '.join(BENCHES)} on kpex-extracted ESD strings per size and corner "
             f"(K {', '.join(map(str, K_SET))}, perimeter {perimeters} um). A bench without a solution holds "
             f"'{UNCONVERGED}' and, under reason, ngspice's words.")
    text.write(_head(about, command, made_at, name))
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for size, corner, values, reason in rows:
        length, width = size.isolbox
        writer.writerow([*_size_fields(size), f"{length:g}", f"{width:g}", *_corner_fields(corner),
                         *_cells(values, FIGURES), reason])
    return text.getvalue()


def hbm_table(rows: list[tuple[Size, dict[str, float], str]], command: str, made_at: str, name: str) -> str:
    """data/esd_hbm.csv from (size, figures, reason), at the typical corner."""
    text = io.StringIO()
    text.write(_head(f"Bench hbm_string at +2 kV and -2 kV, each its own run, on the unpowered kpex-extracted "
                     f"strings of data/esd.csv at {HBM_CORNER}. A zap without a solution holds '{UNCONVERGED}' "
                     f"and, under reason, ngspice's words.", command, made_at, name))
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(HBM_COLUMNS)
    for size, values, reason in rows:
        writer.writerow([*_size_fields(size), HBM_CORNER, *_cells(values, HBM_FIGURES), reason])
    return text.getvalue()


# -- Readers -------------------------------------------------------------------

def _records(path: Path, columns: tuple[str, ...]) -> list[tuple[int, dict]]:
    """(row, record) after the header, a row being the file's line; refuses a missing file, header or field."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
                if line and not line.startswith("#")]
    if not numbered:
        raise TableError(f"{path}: no header")
    reader = csv.reader([line for _, line in numbered])
    header = tuple(next(reader))
    if header != columns:
        raise TableError(f"{path}: row {numbered[0][0]}: the header is {list(header)}, "
                         f"where {list(columns)} is expected")
    records = []
    for (number, _), fields in zip(numbered[1:], reader):
        if len(fields) != len(columns):
            raise TableError(f"{path}: row {number} has {len(fields)} fields, where {len(columns)} are expected")
        records.append((number, dict(zip(columns, fields))))
    if not records:
        raise TableError(f"{path}: no rows")
    return records


def _number(path: Path, number: int, record: dict, key: str) -> float:
    try:
        value = float(record[key])
    except ValueError:
        raise TableError(f"{path}: row {number}: {key} = {record[key]!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{path}: row {number}: {key} = {record[key]} is not finite")
    return value


def _whole(path: Path, number: int, record: dict, key: str) -> int:
    try:
        return int(record[key])
    except ValueError:
        raise TableError(f"{path}: row {number}: {key} = {record[key]!r} is not a whole number") from None


def _once(path: Path, number: int, key: tuple, seen: dict) -> None:
    if key in seen:
        raise TableError(f"{path}: row {number} repeats {' at '.join(key)} (row {seen[key]})")
    seen[key] = number


def _figures(path: Path, number: int, record: dict, groups: list[tuple[str, ...]]) -> dict[str, float | None]:
    """Each group's figures as numbers, or all None where the group did not converge, which needs a reason."""
    found: dict[str, float | None] = {}
    failed = False
    for group in groups:
        marked = [figure for figure in group if record[figure] == UNCONVERGED]
        if marked and len(marked) != len(group):
            raise TableError(f"{path}: row {number}: {', '.join(marked)} = {UNCONVERGED!r} beside numbers of the "
                             f"same run")
        if marked:
            failed = True
            found.update({figure: None for figure in group})
        else:
            found.update({figure: _number(path, number, record, figure) for figure in group})
    if failed and not record["reason"].strip():
        raise TableError(f"{path}: row {number}: {UNCONVERGED} without a reason")
    if not failed and record["reason"].strip():
        raise TableError(f"{path}: row {number}: reason = {record['reason']!r} beside figures")
    return found


def read(path: Path, corner_names: list[str] | None = None) -> list[dict]:
    """The rows of data/esd.csv, each size with every corner once; numbers as floats, None where not converged."""
    if corner_names is None:
        corner_names = [corner["name"] for corner in corners(ROOT / CONFIG)]
    rows, seen = [], {}
    for number, record in _records(path, COLUMNS):
        row = dict(record)
        row["k"] = _whole(path, number, record, "k")
        for key in ("perimeter_um", "perimeter_drawn_um", "isolbox_l_um", "isolbox_w_um", "vdd_v", "temp_c"):
            row[key] = _number(path, number, record, key)
        row.update(_figures(path, number, record, [figures for _, figures in BENCHES.values()]))
        _once(path, number, (row["cell"], row["corner"]), seen)
        rows.append(row)

    every_corner(path, rows, corner_names)
    return rows


def read_hbm(path: Path) -> list[dict]:
    """The rows of data/esd_hbm.csv, one a size; a zap without a solution has its figures None."""
    rows, seen = [], {}
    for number, record in _records(path, HBM_COLUMNS):
        row = dict(record)
        row["k"] = _whole(path, number, record, "k")
        for key in ("perimeter_um", "perimeter_drawn_um"):
            row[key] = _number(path, number, record, key)
        if record["corner"] != HBM_CORNER:
            raise TableError(f"{path}: row {number}: corner = {record['corner']!r}, where the table holds "
                             f"{HBM_CORNER} alone")
        row.update(_figures(path, number, record, list(HBM_SIDES.values())))
        _once(path, number, (row["cell"],), seen)
        rows.append(row)
    return rows


# -- Command line --------------------------------------------------------------

def _write(out: str, hbm_out: str, work: Path, jobs: int) -> str:
    corner_list = corners(ROOT / CONFIG)
    names = [corner["name"] for corner in corner_list]
    if HBM_CORNER not in names:
        raise TableError(f"{CONFIG} has no corner {HBM_CORNER}, where bench {HBM_BENCH} runs")

    inside(work)

    # The commit is taken before the runs, whose figures come from the code as it stood then.
    made_at = commit()

    # benches at every corner, written before the HBM runs so that their failure keeps them
    rows, configs = characterise(sizes(), corner_list, work, ROOT, jobs)
    write_text(out, table(rows, "make esd-data", made_at, out))
    read(Path(out), names)

    # bench hbm_string
    outcomes = hbm(configs, work, ROOT, jobs)
    write_text(hbm_out, hbm_table(outcomes, "make esd-data", made_at, hbm_out))
    read_hbm(Path(hbm_out))
    failed = sum(1 for *_, reason in rows if reason) + sum(1 for *_, reason in outcomes if reason)
    return f"{len(rows)} rows and {len(outcomes)} HBM rows, {failed} of them with a run {UNCONVERGED}"


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.esdchar",
                                      description="Runs the ESD string's benches over its sizes and corners.")
    command.add_argument("out", metavar="CSV", nargs="?", default="data/esd.csv")
    command.add_argument("hbm", metavar="HBM_CSV", nargs="?", default="data/esd_hbm.csv")
    command.add_argument("--work", default="build/esdchar", help="views and run folders, one per size and corner")
    command.add_argument("--jobs", type=int, default=3, help="kpex or ngspice runs at once, one thread each")
    args = command.parse_args(argv)
    try:
        if args.jobs < 1:
            raise TableError(f"--jobs {args.jobs} is below 1")

        # Every tool below must see the kit; this machine's PDK may name another.
        if os.environ.get("PDK") != KIT:
            raise TableError(f"PDK is {os.environ.get('PDK')!r}, where the tools need {KIT!r}")
        said = _write(args.out, args.hbm, Path(args.work), args.jobs)
    except (TableError, OutputPathError) as error:
        print(f"arnside.esdchar: {error}", file=sys.stderr)
        return 1
    print(f"arnside.esdchar: wrote {args.out} and {args.hbm}, {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
