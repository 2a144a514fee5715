# ==============================================================================
# fet.py
# The switch unit cell, a multi-finger sg13_lv_nmos.
# ==============================================================================
from __future__ import annotations

import numbers
from dataclasses import dataclass

import klayout.db as kdb

from arnside import tech
from arnside.draw.common import Canvas, name_number, new_layout

R = tech.rule


# -- Pitches and ranges --------------------------------------------------------

# derived pitches (um)
END_DIFF   = R("Cnt.c") + R("Cnt.a") + R("Cnt.f")   # 0.34, Activ edge to first gate (>= Act.c)
IN_DIFF    = R("Cnt.a") + 2 * R("Cnt.f")            # 0.38, shared diffusion between two gates
M1_COL     = R("Cnt.a") + 0.05                      # 0.21, encloses a Via1 by V1.c on each side
M2_COL     = R("V1.a") + 0.04                       # 0.23, encloses a Via1 by 0.02 (>= Mn.c)
S_COL      = R("Cnt.a")                             # 0.16, source column, no Via1 (M1.c is 0)
DRAIN_VIAS = 0.0                                    # length of a drain column's top holding Via1s
GATE_BAR   = 0.16                                   # thin gate bar between its contact pads (>= Gat.a1)
POLY_GAP   = R("Gat.c")                             # 0.18, Activ edge to the gate bar (end cap)
POLY_BAR   = R("Cnt.a") + 2 * R("Cnt.d")            # 0.30, the gate bar encloses its contacts by Cnt.d
M1_STRAP   = R("Cnt.a") + 2 * R("M1.c1")            # 0.26, gate strap, contact endcaps each side
SIDE_GAP   = 0.40                                   # 0.21 um column edge to gate side strap (>= M1.b)
TAP_W      = R("Cnt.a") + 2 * R("Cnt.c")            # 0.30, tie ring Activ and Metal1 width
TAP_GAP    = 0.30                                   # everything else to the tie ring (>= M1.e, Act.b, pSD.j)

# generator ranges
WF_MIN     = 0.45                                   # a Metal1 column of M1_COL x wf meets M1.d (0.09 um2)
WF_MAX     = 10.0
NF_MAX     = 64
L_MAX      = 1.0                                    # a switch uses the shortest channel


@dataclass(frozen=True)
class SwUnit:
    nf: int
    wf: float
    l: float = 0.13
    tap: bool = True

    @property
    def w(self) -> float:
        return round(self.nf * self.wf, 6)


# -- Checks --------------------------------------------------------------------

def check_params(nf: int, wf: float, l: float, tap: bool = True) -> None:
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral):
        raise tech.RuleError(f"nf = {nf!r} is not a whole number of fingers")
    if nf < 1 or nf > NF_MAX:
        raise tech.RuleError(f"nf = {nf} is outside the generator's range 1..{NF_MAX} fingers")
    tech.require_grid("wf", wf)
    tech.require_grid("l", l)
    tech.require_min("l", l, "Gat.a1")
    if l > L_MAX + 1e-9:
        raise tech.RuleError(f"l = {l:g} um is above the generator's range (at most {L_MAX:g} um)")
    if wf < WF_MIN - 1e-9:
        raise tech.RuleError(
            f"wf = {wf:g} um is below {WF_MIN:g} um: its {M1_COL:g} um Metal1 drain column would break rule "
            f"{tech.RULES['M1.d']}")
    if wf > WF_MAX + 1e-9:
        raise tech.RuleError(f"wf = {wf:g} um is above the generator's range (at most {WF_MAX:g} um)")
    if not isinstance(tap, bool):
        raise tech.RuleError(f"tap = {tap!r} is not a bool (True or False)")


# -- Drawing -------------------------------------------------------------------

# Sources leave downwards on Metal1 and drains upwards on Metal2, so no S and D wires run side by side
# beyond the contact columns (design review M1). The source drop crosses the lower gate bar, which is
# therefore contacted only at its two ends, under the Metal1 side straps. Each drain column meets
# Metal2 through one Via1 at its top end, so no Metal2 runs beside the source columns.
STRAP_GAP  = 0.40                                   # gate strap to an S or D strap (>= M1.e), less coupling
STRAP_H    = 1.00                                   # S and D strap height


