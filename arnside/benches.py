# ==============================================================================
# benches.py
# Writes the SPDT's bench decks from its sizing file.
# ==============================================================================
from __future__ import annotations

import argparse
import sys
import textwrap
import tomllib
from pathlib import Path

from arnside.blocks.spdt import SIZING, SizingError, Sizing, load_sizing
from arnside.draw import esd
from arnside.draw.common import OutputPathError, write_texts

ROOT     = Path(__file__).resolve().parents[1]
FOLDER   = "benches"
LIMITS   = "signoff/spdt.limits.toml"
ROW      = "gate_rise"
COMMAND  = "python -m arnside.benches"
RDRV     = 100                                       # Ohm, the row's driver
RDRV_2ND = 1000                                      # Ohm, the search's second point
RDRV_LOW = 1                                         # Ohm, the search's floor, since ngspice warns at 0
RDRV_TOP = 2000                                      # Ohm, the search's ceiling
TSTOP_NS = 5                                         # ns, each run, which RDRV_TOP fills to about half
RUNS     = 6                                         # runs of the search, the first at RDRV
INNER_V  = 1.0                                       # V, the hint of the ESD string's inner nodes

# the FETs whose gates turn on entering TX mode, by instance and pair
TURN_ON  = (("xs_tx", "series"), ("xh_rx", "shunt"))
SWFETS   = ("xs_tx", "xs_rx", "xh_tx", "xh_rx")


# -- Operating point -----------------------------------------------------------

OPERATING_POINT = """\
* -- Operating point -----------------------------------------------------------

* each FET's isolated well, as in unit.sp, and the ESD string's wells and
* inner nodes
{nodesets}

* The isolation boxes' diodes are modelled in reverse only, and the string's
* inner nodes carry picoamperes. Without these hints the operating point
* failed or came slowly by transient op on a stand-in of the extracted
* primitives; with rshunt in their place, a well of the string settled at
* 9.8 V. A run from power-up put the inner nodes near 1 V. Direct Newton
* meets the string's zero pivots (esd.sp), so gmin stepping runs from the
* start.
.options klu noopiter"""


def nodesets(esd_k: int) -> str:
    """The hints of the four FETs' wells and bodies, and of the string's wells and inner nodes."""
    lines = [f".nodeset v(xdut.{fet}.nwell)={{vdd}} v(xdut.{fet}.body)=0" for fet in SWFETS]
    for stack in esd.STACKS:
        diodes = [esd.Diode(stack, i, 0, 0) for i in range(1, esd_k + 1)]
        hints = [f"v(xdut.xesd.{esd.nwell_net(d)})={{vdd}}" for d in diodes]
        hints += [f"v(xdut.xesd.{esd.cathode_net(d, esd_k)})={INNER_V:g}" for d in diodes[:-1]]
        lines.append(".nodeset " + " ".join(hints))
    return "\n".join(lines)


def operating_point(esd_k: int) -> str:
    return OPERATING_POINT.format(nodesets=nodesets(esd_k))


# -- Rise deck -----------------------------------------------------------------

