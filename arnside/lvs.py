# ==============================================================================
# lvs.py
# Compares kpex's layout netlist with the xschem schematic.
# ==============================================================================
from __future__ import annotations

import argparse
import os
import re
import sys

import klayout.db as kdb

from arnside import tech

# signoff's LVS refuses the schematic's isolbox, so this check stands in for it. The layout netlist is
# the one kpex's LVS deck writes, which joins the isolbox's NWell terminal to its net.

TOLERANCE = 0.01                                     # relative, on W, L, rppd length, a and p
UM        = 1e6                                      # metres to um
UM2       = 1e12                                     # square metres to um2

MOS       = "sg13_lv_nmos"
RPPD      = "rppd"
ISOLBOX   = "isolbox"
ESD       = "idiodevss_2kv"                          # the kit deck's isolated ESD diode, C B E
INDUCTOR  = "inductor"                               # the kit deck's spiral, LA LB and substrate
KINDS     = (MOS, RPPD, ISOLBOX, ESD, INDUCTOR)
TERMINALS = {MOS: 4, RPPD: 3, ISOLBOX: 3, ESD: 3, INDUCTOR: 3}
COMPARED  = {MOS: ("W", "L"), RPPD: ("L", "W"), ISOLBOX: ("A", "P"), ESD: (), INDUCTOR: ("W", "S", "D")}
UNITS     = {"W": "um", "L": "um", "A": "um2", "P": "um", "S": "um", "D": "um"}

EXIT_REFUSED  = 2                                    # arnside.build's status for a refused input
EXIT_MISMATCH = 1
KIND_READ     = "The check reads kpex's LVS netlist or xschem's netlist of the cell."


class LvsError(RuntimeError):
    """A file that cannot be checked, with its reason."""


def close(a: float, b: float) -> bool:
    return abs(a - b) <= TOLERANCE * 0.5 * (abs(a) + abs(b))


# -- Device classes ------------------------------------------------------------

def same_net(a: kdb.Net | None, b: kdb.Net | None) -> bool:
    # each call makes a new Python object, so nets compare by name, which SPICE gives every net
    return a is not None and b is not None and a.expanded_name() == b.expanded_name()


class SeriesRppd(kdb.GenericDeviceCombiner):
    """Joins two rppd segments of one width and one bulk in series."""

    def combine_devices(self, a: kdb.Device, b: kdb.Device) -> bool:
        R = kdb.DeviceClassResistorWithBulk
        if not same_net(a.net_for_terminal(R.TERMINAL_W), b.net_for_terminal(R.TERMINAL_W)):
            return False
        wa, wb = a.parameter(R.PARAM_W), b.parameter(R.PARAM_W)
        if not close(wa, wb):
            return False

        # the shared end must be an inner net with just these two segments
        ends = (R.TERMINAL_A, R.TERMINAL_B)
        for ta in ends:
            middle = a.net_for_terminal(ta)
            if middle is None or middle.pin_count() or middle.subcircuit_pin_count():
                continue
            if middle.terminal_count() != 2:
                continue
            for tb in ends:
                if not same_net(b.net_for_terminal(tb), middle):
                    continue
                far = b.net_for_terminal(ends[1 - ends.index(tb)])
                la, lb = a.parameter(R.PARAM_L), b.parameter(R.PARAM_L)
                a.set_parameter(R.PARAM_R, a.parameter(R.PARAM_R) + b.parameter(R.PARAM_R))
                a.set_parameter(R.PARAM_L, la + lb)
                a.set_parameter(R.PARAM_W, (wa * la + wb * lb) / (la + lb))
                a.connect_terminal(ta, far)
                for t in (R.TERMINAL_A, R.TERMINAL_B, R.TERMINAL_W):
                    b.disconnect_terminal(t)
                return True
        return False


