# ==============================================================================
# assemble.py
# The SPDT joined from its cells' extracted netlists.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from arnside import build, pex, tech
from arnside.blocks import spdt
from arnside.draw.common import OutputPathError, WriteError, check_folder, check_output, write_texts

COMMAND      = "python -m arnside.assemble"
KPEX         = "build/venv312/bin/kpex"
SPIRALS      = os.path.join("build", "pex")          # the named spirals' extracted netlists (make pex)
INDUCTOR     = "build/ind/inductor.lib"              # the spirals' series branch, which the configuration includes
JOINED       = {"esd": ("VSS",)}                     # ports drawn in labelled pieces, as the Makefile's JOINED
TIMEOUT      = pex.TIMEOUT + 120                     # seconds for one cell's size route and kpex
JOBS         = 3

EXIT_REFUSED = 2
EXIT_FAILED  = 1


class AssembleError(RuntimeError):
    """A cell that could not be built or extracted, or a netlist that does not fit its call."""


# -- Cells ---------------------------------------------------------------------

def run(command: list[str], what: str) -> float:
    """Runs a command; returns its seconds, or fails with the tail of its output."""
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise AssembleError(f"{what} did not finish in {TIMEOUT:.0f} s") from None
    if result.returncode != 0:
        tail = "\n".join((result.stderr or result.stdout).strip().splitlines()[-5:])
        raise AssembleError(f"{what} failed (exit {result.returncode}): {tail}")
    return time.monotonic() - start


def extract(part: str, words: list[str], name: str, work: str, kpex: str) -> tuple[str, float]:
    """The size's GDS and netlist by the size route, then kpex's netlist; returns its path and kpex's seconds."""
    run([sys.executable, "-m", "arnside.build", *words, "--out", work], f"{name}: the size route")
    out = os.path.join(work, f"{name}.pex.spice")
    joined = [word for port in JOINED.get(part, ()) for word in ("--joined", port)]
    seconds = run([sys.executable, "-m", "arnside.pex", "--kpex", kpex, "--work", os.path.join(work, name),
                   *joined, name, os.path.join(work, f"{name}.gds"), os.path.join(work, f"{name}.spice"), out],
                  f"{name}: kpex")
    return out, seconds


# -- Netlist -------------------------------------------------------------------

RULE = "* " + "=" * 78


def _title(text: str) -> str:
    return f"* -- {text} ".ljust(80, "-")


def body(text: str, name: str, ports: tuple[tuple[str, str], ...], source: str) -> str:
    """A cell's netlist, checked to hold its .subckt with the ports that the block's call gives."""
    try:
        found = pex.subckt_ports(text, name)
    except pex.PexError:
        raise AssembleError(f"{source} has no .subckt {name}") from None
    if found != [port for port, _ in ports]:
        raise AssembleError(f"{source}: .subckt {name} has the ports {' '.join(found)}, where the block calls "
                            f"{' '.join(port for port, _ in ports)}")
    return text.rstrip("\n") + "\n"


def bleed_body(size: build.Size) -> str:
    """The bleed's schematic netlist, without its file banner."""
    text = spdt.bleed_netlist(size)
    return text[text.index(".subckt"):]


def header(cell: str, s: spdt.Sizing) -> str:
    series, shunt = s.series, s.shunt
    string = f"the ESD string has k = {s.esd_k} at {s.esd_perim:g} um" if cell == "spdt" else "there is no ESD string"
    return "\n".join([
        RULE, f"* {cell}.spice", f"* {spdt.about(cell)}, of extracted cells, generated.", RULE,
        f"* Written by {COMMAND} (make assembled) from {pex.repository_path(s.path)}. Its cells",
        "* are joined as the schematic joins them, with no wiring between them.",
        f"* The series FETs are {series.cells} cells of {series.nf} x {series.wf:g} um and the shunts "
        f"{shunt.cells} cells of {shunt.nf} x {shunt.wf:g} um,",
        f"* {string}, the spiral is {s.spiral} and the bleeds are {s.bleed_ohm / 1000:g} kOhm.",
        ""])


