# ==============================================================================
# unity.py
# The switch FET's two-port admittance over sizes and frequency.
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import io
import math
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path
from typing import Callable, Iterable

from arnside import ngspice, pex, unitcell
from arnside.draw.common import OutputPathError, write_text
from arnside.unitcell import Size, TableError

ROOT       = unitcell.ROOT
CONFIG     = unitcell.CONFIG
BENCH      = "unit_y"
DECK       = "benches/unit_y.sp"
TIMEOUT    = 1800.0                                  # seconds for one corner of the largest size
COMMAND    = "make unit-y"

FREQS_GHZ  = (0.1, 0.25, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)
STATES     = ("on", "off")
BRANCHES   = ("y_ds", "y_d", "y_s")
VALUES     = tuple(f"{branch}_{part}" for branch in BRANCHES for part in ("re", "im"))
COLUMNS    = ("cell", "cells", "nf", "wf_um", "corner", "state", "f_ghz", *VALUES)

# The bench prints mS per mm, which is uS per um; the table holds mS per um.
BENCH_UNIT = "ms_per_mm"
TO_TABLE   = 1e-3
GRID       = "grid_error_ppm"
GRID_PPM   = 1.0                                    # largest distance of a point read from its frequency


# -- Figures -------------------------------------------------------------------

def label(f_ghz: float) -> str:
    """A frequency as the deck names it, GHz with g for the point: 0g25, 1g0."""
    text = f"{f_ghz:.2f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "g")


def figure(branch: str, state: str, part: str, f_ghz: float) -> str:
    return f"{branch}_{state}_{part}_{label(f_ghz)}_{BENCH_UNIT}"


def figures() -> list[str]:
    """Every name bench unit_y prints."""
    names = [figure(branch, state, part, f_ghz) for state in STATES for f_ghz in FREQS_GHZ
             for branch in BRANCHES for part in ("re", "im")]
    return names + [GRID]


def parse(text: str, where: str) -> dict[tuple[str, float], dict[str, float]]:
    """The pi of each state and frequency in mS per um, from the bench's log."""
    try:
        found = ngspice.parse_figures(text, figures())
    except ngspice.NgspiceError as error:
        raise TableError(f"{where}: {error}") from None
    if not found[GRID] <= GRID_PPM:
        raise TableError(f"{where}: the points read lie up to {found[GRID]:g} ppm from their frequencies, "
                         f"where the grid must place them within {GRID_PPM:g} ppm")
    values = {}
    for state in STATES:
        for f_ghz in FREQS_GHZ:
            values[(state, f_ghz)] = {f"{branch}_{part}": found[figure(branch, state, part, f_ghz)] * TO_TABLE
                                  for branch in BRANCHES for part in ("re", "im")}
    return values


# -- Runs ----------------------------------------------------------------------

def log_path(out: Path, corner: str) -> Path:
    return out / "spec" / BENCH / corner / "run.log"


