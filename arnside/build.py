# ==============================================================================
# build.py
# Builds named cells, and generated sizes with their netlists.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from typing import Callable, NamedTuple

import klayout.db as kdb

from arnside import indmodel, netlist, pex, schematic, tech
from arnside.draw import cmim, esd, fet, ind, rppd, swfet
from arnside.draw.common import OutputPathError, WriteError, check_folder, check_output, write_gds, write_texts
from arnside.schematic import L_NAMED


# -- Cells ---------------------------------------------------------------------

class Recipe(NamedTuple):
    about: str
    make: Callable[[str], tuple[kdb.Layout, kdb.Cell]]


# every layout is made here; signoff/primitives.toml lists those it signs off
CELLS: dict[str, Recipe] = {
    "sw_unit_12x2": Recipe("switch unit cell, 12 fingers of 2 um", lambda name: fet.sw_unit(12, 2.0, name=name)),
    "sw_unit_3x2":  Recipe("switch unit cell, 3 fingers of 2 um",  lambda name: fet.sw_unit(3, 2.0, name=name)),
    "sw_unit_1x2":  Recipe("switch unit cell, 1 finger of 2 um",   lambda name: fet.sw_unit(1, 2.0, name=name)),
    "rppd_5k":      Recipe("5 kOhm rppd string of 2 segments",     lambda name: rppd.rppd_string(5000.0, name=name)),
    "swfet_4":      Recipe("switch FET, 4 cells of 12 x 2 um",      lambda name: swfet.swfet(4, 12, 2.0, 4, name=name)),
    "swfet_8":      Recipe("switch FET, 8 cells of 12 x 2 um",      lambda name: swfet.swfet(8, 12, 2.0, 8, name=name)),
    "swfet_1":      Recipe("switch FET, 1 cell of 12 x 2 um",       lambda name: swfet.swfet(1, 12, 2.0, 1, name=name)),
    "swfet_2_3x2":  Recipe("switch FET, 2 cells of 3 x 2 um",       lambda name: swfet.swfet(2, 3, 2.0, 2, name=name)),
    "swfet_4_straps": Recipe("swfet_4's Activ, metals and vias, a picture's view",
                             lambda name: swfet.strap_plan(4, 12, 2.0, 4, name=name)),
}

# the MIM capacitor (issue 12)
CELLS.update({
    "cmim_200f":    Recipe("200 fF cap_cmim, a square MIM",         lambda name: cmim.cmim(c=200.0, name=name)),
})

# the ESD string at ANT (issue 12); K and the perimeter are the lead's to change
CELLS.update({
    "esd_ant":      Recipe("ESD string, two stacks of 4 diodes of 58.3 um",
                           lambda name: esd.esd(4, 58.3, name=name)),
    "esd_test":     Recipe("esd_ant's string and a 12 x 2 um series cell, TopMetal2 pads",
                           lambda name: esd.esd_test(4, 58.3, name=name)),
})

# The spirals ind_0n8 and ind_1n, each the best Q at 5 GHz within 150 x 150 um for its L. The geometries are the
# choice of python -m arnside.indsearch, recorded in data/ind_search.csv.
IND_CELLS: dict[str, tuple[float, float, float, float]] = {
    #            turns  w (um)  s (um)  d (um)
    "ind_0n8": (  2.5,   8.0,    2.0,   55.49),
    "ind_1n":  (  3.0,   6.0,    2.0,   49.83),
}


def _spiral(cell: str, about: str) -> Recipe:
    turns, w = IND_CELLS[cell][:2]
    return Recipe(f"{about}, {turns:g} turns of {w:g} um", lambda name: ind.ind(*IND_CELLS[cell], name=name))


CELLS.update({
    "ind_0n8":      _spiral("ind_0n8", "0.8 nH spiral of the ANT pi-section"),
    "ind_1n":       _spiral("ind_1n",  "1 nH spiral of the feed-forward branch"),
})

EXIT_REFUSED = 2
EXIT_FAILED  = 1


def recipe(cell: str) -> Recipe:
    """The recipe of a cell name, refusing names that are not identifiers first."""
    tech.require_name("cell", cell)
    if cell not in CELLS:
        raise tech.RuleError(f"unknown cell {cell!r}, known cells are {', '.join(sorted(CELLS))}")
    return CELLS[cell]