def device_class(netlist: kdb.Netlist, kind: str) -> kdb.DeviceClass:
    """The netlist's class for kind, made on first use."""
    # by_name misses a lower-case name in a netlist read as case-blind
    for found in netlist.each_device_class():
        if found.name == kind:
            return found

    if kind == MOS:
        cls = kdb.DeviceClassMOS4Transistor()
    elif kind == RPPD:
        cls = kdb.DeviceClassResistorWithBulk()
        cls.combiner = SeriesRppd()
        cls.supports_parallel_combination = False
        cls.supports_serial_combination = True
    elif kind == ESD:
        # The deck gives the ESD diode no size, only m, so its terminals alone are compared.
        cls = kdb.DeviceClass()
        for terminal in ("C", "B", "E"):
            cls.add_terminal(kdb.DeviceTerminalDefinition(terminal, f"ESD diode terminal {terminal}"))
    elif kind == INDUCTOR:
        # The deck numbers the spiral's ports by their x, so LA and LB may swap between the two netlists.
        cls = kdb.DeviceClass()
        for terminal in ("LA", "LB", "SUB"):
            cls.add_terminal(kdb.DeviceTerminalDefinition(terminal, f"inductor terminal {terminal}"))
        for key, about in (("W", "width (um)"), ("S", "space (um)"), ("D", "inner diameter (um)")):
            cls.add_parameter(kdb.DeviceParameterDefinition(key, about, 0.0, True))
        cls.equivalent_terminal_id(1, 0)
    else:
        cls = kdb.DeviceClass()
        for terminal in ("S", "I", "Bn"):
            cls.add_terminal(kdb.DeviceTerminalDefinition(terminal, f"isolbox terminal {terminal}"))
        cls.add_parameter(kdb.DeviceParameterDefinition("A", "area (um2)", 0.0, True))
        cls.add_parameter(kdb.DeviceParameterDefinition("P", "perimeter (um)", 0.0, True))
    cls.name = kind
    netlist.add(cls)
    return cls


def set_tolerances(netlist: kdb.Netlist, compare: bool) -> None:
    """Compared parameters within TOLERANCE, or none compared at all."""
    for cls in netlist.each_device_class():
        spec = None
        for parameter in cls.parameter_definitions():
            if compare and parameter.name in COMPARED[cls.name]:
                rule = kdb.EqualDeviceParameters(parameter.id(), 0.0, TOLERANCE)
            else:
                rule = kdb.EqualDeviceParameters.ignore(parameter.id())
            spec = rule if spec is None else spec + rule
        cls.equal_parameters = spec


# -- Reader --------------------------------------------------------------------