def run(config: str, cell: str, corner: str, out: Path, root: Path = ROOT,
        timeout_s: float = TIMEOUT) -> dict[tuple[str, float], dict[str, float]]:
    """One corner of bench unit_y through signoff sim, in its own run folder."""
    log = log_path(out, corner)

    # signoff sim prints only the first figures on its line, so they are read from the run's log, and an
    # earlier run's log is removed first.
    log.unlink(missing_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    unitcell.run_command(["signoff", "sim", config, BENCH, "--corner", corner, "--out", str(out.resolve())],
                         f"{cell} {BENCH} at {corner}", root, timeout_s)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise TableError(f"{cell} at {corner}: signoff sim left no log {log} ({error.strerror})") from None
    return parse(text, f"{cell} at {corner}, {log}")


def size_deck(size: Size, root: Path = ROOT) -> str:
    try:
        return unitcell.size_deck(size, (root / DECK).read_text())
    except TableError as error:
        raise TableError(f"{DECK} for {size.name}: {error}") from None


def size_config(size: Size, folder: Path, corner_list: list[dict], root: Path = ROOT) -> str:
    """unitcell's configuration of the size, with bench unit_y in place of unit."""
    relative = folder.resolve().relative_to(root.resolve())
    swaps = {
        "# A size's configuration for signoff sim, written by python -m arnside.unitcell.":
            "# A size's configuration for signoff sim, written by python -m arnside.unity.",
        f'name = "{unitcell.BENCH}"':                f'name = "{BENCH}"',
        f'deck = "{relative}/{unitcell.BENCH}.sp"':  f'deck = "{relative}/{BENCH}.sp"',
    }
    lines = unitcell.size_config(size, folder, corner_list, root).splitlines()
    for old, new in swaps.items():
        places = [i for i, line in enumerate(lines) if line == old]
        if len(places) != 1:
            raise TableError(f"unitcell.size_config: the line {old!r} stands {len(places)} times, "
                             f"where bench {BENCH} needs it once")
        lines[places[0]] = new
    return "\n".join(lines) + "\n"


def prepare(size: Size, corner_list: list[dict], work: Path, root: Path = ROOT) -> str:
    """The size's views, deck and configuration; returns the configuration's path in the project."""
    folder = work / size.name
    unitcell.views(size, folder, root)
    write_text(folder / f"{BENCH}.sp", size_deck(size, root))
    write_text(folder / f"{BENCH}.toml", size_config(size, folder, corner_list, root))
    return str((folder / f"{BENCH}.toml").resolve().relative_to(root.resolve()))


def each(jobs: int, task: Callable, items: Iterable) -> list:
    """task over items, jobs at once, in order; the first failure cancels what has not started."""
    items = list(items)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, item) for item in items]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def characterise(size_list: list[Size], corner_list: list[dict], work: Path, root: Path = ROOT,
                 jobs: int = 4) -> list[dict]:
    """Every size's views, then every size and corner through the bench; the table's rows."""
    configs = each(jobs, lambda size: prepare(size, corner_list, work, root), size_list)
    pairs = [(size, config, corner["name"]) for size, config in zip(size_list, configs) for corner in corner_list]

    def one(pair: tuple[Size, str, str]) -> dict:
        size, config, corner = pair
        return run(config, size.name, corner, work / size.name / "runs" / corner, root)

    rows = []
    for (size, _, corner), values in zip(pairs, each(jobs, one, pairs)):
        for state in STATES:
            for f_ghz in FREQS_GHZ:
                rows.append({"cell": size.name, "cells": unitcell.CELLS, "nf": size.nf, "wf_um": size.wf,
                             "corner": corner, "state": state, "f_ghz": f_ghz, **values[(state, f_ghz)]})
    return rows


# -- Table ---------------------------------------------------------------------

def table(rows: list[dict], about: str, command: str, made_at: str, name: str) -> str:
    """rows hold the columns, as read gives them."""
    text = io.StringIO()
    text.write(f"# {name}\n# {about}\n")
    text.write(f"# Generated by `{command}` (python -m arnside.unity) at commit {made_at}; do not edit.\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["cell"], row["cells"], row["nf"], f"{row['wf_um']:g}", row["corner"], row["state"],
                         f"{row['f_ghz']:g}", *(f"{row[v]:.6g}" for v in VALUES)])
    return text.getvalue()


