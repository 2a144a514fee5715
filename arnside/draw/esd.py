# ==============================================================================
# esd.py
# The stacked-diode ESD string at ANT, two anti-parallel stacks.
# ==============================================================================
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw import fet, rppd, well
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule


# -- Rating and ranges ---------------------------------------------------------

# Each diode carries the whole HBM peak. The kit's 2 kV diode has 58.08 um of junction perimeter for
# 2 kV / 1.5 kOhm, so a diode needs 43.7 um per ampere (doc/study-review2.md, section 4.5).
HBM_V       = 2000.0                                 # V, the rated HBM level
HBM_OHM     = 1500.0                                 # Ohm, the HBM network's series resistor
PERIM_PER_A = 43.7                                   # um of junction perimeter per ampere of HBM peak
PERIM_MIN   = math.ceil(PERIM_PER_A * HBM_V / HBM_OHM * 10 - 1e-6) / 10   # 58.3 um, rounded up
PERIM_MAX   = 200.0
K_MIN       = 3                                      # the least that holds the leakage at 13 dBm, 85 C
K_MAX       = 8


# -- Pitches -------------------------------------------------------------------

# diode (um)
STRIPE_W    = 1.26                                   # n+ cathode stripe, the kit's 2 kV junction width
ANODE_W     = 1.26                                   # p+ anode ring, three contact columns
ANODE_SIDE  = 4.23                                   # stripe's side to the anode ring's outer edge
ANODE_END   = 4.635                                  # stripe's end to the anode ring's outer edge

# isolated well (um), as the switch FET's
WELL_GAP    = well.WELL_GAP                          # 0.60, anode ring to the NWell ring
WELL_W      = well.WELL_W                            # 1.05, NWell ring
NTAP_IN     = well.NTAP_IN                           # 0.24, NWell enclosure of the n+ ring
RECOG_W     = well.RECOG_W                           # 0.50, isolation-box recognition
NBL_IN      = well.NBL_IN                            # 0.40, nBuLay edge inside the NWell ring
TAP_W       = fet.TAP_W                              # 0.30, substrate bars

# Every well's NWell is a net of its own, so neighbours stand NBL.c apart on nBuLay.
SUB_GAP     = (R("NBL.c") - 2 * NBL_IN - TAP_W) / 2  # 1.05, NWell ring to a substrate bar

# cuts
CNT         = (R("Cnt.a"), R("Cnt.b1"), R("Cnt.c"))  # size, space, enclosure
CNT_TAP     = (R("Cnt.a"), R("Cnt.b"),  R("Cnt.c"))
VIA1        = (R("V1.a"),  R("V1.b1"),  R("V1.c1"))
VIA2        = (R("V2.a"),  R("V2.b1"),  R("V2.c1"))
VIA_PAD     = R("V1.a") + 2 * R("V1.c1")             # 0.29, a lone Via1's metal pads

# buses and wires (um)
BUS_GAP     = 1.00                                   # substrate grid to the ANT and VSS buses
BUS_W       = 5.00                                   # ANT and VSS buses on Metal3
VDD_GAP     = 1.00                                   # VSS bus to the VDD bar
VDD_W       = 1.00                                   # VDD bars on Metal2
WIRE_W      = VIA_PAD                                # 0.29, NWell wires on Metal2
PORT_W      = 1.00                                   # substrate port on Metal1

# NWell strings (um, Ohm)
RES_GAP     = well.RES_GAP                           # 1.00, substrate grid to a string
RES_W       = well.RES_W                             # 0.50
NWELL_OHM   = well.NWELL_OHM                         # 100 kOhm, so each NWell floats at RF
NWELL_NSEG  = 15                                     # odd, so the ends lie on opposite sides
NWELL_TAP   = 1.00                                   # NWell ring's outer corner to its wire


# -- Parameters ----------------------------------------------------------------