class Reader(kdb.NetlistSpiceReaderDelegate):
    """Reads the four kinds as M, R, D elements or as X calls."""

    # KLayout's reader skips the body of a wanted subcircuit, so the ESD diode's .subckt that xschem
    # copies from models/esd.lib into the schematic is not read.
    def wants_subcircuit(self, name: str) -> bool:
        return name.lower() in KINDS

    def control_statement(self, line: str) -> bool:
        self.error(f"cannot read the statement {line.strip()}")
        return False

    def parse_element(self, text: str, element: str) -> kdb.ParseElementData:
        try:
            parts = self.parse_element_components(text)
        except RuntimeError as error:
            self.error(f"cannot read the {element} element ({reason(str(error))})")
        words = parts.strings
        if not words:
            self.error(f"{element} element without a model")
        model = words[-1].lower()
        if model not in KINDS and element == "C" and model[:1].isdigit():
            self.error(f"{element} element of {model}, which is none of {', '.join(KINDS)}, but a parasitic "
                       f"capacitor of a simulation netlist. {KIND_READ}")
        if model not in KINDS:
            self.error(f"{element} element of {model}, which is none of {', '.join(KINDS)}")
        data = kdb.ParseElementData()
        data.net_names = words[:-1]
        data.model_name = model
        data.parameters = parts.parameters
        return data

    def element(self, circuit, element, name, model, value, nets, parameters) -> bool:
        kind = model.lower()
        label = f"{element}{name}"
        if len(nets) != TERMINALS[kind]:
            self.error(f"{label} ({kind}) has {len(nets)} nets, not {TERMINALS[kind]}")
        if parameters.get("M", 1.0) != 1.0:
            self.error(f"{label} ({kind}) has m = {parameters['M']:g}; multiplied devices are not read")

        def need(key: str) -> float:
            if key not in parameters:
                self.error(f"{label} ({kind}) has no {key.lower()}")
            return parameters[key]

        cls = device_class(circuit.netlist(), kind)
        device = circuit.create_device(cls, label)
        if kind == MOS:
            device.set_parameter(cls.PARAM_W, need("W") * UM)
            device.set_parameter(cls.PARAM_L, need("L") * UM)
            terminals = (cls.TERMINAL_D, cls.TERMINAL_G, cls.TERMINAL_S, cls.TERMINAL_B)
        elif kind == RPPD:
            length, width = need("L") * UM, need("W") * UM
            device.set_parameter(cls.PARAM_L, length)
            device.set_parameter(cls.PARAM_W, width)
            device.set_parameter(cls.PARAM_R, length / width)        # squares, not ohms
            terminals = (cls.TERMINAL_A, cls.TERMINAL_B, cls.TERMINAL_W)
        elif kind == ESD:
            terminals = (0, 1, 2)
        elif kind == INDUCTOR:
            for key in COMPARED[INDUCTOR]:
                device.set_parameter(cls.parameter_id(key), need(key) * UM)
            terminals = (0, 1, 2)
        else:
            # the layout gives a and p, the kit's symbol the outer l and w
            if "L" in parameters or "W" in parameters:
                length, width = need("L") * UM, need("W") * UM
                area, perimeter = length * width, 2 * (length + width)
            else:
                area, perimeter = need("A") * UM2, need("P") * UM
            device.set_parameter(cls.parameter_id("A"), area)
            device.set_parameter(cls.parameter_id("P"), perimeter)
            terminals = (0, 1, 2)

        for terminal, net in zip(terminals, nets):
            device.connect_terminal(terminal, net)
        return True


def reason(text: str) -> str:
    """The first line of a KLayout error, without the call chain."""
    text = text.strip().splitlines()[0] if text.strip() else "no reason given"
    text = re.sub(r"^RuntimeError: ", "", text)
    return re.sub(r"( in NetlistSpiceReaderDelegate\.\w+)+$", "", text)


def scan(path: str, text: str) -> None:
    """Refuses a file of another kind, and the lines KLayout's reader would pass over with a warning."""
    if "\0" in text:
        raise LvsError(f"{path}: a binary file, not a SPICE netlist. {KIND_READ}")
    if not re.search(r"^[ \t]*\.subckt\s", text, re.IGNORECASE | re.MULTILINE):
        raise LvsError(f"{path}: not a SPICE netlist of the expected kind, since it holds no .subckt line. "
                       f"{KIND_READ}")
    opened = closed = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*;+$":
            continue
        if not (words[0][0].isalpha() or words[0][0] == "."):
            raise LvsError(f"{path}, line {number}: cannot read {line.strip()[:40]!r}")
        opened += words[0].lower() == ".subckt"
        closed += words[0].lower() == ".ends"
    if opened != closed:
        raise LvsError(f"{path}: {opened} .subckt and {closed} .ends lines, so the file is cut short")


def read(path: str, cell: str) -> tuple[kdb.Netlist, kdb.Circuit]:
    """The netlist in path, cut down to cell."""
    if not os.path.exists(path):
        raise LvsError(f"{path}: there is no such file")
    if not os.path.isfile(path):
        raise LvsError(f"{path}: not a file")
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise LvsError(f"{path}: cannot be read ({error.strerror})") from None
    scan(path, text)

    netlist = kdb.Netlist()
    try:
        netlist.read(path, kdb.NetlistSpiceReader(Reader()))
    except RuntimeError as error:
        raise LvsError(reader_message(path, str(error))) from None

    circuit = netlist.circuit_by_name(cell)
    if circuit is None:
        raise LvsError(f"{path}: there is no .subckt {cell}")
    if not any(True for _ in circuit.each_device()) and not any(True for _ in circuit.each_subcircuit()):
        raise LvsError(f"{path}: the .subckt {cell} holds no devices, as xschem writes it for a symbol whose "
                       f"schematic it did not find")
    for other in [c for c in netlist.each_circuit() if c.name != circuit.name]:
        netlist.remove(other)
    return netlist, circuit