def read(path: Path, corner_names: list[str], freqs: tuple[float, ...] = FREQS_GHZ,
         states: tuple[str, ...] = STATES) -> list[dict]:
    """The rows of a table file; see rows_of."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None
    return rows_of(text, str(path), corner_names, freqs, states)


def rows_of(text: str, path: str, corner_names: list[str], freqs: tuple[float, ...] = FREQS_GHZ,
            states: tuple[str, ...] = STATES) -> list[dict]:
    """The rows of a table's text, each cell with every corner, state and frequency once; numbers as numbers."""
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise TableError(f"{path}: the header is {reader.fieldnames}, where {list(COLUMNS)} is expected")
    rows, seen = [], {}
    for number, record in enumerate(reader, start=2):
        if None in record or None in record.values():
            raise TableError(f"{path}: row {number} has {len(lines[number - 1].split(','))} fields, "
                             f"where {len(COLUMNS)} are expected")
        row = dict(record)
        for key in ("cells", "nf"):
            try:
                row[key] = int(record[key])
            except ValueError:
                raise TableError(f"{path}: row {number}: {key} = {record[key]!r} is not a whole number") from None
        for key in ("wf_um", "f_ghz", *VALUES):
            try:
                row[key] = float(record[key])
            except ValueError:
                raise TableError(f"{path}: row {number}: {key} = {record[key]!r} is not a number") from None
            if not math.isfinite(row[key]):
                raise TableError(f"{path}: row {number}: {key} = {record[key]} is not finite")
        if row["state"] not in states:
            raise TableError(f"{path}: row {number}: state {row['state']!r} is none of {', '.join(states)}")
        if row["f_ghz"] not in freqs:
            raise TableError(f"{path}: row {number}: {row['f_ghz']:g} GHz is none of the table's frequencies "
                             f"{', '.join(f'{f_ghz:g}' for f_ghz in freqs)} GHz")
        key = (row["cell"], row["corner"], row["state"], row["f_ghz"])
        if key in seen:
            raise TableError(f"{path}: row {number} repeats {row['cell']} {row['state']} at {row['corner']}, "
                             f"{row['f_ghz']:g} GHz (row {seen[key]})")
        seen[key] = number
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    complete(path, rows, corner_names, freqs, states)
    return rows


def complete(path: str | Path, rows: list[dict], corner_names: list[str], freqs: tuple[float, ...],
             states: tuple[str, ...]) -> None:
    """Refuses a table where a cell lacks a corner, or a corner a state or frequency."""
    unitcell.every_corner(path, rows, corner_names)
    have = {(row["cell"], row["corner"], row["state"], row["f_ghz"]) for row in rows}
    for cell in dict.fromkeys(row["cell"] for row in rows):
        for corner in corner_names:
            for state in states:
                missing = [f_ghz for f_ghz in freqs if (cell, corner, state, f_ghz) not in have]
                if missing:
                    raise TableError(f"{path}: {cell} {state} at {corner} has no row at "
                                     f"{', '.join(f'{f_ghz:g}' for f_ghz in missing)} GHz")


# -- Command line --------------------------------------------------------------

def made_at(allow_dirty: bool, root: Path = ROOT) -> str:
    """The commit for the header; a tree that differs from it only when told."""
    found = unitcell.commit(root)
    if not allow_dirty and (found == "unknown" or found.endswith("with uncommitted changes")):
        raise TableError(f"the tree is at commit {found}, and a generated table names a clean commit; "
                         f"commit first, or pass --allow-dirty")
    return found


def sizes_table(out: str, work: Path, jobs: int, at: str) -> str:
    corner_list = unitcell.corners(ROOT / CONFIG)
    rows = characterise(unitcell.sizes(), corner_list, work, ROOT, jobs)
    about = (f"Two-port admittance between D and S of kpex-extracted swfets of {unitcell.CELLS} cells per size, "
             f"corner, state and frequency, as a pi (y_ds from D to S, y_d and y_s to AC ground) in mS per um of "
             f"total width.")
    text = table(rows, about, COMMAND, at, pex.repository_path(out))

    # The table is read back before it is written, so a faulty one leaves no file.
    rows_of(text, out, [c["name"] for c in corner_list])
    write_text(out, text)
    return f"{len(rows)} rows"


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.unity",
                                      description="Runs bench unit_y over sizes and corners.")
    command.add_argument("out", metavar="CSV", nargs="?", default="data/unit_y.csv")
    command.add_argument("--work", default=str(ROOT / "build" / "unity"),
                         help="run folders inside the project, one per size and corner (default build/unity)")
    command.add_argument("--jobs", type=int, default=4, help="views and runs at once, one ngspice thread each")
    command.add_argument("--allow-dirty", action="store_true",
                         help="run on a tree with uncommitted changes, which the header then names")
    args = command.parse_args(argv)
    try:
        if args.jobs < 1:
            raise TableError(f"--jobs {args.jobs} is below 1")
        out, work = unitcell.places(args.out, args.work)
        at = made_at(args.allow_dirty)
        said = sizes_table(out, work, args.jobs, at)
    except (TableError, OutputPathError) as error:
        print(f"arnside.unity: {error}", file=sys.stderr)
        return 1
    print(f"arnside.unity: wrote {args.out}, {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