@dataclass(frozen=True)
class Levels:
    """Heights of a unit cell, relative to the bottom of its Activ."""
    wf: float

    @property
    def bar_lo(self) -> tuple[float, float]:
        return (-POLY_GAP - POLY_BAR, -POLY_GAP)

    @property
    def bar_hi(self) -> tuple[float, float]:
        return (self.wf + POLY_GAP, self.wf + POLY_GAP + POLY_BAR)

    @property
    def gate_lo(self) -> float:
        """Bottom of the side straps, the lower bar's end contacts enclosed by M1.c1."""
        return self.bar_lo[0] + R("Cnt.d") - R("M1.c1")

    @property
    def gate_hi(self) -> tuple[float, float]:
        """The upper gate strap."""
        return (self.bar_hi[0] + R("Cnt.d") - R("M1.c1"), self.bar_hi[1] - R("Cnt.d") + R("M1.c1"))

    @property
    def s_strap(self) -> tuple[float, float]:
        top = self.gate_lo - STRAP_GAP
        return (top - STRAP_H, top)

    @property
    def d_strap(self) -> tuple[float, float]:
        bottom = self.gate_hi[1] + STRAP_GAP
        return (bottom, bottom + STRAP_H)


def width(nf: int, l: float = 0.13) -> float:
    """Activ width of nf fingers."""
    return 2 * END_DIFF + nf * l + (nf - 1) * IN_DIFF


def side_straps(nf: int, l: float = 0.13) -> tuple[float, float]:
    """Outer x of the left and right gate side straps, relative to the Activ's left edge."""
    ax1 = width(nf, l)
    c0 = R("Cnt.c") + R("Cnt.a") / 2
    c1 = ax1 - R("Cnt.c") - R("Cnt.a") / 2
    return (c0 - M1_COL / 2 - SIDE_GAP - M1_STRAP, c1 + M1_COL / 2 + SIDE_GAP + M1_STRAP)