@dataclass(frozen=True)
class Esd:
    k: int
    perimeter: float

    @property
    def stripe_l(self) -> float:
        """The cathode stripe's length, on the grid, for at least the asked perimeter."""
        steps = math.ceil((self.perimeter / 2 - STRIPE_W) / tech.GRID - 1e-6)
        return round(steps * tech.GRID, 6)

    @property
    def drawn_perimeter(self) -> float:
        return round(2 * (STRIPE_W + self.stripe_l), 6)


def hbm_peak(volts: float = HBM_V) -> float:
    return volts / HBM_OHM


def check_params(k: int, perimeter: float) -> Esd:
    if isinstance(k, bool) or not isinstance(k, numbers.Integral):
        raise tech.RuleError(f"k = {k!r} is not a whole number of diodes")
    if k < K_MIN:
        raise tech.RuleError(
            f"k = {k} is below {K_MIN} diodes per stack, the least that keeps the string's leakage at 13 dBm "
            f"and 85 C under 1 uA (doc/study-review2.md, section 4.3)")
    if k > K_MAX:
        raise tech.RuleError(f"k = {k} is above the generator's range (at most {K_MAX} diodes per stack)")
    if isinstance(perimeter, bool) or not isinstance(perimeter, numbers.Real) or not math.isfinite(perimeter):
        raise tech.RuleError(f"perimeter = {perimeter!r} is not a finite length in um")
    if perimeter < PERIM_MIN - 1e-9:
        raise tech.RuleError(
            f"perimeter = {perimeter:g} um is below the ESD rule of {PERIM_PER_A:g} um of junction perimeter "
            f"per ampere of HBM peak, which at {HBM_V / 1000:g} kV ({hbm_peak():.3f} A) asks for at least "
            f"{PERIM_MIN:g} um per diode")
    if perimeter > PERIM_MAX + 1e-9:
        raise tech.RuleError(f"perimeter = {perimeter:g} um is above the generator's range "
                             f"(at most {PERIM_MAX:g} um)")
    return Esd(int(k), float(perimeter))


# -- Nets ----------------------------------------------------------------------

# Stack p conducts for ANT positive, stack n for ANT negative. Diode i of a stack has its anode on the
# node before it and its cathode on the node after it.
STACKS = ("p", "n")


@dataclass(frozen=True)
class Diode:
    stack: str
    i: int                                           # 1 to k, from the anode end
    row: int                                         # 1 top (stack p), 0 bottom (stack n)
    col: int

    @property
    def name(self) -> str:
        return f"{self.stack}{self.i}"


def anode_net(d: Diode) -> str:
    if d.i == 1:
        return "ANT" if d.stack == "p" else "VSS"
    return f"{d.stack}{d.i - 1}"


def cathode_net(d: Diode, k: int) -> str:
    if d.i == k:
        return "VSS" if d.stack == "p" else "ANT"
    return f"{d.stack}{d.i}"


def nwell_net(d: Diode) -> str:
    return f"nwell_{d.name}"


# -- Floor plan ----------------------------------------------------------------

Box = tuple[float, float, float, float]


def _grow(box: Box, d: float) -> Box:
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def _shift(box: Box, dx: float, dy: float) -> Box:
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