def gds_path(out: str) -> str:
    """An output path that names a GDS file in a folder that takes one."""
    path = check_output(out)
    if not path.endswith(".gds"):
        raise OutputPathError(f"cannot write {path}: the output is GDSII, so its name must end in .gds")
    if os.path.basename(path) == ".gds":
        raise OutputPathError(f"cannot write {path}: its name holds nothing before .gds")
    check_folder(os.path.dirname(path) or ".")
    return path


def build(cell: str, out: str) -> None:
    make = recipe(cell).make
    path = gds_path(out)
    ly, top = make(cell)
    write_gds(ly, top, path)


# -- Generators ----------------------------------------------------------------

class Key(NamedTuple):
    kind: type                                       # int or float
    default: Callable[[dict], float] | None          # None for a key that must be given


class Generator(NamedTuple):
    about: str
    keys: dict[str, Key]
    name: Callable[[dict], str]
    make: Callable[[dict, str], tuple[kdb.Layout, kdb.Cell]]
    netlist: Callable[[dict, str], str]
    views: Callable[[dict, str], dict[str, str]]     # the xschem views by file name
    model: Callable[[str, str], dict[str, str]] | None = None    # texts read off the written GDS, by file name
    model_files: Callable[[str], list[str]] | None = None        # their file names, checked before any write


def size_number(value: float) -> str:
    """A number as it stands in a size's name, 0.45 as 0p45, to 12 digits."""
    return f"{value:.12g}".replace(".", "p").replace("-", "m").replace("+", "")


def _length(values: dict) -> str:
    return "" if values["l"] == L_NAMED else f"_l{size_number(values['l'])}"


def _swfet_name(values: dict) -> str:
    rows = "" if values["rows"] == values["cells"] else f"_rows{values['rows']}"
    return f"swfet_{values['cells']}_{values['nf']}x{size_number(values['wf'])}{rows}{_length(values)}"


def _sw_unit_name(values: dict) -> str:
    return f"sw_unit_{values['nf']}x{size_number(values['wf'])}{_length(values)}"


def _rppd_name(values: dict) -> str:
    w = "" if values["w"] == 0.5 else f"_w{size_number(values['w'])}"
    nseg = "" if values["nseg"] == 2 else f"_nseg{values['nseg']}"
    return f"rppd_{size_number(values['r'])}{w}{nseg}"


def _swfet_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    return swfet.swfet(values["cells"], values["nf"], values["wf"], values["rows"], values["l"], name=name)


def _sw_unit_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    return fet.sw_unit(values["nf"], values["wf"], values["l"], name=name)


def _rppd_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    # rppd_string refuses the body length that r gives, so the message is told which r it came from.
    r, w, nseg = values["r"], values["w"], values["nseg"]
    try:
        return rppd.rppd_string(r, w, nseg, name=name)
    except tech.RuleError as error:
        if not str(error).startswith("l = "):
            raise
        raise tech.RuleError(f"r = {r:g} Ohm in {nseg} segments of w = {w:g} um gives a body length that breaks "
                             f"the rule ({error})") from None


def _swfet_netlist(values: dict, name: str) -> str:
    p = swfet.check_params(values["cells"], values["nf"], values["wf"], values["rows"], values["l"])
    about = f"Switch FET, {p.cells} cells of {p.nf} x {p.wf:g} um, L = {p.l:g} um."
    return netlist.subckt(name, about, netlist.SWFET_PORTS, netlist.swfet_devices(p))


def _sw_unit_netlist(values: dict, name: str) -> str:
    nf, wf, l = values["nf"], values["wf"], values["l"]
    about = f"Switch unit cell, {nf} fingers of {wf:g} um, L = {l:g} um."
    return netlist.subckt(name, about, netlist.SW_UNIT_PORTS, netlist.sw_unit_devices(nf, wf, l))


def _rppd_netlist(values: dict, name: str) -> str:
    r, w, nseg = values["r"], values["w"], values["nseg"]
    about = f"rppd string, {r:g} Ohm in {nseg} segments."
    return netlist.subckt(name, about, netlist.RPPD_PORTS, netlist.rppd_devices(r, w, nseg))


