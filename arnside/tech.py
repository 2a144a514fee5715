# ==============================================================================
# tech.py
# Layers and rule values of IHP SG13G2.
# ==============================================================================
from __future__ import annotations

import math
import numbers
import re
from dataclasses import dataclass

# Values are cited by section and rule name from the kit's "SG13G2 Layout Rules" Rev. 0.4,
# $PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf. Lengths are in um.

KIT  = "ihp-sg13g2"
DBU  = 0.001          # um per database unit
GRID = 0.005          # um, drawing grid (section 3.1)


# -- Layers --------------------------------------------------------------------

# GDS layer and datatype (section 2)
LAYERS: dict[str, tuple[int, int]] = {
    "Activ":          (1, 0),
    "Activ.pin":      (1, 2),
    "GatPoly":        (5, 0),
    "GatPoly.pin":    (5, 2),
    "Cont":           (6, 0),
    "nSD":            (7, 0),
    "nSD.block":      (7, 21),
    "Metal1":         (8, 0),
    "Metal1.pin":     (8, 2),
    "Metal1.text":    (8, 25),
    "Metal2":         (10, 0),
    "Metal2.pin":     (10, 2),
    "Metal2.text":    (10, 25),
    "pSD":            (14, 0),
    "Via1":           (19, 0),
    "SalBlock":       (28, 0),
    "Via2":           (29, 0),
    "Metal3":         (30, 0),
    "Metal3.pin":     (30, 2),
    "Metal3.text":    (30, 25),
    "NWell":          (31, 0),
    "NWell.text":     (31, 25),
    "nBuLay":         (32, 0),
    "Substrate":      (40, 0),
    "Substrate.text": (40, 25),
    "PWell.block":    (46, 21),
    "HeatTrans":      (51, 0),
    "HeatRes":        (52, 0),
    "TEXT":           (63, 0),
    "Recog.diode":    (99, 31),
    "EXTBlock":       (111, 0),
    "PolyRes":        (128, 0),
    "prBoundary":     (189, 0),
}


# -- Layers of the MIM capacitor -----------------------------------------------

# GDS layer and datatype (section 2)
LAYERS.update({
    "MIM":            (36, 0),
    "Via3":           (49, 0),
    "Metal4":         (50, 0),
    "Metal4.pin":     (50, 2),
    "Metal4.text":    (50, 25),
    "Via4":           (66, 0),
    "Metal5":         (67, 0),
    "Metal5.pin":     (67, 2),
    "Metal5.text":    (67, 25),
    "TopVia1":        (125, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim":           (129, 0),
})


# -- Rules ---------------------------------------------------------------------

@dataclass(frozen=True)
class Rule:
    name: str          # the kit's rule name, e.g. "Gat.c"
    value: float
    section: str       # section of the layout rules document
    text: str          # the rule's description
    unit: str = "um"   # um2 for areas

    def __str__(self) -> str:
        return f"{self.name} ({self.text}, {self.value:g} {self.unit}, layout rules section {self.section})"


def _r(name: str, value: float, section: str, text: str, unit: str = "um") -> Rule:
    return Rule(name, value, section, text, unit)


RULES: dict[str, Rule] = {r.name: r for r in [
    # Activ (5.5)
    _r("Act.a",  0.15, "5.5",  "min. Activ width"),
    _r("Act.b",  0.21, "5.5",  "min. Activ space"),
    _r("Act.c",  0.23, "5.5",  "min. Activ drain/source extension"),

    # GatPoly (5.8)
    _r("Gat.a1", 0.13, "5.8",  "min. GatPoly width for channel length of 1.2 V NFET"),
    _r("Gat.b",  0.18, "5.8",  "min. GatPoly space"),
    _r("Gat.c",  0.18, "5.8",  "min. GatPoly extension over Activ (end cap)"),
    _r("Gat.d",  0.07, "5.8",  "min. GatPoly space to Activ"),

    # pSD (5.10)
    _r("pSD.a",  0.31, "5.10", "min. pSD width"),
    _r("pSD.c1", 0.03, "5.10", "min. pSD enclosure of P+Activ in PWell"),
    _r("pSD.d",  0.18, "5.10", "min. pSD space to unrelated N+Activ in PWell"),
    _r("pSD.j",  0.30, "5.10", "min. pSD space to NFET gate not inside ThickGateOx"),
    _r("pSD.n",  0.18, "5.10", "min. pSD enclosure of p-type poly resistors"),

    # SalBlock (5.13)
    _r("Sal.a",  0.42, "5.13", "min. SalBlock width"),
    _r("Sal.c",  0.20, "5.13", "min. SalBlock extension over Activ or GatPoly"),

    # Cont (5.14)
    _r("Cnt.a",  0.16, "5.14", "min. and max. Cont width"),
    _r("Cnt.b",  0.18, "5.14", "min. Cont space"),
    _r("Cnt.b1", 0.20, "5.14", "min. Cont space in an array of more than 4 rows and 4 columns"),
    _r("Cnt.c",  0.07, "5.14", "min. Activ enclosure of Cont"),
    _r("Cnt.d",  0.07, "5.14", "min. GatPoly enclosure of Cont"),
    _r("Cnt.e",  0.14, "5.14", "min. Cont on GatPoly space to Activ"),
    _r("Cnt.f",  0.11, "5.14", "min. Cont on Activ space to GatPoly"),
    _r("Cnt.g2", 0.09, "5.14", "min. pSD overlap of Cont on pSD-Activ"),

    # Metal1 (5.16)
    _r("M1.a",   0.16, "5.16", "min. Metal1 width"),
    _r("M1.b",   0.18, "5.16", "min. Metal1 space"),
    _r("M1.c1",  0.05, "5.16", "min. Metal1 endcap enclosure of Cont"),
    _r("M1.d",   0.09, "5.16", "min. Metal1 area", "um2"),
    _r("M1.e",   0.22, "5.16", "min. Metal1 space where one line is wider than 0.3 um over a run of 1 um"),

    # Metal(n), n = 2 to 5 (5.17)
    _r("Mn.a",   0.20, "5.17", "min. Metal(n) width"),
    _r("Mn.b",   0.21, "5.17", "min. Metal(n) space"),
    _r("Mn.c1",  0.05, "5.17", "min. Metal(n) endcap enclosure of Via(n-1)"),
    _r("Mn.e",   0.24, "5.17", "min. Metal(n) space where one line is wider than 0.39 um over a run of 1 um"),

    # NWell and nBuLay (5.1, 5.3)
    _r("NW.a",   0.62, "5.1",  "min. NWell width"),
    _r("NW.e",   0.24, "5.1",  "min. NWell enclosure of an NWell tie in N+Activ"),
    _r("NW.f",   0.24, "5.1",  "min. NWell space to a substrate tie in P+Activ"),
    _r("NBL.a",  1.00, "5.3",  "min. nBuLay width"),
    _r("NBL.f",  0.50, "5.3",  "min. nBuLay space to unrelated P+Activ"),

    # Via1 (5.19)
    _r("V1.a",   0.19, "5.19", "min. and max. Via1 width"),
    _r("V1.b",   0.22, "5.19", "min. Via1 space"),
    _r("V1.c",   0.01, "5.19", "min. Metal1 enclosure of Via1"),
    _r("V1.c1",  0.05, "5.19", "min. Metal1 endcap enclosure of Via1"),

    # Via2 (5.20)
    _r("V2.a",   0.19, "5.20", "min. and max. Via2 width"),
    _r("V2.b",   0.22, "5.20", "min. Via2 space"),
    _r("V2.b1",  0.29, "5.20", "min. Via2 space in an array of more than 3 rows and 3 columns"),
    _r("V2.c1",  0.05, "5.20", "min. Metal2 endcap enclosure of Via2"),

    # Rppd (6.3)
    _r("Rppd.a", 0.50, "6.3",  "min. Rppd GatPoly width"),
    _r("Rppd.b", 0.18, "6.3",  "min. pSD enclosure of Rppd GatPoly"),
    _r("Rppd.c", 0.20, "6.3",  "min. and max. SalBlock space to Cont"),
    _r("Rppd.d", 0.18, "6.3",  "min. EXTBlock enclosure of Rppd GatPoly"),
    _r("Rppd.e", 0.50, "6.3",  "min. SalBlock length"),
]}


# -- Rules of the MIM capacitor ------------------------------------------------

# Vmim takes the place of TopVia1 inside the MIM (section 6.11), so the TopVia1 rules size it.
RULES.update({r.name: r for r in [
    # TopVia1 (5.21)
    _r("TV1.a",  0.42,   "5.21", "min. and max. TopVia1 width"),
    _r("TV1.b",  0.42,   "5.21", "min. TopVia1 space"),
    _r("TV1.d",  0.42,   "5.21", "min. TopMetal1 enclosure of TopVia1"),

    # TopMetal1 (5.22)
    _r("TM1.a",  1.64,   "5.22", "min. TopMetal1 width"),

    # MIM (6.11)
    _r("MIM.a",  1.14,   "6.11", "min. MIM width"),
    _r("MIM.c",  0.60,   "6.11", "min. Metal5 enclosure of MIM"),
    _r("MIM.d",  0.36,   "6.11", "min. MIM enclosure of TopVia1"),
    _r("MIM.f",  1.30,   "6.11", "min. MIM area per MIM device", "um2"),
    _r("MIM.g",  5625.0, "6.11", "max. MIM area per MIM device", "um2"),
]})


# -- Layers and rules of the ESD string ----------------------------------------

# GDS layer and datatype (section 2)
LAYERS.update({
    "TopVia2":        (133, 0),
    "TopMetal2":      (134, 0),
    "TopMetal2.pin":  (134, 2),
    "TopMetal2.text": (134, 25),
    "Recog.esd":      (99, 30),
})

RULES.update({r.name: r for r in [
    # NWell and nBuLay between wells of different nets (5.1, 5.3)
    _r("NW.b1",  1.80, "5.1",  "min. PWell width between NWell regions of different nets"),
    _r("NBL.c",  3.20, "5.3",  "min. PWell width between nBuLay regions of different nets"),
    _r("NBL.d",  2.20, "5.3",  "min. PWell width between nBuLay and NWell of different nets"),

    # Via1 arrays and wide Metal(n) (5.17, 5.19)
    _r("V1.b1",  0.29, "5.19", "min. Via1 space in an array of more than 3 rows and 3 columns"),
    _r("Mn.f",   0.60, "5.17", "min. Metal(n) space where one line is wider than 10 um over a run of 10 um"),

    # Via(n), n = 3 and 4, as Via2 (5.20)
    _r("Vn.a",   0.19, "5.20", "min. and max. Via(n) width"),
    _r("Vn.b1",  0.29, "5.20", "min. Via(n) space in an array of more than 3 rows and 3 columns"),
    _r("Vn.c1",  0.05, "5.20", "min. Metal(n) endcap enclosure of Via(n)"),

    # TopVia1 and TopMetal1 (5.21, 5.22)
    _r("TV1.c",  0.10, "5.21", "min. Metal5 enclosure of TopVia1"),
    _r("TM1.b",  1.64, "5.22", "min. TopMetal1 space or notch"),

    # TopVia2 and TopMetal2 (5.24, 5.25)
    _r("TV2.a",  0.90, "5.24", "min. and max. TopVia2 width"),
    _r("TV2.b",  1.06, "5.24", "min. TopVia2 space"),
    _r("TV2.c",  0.50, "5.24", "min. TopMetal1 enclosure of TopVia2"),
    _r("TV2.d",  0.50, "5.24", "min. TopMetal2 enclosure of TopVia2"),
    _r("TM2.a",  2.00, "5.25", "min. TopMetal2 width"),
    _r("TM2.b",  2.00, "5.25", "min. TopMetal2 space or notch"),
]})


# -- Layers and rules of the spiral inductor -----------------------------------

# GDS layer and datatype (section 2). IND marks the inductor (section 6.12), and the nofill layers keep
# the filler out from under it.
LAYERS.update({
    "Activ.nofill":     (1, 23),
    "GatPoly.nofill":   (5, 23),
    "Metal1.nofill":    (8, 23),
    "Metal2.nofill":    (10, 23),
    "IND":              (27, 0),
    "IND.pin":          (27, 2),
    "IND.text":         (27, 25),
    "Metal3.nofill":    (30, 23),
    "Metal4.nofill":    (50, 23),
    "Metal5.nofill":    (67, 23),
    "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23),
    "NoRCX":            (148, 0),
})

RULES.update({r.name: r for r in [
    # GatPoly filler (5.9), checked on the larger side of each GatPoly.nofill shape's bounding box
    _r("GFil.i", 400.0, "5.9", "max. GatPoly:nofill area, as the side of a square"),

    # metal slits (7.3), which the kit's DRC deck checks inside IND too, although Slt.e2 waives them there
    _r("Slt.c",  30.00, "7.3", "max. metal width without a slit"),
]})


# -- Checks --------------------------------------------------------------------

class RuleError(ValueError):
    """A parameter or name outside the kit's rules or a generator's own range."""


NAME_MAX    = 64
_IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def require_name(what: str, name: object) -> str:
    """A cell name: an ASCII identifier of at most NAME_MAX characters."""
    if not isinstance(name, str) or not _IDENTIFIER.fullmatch(name):
        raise RuleError(f"{what} {name!r} is not an identifier (ASCII letters, digits and underscores, "
                        f"not starting with a digit)")
    if len(name) > NAME_MAX:
        raise RuleError(f"{what} {name[:16]!r}... has {len(name)} characters, more than {NAME_MAX}")
    return name


def rule(name: str) -> float:
    return RULES[name].value


def on_grid(value: float) -> bool:
    return abs(round(value / GRID) * GRID - value) < 1e-9


def require_grid(param: str, value: float) -> None:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise RuleError(f"{param} = {value!r} is not a finite length in um")
    if not on_grid(value):
        raise RuleError(f"{param} = {value:g} um is off the 5 nm drawing grid (layout rules section 3.1)")


def require_min(param: str, value: float, rule_name: str) -> None:
    r = RULES[rule_name]
    if value < r.value - 1e-9:
        raise RuleError(f"{param} = {value:g} um is below rule {r}")


def dbu(value_um: float) -> int:
    """um to database units, refusing values off the 1 nm grid."""
    v = round(value_um / DBU)
    if abs(v * DBU - value_um) > 1e-9:
        raise RuleError(f"{value_um!r} um is not on the 1 nm database grid")
    return v
