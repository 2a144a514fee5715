# ==============================================================================
# pex.py
# Runs klayout-pex on a cell and writes its simulation netlist.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

from arnside import tech
from arnside.draw.common import OutputPathError, ReadError, read_gds, write_text

# kpex makes a port of every label in the top cell. The labels that name inner nets (gate0, body, nwell)
# are therefore added to the schematic that kpex reads, and taken off the port list of the netlist it
# writes, which keeps their names for probes.

# kpex has no model mapping for the kit's ESD diodes and by default stops. Kept, they come out as KLayout
# writes them, a Q element named by the device class, and are called as subcircuits below.
KPEX_ARGS = ["--pdk", "ihp-sg13g2", "--2.5D", "--mode", "RC", "--threads", "1", "--unmapped-devices", "keep"]
TEXT_TYPE = 25                                       # datatype of the metals' text layers
TIMEOUT   = 900                                      # seconds for one cell


class PexError(RuntimeError):
    """A failed extraction or an unreadable input, with its reason."""


# -- Inputs --------------------------------------------------------------------

def subckt_ports(netlist: str, cell: str) -> list[str]:
    """The ports of .subckt cell in a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise PexError(f"the netlist has no .subckt {cell}")


def labels(gds: str, cell: str) -> list[str]:
    """Names of the texts on the top cell's metal text layers, in sorted order."""
    try:
        layout = read_gds(gds)
    except ReadError as error:
        raise PexError(f"{gds}: cannot read the GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    names = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT_TYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                names.add(shape.text_string)
    return sorted(names)


def probe_schematic(netlist: str, cell: str, inner: list[str]) -> str:
    """The schematic with the inner labelled nets added to its .subckt line's ports."""
    lines = re.sub(r"\n\+", " ", netlist).splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = [w for w in words[2:] if "=" not in w]
            params = [w for w in words[2:] if "=" in w]
            lines[i] = " ".join(words[:2] + ports + inner + params)
            return "\n".join(lines) + "\n"
    raise PexError(f"the netlist has no .subckt {cell}")


# -- Output --------------------------------------------------------------------

@dataclass
class Summary:
    ports: list[str]
    devices: dict[str, int]
    wiring_ff: float
    resistors: int
    joined: list[str] = field(default_factory=list)
    pieces: list[str] = field(default_factory=list)


VALUE = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise PexError(f"cannot read the value {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()]
    except ValueError:
        raise PexError(f"cannot read the value {text!r}") from None


def capacitor_ff(words: list[str]) -> float:
    """The value in fF of a capacitor line split into words, an inline $ comment left out."""
    if "$" in words:
        words = words[:words.index("$")]
    if len(words) != 4:
        raise PexError(f"cannot read the capacitor line {' '.join(words)!r}")
    return spice_number(words[3]) * 1e15


def joined_nets(have: list[str], ports: list[str]) -> dict[str, str]:
    """kpex's names of nets that join a port to inner labels (VSS|body), each to its port's name."""
    renames = {}
    for name in have:
        parts = name.split("|")
        if len(parts) < 2:
            continue
        held = [p for p in parts if p in ports]
        if len(held) > 1:
            raise PexError(f"the layout joins the ports {' and '.join(held)} in one net ({name})")
        if held:
            renames[name] = held[0]
    return renames


def _rename(line: str, renames: dict[str, str]) -> str:
    """A line with each joined net, and each node kpex derived from it (VSS|body.P0.Metal1), renamed."""
    words = line.split(" ")
    for i, word in enumerate(words):
        for old, new in renames.items():
            if word == old or word.startswith(old + "."):
                words[i] = new + word[len(old):]
    return " ".join(words)


def restrict_ports(netlist: str, cell: str, ports: list[str], joined: tuple[str, ...] = ()) -> tuple[str, Summary]:
    """kpex's netlist with exactly the schematic's ports, in its order, and what it holds."""
    text = re.sub(r"\n\+", " ", netlist)
    out: list[str] = []
    devices: dict[str, int] = {}
    wiring = 0.0
    resistors = 0
    found = False
    renames: dict[str, str] = {}
    pieces: list[str] = []
    for line in text.splitlines():
        if renames:
            line = _rename(line, renames)
        line = call_unmapped(line)
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2 and words[1] == cell:

            # A short in the layout joins a port to an inner net. The netlist keeps it under the port's
            # name, as an extractor does, and LVS then finds the short.
            renames = joined_nets(words[2:], ports)
            pieces = further_pieces(words[2:], joined)
            renames.update({piece: piece.split("$")[0] for piece in pieces})
            have = [renames.get(w, w) for w in words[2:]]
            missing = [p for p in ports if p not in have]
            if missing:
                raise PexError(f"kpex's netlist of {cell} lacks the ports {', '.join(missing)}; "
                               f"it has {', '.join(have)}")
            out.append(f".subckt {cell} " + " ".join(ports))
            found = True
            continue
        if words and words[0][0] in "Cc":
            wiring += capacitor_ff(words)
        elif words and words[0][0] in "Rr":
            resistors += 1
        elif words and words[0][0] in "Xx":
            model = next((w for w in words[1:] if "=" not in w and not w.startswith(("\\", "$")) and
                          w in KNOWN), None)
            if model:
                devices[model] = devices.get(model, 0) + 1
        out.append(line)
    if not found:
        raise PexError(f"kpex's netlist has no .subckt {cell}")
    joins = sorted(name for name in renames if name not in pieces)
    return "\n".join(out) + "\n", Summary(ports, devices, wiring, resistors, joins, pieces)


KNOWN = ("sg13_lv_nmos", "rppd", "isolbox", "idiodevss_2kv")


# -- Pieces and unmapped devices -----------------------------------------------

# A port drawn in labelled pieces (signoff's joined) comes out of kpex as VSS, VSS$1 and so on. The
# pieces are joined in the netlist under the port's name, as the level above joins them.
UNMAPPED    = re.compile(r"^\* Unmapped LVS device: (\S+)\s*$")
UNMAPPED_OK = ("idiodevss_2kv",)                     # the kit's isolated ESD diode, C B E


def further_pieces(names: list[str], joined: tuple[str, ...]) -> list[str]:
    """The subcircuit's nets that are further pieces of a joined port, e.g. VSS$1 of VSS."""
    return [name for name in names for port in joined if re.fullmatch(re.escape(port) + r"\$\d+", name)]


def call_unmapped(line: str) -> str:
    """A kept ESD diode's Q line as a subcircuit call; any other unmapped class is refused."""
    match = UNMAPPED.match(line)
    if match and match.group(1) not in UNMAPPED_OK:
        raise PexError(f"kpex has no model for the device class {match.group(1)}, "
                       f"and only {', '.join(UNMAPPED_OK)} is called as a subcircuit")
    words = line.split()
    if words and words[0][0] in "Qq":
        model = [w for w in words[1:] if "=" not in w][-1:]
        if model and model[0] in UNMAPPED_OK:
            return "X" + line
    return line


# -- Wiring capacitance --------------------------------------------------------

# The issue asks that kpex's netlist hold at least the wiring capacitance that Magic's flat extraction
# of the same cell finds. Both sums take every capacitor of the file, whichever subcircuit holds it.

def capacitance_ff(netlist: str) -> float:
    """The sum in fF of a SPICE netlist's capacitors."""
    text = re.sub(r"\n\+", " ", netlist)
    total = 0.0
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            total += capacitor_ff(words)
            count += 1
    if count == 0:
        raise PexError("the netlist holds no capacitor")
    return total


def wiring_ratio(extracted: str, reference: str) -> float:
    """An extracted netlist's capacitance over a reference netlist's."""
    total = capacitance_ff(extracted)
    base = capacitance_ff(reference)
    if base <= 0.0:
        raise PexError(f"the reference netlist's capacitors sum to {base:g} fF, which cannot scale a ratio")
    return total / base


# -- Run -----------------------------------------------------------------------

def extract(kpex: str, gds: str, schematic: str, cell: str, work: str, out: str,
            joined: tuple[str, ...] = ()) -> Summary:
    tech.require_name("cell", cell)
    for path in (gds, schematic):
        if not os.path.isfile(path):
            raise PexError(f"there is no file {path}")
    with open(schematic, encoding="utf-8", errors="replace") as stream:
        source = stream.read()
    ports = subckt_ports(source, cell)
    inner = [n for n in labels(gds, cell) if n not in ports]

    # kpex in its own run folder
    os.makedirs(work, exist_ok=True)
    probe = os.path.join(work, f"{cell}.probe.spice")
    write_text(probe, probe_schematic(source, cell, inner))
    netlist = os.path.join(work, f"{cell}.kpex.spice")
    if os.path.exists(netlist):
        os.unlink(netlist)
    command = [kpex, "extract", *KPEX_ARGS, "--gds", gds, "--cell", cell, "--schematic", probe,
               "--out-dir", work, "--out-netlist", netlist]
    log = os.path.join(work, "kpex.txt")
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
        except FileNotFoundError:
            raise PexError(f"kpex is not installed at {kpex}; make setup-kpex makes it") from None
        except OSError as error:
            raise PexError(f"kpex at {kpex} cannot run ({error.strerror or error})") from None
        except subprocess.TimeoutExpired:
            raise PexError(f"kpex did not finish {cell} in {TIMEOUT} s; its log is {log}") from None
    if result.returncode != 0 or not os.path.isfile(netlist):
        raise PexError(f"kpex failed on {cell} (exit {result.returncode}); its log is {log}")

    # the netlist with the schematic's ports
    with open(netlist, encoding="utf-8", errors="replace") as stream:
        text, summary = restrict_ports(stream.read(), cell, ports, joined)
    header = (f"* {cell}: klayout-pex {' '.join(KPEX_ARGS)}, written by python -m arnside.pex\n"
              f"* inner labelled nets: {' '.join(inner) or 'none'}\n")
    write_text(out, header + text)
    return summary


def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.pex",
                                      description="Extracts a cell with klayout-pex into a simulation netlist.")
    command.add_argument("cell", metavar="CELL")
    command.add_argument("gds", metavar="GDS")
    command.add_argument("schematic", metavar="SCHEMATIC", help="the cell's schematic netlist")
    command.add_argument("out", metavar="OUT", help="the netlist to write")
    command.add_argument("--kpex", default="build/venv312/bin/kpex")
    command.add_argument("--work", default=None, help="run folder (default build/pex/CELL)")
    command.add_argument("--joined", metavar="PORT", action="append", default=[],
                         help="a port drawn in labelled pieces that the level above joins (signoff's joined)")
    args = command.parse_args(argv)
    work = args.work or os.path.join("build", "pex", args.cell)
    try:
        summary = extract(args.kpex, args.gds, args.schematic, args.cell, work, args.out, tuple(args.joined))
    except (PexError, tech.RuleError, OutputPathError) as error:
        print(f"arnside.pex: {args.cell}: {error}", file=sys.stderr)
        return 1
    for name in summary.joined:
        print(f"arnside.pex: {args.cell}: note: the layout joins the nets {name.replace('|', ' and ')}",
              file=sys.stderr)
    for piece in summary.pieces:
        print(f"arnside.pex: {args.cell}: the further piece {piece} of a joined port is joined to "
              f"{piece.split('$')[0]}")
    kinds = ", ".join(f"{n} {k}" for k, n in sorted(summary.devices.items()))
    print(f"arnside.pex: {args.cell}: {kinds}; wiring {summary.wiring_ff:.2f} fF in "
          f"{summary.resistors} resistors' network -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