# -- Views of the sizes --------------------------------------------------------

BY = "python -m arnside.build"                       # the writer the views credit


def _swfet_views(values: dict, name: str) -> dict[str, str]:
    return schematic.swfet_views(name, values["cells"], values["nf"], values["wf"], values["rows"], values["l"], BY)


def _sw_unit_views(values: dict, name: str) -> dict[str, str]:
    return schematic.sw_unit_views(name, values["nf"], values["wf"], values["l"], BY)


def _rppd_views(values: dict, name: str) -> dict[str, str]:
    return schematic.rppd_views(name, values["r"], values["w"], values["nseg"], BY)


def _cmim_views(values: dict, name: str) -> dict[str, str]:
    return schematic.cmim_views(name, values["c"], values["w"], values["l"], BY)


def _esd_views(values: dict, name: str) -> dict[str, str]:
    # the diode's symbol stands beside the cell's, as arnside.schematic writes it for esd_ant
    try:
        return schematic.esd_views(name, False, values["k"], values["perimeter"], BY)
    except pex.PexError as error:
        raise WriteError(f"cannot write the symbol {schematic.ESD_SYMBOL} ({error})") from None


# -- Generator of the MIM capacitor --------------------------------------------

def _cmim_name(values: dict) -> str:
    c, w, l = values["c"], values["w"], values["l"]
    if c is not None:
        return f"cmim_{size_number(c)}f"
    if w is not None and l is not None:
        return f"cmim_{size_number(w)}x{size_number(l)}"
    return "cmim"                                    # cmim.plate refuses it before anything is written


def _cmim_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    return cmim.cmim(values["c"], values["w"], values["l"], name=name)


def _cmim_netlist(values: dict, name: str) -> str:
    c, w, l = values["c"], values["w"], values["l"]
    side_w, side_l = cmim.plate(c, w, l)
    about = f"cap_cmim, {side_w:g} x {side_l:g} um, {cmim.capacitance(side_w, side_l):.4g} fF typical."
    return netlist.subckt(name, about, netlist.CMIM_PORTS, netlist.cmim_devices(c, w, l))


# Defaults follow the named cells: rows equal to cells, l = 0.13 um, w = 0.5 um and 2 segments.
GENERATORS: dict[str, Generator] = {
    "swfet": Generator(
        "switch FET, CELLS unit cells of NF x WF um in ROWS rows, gate length L um",
        {"cells": Key(int,   None),
         "nf":    Key(int,   None),
         "wf":    Key(float, None),
         "rows":  Key(int,   lambda values: values["cells"]),
         "l":     Key(float, lambda values: L_NAMED)},
        _swfet_name, _swfet_make, _swfet_netlist, _swfet_views),
    "sw_unit": Generator(
        "switch unit cell, NF fingers of WF um, gate length L um",
        {"nf":    Key(int,   None),
         "wf":    Key(float, None),
         "l":     Key(float, lambda values: L_NAMED)},
        _sw_unit_name, _sw_unit_make, _sw_unit_netlist, _sw_unit_views),
    "rppd_string": Generator(
        "rppd string, R Ohm in NSEG segments of W um",
        {"r":     Key(float, None),
         "w":     Key(float, lambda values: 0.5),
         "nseg":  Key(int,   lambda values: 2)},
        _rppd_name, _rppd_make, _rppd_netlist, _rppd_views),
}

# cmim takes c, or w and l. A key not given stays None, and cmim.plate refuses every other mix.
GENERATORS.update({
    "cmim": Generator(
        "cap_cmim, a square of C fF, or W x L um",
        {"c":     Key(float, lambda values: None),
         "w":     Key(float, lambda values: None),
         "l":     Key(float, lambda values: None)},
        _cmim_name, _cmim_make, _cmim_netlist, _cmim_views),
})


# -- Generator of the ESD string -----------------------------------------------

def _esd_name(values: dict) -> str:
    return f"esd_{values['k']}_{size_number(values['perimeter'])}"


def _esd_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    return esd.esd(values["k"], values["perimeter"], name=name)


