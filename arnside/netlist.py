# ==============================================================================
# netlist.py
# Device lists and schematic netlists of the generators.
# ==============================================================================
from __future__ import annotations

from dataclasses import dataclass

from arnside.draw import cmim, esd, fet, ind, rppd, swfet

# Each device stands as xschem writes it from the project's views: the instance name without the spice
# prefix X, the nets in the kit symbol's pin order, and the values as spelled in the netlist. The swfet
# schematic (arnside.schematic) and the netlists below both read these lists.

MOS     = "sg13_lv_nmos"
RPPD    = "rppd"
ISOLBOX = "isolbox"

# ports in subcircuit order, with xschem's direction (B inout, I in)
SWFET_PORTS   = (("D", "B"), ("S", "B"), ("G", "I"), ("VDD", "B"), ("VSS", "B"))
SW_UNIT_PORTS = (("D", "B"), ("G", "I"), ("S", "B"), ("B", "B"))
RPPD_PORTS    = (("A", "B"), ("B", "B"))

RPPD_BULK     = "sub!"                               # a lone string's third terminal, as rppd_5k.sch gives it


@dataclass(frozen=True)
class Device:
    name:   str                                      # xschem's instance name, e.g. M0 or XRg00
    model:  str
    nets:   tuple[str, ...]                          # the kit symbol's pin order
    values: tuple[tuple[str, str], ...]              # netlist order and spelling
    group:  str = ""                                 # the cell or string it belongs to


# -- Devices -------------------------------------------------------------------

def _mos(name: str, nets: tuple[str, ...], nf: int, wf: float, l: float, group: str = "") -> Device:
    return Device(name, MOS, nets, (("w", f"{nf * wf:g}u"), ("l", f"{l:g}u"), ("ng", str(nf)), ("m", "1")), group)


def _string(name: str, a: str, b: str, bulk: str, w: float, l: float, inner: list[str], group: str = "",
            first: int = 0) -> list[Device]:
    """rppd segments in series from net a to net b through the inner nets, numbered from first."""
    nodes = [a] + inner + [b]
    values = (("w", f"{w:g}e-6"), ("l", f"{l:g}e-6"), ("m", "1"), ("b", "0"))
    return [Device(f"{name}{first + i}", RPPD, (nodes[i], nodes[i + 1], bulk), values, group)
            for i in range(len(nodes) - 1)]


def swfet_devices(p: swfet.Swfet) -> list[Device]:
    """The switch FET's devices from the floor plan that draws its layout."""
    p = swfet.check_params(p.cells, p.nf, p.wf, p.rows, p.l)
    f = swfet.Floor(p)
    devices = []

    # unit cells, each through its gate string
    for k in range(p.cells):
        gate, group = swfet.gate_net(k), f"cell{k}"
        devices.append(_mos(f"M{k}", ("D", gate, "S", "body"), p.nf, p.wf, p.l, group))
        inner = [f"Rg{k}_{i}" for i in range(1, swfet.GATE_NSEG)]
        devices += _string(f"XRg{k}", gate, "G", "VSS", swfet.RES_W, f.gate_l, inner, group)

    # body and NWell strings
    inner = [f"Rb_{i}" for i in range(1, swfet.BODY_NSEG)]
    devices += _string("XRb", "body", "VSS", "VSS", swfet.RES_W, f.body_l, inner, "body")
    inner = [f"Rn_{i}" for i in range(1, swfet.NWELL_NSEG)]
    devices += _string("XRn", "nwell", "VDD", "VSS", swfet.RES_W, f.nwell_l, inner, "nwell")

    # isolation box: isolated p-well, NWell, substrate
    l_um, w_um = f.isolbox
    devices.append(Device("D1", ISOLBOX, ("body", "nwell", "VSS"), (("l", f"{l_um:g}u"), ("w", f"{w_um:g}u")),
                          "isolbox"))
    return devices


def sw_unit_devices(nf: int, wf: float, l: float = 0.13) -> list[Device]:
    fet.check_params(nf, wf, l)
    return [_mos("M1", ("D", "G", "S", "B"), int(nf), wf, l)]


def rppd_devices(r: float, w: float = 0.5, nseg: int = 2) -> list[Device]:
    """The string's segments, each of the body length that rppd_string draws."""
    l = rppd.segment_length(r, nseg, w)
    rppd.check_params(nseg, w, l)
    nseg = int(nseg)

    # one inner net is mid, as in rppd_5k.sch; more are mid1, mid2 and so on
    inner = ["mid"] if nseg == 2 else [f"mid{i}" for i in range(1, nseg)]
    return _string("R", "A", "B", RPPD_BULK, w, l, inner, first=1)