def netlist_text(cell: str, s: spdt.Sizing, extracted: dict[str, str]) -> str:
    """The block's .subckt and each placed cell's netlist: extracted, the spiral's, and the bleeds'."""
    sizes = spdt.sizes(s, cell)
    names = spdt.names(s, cell)
    parts = [header(cell, s), *spdt.subckt(cell, spdt.devices(s, cell)), ""]
    done = set()
    for part, size in sizes.items():
        name, ports = names[part], spdt.PART_PORTS[part]
        if name in done:
            continue
        done.add(name)
        if part == "bleed":
            parts += [_title(f"{name}, the rppd string's schematic netlist"),
                      "* The bleeds are not on the RF path, so their schematic stands for their extraction.",
                      body(bleed_body(size), name, ports, f"the netlist of {name}")]
            continue
        path = extracted[name]
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
        parts += [_title(f"{name}, kpex, {pex.repository_path(path)}"), body(text, name, ports, path)]

    # the named spiral
    path = os.path.join(SPIRALS, f"{s.spiral}.spice")
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise AssembleError(f"cannot read the spiral's extracted netlist {path} ({error.strerror or error}); "
                            f"make pex makes it") from None
    parts += [_title(f"{s.spiral}, kpex, {path}"),
              f"* Its series branch is the kit device's subcircuit in {INDUCTOR}, which the configuration includes.",
              body(text, s.spiral, spdt.PART_PORTS["spiral"], path)]
    return "\n".join(parts)


# -- Run -----------------------------------------------------------------------

def assemble(sizing: str, out: str, work: str | None = None, kpex: str = KPEX, jobs: int = JOBS,
             say=print) -> list[str]:
    """Extracts the sized cells, then writes OUT/spdt.spice and OUT/spdt_noesd.spice, both or none."""
    s = spdt.load_sizing(sizing)
    files = {f"{cell}.spice": "" for cell in spdt.CELLS}

    # outputs and the spiral before the cells' runs of a minute
    check_folder(out)
    for file in files:
        check_output(os.path.join(out, file))
    spiral = os.path.join(SPIRALS, f"{s.spiral}.spice")
    if not os.path.isfile(spiral):
        raise AssembleError(f"there is no extracted spiral {spiral}; make pex makes it")
    work = work or os.path.join(out, "cells")
    os.makedirs(work, exist_ok=True)

    # each size once, series and shunt alike
    routes = spdt.size_words(s)
    todo = {}
    for part, size in spdt.sizes(s).items():
        if part != "bleed":
            todo.setdefault(size.name, part)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = {name: pool.submit(extract, part, routes[part], name, work, kpex) for name, part in todo.items()}
    extracted = {}
    for name, future in runs.items():
        extracted[name], seconds = future.result()
        say(f"arnside.assemble: {name}: kpex {seconds:.1f} s")

    for cell in spdt.CELLS:
        files[f"{cell}.spice"] = netlist_text(cell, s, extracted)
    return write_texts(out, files)


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(
        prog="python -m arnside.assemble",
        description="Builds and extracts the cells that the SPDT's sizing file names, and writes FOLDER/spdt.spice "
                    "and FOLDER/spdt_noesd.spice, each the block's .subckt over its cells' extracted netlists.",
        epilog=f"Exit status is 0 when written, {EXIT_REFUSED} for a refused input (sizing file or folder) and "
               f"{EXIT_FAILED} for a failed run or write.")
    command.add_argument("folder", metavar="FOLDER")
    command.add_argument("--sizing", default=spdt.SIZING, help=f"the sizing file (default {spdt.SIZING})")
    command.add_argument("--work", default=None, help="the cells' folder (default FOLDER/cells)")
    command.add_argument("--kpex", default=KPEX)
    command.add_argument("--jobs", type=int, default=JOBS, help=f"cells extracted at once (default {JOBS})")
    args = command.parse_args(argv)
    try:
        paths = assemble(args.sizing, args.folder, args.work, args.kpex, args.jobs)
    except (tech.RuleError, OutputPathError) as error:
        print(f"arnside.assemble: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except (AssembleError, WriteError) as error:
        print(f"arnside.assemble: {error}", file=sys.stderr)
        return EXIT_FAILED
    except OSError as error:
        print(f"arnside.assemble: could not write ({error.strerror or error})", file=sys.stderr)
        return EXIT_FAILED
    print(f"arnside.assemble: wrote {' and '.join(paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