def _esd_netlist(values: dict, name: str) -> str:
    p = esd.check_params(values["k"], values["perimeter"])
    about = f"ESD string, two stacks of {p.k} diodes of {p.drawn_perimeter:g} um junction perimeter."

    # The diode's subcircuit follows the cell, as xschem writes it from the symbol.
    try:
        block = pex.model_block(pex.MODELS, netlist.ESD)
    except pex.PexError as error:
        raise WriteError(f"cannot give the netlist the subcircuit {netlist.ESD} ({error})") from None
    return netlist.subckt(name, about, netlist.ESD_PORTS, netlist.esd_devices(p)) + "\n" + block


GENERATORS.update({
    "esd": Generator(
        "ESD string, two stacks of K diodes of at least PERIMETER um",
        {"k":         Key(int,   None),
         "perimeter": Key(float, None)},
        _esd_name, _esd_make, _esd_netlist, _esd_views),
})


# -- Generator of the spiral inductor ------------------------------------------

def _ind_values(values: dict) -> tuple[float, float, float, float]:
    return values["turns"], values["w"], values["s"], values["d"]


def _ind_name(values: dict) -> str:
    turns, w, s, d = _ind_values(values)
    return f"ind_{size_number(turns)}t_{size_number(w)}w_{size_number(s)}s_{size_number(d)}d"


def _ind_make(values: dict, name: str) -> tuple[kdb.Layout, kdb.Cell]:
    return ind.ind(*_ind_values(values), name=name)


def _ind_netlist(values: dict, name: str) -> str:
    p = ind.check_params(*_ind_values(values))
    about = f"Spiral inductor, {p.turns:g} turns of {p.w:g} um at {p.s:g} um, drawn d = {p.d:g} um."
    return netlist.subckt(name, about, netlist.IND_PORTS, netlist.ind_devices(p))


def _ind_views(values: dict, name: str) -> dict[str, str]:
    return schematic.ind_views(name, *_ind_values(values), BY)


def _ind_model(gds: str, name: str) -> dict[str, str]:
    # The model is read off the polygons just written, not computed from the parameters.
    try:
        model = indmodel.model(indmodel.read_spiral(gds, name))
        return {f"{name}.lib": indmodel.subckt(model, netlist.SPIRAL)}
    except (indmodel.SpiralError, indmodel.ModelError, tech.RuleError) as error:
        raise WriteError(f"cannot make the model {netlist.SPIRAL} of the drawn spiral ({error})") from None


GENERATORS.update({
    "ind": Generator(
        "octagonal spiral, TURNS turns of W um at S um, inner diameter D um",
        {"turns": Key(float, None),
         "w":     Key(float, None),
         "s":     Key(float, None),
         "d":     Key(float, None)},
        _ind_name, _ind_make, _ind_netlist, _ind_views, _ind_model, lambda name: [f"{name}.lib"]),
})


# -- Size route ----------------------------------------------------------------

SIZE_FOLDER = os.path.join("build", "size")
WHOLE       = re.compile(r"[+-]?[0-9]+")
REAL        = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")

# A cell of one of these names would shadow the kit's model in a netlist, which SPICE reads without case,
# or an xschem symbol of the views.
TAKEN       = (netlist.MOS, netlist.RPPD, netlist.ISOLBOX, netlist.CMIM, netlist.ESD, "ipin", "iopin", "lab_pin",
               netlist.SPIRAL, schematic.SPIRAL_SYMBOL.removesuffix(".sym"))


class Size(NamedTuple):
    generator: str
    values: dict
    name: str
    folder: str
    make_folder: bool                                # the default folder, made if missing


def clashes() -> list[str]:
    """Names that are both a cell and a generator, which the command line could not tell apart."""
    return sorted(set(CELLS) & set(GENERATORS))


def _number(key: str, kind: type, text: str) -> float:
    # Python's own float() takes nan, inf and 1_0, which are refused here, and 1e400 gives inf.
    if kind is int:
        if not WHOLE.fullmatch(text):
            raise tech.RuleError(f"{key} = {text!r} is not a whole number")
        return int(text)
    if not REAL.fullmatch(text) or not math.isfinite(float(text)):
        raise tech.RuleError(f"{key} = {text!r} is not a finite number")
    return float(text)


