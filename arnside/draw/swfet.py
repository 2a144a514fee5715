# ==============================================================================
# swfet.py
# The switch FET, a unit-cell matrix in an isolated p-well.
# ==============================================================================
from __future__ import annotations

import math
import numbers
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw import fet, rppd
from arnside.draw.well import (GATE_NSEG, GATE_OHM, HEAD_DY, NBL_IN, NTAP_IN, NWELL_OHM, RECOG_W, RES_GAP,
                                RES_W, WELL_GAP, WELL_W)
from arnside.draw.common import Canvas, new_layout

R = tech.rule


# -- Pitches and ranges --------------------------------------------------------

# matrix (um)
CELL_GAP    = 0.40                                   # side strap to side strap of the next cell (>= M1.b)
BUS_GAP     = 2.50                                   # S or D bus to the cells, far from the other net's straps
BUS_W       = 2.00                                   # S and D buses
VIA_PAD     = R("V1.a") + 2 * R("V1.c1")             # 0.29, a Via1 with endcaps all round
WIRE_W      = VIA_PAD                                # 0.29, Metal2 wires
EXIT_W      = fet.M1_STRAP                           # 0.26, gate exit on Metal1
CUT_GAP     = 0.20                                   # strap cuts to a bus's edge (>= V2.b less enclosures)
EXIT_GAP    = 0.30                                   # gate exit's Via1 pad to a bus (>= Mn.e)

# isolated well (um), beside the rings of well.py
TAP_GAP     = fet.TAP_GAP                            # 0.30, content to the p+ body ring
TAP_W       = fet.TAP_W                              # 0.30, p+ body and substrate rings
SUB_GAP     = 0.40                                   # NWell ring to the substrate ring (>= NW.f, NBL.f)

# resistors (um, Ohm), beside the strings of well.py
RES_SPACE   = 0.60                                   # resistor to resistor
G_W         = WIRE_W                                 # control net on Metal2
PORT_W      = 0.50                                   # VDD port pad on Metal2 (M2.d)
BODY_OHM    = 10000.0
BODY_NSEG   = 4
NWELL_NSEG  = 20

# generator ranges
CELLS_MAX   = 64
COLS_MAX    = 2                                      # each cell's gate leaves on the matrix's side


# -- Parameters ----------------------------------------------------------------

@dataclass(frozen=True)
class Swfet:
    cells: int
    nf: int
    wf: float
    rows: int
    l: float = 0.13

    @property
    def cols(self) -> int:
        return self.cells // self.rows

    @property
    def w(self) -> float:
        """Total gate width in um."""
        return round(self.cells * self.nf * self.wf, 6)