def reader_message(path: str, text: str) -> str:
    """KLayout's reader error as 'path, line N: reason'."""
    text = text.strip().splitlines()[0] if text.strip() else "unreadable"
    match = re.match(r"^(.*?) in (.*), line (\d+)(?: in Netlist\.read)?$", text)
    if match:
        return f"{path}, line {match.group(3)}: {match.group(1)}"
    return f"{path}: {re.sub(r' in Netlist.read$', '', text)}"


# -- Compare -------------------------------------------------------------------

def name(item) -> str:
    if item is None:
        return "-"
    return item.expanded_name() if hasattr(item, "expanded_name") else item.name


def first(message: str) -> str:
    return message.strip().splitlines()[0].rstrip(".") if message and message.strip() else ""


def parameter_lines(pairs: list[tuple[kdb.Device, kdb.Device]]) -> list[str]:
    """One line per paired device whose compared values differ."""
    lines = []
    for a, b in pairs:
        cls = a.device_class()
        differ = [f"{key} {a.parameter(key):.6g} / {b.parameter(key):.6g} {UNITS[key]}"
                  for key in COMPARED[cls.name] if not close(a.parameter(key), b.parameter(key))]
        if differ:
            lines.append(f"{cls.name} device {name(a)} (layout) / {name(b)} (schematic): {', '.join(differ)}")
    return lines


class Logger(kdb.GenericNetlistCompareLogger):
    """One line per mismatch, layout side first."""

    def __init__(self):
        super().__init__()
        self.lines: list[str] = []
        self.pairs: list[tuple[kdb.Device, kdb.Device]] = []

    def say(self, what: str, a, b, reason: str) -> None:
        if a is not None and b is not None:
            line = f"{what} {name(a)} (layout) / {name(b)} (schematic): {reason or 'connected differently'}"
        elif a is not None:
            line = f"{what} {name(a)}: in the layout, {reason or 'not matched in the schematic'}"
        else:
            line = f"{what} {name(b)}: in the schematic, {reason or 'not matched in the layout'}"
        self.lines.append(line)

    def device_class_mismatch(self, a, b, message=""):
        self.say("device class", a, b, first(message) or "no counterpart")

    def circuit_mismatch(self, a, b, message=""):
        self.say("circuit", a, b, first(message) or "no counterpart")

    def net_mismatch(self, a, b, message=""):
        self.say("net", a, b, first(message))

    def device_mismatch(self, a, b, message=""):
        kind = (a if a is not None else b).device_class().name
        self.say(f"{kind} device", a, b, first(message))

    def match_devices(self, a, b):
        self.pairs.append((a, b))

    def match_devices_with_different_parameters(self, a, b):
        self.pairs.append((a, b))

    def match_devices_with_different_device_classes(self, a, b):
        self.say("device", a, b, f"{a.device_class().name} / {b.device_class().name}")

    def pin_mismatch(self, a, b, message=""):
        self.say("pin", a, b, first(message))

    def match_pins(self, a, b):
        if a is not None and b is not None and a.name().lower() != b.name().lower():
            self.say("pin", a, b, "the matched nets carry different pin names")

    def subcircuit_mismatch(self, a, b, message=""):
        self.say("subcircuit", a, b, first(message))


def compare(path: str, layout: kdb.Netlist, schematic: kdb.Netlist, values: bool) -> tuple[bool, Logger]:
    """KLayout's verdict and its log, with or without the parameter tolerances."""
    for netlist in (layout, schematic):
        set_tolerances(netlist, values)
    logger = Logger()
    try:
        same = kdb.NetlistComparer(logger).compare(layout, schematic)
    except RuntimeError as error:
        raise LvsError(f"{path}: the comparer failed ({first(str(error))})") from None
    return same, logger


