# ==============================================================================
# esdmodel.py
# The ESD diode model and HBM source, checked.
# ==============================================================================
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from arnside import ngspice
from arnside.handcheck import HandCheckError, error_pct

ROOT   = Path(__file__).resolve().parents[1]
MODELS = ROOT / "models" / "esd.lib"
HBM    = ROOT / "benches" / "hbm.inc"

# -- Diode, bias and tolerances ------------------------------------------------

# the project's devices and the kit's of the same junction
PAIRS = {"idiodevss_2kv": "diodevss_2kv", "idiodevss_4kv": "diodevss_4kv"}

# The kit's junction area (um2) and perimeter (um), its DEV_A and DEV_P. The
# project's device takes them, scaled by its size, as area and perimeter.
KIT_JUNCTION = {"diodevss_2kv": (35.0, 58.08), "diodevss_4kv": (70.0, 116.2)}

# The isolation junctions lie between p-well and NWell, off the p-well to n+
# path, and take at most tens of uA through the NWell's 100 kOhm, so the
# forward voltages agree to well under 1 %, while a junction 10 % larger
# moves the 1 A figure by about 8 %.
FORWARD_TOL_PCT = 1.0

FORWARD_A    = (0.01, 1.0)      # forward currents
FORWARD_VDD  = 1.2              # V, tt
REVERSE_V    = 1.41             # V, the peak of 13 dBm
REVERSE_TEMP = 85.0             # C, the esd_leak row's ss_hot corner
REVERSE_VDD  = 1.08             # V, ss_hot
NWELL_OHM    = 100e3            # NWell to VDD, as the string ties it

# the isolbox that kpex extracts beside each diode of esd_ant, w and l in m
ISOLBOX = (40.46e-6, 13.02e-6)

# -- HBM source ----------------------------------------------------------------

HBM_R_OHM   = 1.5e3
HBM_C_F     = 100e-12
HBM_TOL_PCT = 10.0
HBM_TAU_S   = HBM_R_OHM * HBM_C_F
HBM_DELAY_S = 1e-9
TAU_FROM_S  = 50e-9             # tail samples after the zap, for the decay
TAU_TO_S    = 250e-9

# JS-001's rise into a short, 10-90 %
RISE_MIN_S = 2e-9
RISE_MAX_S = 10e-9


# -- Decks ---------------------------------------------------------------------

# Each device's anode, cathode and NWell, the NWell through NWELL_OHM to VDD,
# and beside the project's the isolbox that kpex extracts for its well.
DIODE_PAIR = """\
.include "{models}"
Xproject {project_nodes} {project} area={project_area:g} perimeter={project_perimeter:g}
Xkit     {kit_nodes} {kit} m={kit_size:g}
Xbox     project_anode project_nwell 0 isolbox w={box_w:g} l={box_l:g}
Rproject project_nwell vdd {nwell_ohm:g}
Rkit     kit_nwell     vdd {nwell_ohm:g}
Vdd      vdd           0   dc {vdd:g}
"""

FORWARD_DECK = """\
* forward: {project} ({project_area:g} um2) against the kit's {kit} (m = {kit_size:g})
{pair}
Iproject 0 project_anode dc {low:g}
Ikit     0 kit_anode     dc {low:g}
Vproject project_cathode 0 dc 0
Vkit     kit_cathode     0 dc 0
.control
op
let project_low = v(project_anode)
let kit_low = v(kit_anode)
echo "project_vf_low_v = $&project_low"
echo "kit_vf_low_v = $&kit_low"
alter iproject dc = {high:g}
alter ikit dc = {high:g}
op
let project_high = v(project_anode)
let kit_high = v(kit_anode)
echo "project_vf_high_v = $&project_high"
echo "kit_vf_high_v = $&kit_high"
.endc
.end
"""

# Currents into the cathode and out of the NWell's tie, in uA.
REVERSE_DECK = """\
* reverse: {project} ({project_area:g} um2) against the kit's {kit} (m = {kit_size:g}), {volts:g} V
{pair}
Vproject project_cathode 0 dc {volts:g}
Vkit     kit_cathode     0 dc {volts:g}
Vpanode  project_anode   0 dc 0
Vkanode  kit_anode       0 dc 0
.control
op
let project_cathode = -i(vproject) * 1e6
let kit_cathode = -i(vkit) * 1e6
let project_nwell = (v(vdd) - v(project_nwell)) / {nwell_ohm:g} * 1e6
let kit_nwell = (v(vdd) - v(kit_nwell)) / {nwell_ohm:g} * 1e6
echo "project_ir_ua = $&project_cathode"
echo "kit_ir_ua = $&kit_cathode"
echo "project_nwell_ua = $&project_nwell"
echo "kit_nwell_ua = $&kit_nwell"
.endc
.end
"""