# -- Devices of the MIM capacitor ----------------------------------------------

CMIM       = "cap_cmim"
CMIM_PORTS = (("T", "B"), ("B", "B"))                # top plate first, as the kit's symbol and LVS take it


def cmim_devices(c: float | None = None, w: float | None = None, l: float | None = None) -> list[Device]:
    """The one cap_cmim of the size that cmim.cmim draws."""
    w, l = cmim.plate(c, w, l)
    return [Device("C1", CMIM, ("T", "B"), (("w", f"{w:g}e-6"), ("l", f"{l:g}e-6"), ("m", "1")))]


# -- Devices of the ESD string --------------------------------------------------

ESD       = "idiodevss_2kv"
ESD_PORTS = (("ANT", "B"), ("VSS", "B"), ("VDD", "B"))


def _number(value: float) -> str:
    """A size in um or um2 to the nm grid's precision, e.g. 124.4124 where :g gives 124.412."""
    return f"{round(value, 6):.10g}"


def esd_devices(p: esd.Esd) -> list[Device]:
    """Each diode with its isolation box and NWell string, from the floor plan that draws the layout."""
    p = esd.check_params(p.k, p.perimeter)
    f = esd.Floor(p)
    l_um, w_um = f.isolbox
    size = (("area", _number(esd.STRIPE_W * p.stripe_l)), ("perimeter", _number(p.drawn_perimeter)))
    devices = []
    for d in f.diodes:
        anode, cathode, nwell = esd.anode_net(d), esd.cathode_net(d, p.k), esd.nwell_net(d)

        # diode, terminals as the kit's deck extracts them: NWell tie, p-well anode, n+ cathode
        devices.append(Device(f"D{d.name}", ESD, (nwell, anode, cathode), size, d.name))

        # isolation box: isolated p-well, NWell, substrate
        devices.append(Device(f"I{d.name}", ISOLBOX, (anode, nwell, "VSS"),
                              (("l", f"{l_um:g}u"), ("w", f"{w_um:g}u")), d.name))

        # NWell string
        inner = [f"R{d.name}_{i}" for i in range(1, esd.NWELL_NSEG)]
        devices += _string(f"XR{d.name}_", nwell, "VDD", "VSS", esd.RES_W, f.nwell_l, inner, d.name)
    return devices


ESD_TEST_PORTS = (("ANT", "B"), ("RF2", "B"), ("G", "I"), ("VSS", "B"), ("VDD", "B"))


def esd_test_devices(p: esd.Esd) -> list[Device]:
    """The string, and the series cell from ANT to RF2 behind its gate string, its body the substrate."""
    devices = esd_devices(p)
    devices.append(_mos("M1", ("ANT", "gate", "RF2", "VSS"), esd.TEST_NF, esd.TEST_WF, 0.13, "cell"))
    inner = [f"Rg_{i}" for i in range(1, esd.GATE_NSEG)]
    devices += _string("XRg", "G", "gate", "VSS", esd.RES_W, esd.gate_length(), inner, "cell")
    return devices


# -- Devices of the spiral inductor --------------------------------------------

SPIRAL    = "inductor"                               # the kit deck's spiral device, whose model each netlist gives
IND_PORTS = (("A", "B"), ("B", "B"), ("VSS", "B"))   # winding's outer lead, underpass's pad, substrate tie


def ind_devices(p: ind.Ind) -> list[Device]:
    """The spiral as a call of the kit's device, with w, s, d and nr_r as the kit's LVS deck measures them."""
    p = ind.check_params(p.turns, p.w, p.s, p.d)
    deck = ind.deck_params(p)
    values = (("w", f"{_number(deck['w'])}u"), ("s", f"{_number(deck['s'])}u"), ("d", f"{_number(deck['d'])}u"),
              ("nr_r", str(deck["nr_r"])))
    return [Device("L1", SPIRAL, ("A", "B", "VSS"), values)]


# -- SPICE ---------------------------------------------------------------------

def subckt(name: str, about: str, ports: tuple[tuple[str, str], ...], devices: list[Device]) -> str:
    """A .subckt of the devices, each line as xschem writes it."""
    rule = "* " + "=" * 78
    lines = [rule, f"* {name}.spice", f"* {about}", rule,
             f".subckt {name} {' '.join(port for port, _ in ports)}",
             f"*.PININFO {' '.join(f'{port}:{way}' for port, way in ports)}"]
    for device in devices:
        values = " ".join(f"{key}={value}" for key, value in device.values)
        lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {values}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
