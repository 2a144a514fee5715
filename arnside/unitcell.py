# ==============================================================================
# unitcell.py
# Characterises the switch FET over sizes and corners.
# ==============================================================================
from __future__ import annotations

import argparse
import csv
import io
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

from arnside import handcheck, pex
from arnside.draw.common import OutputPathError, check_output, write_text

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/primitives.toml"
CROSSINGS = "studies/crossings/crossings.toml"
BENCH     = "unit"
DECK      = "benches/unit.sp"
CELL      = "swfet_4"
FIGURES   = ("ron_ohm_um", "coff_ff_per_um", "cg_ff_per_um", "rise_ps", "ron_5g_ohm_um",
             "cd_off_ff_per_um", "cs_off_ff_per_um", "cd_on_ff_per_um", "cs_on_ff_per_um")
TIMEOUT   = 1800.0                                   # seconds for one corner of the largest size
KPEX      = "build/venv312/bin/kpex"

# The sizes the sizing chooses from. NF stays a multiple of 4, so that a width fault can quarter it (R3-6).
NF_SET    = (4, 8, 12, 16)
WF_SET    = (1.0, 2.0, 4.0)
CELLS     = 4                                        # cells of every characterised swfet, one column
MARGIN    = 0.10                                     # on the rise row's limit

COLUMNS   = ("cell", "cells", "nf", "wf_um", "cell_w_um", "corner", "process", "vdd_v", "temp_c", "res", "cap",
             *FIGURES)


class TableError(RuntimeError):
    """A run or a table that cannot give the figures, with its reason."""


# -- Configuration -------------------------------------------------------------