def _whole(name: str, value: object, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise tech.RuleError(f"{name} = {value!r} is not a whole number")
    if value < low or value > high:
        raise tech.RuleError(f"{name} = {value} is outside the generator's range {low}..{high}")
    return int(value)


def check_params(cells: int, nf: int, wf: float, rows: int, l: float = 0.13) -> Swfet:
    cells = _whole("cells", cells, 1, CELLS_MAX)
    rows = _whole("rows", rows, 1, cells)
    if cells % rows:
        raise tech.RuleError(f"cells = {cells} do not fill rows = {rows} (the matrix has equal rows)")
    if cells // rows > COLS_MAX:
        raise tech.RuleError(
            f"cells = {cells} in rows = {rows} make {cells // rows} columns, more than {COLS_MAX}: "
            f"a cell's gate leaves the matrix on its outer side, so an inner column has no way out")
    fet.check_params(nf, wf, l)
    return Swfet(cells, int(nf), wf, rows, l)


# -- Floor plan ----------------------------------------------------------------

class Floor:
    """Positions of every part, from the parameters alone, so layout and schematic agree."""

    def __init__(self, p: Swfet):
        self.p = p
        lv = fet.Levels(p.wf)
        self.lv = lv

        # cells
        s0, s1 = fet.side_straps(p.nf, p.l)
        self.side = (s0, s1)
        self.pitch_x = s1 - s0 + CELL_GAP
        self.pitch_y = p.wf - 2 * lv.s_strap[1] + fet.STRAP_H
        self.mx0 = s0
        self.mx1 = (p.cols - 1) * self.pitch_x + s1

        # straps, bottom to top, S first
        self.straps = [(k * self.pitch_y + lv.s_strap[0], k * self.pitch_y + lv.s_strap[1])
                       for k in range(p.rows + 1)]
        self.my0, self.my1 = self.straps[0][0], self.straps[-1][1]

        # buses and gate exits
        self.s_bus = (self.mx0 - BUS_GAP - BUS_W, self.mx0 - BUS_GAP)
        self.d_bus = (self.mx1 + BUS_GAP, self.mx1 + BUS_GAP + BUS_W)
        self.exit_left = self.s_bus[0] - EXIT_GAP - VIA_PAD
        self.exit_right = self.d_bus[1] + EXIT_GAP + VIA_PAD

        # rings: body, NWell, substrate (outer edges)
        self.body = (self.exit_left - TAP_GAP - TAP_W, self.my0 - TAP_GAP - TAP_W,
                     self.exit_right + TAP_GAP + TAP_W, self.my1 + TAP_GAP + TAP_W)
        self.nwell = _grow(self.body, WELL_GAP + WELL_W)
        self.sub = _grow(self.nwell, SUB_GAP + TAP_W)

        # resistors
        self.gate_l = rppd.segment_length(GATE_OHM, GATE_NSEG, RES_W)
        self.body_l = rppd.segment_length(BODY_OHM, BODY_NSEG, RES_W)
        self.nwell_l = rppd.segment_length(NWELL_OHM, NWELL_NSEG, RES_W)
        self.gate_height = self.gate_l + 2 * rppd.HEAD + 2 * R("Rppd.b")
        self.stagger = max(1, math.ceil((self.gate_height + RES_SPACE) / self.pitch_y))

    # cell positions
    def activ(self, r: int, c: int) -> tuple[float, float]:
        """Lower-left corner of cell (r, c)'s Activ."""
        return (c * self.pitch_x, r * self.pitch_y)

    def gate_y(self, r: int) -> float:
        return r * self.pitch_y + self.p.wf / 2

    def index(self, r: int, c: int) -> int:
        return r * self.p.cols + c

    @property
    def isolbox(self) -> tuple[float, float]:
        """The isolation box's outer size (l, w) in um, as the kit's isolbox model takes it."""
        x0, y0, x1, y1 = self.nwell
        return (round(x1 - x0, 6), round(y1 - y0, 6))


def _grow(box: tuple[float, float, float, float], d: float) -> tuple[float, float, float, float]:
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def gate_net(k: int) -> str:
    return f"gate{k}"


# -- Drawing -------------------------------------------------------------------

def draw(cv: Canvas, p: Swfet) -> Floor:
    f = Floor(p)
    _matrix(cv, f)
    _straps(cv, f)
    _well(cv, f)
    _gate_resistors(cv, f)
    _body_and_nwell(cv, f)
    return f


def _matrix(cv: Canvas, f: Floor) -> None:
    """Unit cells, odd rows mirrored so that rows share straps."""
    p = f.p
    unit = Canvas(cv.ly, f"{cv.cell.name}_unit")
    fet.draw(unit, p.nf, p.wf, p.l, tap=False, ports=False)
    for r in range(p.rows):
        for c in range(p.cols):
            x, y = f.activ(r, c)
            if r % 2:
                t = kdb.Trans(kdb.Trans.M0, tech.dbu(x), tech.dbu(y + p.wf))
            else:
                t = kdb.Trans(kdb.Trans.R0, tech.dbu(x), tech.dbu(y))
            cv.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), t))
    cv.cell.flatten(-1, True)

    # gate exits, labelled
    for r in range(p.rows):
        for c in range(p.cols):
            k = f.index(r, c)
            y = f.gate_y(r)
            if c == 0:
                x0, x1 = f.exit_left, f.mx0 + fet.M1_STRAP
                vx = f.exit_left
            else:
                x0, x1 = f.mx1 - fet.M1_STRAP, f.exit_right
                vx = f.exit_right - VIA_PAD
            cv.box("Metal1", x0, y - EXIT_W / 2, x1, y + EXIT_W / 2)
            _via1(cv, vx, y - VIA_PAD / 2)
            cv.label("Metal1", gate_net(k), (x0 + x1) / 2, y)


def _straps(cv: Canvas, f: Floor) -> None:
    """S straps on Metal1 to Metal3, D straps on Metal2 and Metal3, joined to buses on opposite sides."""
    for k, (y0, y1) in enumerate(f.straps):
        if k % 2 == 0:
            x0, x1 = f.s_bus[0], f.mx1
        else:
            x0, x1 = f.mx0, f.d_bus[1]
        # D straps leave Metal1 out, where they would run beside the gate straps.
        metals = ("Metal1", "Metal2", "Metal3") if k % 2 == 0 else ("Metal2", "Metal3")
        for metal in metals:
            cv.box(metal, x0, y0, x1, y1)

        # Cuts stop short of the bus, whose own array would not align with them.
        if k % 2 == 0:
            c0, c1 = f.s_bus[1] + CUT_GAP, f.mx1
        else:
            c0, c1 = f.mx0, f.d_bus[0] - CUT_GAP
        if k % 2 == 0:
            cv.cuts("Via1", c0, y0, c1, y1, R("V1.a"), R("V1.b"), R("V1.c1"))
        cv.cuts("Via2", c0, y0, c1, y1, R("V2.a"), R("V2.b"), R("V2.c1"))

    # buses on Metal2 and Metal3, ports on Metal3
    for net, (x0, x1) in (("S", f.s_bus), ("D", f.d_bus)):
        cv.box("Metal2", x0, f.my0, x1, f.my1)
        cv.box("Metal3", x0, f.my0, x1, f.my1)
        cv.cuts("Via2", x0, f.my0, x1, f.my1, R("V2.a"), R("V2.b1"), R("V2.c1"))
        cv.port("Metal3", net, x0, f.my0, x1, f.my1)