class Floor:
    """Positions of every part, from the parameters alone, so layout and schematic agree."""

    def __init__(self, p: Esd):
        self.p = p
        l = p.stripe_l

        # one well, its stripe's lower-left corner at the origin
        self.stripe0 = (0.0, 0.0, STRIPE_W, l)
        self.anode0 = (-ANODE_SIDE, -ANODE_END, STRIPE_W + ANODE_SIDE, l + ANODE_END)
        self.nwell0 = _grow(self.anode0, WELL_GAP + WELL_W)
        self.sub0 = _grow(self.nwell0, SUB_GAP + TAP_W)
        self.pitch_x = round(self.sub0[2] - self.sub0[0] - TAP_W, 6)
        self.pitch_y = round(self.sub0[3] - self.sub0[1] - TAP_W, 6)

        # diodes: stack p on the top row from ANT, stack n on the bottom row towards ANT
        k = p.k
        self.diodes = [Diode("p", i, 1, i - 1) for i in range(1, k + 1)]
        self.diodes += [Diode("n", i, 0, k - i) for i in range(1, k + 1)]

        # substrate grid: bars at every column and row edge
        self.sub_xs = [round(self.sub0[0] + c * self.pitch_x, 6) for c in range(k + 1)]
        self.sub_ys = [round(self.sub0[1] + r * self.pitch_y, 6) for r in range(3)]
        self.sub = (self.sub_xs[0], self.sub_ys[0], self.sub_xs[-1] + TAP_W, self.sub_ys[-1] + TAP_W)

        # ANT and VSS buses, the VDD bar
        y0, y1 = self.stripe(0, 0)[1], self.stripe(1, 0)[3]
        self.ant_bus = (self.sub[0] - BUS_GAP - BUS_W, y0, self.sub[0] - BUS_GAP, y1)
        self.vss_bus = (self.sub[2] + BUS_GAP, y0, self.sub[2] + BUS_GAP + BUS_W, y1)
        self.vdd_x = (self.vss_bus[2] + VDD_GAP, self.vss_bus[2] + VDD_GAP + VDD_W)

        # NWell strings above the top row and below the bottom row
        self.nwell_l = rppd.segment_length(NWELL_OHM, NWELL_NSEG, RES_W)
        self.res_width = NWELL_NSEG * RES_W + (NWELL_NSEG - 1) * rppd.SEG_GAP + 2 * R("Sal.c")
        self.res_y_top = self.sub[3] + RES_GAP + rppd.HEAD + R("Rppd.b")
        self.res_y_bottom = self.sub[1] - RES_GAP - rppd.HEAD - R("Rppd.b") - self.nwell_l

    # a diode's boxes
    def origin(self, row: int, col: int) -> tuple[float, float]:
        return (col * self.pitch_x, row * self.pitch_y)

    def stripe(self, row: int, col: int) -> Box:
        return _shift(self.stripe0, *self.origin(row, col))

    def anode(self, row: int, col: int) -> Box:
        return _shift(self.anode0, *self.origin(row, col))

    def nwell(self, row: int, col: int) -> Box:
        return _shift(self.nwell0, *self.origin(row, col))

    @property
    def isolbox(self) -> tuple[float, float]:
        """Each isolation box's outer size (l, w) in um, as the kit's isolbox model takes it."""
        x0, y0, x1, y1 = self.nwell0
        return (round(x1 - x0, 6), round(y1 - y0, 6))

    def string_x(self, d: Diode) -> float:
        """The x of a diode's NWell string's first body."""
        n = self.nwell(d.row, d.col)
        if d.row == 1:
            # NWell end first, over the ring's left part
            return n[0] + NWELL_TAP - RES_W / 2
        # NWell end last, over the ring's right part
        return n[2] - NWELL_TAP + RES_W / 2 - RES_W - (NWELL_NSEG - 1) * (RES_W + rppd.SEG_GAP)

    def string_y(self, d: Diode) -> float:
        return self.res_y_top if d.row == 1 else self.res_y_bottom


# -- Drawing -------------------------------------------------------------------

def draw(cv: Canvas, p: Esd, ports: bool = True) -> Floor:
    """Draws the string; without ports its ANT, VSS and VDD are labels alone."""
    f = Floor(p)
    for d in f.diodes:
        _diode(cv, f, d)
    _substrate(cv, f, ports)
    _straps(cv, f, ports)
    _nwell_strings(cv, f, ports)
    return f


def _mark(cv: Canvas, metal: str, name: str, box: Box, port: bool) -> None:
    if port:
        cv.port(metal, name, *box)
    else:
        cv.label(metal, name, *_centre(box))


def _ring_cuts(cv: Canvas, layer: str, box: Box, w: float, cut: tuple[float, float, float]) -> None:
    """Cuts all round a band of width w inside the box, the sides clear of the corners."""
    x0, y0, x1, y1 = box
    size, space, enclosure = cut
    cv.cuts(layer, x0, y0, x1, y0 + w, size, space, enclosure)
    cv.cuts(layer, x0, y1 - w, x1, y1, size, space, enclosure)
    inset = w + space - enclosure
    cv.cuts(layer, x0, y0 + inset, x0 + w, y1 - inset, size, space, enclosure)
    cv.cuts(layer, x1 - w, y0 + inset, x1, y1 - inset, size, space, enclosure)