def size(argv: list[str]) -> Size:
    """The generator, its values, the cell name and the folder, from GENERATOR KEY=VALUE ... [--out FOLDER]."""
    generator, words = argv[0], argv[1:]
    if generator not in GENERATORS:
        raise tech.RuleError(f"unknown generator {generator!r}, known generators are {', '.join(GENERATORS)}")
    keys = GENERATORS[generator].keys
    given: dict[str, str] = {}
    folder = None

    # words
    i = 0
    while i < len(words):
        word = words[i]
        i += 1
        if word == "--out" or word.startswith("--out="):
            if folder is not None:
                raise tech.RuleError("--out is given twice")
            if word == "--out":
                if i == len(words):
                    raise tech.RuleError("--out needs a folder")
                word, i = "--out=" + words[i], i + 1
            folder = word[len("--out="):]
            if not folder:
                raise tech.RuleError("--out names an empty folder")
            continue
        key, equals, text = word.partition("=")
        if not equals or not key:
            raise tech.RuleError(f"{word!r} is not KEY=VALUE")
        if key not in keys and key != "name":
            raise tech.RuleError(f"there is no key {key!r}, the keys are {', '.join(keys)} and name")
        if key in given:
            raise tech.RuleError(f"key {key!r} is given twice")
        given[key] = text

    # values, defaults after the keys they follow
    missing = [key for key, spec in keys.items() if spec.default is None and key not in given]
    if missing:
        raise tech.RuleError(f"the key {missing[0]} is missing, the keys are {', '.join(keys)} and name"
                             if len(missing) == 1 else
                             f"the keys {', '.join(missing[:-1])} and {missing[-1]} are missing, the keys are "
                             f"{', '.join(keys)} and name")
    values: dict = {}
    for key, spec in keys.items():
        values[key] = _number(key, spec.kind, given[key]) if key in given else spec.default(values)

    name = tech.require_name("name", given["name"]) if "name" in given else GENERATORS[generator].name(values)
    if name.lower() in TAKEN:
        raise tech.RuleError(f"name {name!r} is taken by a device or symbol that the views place "
                             f"({', '.join(TAKEN)}, in any case)")
    if folder is None:
        return Size(generator, values, name, SIZE_FOLDER, True)
    return Size(generator, values, name, folder, False)


def build_size(plan: Size) -> list[str]:
    """Writes FOLDER/NAME.gds, its netlist NAME.spice, its xschem views and a spiral's model; returns their paths."""
    generator = GENERATORS[plan.generator]

    # layout, netlist and views in memory, so a refused value writes nothing
    ly, top = generator.make(plan.values, plan.name)
    texts = {f"{plan.name}.spice": generator.netlist(plan.values, plan.name)}
    texts.update(generator.views(plan.values, plan.name))

    # every path checked before any is written
    if plan.make_folder:
        try:
            os.makedirs(plan.folder, exist_ok=True)
        except OSError as error:
            raise OutputPathError(f"cannot make the folder {plan.folder} ({error.strerror or error})") from None
    gds = gds_path(os.path.join(plan.folder, f"{plan.name}.gds"))
    for file in [*texts, *(generator.model_files(plan.name) if generator.model_files else [])]:
        check_output(os.path.join(plan.folder, file))

    # the layout, then what is read off it, then the rest all or none
    write_gds(ly, top, gds)
    try:
        if generator.model:
            texts.update(generator.model(gds, plan.name))
        others = write_texts(plan.folder, texts)
    except OSError as error:
        try:
            os.unlink(gds)
            outcome = f"so {gds} was removed"
        except OSError as kept:
            outcome = f"and {gds} could not be removed ({kept.strerror or kept})"
        reason = str(error) if isinstance(error, WriteError) else f"could not write ({error.strerror or error})"
        raise WriteError(f"{reason}, {outcome}") from error
    except BaseException:
        # a crash still takes the layout with it, and keeps its traceback
        try:
            os.unlink(gds)
        except OSError:
            pass
        raise
    return [gds, *others]