def _well(cv: Canvas, f: Floor) -> None:
    """p+ body ring, NWell ring with its n+ ring on nBuLay, substrate ring."""
    fet.tie_ring(cv, *f.body)
    cv.label("Metal1", "body", (f.body[0] + f.body[2]) / 2, f.body[1] + TAP_W / 2)

    # NWell ring, recognised with nBuLay as the kit's isolation box
    # The recognition covers only the ring's outer part. The deck counts n+ under it as the box's
    # NWell terminal and n+ beside it as a well tie, so the contacts straddle the edge and join both.
    x0, y0, x1, y1 = f.nwell
    cv.ring("NWell", x0, y0, x1, y1, WELL_W)
    cv.ring("Recog.diode", x0, y0, x1, y1, RECOG_W)
    cv.box("nBuLay", x0 + NBL_IN, y0 + NBL_IN, x1 - NBL_IN, y1 - NBL_IN)
    cv.label("TEXT", "isolbox", (x0 + x1) / 2, y0 + RECOG_W / 2)

    # n+ ring in the NWell
    n = _grow(f.nwell, -NTAP_IN)
    nw = WELL_W - 2 * NTAP_IN
    cv.ring("Activ", *n, nw)
    cv.ring("Metal1", *n, nw)
    _contact_ring(cv, *n, nw)
    cv.label("Metal1", "nwell", (n[0] + n[2]) / 2, n[1] + nw / 2)

    # substrate ring, the VSS port
    fet.tie_ring(cv, *f.sub)
    cv.port("Metal1", "VSS", f.sub[0] + 1.0, f.sub[1], f.sub[0] + 1.0 + TAP_W * 4, f.sub[1] + TAP_W)


def _contact_ring(cv: Canvas, x0: float, y0: float, x1: float, y1: float, w: float) -> None:
    """Contacts all round a band of width w inside the box."""
    cv.cuts("Cont", x0, y0, x1, y0 + w, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x0, y1 - w, x1, y1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    inset = w + R("Cnt.b") - R("Cnt.c")
    cv.cuts("Cont", x0, y0 + inset, x0 + w, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x1 - w, y0 + inset, x1, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))


def _via1(cv: Canvas, x: float, y: float) -> None:
    """A Via1 with Metal1 and Metal2 pads, lower-left corner of the pad at (x, y)."""
    e = R("V1.c1")
    cv.box("Metal1", x, y, x + VIA_PAD, y + VIA_PAD)
    cv.box("Metal2", x, y, x + VIA_PAD, y + VIA_PAD)
    cv.box("Via1", x + e, y + e, x + e + R("V1.a"), y + e + R("V1.a"))


def _res_width(nseg: int) -> float:
    """Outer width of a string, its SalBlock and pSD included."""
    return nseg * RES_W + (nseg - 1) * rppd.SEG_GAP + 2 * R("Sal.c")