def load_config(config: Path) -> dict:
    try:
        with open(config, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: cannot read the configuration ({error})") from None


def corners(config: Path) -> list[dict]:
    """The [[corner]] tables of the configuration, in its order."""
    found = load_config(config).get("corner", [])
    if not found:
        raise TableError(f"{config} has no [[corner]]")
    return found


def rise_limit(config: Path) -> float:
    """The max of the configuration's rise row, in ps."""
    rows = [row for row in load_config(config).get("spec", []) if row.get("name") == "rise"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise TableError(f"{config} has no single rise row with a max")
    return float(rows[0]["max"])


# -- Runs ----------------------------------------------------------------------

def parse(text: str, corner: str) -> dict[str, float]:
    """The table's figures on the line `unit CORNER: a=1, b=2` that signoff sim prints."""
    try:
        values = handcheck.sim_figures(text, BENCH, corner)
    except handcheck.HandCheckError as error:
        raise TableError(f"{corner}: {error}") from None
    return pick(values, corner)


def pick(values: dict[str, float], corner: str) -> dict[str, float]:
    missing = [f for f in FIGURES if f not in values]
    if missing:
        raise TableError(f"{corner}: the bench printed no {', '.join(missing)}")
    return {f: values[f] for f in FIGURES}


def run(corner: str, out: Path, root: Path = ROOT, config: str = CONFIG) -> dict[str, float]:
    """One corner of the unit bench on the configuration's extracted cell, in its own run folder."""
    try:
        return handcheck.bench_figures(BENCH, FIGURES, out, root, corner, TIMEOUT, config)
    except handcheck.HandCheckError as error:
        raise TableError(f"{corner}: {error}") from None


# -- Sizes ---------------------------------------------------------------------

class Size(NamedTuple):
    nf: int
    wf: float

    @property
    def name(self) -> str:
        return f"swfet_{CELLS}_{self.nf}x{self.wf:g}".replace(".", "p")

    @property
    def cell_w(self) -> float:
        return self.nf * self.wf


def sizes() -> list[Size]:
    return [Size(nf, wf) for wf in WF_SET for nf in NF_SET]


def run_command(argv: list[str], what: str, root: Path, timeout_s: float = 900.0) -> None:
    try:
        result = subprocess.run(argv, cwd=root, capture_output=True, text=True, timeout=timeout_s,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise TableError(f"{what}: timed out after {timeout_s:g} s") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise TableError(f"{what}: `{' '.join(argv)}` exited with {result.returncode}\n{tail}")


def views(size: Size, folder: Path, root: Path = ROOT) -> None:
    """GDS and schematic netlist from the size route, then kpex's netlist, all in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    run_command([sys.executable, "-m", "arnside.build", "swfet", f"cells={CELLS}", f"nf={size.nf}",
              f"wf={size.wf:g}", f"rows={CELLS}", f"name={size.name}", "--out", str(folder)],
             f"{size.name} build", root)
    run_command([sys.executable, "-m", "arnside.pex", "--kpex", str(root / KPEX), size.name,
              str(folder / f"{size.name}.gds"), str(folder / f"{size.name}.spice"),
              str(folder / f"{size.name}.pex.spice")], f"{size.name} kpex", root)


def toml_value(value: object) -> str:
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    return f"{value}"


def size_deck(size: Size, deck: str) -> str:
    """The unit deck with the size's cell, total width and transient length in place of swfet_4's."""
    width = CELLS * size.cell_w

    # A larger cell charges more slowly; the transient runs 12 gate time constants or more.
    tstop = max(3.0, 3.0 * size.cell_w / 24.0)
    swaps = {
        f"Xdut d s g vdd 0 {CELL}":  f"Xdut d s g vdd 0 {size.name}",
        ".csparam width_um = 96":   f".csparam width_um = {width:g}",
        ".csparam tstop    = 3n":   f".csparam tstop    = {tstop:g}n",
    }
    lines = deck.splitlines()
    for old, new in swaps.items():
        places = [i for i, line in enumerate(lines) if line.strip() == old]
        if len(places) != 1:
            raise TableError(f"{DECK}: the line {old!r} stands {len(places)} times, where the sizes need it once")
        lines[places[0]] = new
    return "\n".join(lines) + "\n"


def size_config(size: Size, folder: Path, corner_list: list[dict], root: Path = ROOT) -> str:
    """A configuration holding only the size's cell and the unit bench, for signoff sim."""
    rel = folder.resolve().relative_to(root.resolve())
    text = ["# A size's configuration for signoff sim, written by python -m arnside.unitcell.",
            'kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in corner_list:
        text.append("[[corner]]")
        text += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
        text.append("")
    text += ["[library]", f'cells = ["{size.name}"]', f'layout = "{rel}/{{cell}}.gds"',
             f'schematic = "{rel}/{{cell}}.spice"', "",
             "[[cell]]", f'name = "{size.name}"', 'ports = "D S G VDD VSS"', 'parasitics = "rc"',
             f'extracted = "{rel}/{size.name}.pex.spice"', "",
             "[[bench]]", f'name = "{BENCH}"', f'deck = "{rel}/unit.sp"', ""]
    return "\n".join(text)


def characterise(size: Size, corner_list: list[dict], work: Path, root: Path = ROOT,
                 jobs: int = 4) -> list[tuple[dict, dict[str, float]]]:
    """Views, then the unit bench at every corner, one run folder per corner."""
    folder = work / size.name
    views(size, folder, root)
    write_text(folder / "unit.sp", size_deck(size, (root / DECK).read_text()))
    write_text(folder / "size.toml", size_config(size, folder, corner_list, root))
    config = str((folder / "size.toml").resolve().relative_to(root.resolve()))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = pool.map(lambda c: run(c["name"], folder / "runs" / c["name"], root, config), corner_list)
        return list(zip(corner_list, found))


# -- Table ---------------------------------------------------------------------

def commit(root: Path = ROOT) -> str:
    """The commit the run was made at, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with uncommitted changes" if dirty else head


def table(rows: list[tuple[str, int, int, float, dict, dict[str, float]]], about: str, command: str,
          made_at: str, name: str) -> str:
    """rows hold (cell, cells, nf, wf, corner, figures)."""
    text = io.StringIO()
    text.write(f"# {name}\n# {about}\n")
    text.write(f"# Generated by `{command}` (python -m arnside.unitcell) at commit {made_at}; do not edit.\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for cell, cells, nf, wf, corner, values in rows:
        writer.writerow([cell, cells, nf, f"{wf:g}", f"{nf * wf:g}", corner["name"], corner["process"],
                         f"{corner['vdd']:g}", f"{corner['temp']:g}", corner.get("res", "typ"),
                         corner.get("cap", "typ"), *(f"{values[f]:.5g}" for f in FIGURES)])
    return text.getvalue()


def read(path: Path, corner_names: list[str]) -> list[dict]:
    """The rows of a table, each size with every corner once; numbers as floats."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror or error})") from None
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
        for key in ("wf_um", "cell_w_um", "vdd_v", "temp_c", *FIGURES):
            try:
                row[key] = float(record[key])
            except ValueError:
                raise TableError(f"{path}: row {number}: {key} = {record[key]!r} is not a number") from None
            if not math.isfinite(row[key]):
                raise TableError(f"{path}: row {number}: {key} = {record[key]} is not finite")
        key = (row["cell"], row["corner"])
        if key in seen:
            raise TableError(f"{path}: row {number} repeats {row['cell']} at {row['corner']} (row {seen[key]})")
        seen[key] = number
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    every_corner(path, rows, corner_names)
    return rows


def every_corner(path: Path, rows: list[dict], corner_names: list[str]) -> None:
    """Refuses a table where a cell lacks a corner of the configuration or has one it lacks."""
    for cell in dict.fromkeys(row["cell"] for row in rows):
        have = {row["corner"] for row in rows if row["cell"] == cell}
        missing = [c for c in corner_names if c not in have]
        if missing:
            raise TableError(f"{path}: {cell} has no row at corner {', '.join(missing)}")
        extra = sorted(have - set(corner_names))
        if extra:
            raise TableError(f"{path}: {cell} has rows at corner {', '.join(extra)}, which the configuration lacks")


def worst(rows: list[dict], cell: str, figure: str) -> dict:
    """A cell's row with the greatest value of figure; the first such row on a tie."""
    mine = [row for row in rows if row["cell"] == cell]
    if not mine:
        raise TableError(f"no rows of {cell}")
    return max(mine, key=lambda row: row[figure])


def largest_width(rows: list[dict], limit_ps: float) -> tuple[float, dict] | None:
    """The largest cell width whose slowest corner rises within limit_ps, with that row; None when none does."""
    best = None
    for cell in dict.fromkeys(row["cell"] for row in rows):
        slowest = worst(rows, cell, "rise_ps")
        if slowest["rise_ps"] <= limit_ps and (best is None or slowest["cell_w_um"] > best[0]):
            best = (slowest["cell_w_um"], slowest)
    return best


# -- Command line --------------------------------------------------------------

def places(out: str, work: str | None) -> tuple[str, Path]:
    """The table's path and the run folder, checked before any run and independent of the current folder."""

    # The table is written after every run, many minutes on; its folder is checked now.
    out = check_output(os.path.abspath(out))

    # signoff reads a configuration's paths from the project's root, so the run folders must lie inside it.
    folder = Path(work).resolve() if work else ROOT / "build" / "unitcell"
    try:
        folder.relative_to(ROOT)
    except ValueError:
        raise TableError(f"--work {work} lies outside the project {ROOT}, where signoff cannot read "
                         f"the run's configuration") from None
    if folder.exists() and not folder.is_dir():
        raise TableError(f"--work {work} is not a folder")
    return out, folder


def _sizes_table(out: str, work: Path, jobs: int) -> str:
    corner_list = corners(ROOT / CONFIG)

    # jobs counts ngspice runs, so sizes run side by side only when jobs covers their corners
    at_once = max(1, jobs // len(corner_list))
    per_size = min(jobs, len(corner_list))
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        found = list(pool.map(lambda size: characterise(size, corner_list, work, ROOT, per_size), sizes()))
    rows = []
    for size, runs in zip(sizes(), found):
        for corner, values in runs:
            rows.append((size.name, CELLS, size.nf, size.wf, corner, values))
    text = table(rows, f"Unit bench on kpex-extracted swfets of {CELLS} cells per size and corner "
                       f"(NF {', '.join(map(str, NF_SET))}, WF {', '.join(f'{w:g}' for w in WF_SET)} um).",
                 "make data", commit(), pex.repository_path(out))
    write_text(out, text)
    found = largest_width(read(Path(out), [c["name"] for c in corner_list]), rise_limit(ROOT / CONFIG) * (1 - MARGIN))
    return (f"largest cell width within {rise_limit(ROOT / CONFIG) * (1 - MARGIN):g} ps: "
            + (f"{found[0]:g} um ({found[1]['cell']}, {found[1]['rise_ps']:g} ps at {found[1]['corner']})"
               if found else "none"))


def _crossings_table(out: str, work: Path, jobs: int) -> str:
    signed = {c["name"] for c in corners(ROOT / CONFIG)}
    crossing = [c for c in corners(ROOT / CROSSINGS) if c["name"] not in signed]
    if not crossing:
        raise TableError(f"{CROSSINGS} adds no corner to {CONFIG}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda c: run(c["name"], work / c["name"], ROOT, CROSSINGS), crossing))
    text = table([(CELL, CELLS, 12, 2.0, c, v) for c, v in zip(crossing, found)],
                 f"Unit bench on the kpex-extracted {CELL} at the corner crossings of {CROSSINGS}.",
                 "make crossings", commit(), pex.repository_path(out))
    write_text(out, text)
    return f"{len(crossing)} crossings"


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.unitcell",
                                      description="Runs bench unit over sizes and corners, or at the crossings.")
    command.add_argument("out", metavar="CSV", nargs="?", default="data/unit_cell.csv")
    command.add_argument("--crossings", action="store_true", help=f"swfet_4 at the corners {CROSSINGS} adds")
    command.add_argument("--work", default=None, help="run folders inside the project, one per size and corner "
                                                     "(default build/unitcell in the project)")
    command.add_argument("--jobs", type=int, default=4, help="corners run at once, one ngspice thread each")
    args = command.parse_args(argv)
    try:
        if args.jobs < 1:
            raise TableError(f"--jobs {args.jobs} is below 1")
        out, work = places(args.out, args.work)
        said = (_crossings_table if args.crossings else _sizes_table)(out, work, args.jobs)
    except (TableError, OutputPathError) as error:
        print(f"arnside.unitcell: {error}", file=sys.stderr)
        return 1
    print(f"arnside.unitcell: wrote {args.out}, {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