def _via1(cv: Canvas, x: float, y: float) -> None:
    """A Via1 with Metal1 and Metal2 pads, centred at (x, y)."""
    h, a = VIA_PAD / 2, R("V1.a") / 2
    cv.box("Metal1", x - h, y - h, x + h, y + h)
    cv.box("Metal2", x - h, y - h, x + h, y + h)
    cv.box("Via1", x - a, y - a, x + a, y + a)


def _diode(cv: Canvas, f: Floor, d: Diode) -> None:
    """Cathode stripe, anode ring, NWell ring with its n+ ring on nBuLay."""
    s = f.stripe(d.row, d.col)
    a = f.anode(d.row, d.col)
    n = f.nwell(d.row, d.col)

    # cathode stripe, Activ to Metal3
    cv.box("Activ", *s)
    cv.cuts("Cont", *s, *CNT)
    for metal in ("Metal1", "Metal2", "Metal3"):
        cv.box(metal, *s)
    cv.cuts("Via1", *s, *VIA1)
    cv.cuts("Via2", *s, *VIA2)

    # anode ring, Activ to Metal2
    e = R("pSD.c1")
    cv.ring("Activ", *a, ANODE_W)
    cv.ring("pSD", *_grow(a, e), ANODE_W + 2 * e)
    cv.ring("Metal1", *a, ANODE_W)
    cv.ring("Metal2", *a, ANODE_W)
    _ring_cuts(cv, "Cont", a, ANODE_W, CNT)
    _ring_cuts(cv, "Via1", a, ANODE_W, VIA1)

    # NWell ring, recognised with nBuLay as the kit's isolation box
    # As in swfet, the recognition covers the ring's outer part and the n+ ring straddles its edge.
    x0, y0, x1, y1 = n
    cv.ring("NWell", *n, WELL_W)
    cv.ring("Recog.diode", *n, RECOG_W)
    cv.box("nBuLay", x0 + NBL_IN, y0 + NBL_IN, x1 - NBL_IN, y1 - NBL_IN)
    cv.label("TEXT", "isolbox", (x0 + x1) / 2, y0 + RECOG_W / 2)

    # n+ ring in the NWell
    t = _grow(n, -NTAP_IN)
    tw = WELL_W - 2 * NTAP_IN
    cv.ring("Activ", *t, tw)
    cv.ring("Metal1", *t, tw)
    _ring_cuts(cv, "Cont", t, tw, CNT_TAP)
    cv.label("Metal1", nwell_net(d), (t[0] + t[2]) / 2, t[1] + tw / 2)

    # The ESD recognition covers the whole box, so that the kit's deck takes stripe, anode ring and
    # n+ ring as one 3-terminal diode.
    cv.box("Recog.esd", *n)


def _substrate(cv: Canvas, f: Floor, ports: bool) -> None:
    """One p+ grid round every well, the substrate's VSS."""
    xs, ys = f.sub_xs, f.sub_ys
    bars = kdb.Region()
    for y in ys:
        bars += kdb.Region(_dbox(xs[0], y, xs[-1] + TAP_W, y + TAP_W))
    for x in xs:
        for r in range(len(ys) - 1):
            bars += kdb.Region(_dbox(x, ys[r] + TAP_W, x + TAP_W, ys[r + 1]))
    bars.merge()
    cv.polygon("Activ", bars)
    cv.polygon("Metal1", bars)
    cv.polygon("pSD", bars.sized(tech.dbu(R("pSD.c1"))))

    # contacts, the bars clear of the crossings
    size, space, enclosure = CNT_TAP
    for y in ys:
        cv.cuts("Cont", xs[0], y, xs[-1] + TAP_W, y + TAP_W, size, space, enclosure)
    inset = TAP_W + space - enclosure
    for x in xs:
        for r in range(len(ys) - 1):
            cv.cuts("Cont", x, ys[r] + inset, x + TAP_W, ys[r + 1] + TAP_W - inset, size, space, enclosure)

    # the substrate's VSS port, a second piece of VSS
    x = (xs[0] + xs[1]) / 2
    _mark(cv, "Metal1", "VSS", (x - PORT_W / 2, ys[0], x + PORT_W / 2, ys[0] + TAP_W), ports)