def draw(cv: Canvas, nf: int, wf: float, l: float = 0.13, tap: bool = True,
         x: float = 0.0, y: float = 0.0, ports: bool = True) -> dict[str, tuple[float, float, float, float]]:
    """Draws one unit cell, Activ corner at (x, y); returns the metal boxes of S, D, G and B."""
    check_params(nf, wf, l, tap)
    nf = int(nf)
    lv = Levels(wf)

    # Activ, gates and columns
    ax1 = x + width(nf, l)
    ay0, ay1 = y, y + wf
    cv.box("Activ", x, ay0, ax1, ay1)

    gates = [x + END_DIFF + i * (l + IN_DIFF) for i in range(nf)]
    cols = [x + R("Cnt.c") + R("Cnt.a") / 2]
    cols += [g + l + IN_DIFF / 2 for g in gates[:-1]]
    cols += [ax1 - R("Cnt.c") - R("Cnt.a") / 2]
    sx0, sx1 = (x + v for v in side_straps(nf, l))

    # gate fingers and two thin bars
    # Both bars are contacted only at their ends, under the side straps, so that no gate metal runs
    # beside or under the S and D wiring, and little gate poly lies over the field.
    bar_lo = (y + lv.bar_lo[0], y + lv.bar_lo[1])
    bar_hi = (y + lv.bar_hi[0], y + lv.bar_hi[1])
    thin_lo = (bar_lo[1] - GATE_BAR, bar_lo[1])
    thin_hi = (bar_hi[0], bar_hi[0] + GATE_BAR)
    for g in gates:
        cv.box("GatPoly", g, thin_lo[0], g + l, thin_hi[1])
    end_x = (sx0 + M1_STRAP / 2, sx1 - M1_STRAP / 2)
    half = R("Cnt.a") / 2 + R("Cnt.d")
    for b0, b1, pad in ((*thin_lo, bar_lo), (*thin_hi, bar_hi)):
        cv.box("GatPoly", end_x[0] - half, b0, end_x[1] + half, b1)
        for xc in end_x:
            cv.box("GatPoly", xc - half, pad[0], xc + half, pad[1])
            cv.box("Cont", xc - R("Cnt.a") / 2, pad[0] + R("Cnt.d"), xc + R("Cnt.a") / 2, pad[1] - R("Cnt.d"))

    # Metal1 side straps
    g_top = y + lv.gate_hi[1]
    cv.box("Metal1", sx0, y + lv.gate_lo, sx0 + M1_STRAP, g_top)
    cv.box("Metal1", sx1 - M1_STRAP, y + lv.gate_lo, sx1, g_top)

    # S and D columns
    s_strap = (y + lv.s_strap[0], y + lv.s_strap[1])
    d_strap = (y + lv.d_strap[0], y + lv.d_strap[1])
    for k, c in enumerate(cols):
        cv.cuts("Cont", c - 0.15, ay0, c + 0.15, ay1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
        if k % 2 == 0:
            cv.box("Metal1", c - S_COL / 2, s_strap[1], c + S_COL / 2, ay1)
        else:
            pad = max(R("V1.a") + 2 * R("V1.c1"), min(wf, DRAIN_VIAS))
            narrow = S_COL * (wf - pad) + M1_COL * pad >= R("M1.d") + 1e-9
            column = S_COL if narrow else M1_COL
            cv.box("Metal1", c - column / 2, ay0, c + column / 2, ay1)
            cv.box("Metal1", c - M1_COL / 2, ay1 - pad, c + M1_COL / 2, ay1)
            pitch = R("V1.a") + R("V1.b")
            for i in range(int((pad - 2 * R("V1.c1") - R("V1.a")) / pitch + 1e-9) + 1):
                top = ay1 - R("V1.c1") - i * pitch
                cv.box("Via1", c - R("V1.a") / 2, top - R("V1.a"), c + R("V1.a") / 2, top)
            cv.box("Metal2", c - M2_COL / 2, ay1 - pad, c + M2_COL / 2, d_strap[1])

    # S strap on Metal1, D strap on Metal2
    out = {
        "S": (sx0, s_strap[0], sx1, s_strap[1]),
        "D": (sx0, d_strap[0], sx1, d_strap[1]),
        "G": (sx0, y + lv.gate_lo, sx0 + M1_STRAP, g_top),
    }
    cv.box("Metal1", *out["S"])
    cv.box("Metal2", *out["D"])

    # body tie ring (a matrix draws its own)
    if tap:
        # The gate pads stand 0.02 um beyond the side straps.
        over = (R("Cnt.a") + 2 * R("Cnt.d") - M1_STRAP) / 2
        rx0, ry0 = sx0 - over - TAP_GAP - TAP_W, s_strap[0] - TAP_GAP - TAP_W
        rx1, ry1 = sx1 + over + TAP_GAP + TAP_W, d_strap[1] + TAP_GAP + TAP_W
        out["B"] = tie_ring(cv, rx0, ry0, rx1, ry1)

    if ports:
        for net, b in out.items():
            cv.port("Metal2" if net == "D" else "Metal1", net, *b)
    return out


def tie_ring(cv: Canvas, x0: float, y0: float, x1: float, y1: float) -> tuple[float, float, float, float]:
    """A p+ tie ring whose Activ outer edge is the box; returns its bottom side."""
    w = TAP_W
    cv.ring("Activ", x0, y0, x1, y1, w)
    e = R("pSD.c1")
    cv.ring("pSD", x0 - e, y0 - e, x1 + e, y1 + e, w + 2 * e)
    cv.ring("Metal1", x0, y0, x1, y1, w)

    # contacts, sides clear of the corners
    cv.cuts("Cont", x0, y0, x1, y0 + w, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x0, y1 - w, x1, y1, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    inset = w + R("Cnt.b") - R("Cnt.c")
    cv.cuts("Cont", x0, y0 + inset, x0 + w, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    cv.cuts("Cont", x1 - w, y0 + inset, x1, y1 - inset, R("Cnt.a"), R("Cnt.b"), R("Cnt.c"))
    return (x0, y0, x1, y0 + w)


# -- Cell ----------------------------------------------------------------------

def sw_unit(nf: int, wf: float, l: float = 0.13, tap: bool = True, name: str | None = None
            ) -> tuple[kdb.Layout, kdb.Cell]:
    """A layout holding the unit cell of nf fingers of wf um as its top cell."""
    check_params(nf, wf, l, tap)
    ly = new_layout()
    cv = Canvas(ly, name if name is not None else f"sw_unit_{nf}x{name_number(wf)}")
    draw(cv, nf, wf, l, tap)

    # boundary
    b = cv.cell.bbox()
    cv.cell.shapes(cv.layer("prBoundary")).insert(b)
    return ly, cv.cell