# HBM into a 0 V source
HBM_DECK = """\
* hbm: {volts:g} V into a short
.include "{hbm}"
Xzap   pin 0 hbm_source voltage={volts:g} delay={delay:g}
Vshort pin 0 dc 0
.control
tran 20p {stop:g}
let current = i(vshort)
let forward = current * {sign:g}
meas tran top max current
meas tran bottom min current
meas tran crest max forward
let low = {rise_low:g} * crest
let high = {rise_high:g} * crest
meas tran rise_from when forward = $&low rise = 1
meas tran rise_to when forward = $&high rise = 1
meas tran tail_from find current at = {tail_from:g}
meas tran tail_to find current at = {tail_to:g}
.endc
.end
"""


# -- Diode against the kit -----------------------------------------------------

# kpex's terminal order of the project's device, and the kit's VDD PAD VSS
PROJECT_NODES = ("nwell", "anode", "cathode")
KIT_NODES     = ("nwell", "cathode", "anode")


@dataclass(frozen=True)
class DiodeFigures:
    """One device of the pair, the forward voltages (V) at FORWARD_A and the currents at REVERSE_V."""
    forward_v:  tuple[float, float]
    reverse_ua: float               # into the cathode
    nwell_ua:   float               # out of the NWell's tie


def _nodes(prefix: str, order: tuple[str, ...]) -> str:
    return " ".join(f"{prefix}_{node}" for node in order)