def join_pieces(circuit: kdb.Circuit, joined: list[str]) -> None:
    """Each further piece of a joined port (VSS$1, VSS$2) joined to the port's net, as the level above joins it."""
    for port in joined:
        net = circuit.net_by_name(port)
        if net is None:
            raise LvsError(f"circuit {circuit.name}: the joined port {port} is no net of the layout")
        pieces = re.compile(re.escape(port) + r"\$\d+")
        for other in [n for n in circuit.each_net() if pieces.fullmatch(n.name or "")]:
            circuit.join_nets(net, other)

        # KLayout names the joined net and its pin VSS,VSS$1; the port keeps one pin under its own name.
        net.name = port
        pins = sorted({p.pin_id() for p in net.each_pin()})
        for pin in pins[1:]:
            circuit.remove_pin(pin)
        if pins:
            circuit.rename_pin(pins[0], port)


def check(cell: str, layout_path: str, schematic_path: str, joined: list[str] | None = None
          ) -> tuple[bool, list[str], int, int]:
    """Whether the layout netlist matches the schematic, the mismatch lines, devices and nets."""
    layout, top = read(layout_path, cell)
    schematic, reference = read(schematic_path, cell)
    join_pieces(top, joined or [])

    # A pin the deck names by two labels, as A|LA where the spiral's lead carries LA, keeps the schematic's name.
    wanted = {p.name().lower() for p in reference.each_pin()}
    for pin in list(top.each_pin()):
        names = [n for n in re.split(r"[|,]", pin.name()) if n.lower() in wanted]
        if len(names) == 1 and names[0] != pin.name():
            top.rename_pin(pin.id(), names[0])
            top.net_for_pin(pin.id()).name = names[0]

    # labelled inner nets are pins in the layout, kept as nets
    for pin in [p for p in top.each_pin() if p.name().lower() not in wanted]:
        top.remove_pin(pin.id())
    have = {p.name().lower() for p in top.each_pin()}
    lines = [f"pin {p.name()}: in the schematic, not a pin of the layout"
             for p in reference.each_pin() if p.name().lower() not in have]

    # parallel fingers and series segments
    for netlist, circuit in ((layout, top), (schematic, reference)):
        netlist.combine_devices()
        circuit.purge_nets_keep_pins()

    same, logger = compare(layout_path, layout, schematic, True)
    if same:
        lines += logger.lines
    else:
        # again with topology alone, which names the devices whose values differ
        _, logger = compare(layout_path, layout, schematic, False)
        found = logger.lines + parameter_lines(logger.pairs)
        lines += found or [f"circuit {cell}: the comparer found no match and named no item"]
    devices = sum(1 for _ in reference.each_device())
    nets = sum(1 for _ in reference.each_net())
    return not lines, lines, devices, nets


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    command = argparse.ArgumentParser(prog="python -m arnside.lvs",
                                      description="Compares a layout netlist with the schematic netlist.",
                                      epilog=f"Exit status is 0 for a match, {EXIT_MISMATCH} for a mismatch and "
                                             f"{EXIT_REFUSED} for a refused input (cell name, port or file).")
    command.add_argument("cell", metavar="CELL")
    command.add_argument("layout", metavar="LAYOUT_CIR", help="the netlist kpex's LVS deck extracted")
    command.add_argument("schematic", metavar="SCHEMATIC", help="the cell's xschem netlist")
    command.add_argument("--joined", metavar="PORT", action="append", default=[],
                         help="a port drawn in labelled pieces that the level above joins (signoff's joined)")
    args = command.parse_args(argv)

    try:
        tech.require_name("cell", args.cell)
        for port in args.joined:
            tech.require_name("--joined port", port)
        same, lines, devices, nets = check(args.cell, args.layout, args.schematic, args.joined)
    except (LvsError, tech.RuleError) as error:
        print(f"lvs {args.cell}: {error}", file=sys.stderr)
        return EXIT_REFUSED
    if same:
        print(f"lvs {args.cell}: match, {devices} devices, {nets} nets")
        return 0
    for line in lines:
        print(f"lvs {args.cell}: {line}")
    print(f"lvs {args.cell}: mismatch")
    return EXIT_MISMATCH


if __name__ == "__main__":
    sys.exit(main())