RISE_DECK = """\
* ==============================================================================
* rise.sp
* Gate rise of the SPDT entering TX mode, and its driver limit.
* ==============================================================================
{generated}
Xdut tx rx ant vctx vcrx vdd 0 spdt
Vdd  vdd 0 dc {{vdd}}
Rt   tx  0 50
Ra   ant 0 50
Rr   rx  0 50

* -- Drivers -------------------------------------------------------------------

* Each control steps at 100 ps with a 10 ps edge, through rdrv. The operating
* point takes the dc values, RX mode.
.param rdrv = {rdrv}
Vctx dctx 0 dc 0     pwl(0 0     100p 0     110p {{vdd}})
Vcrx dcrx 0 dc {{vdd}} pwl(0 {{vdd}} 100p {{vdd}} 110p 0)
Rctx dctx vctx {{rdrv}}
Rcrx dcrx vcrx {{rdrv}}

{operating_point}
.control

* -- Gates that turn on ---------------------------------------------------------

* every cell of S_TX and of H_RX
set gates = ( {gates} )
let limit = {limit}e-12
set limit = "$&limit"

* -- Runs ----------------------------------------------------------------------

* The first run is at rdrv = {rdrv} Ohm, the row's driver, and gives
* gate_rise_ps. The rise grows almost linearly with rdrv, so a secant from
* {rdrv} Ohm and {second} Ohm ({low} Ohm when the first run misses the limit) finds
* where it reaches the limit in a few more runs, within {low} to {top} Ohm. The
* driver limit is the last run's rdrv, whose rise lies within 0.5 ps of the
* limit unless the search met an end of its range or ran out of runs;
* rise_at_rdrv_max_ps says which. Each run's figures are kept in variables,
* since each tran makes a new plot.
set r = {rdrv}
set r_prev = 0
set rise_prev = 0
set runs = 0
repeat {runs}
  set r_run = $r
  alterparam rdrv = $r
  reset
  save v(vdd) {saves}
  tran 10p {tstop}n

  * slowest 10-90 % of vdd among the gates
  let v10 = 0.1 * v(vdd)[0]
  let v90 = 0.9 * v(vdd)[0]
  let slowest = 0
  foreach g $gates
    meas tran t10_s when v($g)=$&v10 rise=1
    meas tran t90_s when v($g)=$&v90 rise=1
    let slowest = max(slowest, t90_s - t10_s)
  end
  set rise = "$&slowest"
  let runs = $runs + 1
  set runs = "$&runs"
  if $runs = 1
    let gate_rise_ps = slowest * 1e12
    echo "gate_rise_ps = $&gate_rise_ps"
  end

  * next driver, or the end when the rise is within 0.5 ps of the limit
  if abs(slowest - $limit) < 0.5e-12
    break
  end
  if $runs = 1
    let r_next = {second}
    if slowest > $limit
      let r_next = {low}
    end
  else
    let r_next = $r + ($limit - $rise) * ($r - $r_prev) / ($rise - $rise_prev)
  end
  let r_next = min(max(r_next, {low}), {top})
  if abs(r_next - $r) < 1e-3
    break
  end
  set r_prev = $r
  set rise_prev = $rise
  set r = "$&r_next"
  destroy all
end

* -- Driver limit ----------------------------------------------------------------

let rdrv_max_ohm = $r_run
let rise_at_rdrv_max_ps = $rise * 1e12
let rdrv_runs = $runs
echo "rdrv_max_ohm = $&rdrv_max_ohm"
echo "rise_at_rdrv_max_ps = $&rise_at_rdrv_max_ps"
echo "rdrv_runs = $&rdrv_runs"
.endc
.end
"""


def gate_nets(series: int, shunt: int) -> list[str]:
    """The gate nets that turn on entering TX mode, as the deck probes them."""
    cells = {"series": series, "shunt": shunt}
    return [f"xdut.{fet}.gate{k}" for fet, pair in TURN_ON for k in range(cells[pair])]