def _size(what: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HandCheckError(f"{what} = {value!r} is not a positive number")
    return float(value)


def diode_pair(workdir: str | Path, project: str = "idiodevss_2kv", project_size: float = 1.0,
               kit_size: float = 1.0, models: Path = MODELS) -> tuple[DiodeFigures, DiodeFigures]:
    """The project's device at project_size times the kit's junction and the kit's at m = kit_size, forward
    at tt and 27 C, reverse at tt and REVERSE_TEMP."""
    if project not in PAIRS:
        raise HandCheckError(f"{project!r} is not one of {', '.join(PAIRS)}")
    if not Path(models).is_file():
        raise HandCheckError(f"the project's model library {models} is missing")
    scale = _size("project size", project_size)
    area, perimeter = KIT_JUNCTION[PAIRS[project]]
    words = dict(project=project, kit=PAIRS[project], models=Path(models).resolve(),
                 project_area=area * scale, project_perimeter=perimeter * scale,
                 kit_size=_size("kit size", kit_size))

    # forward at tt and 27 C
    pair = DIODE_PAIR.format(project_nodes=_nodes("project", PROJECT_NODES), kit_nodes=_nodes("kit", KIT_NODES),
                             nwell_ohm=NWELL_OHM, vdd=FORWARD_VDD, box_w=ISOLBOX[0], box_l=ISOLBOX[1], **words)
    deck = FORWARD_DECK.format(pair=pair, low=FORWARD_A[0], high=FORWARD_A[1], **words)
    forward = ngspice.run_deck(deck, Path(workdir) / "forward", expect=(
        "project_vf_low_v", "kit_vf_low_v", "project_vf_high_v", "kit_vf_high_v"))

    # reverse at 85 C
    pair = DIODE_PAIR.format(project_nodes=_nodes("project", PROJECT_NODES), kit_nodes=_nodes("kit", KIT_NODES),
                             nwell_ohm=NWELL_OHM, vdd=REVERSE_VDD, box_w=ISOLBOX[0], box_l=ISOLBOX[1], **words)
    deck = REVERSE_DECK.format(pair=pair, volts=REVERSE_V, nwell_ohm=NWELL_OHM, **words)
    reverse = ngspice.run_deck(deck, Path(workdir) / "reverse", temp=REVERSE_TEMP, expect=(
        "project_ir_ua", "kit_ir_ua", "project_nwell_ua", "kit_nwell_ua"))

    return tuple(DiodeFigures(forward_v=(forward[f"{side}_vf_low_v"], forward[f"{side}_vf_high_v"]),
                              reverse_ua=reverse[f"{side}_ir_ua"], nwell_ua=reverse[f"{side}_nwell_ua"])
                 for side in ("project", "kit"))


def worst_forward(project: DiodeFigures, kit: DiodeFigures) -> tuple[float, float]:
    """(current in A, error in %) of the forward voltage farthest from the kit's, either side."""
    errors = [(current, error_pct(mine, theirs))
              for current, mine, theirs in zip(FORWARD_A, project.forward_v, kit.forward_v, strict=True)]
    return max(errors, key=lambda pair: abs(pair[1]))


def forward_agrees(project: DiodeFigures, kit: DiodeFigures, tolerance_pct: float = FORWARD_TOL_PCT) -> bool:
    return abs(worst_forward(project, kit)[1]) <= tolerance_pct


# -- HBM source ----------------------------------------------------------------

@dataclass(frozen=True)
class HbmPulse:
    """The source's current into a short: signed peak (A), decay time constant (s) and 10-90 % rise (s)."""
    peak_a: float
    tau_s:  float
    rise_s: float


def hbm_pulse(figures: dict[str, float], volts: float) -> HbmPulse:
    """HbmPulse from the HBM deck's figures; the peak is the extreme on the side of volts."""
    missing = [name for name in ("top", "bottom", "rise_from", "rise_to", "tail_from", "tail_to")
               if name not in figures]
    if missing:
        raise HandCheckError(f"the HBM run printed no {', '.join(missing)}")

    # the tail's two samples share the zap's sign, the first the larger
    first, second = figures["tail_from"], figures["tail_to"]
    if second == 0 or not first / second > 1:
        raise HandCheckError(f"the HBM tail falls from {first:g} A to {second:g} A, not a decay")
    tau = (TAU_TO_S - TAU_FROM_S) / math.log(first / second)
    peak = figures["top"] if volts > 0 else figures["bottom"]
    return HbmPulse(peak_a=peak, tau_s=tau, rise_s=figures["rise_to"] - figures["rise_from"])


def hbm_into_short(volts: float, workdir: str | Path, hbm: Path = HBM) -> HbmPulse:
    """The HBM source of benches/hbm.inc at volts (either sign) into a 0 V source, at tt and 27 C."""
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts == 0:
        raise HandCheckError(f"HBM voltage {volts!r} is not a non-zero number")
    if not Path(hbm).is_file():
        raise HandCheckError(f"the HBM source {hbm} is missing")
    deck = HBM_DECK.format(hbm=Path(hbm).resolve(), volts=volts, delay=HBM_DELAY_S, sign=math.copysign(1, volts),
                           stop=HBM_DELAY_S + TAU_TO_S + 10e-9, rise_low=0.1, rise_high=0.9,
                           tail_from=HBM_DELAY_S + TAU_FROM_S, tail_to=HBM_DELAY_S + TAU_TO_S)
    figures = ngspice.run_deck(deck, workdir, expect=(
        "top", "bottom", "crest", "rise_from", "rise_to", "tail_from", "tail_to"))
    return hbm_pulse(figures, volts)


def hbm_errors(pulse: HbmPulse, volts: float) -> dict[str, float]:
    """Errors (%) of the peak against volts / 1.5 kOhm and of the decay against 150 ns."""
    return {"peak": error_pct(pulse.peak_a, volts / HBM_R_OHM),
            "tau":  error_pct(pulse.tau_s, HBM_TAU_S)}


def hbm_agrees(pulse: HbmPulse, volts: float, tolerance_pct: float = HBM_TOL_PCT) -> bool:
    return all(abs(error) <= tolerance_pct for error in hbm_errors(pulse, volts).values())


# -- Command line --------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m arnside.esdmodel",
        description="The project's ESD diodes against the kit's, and the HBM source into a short.",
        epilog="Exit status 0 when every figure is within its tolerance, 1 when one is off by more, "
               "2 when a run cannot be made.")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "esdmodel"), help="run folder")
    args = parser.parse_args(argv)
    work = Path(args.workdir)

    status = 0
    try:
        # diodes
        for project, kit in PAIRS.items():
            mine, theirs = diode_pair(work / project, project)
            for k, current in enumerate(FORWARD_A):
                error = error_pct(mine.forward_v[k], theirs.forward_v[k])
                print(f"{project}: forward {current * 1e3:g} mA {mine.forward_v[k]:.5g} V, {kit} "
                      f"{theirs.forward_v[k]:.5g} V, error {error:+.3f} %")
            print(f"{project}: reverse {REVERSE_V:g} V at {REVERSE_TEMP:g} C, cathode {mine.reverse_ua:.4g} uA "
                  f"and NWell {mine.nwell_ua:.4g} uA, {kit} cathode {theirs.reverse_ua:.4g} uA and VDD "
                  f"{theirs.nwell_ua:.4g} uA")
            passed = forward_agrees(mine, theirs)
            print(f"{project}: forward within {FORWARD_TOL_PCT:g} % of {kit} {'pass' if passed else 'FAIL'}")
            status = status or (0 if passed else 1)

        # HBM
        for volts in (2000.0, -2000.0):
            pulse = hbm_into_short(volts, work / f"hbm_{volts:+.0f}")
            errors = hbm_errors(pulse, volts)
            passed = hbm_agrees(pulse, volts)
            print(f"hbm {volts:+.0f} V: peak {pulse.peak_a:.4g} A ({errors['peak']:+.2f} %), decay "
                  f"{pulse.tau_s * 1e9:.4g} ns ({errors['tau']:+.2f} %), rise {pulse.rise_s * 1e9:.3g} ns "
                  f"{'pass' if passed else 'FAIL'}")
            status = status or (0 if passed else 1)
    except (HandCheckError, ngspice.NgspiceError, OSError) as failure:
        print(f"cannot run: {' | '.join(line.strip() for line in str(failure).splitlines() if line.strip())}")
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