def size_main(argv: list[str]) -> int:
    label = argv[0]
    try:
        if any(word in ("-h", "--help") for word in argv[1:]):
            print(size_help())
            return 0
        plan = size(argv)
        paths = build_size(plan)
    except (tech.RuleError, OutputPathError) as error:
        print(f"arnside.build: {label}: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except WriteError as error:
        print(f"arnside.build: {label}: {error}", file=sys.stderr)
        return EXIT_FAILED
    print(f"arnside.build: {plan.name}: wrote {', '.join(paths[:-1])} and {paths[-1]}")
    return 0


def size_help() -> str:
    usages = {name: " ".join(_key_usage(key, spec) for key, spec in generator.keys.items()) + " [name=NAME]"
              for name, generator in GENERATORS.items()}
    width = max(map(len, GENERATORS))
    room = max(map(len, usages.values()))
    lines = [f"  {name:<{width}}  {usages[name]:<{room}}  {generator.about}"
             for name, generator in GENERATORS.items()]
    return ("usage: python -m arnside.build GENERATOR KEY=VALUE ... [--out FOLDER]\n\n"
            "Writes the layout FOLDER/NAME.gds, its netlist NAME.spice and its xschem symbol NAME.sym and\n"
            f"schematic NAME.sch, for esd the diode's symbol {schematic.ESD_SYMBOL}, and for ind the model\n"
            f"call's symbol {schematic.SPIRAL_SYMBOL} and the model NAME.lib, read off the written layout, whose\n"
            f"subcircuit {netlist.SPIRAL} the netlist calls. A model that cannot be made fails as a\n"
            f"write does. FOLDER is {SIZE_FOLDER}, made if missing, unless --out names a folder that exists.\n"
            "NAME follows from the values unless name= gives it.\n\n"
            "generators:\n" + "\n".join(lines))


def _key_usage(key: str, spec: Key) -> str:
    return f"{key}={key.upper()}" if spec.default is None else f"[{key}={key.upper()}]"


# -- Command line --------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    width = max(map(len, CELLS))
    cells = "\n".join(f"  {name:<{width}}  {CELLS[name].about}" for name in CELLS)
    return argparse.ArgumentParser(
        prog="python -m arnside.build",
        description="Builds a named cell into a GDS file, or a generator's size into a GDS file, its netlist and "
                    "its xschem views.",
        epilog=f"cells:\n{cells}\n\n{size_help()}\n\nExit status is 0 when written, {EXIT_REFUSED} for a refused "
               f"input (cell name, parameter or output path) and {EXIT_FAILED} for a failed write.",
        formatter_class=argparse.RawDescriptionHelpFormatter)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if clashes():
        print(f"arnside.build: {', '.join(clashes())} would name both a cell and a generator; "
              f"rename one in arnside/build.py", file=sys.stderr)
        return EXIT_REFUSED

    # A generator's name, or a word that no cell has before KEY=VALUE words, takes the size route.
    if argv and (argv[0] in GENERATORS or
                 (argv[0] not in CELLS and not argv[0].startswith("-") and any("=" in w for w in argv[1:]))):
        return size_main(argv)

    # a named cell with a size's words, which argparse would call unrecognized arguments
    keys = [word for word in argv[1:] if "=" in word and not word.endswith(".gds")]
    if argv and argv[0] in CELLS and keys:
        print(f"arnside.build: {argv[0]}: {keys[0]} is no output of a named cell, which takes one OUT whose name "
              f"ends in .gds and no KEY=VALUE; another size comes from a generator ({', '.join(GENERATORS)})",
              file=sys.stderr)
        return EXIT_REFUSED

    command = parser()
    command.add_argument("cell", metavar="CELL", help="a cell named below")
    command.add_argument("out", metavar="OUT", help="the GDS file to write, its name ending in .gds, in a folder "
                                                    "that exists")
    args = command.parse_args(argv)

    # build() looks the name up first, so a path-like name is refused as a name
    try:
        build(args.cell, args.out)
    except tech.RuleError as error:
        print(f"arnside.build: {args.cell}: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except OutputPathError as error:
        print(f"arnside.build: {error}", file=sys.stderr)
        return EXIT_REFUSED
    except WriteError as error:
        print(f"arnside.build: {error}", file=sys.stderr)
        return EXIT_FAILED
    return 0


if __name__ == "__main__":
    sys.exit(main())