def _head_centre(box: tuple[float, float, float, float]) -> tuple[float, float]:
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def _gate_resistors(cv: Canvas, f: Floor) -> None:
    """One 5 kOhm string per cell beside the well, tied to the control net G."""
    p = f.p
    width = _res_width(GATE_NSEG)
    head_dy = HEAD_DY
    g_low = f.sub[1] - RES_GAP - G_W
    sides = [(0, -1)] + ([(p.cols - 1, 1)] if p.cols == 2 else [])
    g_x = []
    for c, sign in sides:
        if sign < 0:
            edge = f.sub[0] - RES_GAP
        else:
            edge = f.sub[2] + RES_GAP
        outer = edge + sign * (f.stagger * width + (f.stagger - 1) * RES_SPACE + RES_GAP)
        bus = (outer - G_W, outer) if sign < 0 else (outer, outer + G_W)
        g_x.append(bus)
        top = g_low
        for r in range(p.rows):
            k = f.index(r, c)
            j = r % f.stagger
            y = f.gate_y(r)

            # string, inner end to the gate, outer end to G
            if sign < 0:
                x_right = edge - j * (width + RES_SPACE)
                x = x_right - width + R("Sal.c")
                names = ("G", gate_net(k))
            else:
                x_left = edge + j * (width + RES_SPACE)
                x = x_left + R("Sal.c")
                names = (gate_net(k), "G")
            heads = rppd.draw(cv, GATE_NSEG, RES_W, f.gate_l, x=x, y=y + head_dy, ports=False, names=names)
            inner = heads[gate_net(k)]
            outer_head = heads["G"]

            # gate wire from the exit's Via1 to the inner head
            ix, iy = _head_centre(inner)
            _via1(cv, ix - VIA_PAD / 2, iy - VIA_PAD / 2)
            start = f.exit_left + VIA_PAD if sign < 0 else f.exit_right - VIA_PAD
            cv.box("Metal2", min(start, ix), y - WIRE_W / 2, max(start, ix), y + WIRE_W / 2)

            # outer head to the G bus
            ox, oy = _head_centre(outer_head)
            _via1(cv, ox - VIA_PAD / 2, oy - VIA_PAD / 2)
            cv.box("Metal2", min(ox, bus[0]), oy - WIRE_W / 2, max(ox, bus[1]), oy + WIRE_W / 2)
            top = max(top, oy + WIRE_W / 2)
        cv.box("Metal2", bus[0], g_low, bus[1], top)

    # G along the bottom, the G port
    x0 = g_x[0][0]
    x1 = g_x[-1][1]
    cv.box("Metal2", x0, g_low, x1, g_low + G_W)
    cv.port("Metal2", "G", x0, g_low, x1, g_low + G_W)


def _body_and_nwell(cv: Canvas, f: Floor) -> None:
    """Body resistor to VSS and the NWell's resistor to VDD, above the well."""
    y = f.sub[3] + RES_GAP + rppd.HEAD + R("Rppd.b")

    # body string, right end onto the substrate ring
    x = f.body[0] + R("Sal.c")
    heads = rppd.draw(cv, BODY_NSEG, RES_W, f.body_l, x=x, y=y, ports=False, names=("body", "VSS"))
    bx, by = _head_centre(heads["body"])
    vss = heads["VSS"]
    cv.box("Metal1", vss[0], f.sub[3] - TAP_W, vss[2], vss[3])

    # body wire from the body ring
    ring_y = f.body[3] - TAP_W / 2
    _via1(cv, bx - VIA_PAD / 2, ring_y - VIA_PAD / 2)
    _via1(cv, bx - VIA_PAD / 2, by - VIA_PAD / 2)
    cv.box("Metal2", bx - WIRE_W / 2, ring_y, bx + WIRE_W / 2, by)

    # NWell string, right end the VDD port
    x = x + _res_width(BODY_NSEG) + RES_SPACE
    heads = rppd.draw(cv, NWELL_NSEG, RES_W, f.nwell_l, x=x, y=y, ports=False, names=("nwell", "VDD"))
    nx, ny = _head_centre(heads["nwell"])
    ring_y = f.nwell[3] - WELL_W / 2
    _via1(cv, nx - VIA_PAD / 2, ring_y - VIA_PAD / 2)
    _via1(cv, nx - VIA_PAD / 2, ny - VIA_PAD / 2)
    cv.box("Metal2", nx - WIRE_W / 2, ring_y, nx + WIRE_W / 2, ny)
    vx, vy = _head_centre(heads["VDD"])
    _via1(cv, vx - VIA_PAD / 2, vy - VIA_PAD / 2)
    cv.box("Metal2", vx - PORT_W / 2, vy - PORT_W / 2, vx + PORT_W / 2, vy + PORT_W / 2)
    cv.port("Metal2", "VDD", vx - PORT_W / 2, vy - PORT_W / 2, vx + PORT_W / 2, vy + PORT_W / 2)


# -- Cells ---------------------------------------------------------------------

STRAP_LAYERS = ("Activ", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
                "Metal1.text", "Metal2.text", "Metal3.text", "prBoundary")

def swfet(cells: int, nf: int, wf: float, rows: int, l: float = 0.13, name: str | None = None
          ) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding the switch FET as its top cell."""
    p = check_params(cells, nf, wf, rows, l)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"swfet_{cells}")
    draw(cv, p)
    cv.cell.shapes(cv.layer("prBoundary")).insert(cv.cell.bbox())
    return ly, cv.cell


def strap_plan(cells: int, nf: int, wf: float, rows: int, l: float = 0.13, name: str | None = None
               ) -> tuple[kdb.Layout, kdb.Cell]:
    """The switch FET's Activ, metals and vias alone, for the datasheet's picture of its straps."""
    ly, top = swfet(cells, nf, wf, rows, l, name=name if name is not None else f"swfet_{cells}_straps")
    keep = {tech.LAYERS[n] for n in STRAP_LAYERS}
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        if (info.layer, info.datatype) not in keep:
            ly.clear_layer(index)
    return ly, top