def _dbox(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    return kdb.Box(tech.dbu(round(x0, 6)), tech.dbu(round(y0, 6)), tech.dbu(round(x1, 6)), tech.dbu(round(y1, 6)))


def _straps(cv: Canvas, f: Floor, ports: bool) -> None:
    """Cathode to the next anode on Metal3, each stack's ends to the ANT and VSS buses."""
    k = f.p.k
    for d in f.diodes:
        s = f.stripe(d.row, d.col)
        y0, y1 = s[1], s[3]

        # The strap leaves the cathode away from the row's ANT end, onto the next anode's near side.
        toward_right = d.row == 1
        if d.i < k:
            nxt = f.anode(d.row, d.col + (1 if toward_right else -1))
            if toward_right:
                x0, x1 = s[0], nxt[0] + ANODE_W
                landing = (nxt[0], y0, nxt[0] + ANODE_W, y1)
            else:
                x0, x1 = nxt[2] - ANODE_W, s[2]
                landing = (nxt[2] - ANODE_W, y0, nxt[2], y1)
            cv.box("Metal3", x0, y0, x1, y1)
            cv.cuts("Via2", *landing, *VIA2)
            cv.label("Metal3", cathode_net(d, k), (x0 + x1) / 2, (y0 + y1) / 2)
        else:
            # the last cathode: stack p's to the VSS bus, stack n's to the ANT bus
            if d.stack == "p":
                cv.box("Metal3", s[0], y0, f.vss_bus[2], y1)
            else:
                cv.box("Metal3", f.ant_bus[0], y0, s[2], y1)

        # the first anode: stack p's from the ANT bus, stack n's from the VSS bus
        if d.i == 1:
            a = f.anode(d.row, d.col)
            if d.stack == "p":
                cv.box("Metal3", f.ant_bus[0], y0, a[0] + ANODE_W, y1)
                cv.cuts("Via2", a[0], y0, a[0] + ANODE_W, y1, *VIA2)
            else:
                cv.box("Metal3", a[2] - ANODE_W, y0, f.vss_bus[2], y1)
                cv.cuts("Via2", a[2] - ANODE_W, y0, a[2], y1, *VIA2)

    # buses; the VSS bus touches the substrate grid nowhere, so the string's return is its own piece
    cv.box("Metal3", *f.ant_bus)
    cv.box("Metal3", *f.vss_bus)
    _mark(cv, "Metal3", "ANT", f.ant_bus, ports)
    _mark(cv, "Metal3", "VSS", f.vss_bus, ports)


def _nwell_strings(cv: Canvas, f: Floor, ports: bool) -> None:
    """A 100 kOhm string from each NWell ring to the VDD bars."""
    tops, bottoms = [], []
    for d in f.diodes:
        n = f.nwell(d.row, d.col)
        x, y = f.string_x(d), f.string_y(d)
        names = (nwell_net(d), "VDD") if d.row == 1 else ("VDD", nwell_net(d))
        heads = rppd.draw(cv, NWELL_NSEG, RES_W, f.nwell_l, x=x, y=y, ports=False, names=names)

        # NWell wire from the ring's near side
        hx, hy = _centre(heads[nwell_net(d)])
        ring_y = n[3] - WELL_W / 2 if d.row == 1 else n[1] + WELL_W / 2
        _via1(cv, hx, ring_y)
        _via1(cv, hx, hy)
        cv.box("Metal2", hx - WIRE_W / 2, min(ring_y, hy), hx + WIRE_W / 2, max(ring_y, hy))

        # VDD head to its bar
        vx, vy = _centre(heads["VDD"])
        _via1(cv, vx, vy)
        (tops if d.row == 1 else bottoms).append((vx, vy))

    # VDD bars above and below, joined beside the VSS bus
    top_y = max(y for _, y in tops) + VIA_PAD / 2 + R("Mn.b")
    bottom_y = min(y for _, y in bottoms) - VIA_PAD / 2 - R("Mn.b")
    x0 = min(x for x, _ in tops + bottoms) - VIA_PAD / 2
    for heads, y, sign in ((tops, top_y, 1), (bottoms, bottom_y, -1)):
        for vx, vy in heads:
            cv.box("Metal2", vx - WIRE_W / 2, vy, vx + WIRE_W / 2, y)
        cv.box("Metal2", x0, y, f.vdd_x[1], y + sign * VDD_W)
    cv.box("Metal2", f.vdd_x[0], bottom_y - VDD_W, f.vdd_x[1], top_y + VDD_W)
    _mark(cv, "Metal2", "VDD", (f.vdd_x[0], top_y, f.vdd_x[1], top_y + VDD_W), ports)


def _centre(box: Box) -> tuple[float, float]:
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# -- Cell ----------------------------------------------------------------------

def esd(k: int, perimeter: float, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding the ESD string as its top cell."""
    p = check_params(k, perimeter)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"esd_{p.k}_{name_number(p.perimeter)}")
    draw(cv, p)
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell


# -- Test structure ------------------------------------------------------------

# series cell and its gate string (um, Ohm), as one cell of the switch FET
TEST_NF     = 12
TEST_WF     = 2.0
GATE_OHM    = well.GATE_OHM                          # 5 kOhm
GATE_NSEG   = well.GATE_NSEG                         # 2
HEAD_DY     = well.HEAD_DY                           # 0.28, a string's y to its lower heads' centre
FET_GAP     = 2.00                                   # series cell's tie ring to the ANT bus
RES_SPACE   = 1.00                                   # gate string to the tie ring
S_WIRE_W    = 1.00                                   # S to the RF2 pad on Metal2

# TopMetal2 pads over via stacks
PAD_W       = 4.00
PAD_GAP     = 3.00                                   # pad to its neighbour (>= TM2.b)
VIAN        = (R("Vn.a"),  R("Vn.b1"),  R("Vn.c1"))
TV1         = (R("TV1.a"), R("TV1.b"),  R("TV1.d"))  # TopMetal1's enclosure, the larger
TV2         = (R("TV2.a"), R("TV2.b"),  R("TV2.c"))  # TV2.c and TV2.d are equal
STACK       = (("Metal1", "Via1", VIA1), ("Metal2", "Via2", VIA2), ("Metal3", "Via3", VIAN),
               ("Metal4", "Via4", VIAN), ("Metal5", "TopVia1", TV1), ("TopMetal1", "TopVia2", TV2))


def _pad(cv: Canvas, bottom: str, name: str, box: Box) -> None:
    """A TopMetal2 port over a via stack from the metal `bottom`."""
    metals = [metal for metal, _, _ in STACK]
    for metal, via, cut in STACK[metals.index(bottom):]:
        cv.box(metal, *box)
        cv.cuts(via, *box, *cut)
    cv.box("TopMetal2", *box)
    cv.port("TopMetal2", name, *box)


def _square(x: float, y: float) -> Box:
    """A pad's box centred at (x, y), on the grid."""
    x0 = round(round((x - PAD_W / 2) / tech.GRID) * tech.GRID, 6)
    y0 = round(round((y - PAD_W / 2) / tech.GRID) * tech.GRID, 6)
    return (x0, y0, x0 + PAD_W, y0 + PAD_W)


def gate_length() -> float:
    return rppd.segment_length(GATE_OHM, GATE_NSEG, RES_W)


def draw_test(cv: Canvas, p: Esd) -> Floor:
    """The string, one series cell from ANT to RF2 with its gate string, and TopMetal2 pads."""
    f = draw(cv, p, ports=False)
    y_mid = (f.stripe(0, 0)[3] + f.stripe(1, 0)[1]) / 2

    # pads of the string's nets, between the rows
    ant = _square((f.ant_bus[0] + f.ant_bus[2]) / 2, y_mid)
    _pad(cv, "Metal3", "ANT", ant)
    vss = _square((f.vss_bus[0] + f.vss_bus[2]) / 2, y_mid)
    _pad(cv, "Metal3", "VSS", vss)
    vdd = _square(vss[2] + PAD_GAP + PAD_W / 2, y_mid)
    cv.box("Metal2", f.vdd_x[0], vdd[1], vdd[0], vdd[3])
    _pad(cv, "Metal2", "VDD", vdd)

    # the substrate's pad, a second piece of VSS, on the grid's lower left corner
    sub = (f.sub[0] - PAD_W, f.sub[1], f.sub[0] + TAP_W, f.sub[1] + PAD_W)
    _pad(cv, "Metal1", "VSS", (sub[0], sub[1], sub[0] + PAD_W, sub[3]))
    cv.box("Metal1", *sub)

    # series cell left of the ANT bus
    unit = Canvas(cv.ly, f"{cv.cell.name}_cell")
    boxes = fet.draw(unit, TEST_NF, TEST_WF, ports=False)
    bb = unit.cell.dbbox()
    dx = _on_grid(f.ant_bus[0] - FET_GAP - bb.right)
    dy = _on_grid(y_mid - bb.center().y)
    cv.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(tech.dbu(dx), tech.dbu(dy))))
    cv.cell.flatten(-1, True)
    s, d, g = (_shift(boxes[net], dx, dy) for net in ("S", "D", "G"))
    left, bottom = bb.left + dx, bb.bottom + dy

    # D to the ANT bus on Metal2
    cv.box("Metal2", d[0], d[1], f.ant_bus[2], d[3])
    cv.cuts("Via2", f.ant_bus[0], d[1], f.ant_bus[2], d[3], *VIA2)

    # S to the RF2 pad below the cell
    cv.cuts("Via1", *s, *VIA1)
    cv.box("Metal2", *s)
    xs = (s[0] + s[2]) / 2
    rf2 = _square(xs, bottom - PAD_GAP - PAD_W / 2)
    cv.box("Metal2", xs - S_WIRE_W / 2, rf2[3], xs + S_WIRE_W / 2, s[3])
    _pad(cv, "Metal2", "RF2", rf2)

    # gate string left of the cell, its inner end to the gate strap, its outer end to the G pad
    gx, gy = (g[0] + g[2]) / 2, (g[1] + g[3]) / 2
    width = GATE_NSEG * RES_W + (GATE_NSEG - 1) * rppd.SEG_GAP
    x = left - RES_SPACE - R("Sal.c") - width
    heads = rppd.draw(cv, GATE_NSEG, RES_W, gate_length(), x=x, y=gy + HEAD_DY, ports=False, names=("G", "gate"))
    ix, iy = _centre(heads["gate"])
    _via1(cv, gx, gy)
    _via1(cv, ix, iy)
    cv.box("Metal2", ix, gy - WIRE_W / 2, gx, gy + WIRE_W / 2)
    cv.label("Metal1", "gate", gx, gy)
    ox, oy = _centre(heads["G"])
    _via1(cv, ox, oy)
    pad = _square(x - R("Sal.c") - PAD_GAP - PAD_W / 2, gy)
    cv.box("Metal2", pad[2], oy - WIRE_W / 2, ox, oy + WIRE_W / 2)
    _pad(cv, "Metal2", "G", pad)
    return f


def _on_grid(v: float) -> float:
    return round(round(v / tech.GRID) * tech.GRID, 6)


def esd_test(k: int, perimeter: float, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding the test structure as its top cell."""
    p = check_params(k, perimeter)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"esd_test_{p.k}_{name_number(p.perimeter)}")
    draw_test(cv, p)
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell
