# ==============================================================================
# well.py
# Isolated p-well dimensions shared by swfet and esd.
# ==============================================================================
from __future__ import annotations

from arnside import tech
from arnside.draw import rppd

R = tech.rule

# A module of its own, so that a change to the switch FET's drawing does not
# rebuild and re-extract the ESD cells (Makefile, per-cell prerequisites).

# -- Rings ---------------------------------------------------------------------

# isolated well (um)
WELL_GAP    = 0.60                                   # body ring to the NWell ring (nmosi.b: 1.24 inside nBuLay)
WELL_W      = 1.05                                   # NWell ring, the kit's isolation-box well width
NTAP_IN     = R("NW.e")                              # 0.24, NWell enclosure of the n+ ring
RECOG_W     = 0.50                                   # isolation-box recognition, from the ring's outer edge
NBL_IN      = 0.40                                   # nBuLay edge inside the NWell ring's outer edge


# -- Resistors -----------------------------------------------------------------

# strings (um, Ohm)
RES_GAP     = 1.00                                   # substrate ring to a resistor
RES_W       = 0.50                                   # rppd segment width (Rppd.a)
HEAD_DY     = (rppd.HEAD + R("Rppd.c") - 0.07) / 2   # 0.28, a string's y to its lower heads' centre
GATE_OHM    = 5000.0
GATE_NSEG   = 2
NWELL_OHM   = 100000.0                               # large, so the NWell floats at RF