def rise_limit(limits: str = LIMITS, root: Path = ROOT) -> float:
    """The max of the gate_rise row, in ps."""
    try:
        with open(root / limits, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: cannot read the limits ({error})") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == ROW]
    limit = found[0].get("max") if len(found) == 1 else None
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit < 1e6:
        raise SizingError(f"{limits}: no single {ROW} row with a max in ps")
    return float(limit)


def rise_deck(series: int, shunt: int, esd_k: int, limit_ps: float, sizing: str = SIZING,
              limits: str = LIMITS) -> str:
    """The rise deck for S_TX of series cells and H_RX of shunt cells."""
    for what, cells in (("series", series), ("shunt", shunt)):
        if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
            raise SizingError(f"{sizing}: {what}.cells = {cells!r} is not a whole number of at least 1")
    nets = gate_nets(series, shunt)
    return RISE_DECK.format(generated=generated(sizing, f"S_TX of {series} cells, H_RX of {shunt}", limits),
                            operating_point=operating_point(esd_k), rdrv=RDRV, second=RDRV_2ND, low=RDRV_LOW, top=RDRV_TOP,
                            tstop=TSTOP_NS, runs=RUNS, limit=f"{limit_ps:g}", gates=" ".join(nets),
                            saves=" ".join(f"v({net})" for net in nets))


# -- S-parameter decks ---------------------------------------------------------

SP_DECK = """\
* ==============================================================================
* {name}.sp
* S-parameters of the SPDT in {mode} mode, 0.1-5 GHz.
* ==============================================================================
{generated}
* The S-parameters go to {name}.raw in the run folder, where the post script
* (python -m arnside.touchstone) reads them and recomputes the figures.
Xdut tx rx ant vctx vcrx vdd 0 spdt
Vctx vctx 0 dc {vctx}
Vcrx vcrx 0 dc {vcrx}
Vdd  vdd  0 dc {{vdd}}

* -- Ports -----------------------------------------------------------------------

* TX 1, ANT 2, RX 3 in both modes
V1 tx  0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 0 portnum 2 z0 50
V3 rx  0 dc 0 ac 0 portnum 3 z0 50

{operating_point}
.control

* -- Sweep -----------------------------------------------------------------------

* 99 points of 0.05 GHz, so that 0.9, 2.45 and 5 GHz are points 16, 47 and 98.
sp lin 99 0.1g 5g
set filetype = ascii
write {name}.raw s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3

* -- Figures ---------------------------------------------------------------------

* {about}
let il     = -db({il})
let iso    = -db({iso})
let {rl:<6} = -db({rl_entry})
let rl_ant = -db(s_2_2)

* worst over the band
let il_max_db     = vecmax(il)
let iso_min_db    = vecmin(iso)
let {rl}_min_db  = vecmin({rl})
let rl_ant_min_db = vecmin(rl_ant)
echo "il_max_db = $&il_max_db"
echo "iso_min_db = $&iso_min_db"
echo "{rl}_min_db = $&{rl}_min_db"
echo "rl_ant_min_db = $&rl_ant_min_db"

* spot values
{spots}
.endc
.end
"""

# per mode: the controls, and the entries of S behind each figure (ports TX 1, ANT 2, RX 3)
SP_MODES = {
    "sp_tx": {"mode": "TX", "vctx": "{vdd}", "vcrx": "0", "il": "s_2_1", "iso": "s_3_1",
              "rl": "rl_tx", "rl_entry": "s_1_1",
              "about": "il TX to ANT, iso TX to RX, return loss at TX and ANT"},
    "sp_rx": {"mode": "RX", "vctx": "0", "vcrx": "{vdd}", "il": "s_3_2", "iso": "s_1_3",
              "rl": "rl_rx", "rl_entry": "s_3_3",
              "about": "il ANT to RX, iso RX to TX, return loss at RX and ANT"},
}
SPOTS = (("0g9", 16), ("2g45", 47), ("5g", 98))     # name and point of 0.9, 2.45 and 5 GHz


def sp_deck(name: str, esd_k: int, sizing: str = SIZING) -> str:
    """sp_tx or sp_rx."""
    mode = SP_MODES[name]
    figures = ("il", "iso", mode["rl"], "rl_ant")
    lets = [f"let {f'{figure}_{spot}_db':<14} = {figure}[{point}]" for figure in figures for spot, point in SPOTS]
    echoes = [f'echo "{figure}_{spot}_db = $&{figure}_{spot}_db"' for figure in figures for spot, _ in SPOTS]
    return SP_DECK.format(name=name, generated=generated(sizing, f"ESD string of k = {esd_k}"),
                          operating_point=operating_point(esd_k), spots="\n".join(lets + echoes), **mode)


# -- DC level deck -------------------------------------------------------------

DCFLOAT_DECK = """\
* ==============================================================================
* dcfloat.sp
* DC level of the RF ports behind blocking capacitors.
* ==============================================================================
{generated}
Xdut tx rx ant vctx vcrx vdd 0 spdt
Vctx vctx 0 dc {{vdd}}
Vcrx vcrx 0 dc 0
Vdd  vdd  0 dc {{vdd}}

* -- Source, blocking capacitors and loads -----------------------------------------

* -7 dBm available from 50 Ohm is an incident amplitude of 0.1413 V; the
* source's open-circuit amplitude is twice that. The amplitude rises over
* the first 20 cycles as a smooth step (3x^2 - 2x^3). A sine switched on at
* full amplitude leaves each blocking capacitor charged off its mean by up to
* its AC voltage, about 18 mV here, a false DC level that only the bleeds
* take away again.
.param pin_dbm = -7
.param f0      = 2.45g
.param cblock  = 10p
.param vinc    = {{sqrt(2 * 50 * 1e-3 * pow(10, pin_dbm / 10))}}
.param tramp   = {{20 / f0}}
.func smooth(x) {{x * x * (3 - 2 * x)}}
Bs  src  0    V = {{2 * vinc}} * smooth(min(time / {{tramp}}, 1)) * sin({{2 * pi * f0}} * time)
Rs  src  txs  50
Cbt txs  tx   {{cblock}}
Cba ant  antl {{cblock}}
Rla antl 0    50
Cbr rx   rxl  {{cblock}}
Rlr rxl  0    50

{operating_point}
.control

* -- Run length ----------------------------------------------------------------------

* TX and ANT are joined through S_TX, so their DC level settles with both
* capacitors on both bleeds, 20 pF x 15 kOhm = 0.3 us (RX sits on H_RX).
* The run is 5 of these, 1.5 us or 3675 cycles, which leaves e^-5 = 0.7 % of
* the final level unsettled. The level is the mean over the last 20 cycles.
* The step is a twelfth of a cycle, which puts the level within 0.02 mV of
* a run at an eightieth on a stand-in of ideal elements (tests/test_benches.py).
* A tenth of a cycle put it 0.12 mV off there.
let period = 1 / 2.45e9
let tau    = 0.3e-6
let cycles = 3675
let tstop  = cycles * period
let tstep  = period / 12
let window = 20 * period
let t1     = tstop - window
let t0     = t1 - tau
let t0e    = tstop - tau
set tstop  = "$&tstop"
set tstep  = "$&tstep"
set window = "$&window"
set t1     = "$&t1"
set t0     = "$&t0"
set t0e    = "$&t0e"

save v(tx) v(ant) v(rx)
tran $tstep $tstop 0 $tstep

* -- DC levels ------------------------------------------------------------------------

* the mean over the last 20 cycles, and the same a time constant earlier
meas tran qtx  integ v(tx)  from=$t1 to=$tstop
meas tran qant integ v(ant) from=$t1 to=$tstop
meas tran qrx  integ v(rx)  from=$t1 to=$tstop
meas tran ptx  integ v(tx)  from=$t0 to=$t0e
meas tran pant integ v(ant) from=$t0 to=$t0e
meas tran prx  integ v(rx)  from=$t0 to=$t0e
let vdc_tx_mv  = qtx / $window * 1e3
let vdc_ant_mv = qant / $window * 1e3
let vdc_rx_mv  = qrx / $window * 1e3
let vdc_max_mv = max(max(abs(vdc_tx_mv), abs(vdc_ant_mv)), abs(vdc_rx_mv))

* settling, the change of each level over the last time constant
let settle_tx_mv  = vdc_tx_mv - ptx / $window * 1e3
let settle_ant_mv = vdc_ant_mv - pant / $window * 1e3
let settle_rx_mv  = vdc_rx_mv - prx / $window * 1e3
let settle_max_mv = max(max(abs(settle_tx_mv), abs(settle_ant_mv)), abs(settle_rx_mv))
echo "vdc_tx_mv = $&vdc_tx_mv"
echo "vdc_ant_mv = $&vdc_ant_mv"
echo "vdc_rx_mv = $&vdc_rx_mv"
echo "vdc_max_mv = $&vdc_max_mv"
echo "settle_tx_mv = $&settle_tx_mv"
echo "settle_ant_mv = $&settle_ant_mv"
echo "settle_rx_mv = $&settle_rx_mv"
echo "settle_max_mv = $&settle_max_mv"
.endc
.end
"""


def dcfloat_deck(esd_k: int, sizing: str = SIZING) -> str:
    return DCFLOAT_DECK.format(generated=generated(sizing, f"ESD string of k = {esd_k}"),
                               operating_point=operating_point(esd_k))


# -- All decks -----------------------------------------------------------------

def generated(sizing: str, what: str, limits: str | None = None) -> str:
    """The deck's line naming its generator and inputs."""
    source = f"{sizing} ({what})" + (f" and the {ROW} row of {limits}" if limits else "")
    return textwrap.fill(f"Generated by {COMMAND} from {source}; do not edit.", 78, initial_indent="* ",
                         subsequent_indent="* ", break_on_hyphens=False)


def decks(sizing: str = SIZING, root: Path = ROOT, limits: str = LIMITS) -> dict[str, str]:
    """Each deck's text from the sizing file and the limits, named in the decks by their paths under root."""
    found: Sizing = load_sizing(str(root / sizing))
    return {"sp_tx.sp":   sp_deck("sp_tx", found.esd_k, sizing),
            "sp_rx.sp":   sp_deck("sp_rx", found.esd_k, sizing),
            "rise.sp":    rise_deck(found.series.cells, found.shunt.cells, found.esd_k, rise_limit(limits, root),
                                    sizing, limits),
            "dcfloat.sp": dcfloat_deck(found.esd_k, sizing)}


# -- Command -------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes the SPDT's bench decks from the sizing file.")
    parser.add_argument("--sizing", default=SIZING, help=f"sizing file (default {SIZING})")
    parser.add_argument("--out", default=FOLDER, help=f"folder of the decks (default {FOLDER})")
    args = parser.parse_args(argv)
    try:
        paths = write_texts(args.out, decks(args.sizing, Path.cwd()))
    except (SizingError, OutputPathError, OSError) as error:
        print(f"benches: error: {error}", file=sys.stderr)
        return 1
    print(f"benches: wrote {', '.join(paths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
