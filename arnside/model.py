# ==============================================================================
# model.py
# The SPDT in scikit-rf from characterised figures.
# ==============================================================================
from __future__ import annotations

import csv
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

from arnside import indmodel

ROOT        = Path(__file__).resolve().parents[1]
UNIT_CSV    = ROOT / "data" / "unit_cell.csv"
UNIT_Y_CSV  = ROOT / "data" / "unit_y.csv"
CROSS_CSV   = ROOT / "data" / "crossings.csv"
ESD_CSV     = ROOT / "data" / "esd.csv"
LIMITS      = ROOT / "signoff" / "spdt.limits.toml"
CROSSINGS   = ROOT / "studies" / "crossings" / "crossings.toml"

Z0_OHM      = 50.0
BAND_HZ     = np.linspace(0.1e9, 5e9, 99)            # the benches' grid, 0.05 GHz steps
SPOTS_HZ    = (0.9e9, 2.45e9, 5e9)
UNIT_HZ     = 5e9                                    # bench unit reads every capacitance here
ESD_HZ      = (2.45e9, 5e9)                          # bench esd_ac's two loss points

PORTS       = ("TX", "ANT", "RX")                    # Touchstone order, as the benches write it
MODES       = ("tx", "rx")

# 5 kOhm of rppd, as xschem/rppd_5k.sch draws it, read by bench res on the extracted rppd_5k (signoff run
# R15, build/signoff/primitives/spec/res). Keyed by the corner's res and temperature, so a crossing
# behind the same passives takes the same value. It scales the bleeds; the gate strings are inside each
# FET's characterised pi.
GATE_OHM    = {("typ", 27.0):  4946.86,
               ("wcs", 85.0):  5455.65,
               ("bcs", -40.0): 4457.70,
               ("wcs", -40.0): 5382.12}
GATE_DRAWN  = 5000.0


class ModelError(ValueError):
    """A size, corner or table the model cannot use, with the rule it breaks."""


# -- Corners -------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"


def corners(path: Path = LIMITS) -> list[Corner]:
    """The [[corner]] tables of a configuration, in order, without its includes."""
    try:
        with open(path, "rb") as stream:
            found = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: cannot read its corners ({error})") from None
    if not found:
        raise ModelError(f"{path} has no [[corner]]")
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typ"),
                   c.get("cap", "typ")) for c in found]


def resistor_scale(corner: Corner) -> float:
    """rppd at the corner against its drawn value, from bench res."""
    key = (corner.res, corner.temp)
    if key not in GATE_OHM:
        raise ModelError(f"corner {corner.name}: rppd is characterised for res and temperature "
                         f"{', '.join(f'{r} {t:g} C' for r, t in GATE_OHM)}, not {corner.res} {corner.temp:g} C")
    return GATE_OHM[key] / GATE_DRAWN


# -- Tables --------------------------------------------------------------------

FET_FIGURES = ("ron_ohm_um", "ron_5g_ohm_um", "coff_ff_per_um", "cg_ff_per_um", "rise_ps", "cd_off_ff_per_um",
               "cs_off_ff_per_um", "cd_on_ff_per_um", "cs_on_ff_per_um")
ESD_FIGURES = ("c_ant_0v_ff", "il_2g45_db", "il_5g_db")


def _rows(path: Path) -> list[dict]:
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ModelError(f"{path} holds no rows")
    return rows


def _float(path: Path, row: dict, key: str) -> float:
    try:
        value = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{path}: row {row.get('cell', '?')} {row.get('corner', '?')} has "
                         f"{key} = {row.get(key)!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}: row {row.get('cell', '?')} {row.get('corner', '?')} has {key} = {value}")
    return value


def _between(grid: list[float], x: float, what: str) -> tuple[float, float, float]:
    """The grid points either side of x and x's weight on the upper one; x outside the grid is refused."""
    if not grid or x < grid[0] - 1e-9 or x > grid[-1] + 1e-9:
        raise ModelError(f"{what} = {x:g} lies outside the characterised {grid[0]:g} to {grid[-1]:g}; "
                         f"the model interpolates and never extrapolates")
    for lo, hi in zip(grid, grid[1:]):
        if lo - 1e-9 <= x <= hi + 1e-9:
            return lo, hi, (x - lo) / (hi - lo)
    return grid[0], grid[0], 0.0


class UnitTable:
    """data/unit_cell.csv per (NF, WF, corner), bilinear between characterised sizes."""

    def __init__(self, path: Path = UNIT_CSV):
        self.path = path
        self.cache: dict[tuple[int, float, str], dict[str, float]] = {}
        self.data: dict[tuple[int, float, str], dict[str, float]] = {}
        for row in _rows(path):
            key = (int(_float(path, row, "nf")), _float(path, row, "wf_um"), row["corner"])
            self.data[key] = {k: _float(path, row, k) for k in FET_FIGURES}
        self.nfs = sorted({k[0] for k in self.data})
        self.wfs = sorted({k[1] for k in self.data})
        self.corner_names = sorted({k[2] for k in self.data})
        for nf in self.nfs:
            for wf in self.wfs:
                for c in self.corner_names:
                    if (nf, wf, c) not in self.data:
                        raise ModelError(f"{path} has no row for NF {nf}, WF {wf:g} um at {c}")

    def figures(self, nf: int, wf: float, corner: str) -> dict[str, float]:
        key = (nf, wf, corner)
        if key not in self.cache:
            self.cache[key] = self._figures(nf, wf, corner)
        return self.cache[key]

    def _figures(self, nf: int, wf: float, corner: str) -> dict[str, float]:
        if corner not in self.corner_names:
            raise ModelError(f"{self.path} has no corner {corner!r} (it has {', '.join(self.corner_names)})")
        n0, n1, a = _between(self.nfs, nf, "NF")
        w0, w1, b = _between(self.wfs, wf, "WF (um)")
        out = {}
        for key in FET_FIGURES:
            v00, v01 = self.data[(n0, w0, corner)][key], self.data[(n0, w1, corner)][key]
            v10, v11 = self.data[(n1, w0, corner)][key], self.data[(n1, w1, corner)][key]
            out[key] = (1 - a) * ((1 - b) * v00 + b * v01) + a * ((1 - b) * v10 + b * v11)
        return out


Y_PARTS     = ("y_ds_re", "y_ds_im", "y_d_re", "y_d_im", "y_s_re", "y_s_im")
STATES      = ("on", "off")
MS_PER_UM   = 1e-3                                   # the table's unit, in S per um


class YTable:
    """data/unit_y.csv: each size's pi between D and S per state, corner and frequency, per um.

    Bilinear between characterised sizes as UnitTable. Over frequency the real part and the imaginary part over
    omega are each linear between the characterised points, and a frequency outside them is refused."""

    def __init__(self, path: Path = UNIT_Y_CSV):
        self.path = path
        self.cache: dict = {}
        points: dict[tuple[int, float, str, str], dict[float, np.ndarray]] = {}
        for row in _rows(path):
            if row.get("state") not in STATES:
                raise ModelError(f"{path}: row {row.get('cell', '?')} {row.get('corner', '?')} has state "
                                 f"{row.get('state')!r}, not on or off")
            key = (int(_float(path, row, "nf")), _float(path, row, "wf_um"), row["corner"], row["state"])
            f = _float(path, row, "f_ghz") * 1e9
            points.setdefault(key, {})[f] = np.array([_float(path, row, k) for k in Y_PARTS])
        self.nfs = sorted({k[0] for k in points})
        self.wfs = sorted({k[1] for k in points})
        self.corner_names = sorted({k[2] for k in points})
        grids = {tuple(sorted(v)) for v in points.values()}
        if len(grids) != 1:
            raise ModelError(f"{path}: the sizes, corners and states are not all characterised at the same "
                             f"frequencies")
        self.f_hz = np.array(grids.pop())
        self.data: dict[tuple[int, float, str, str], np.ndarray] = {}
        for nf in self.nfs:
            for wf in self.wfs:
                for c in self.corner_names:
                    for state in STATES:
                        if (nf, wf, c, state) not in points:
                            raise ModelError(f"{path} has no {state} rows for NF {nf}, WF {wf:g} um at {c}")
                        found = points[(nf, wf, c, state)]
                        self.data[(nf, wf, c, state)] = np.stack([found[f] for f in self.f_hz])

    def pi(self, nf: int, wf: float, corner: str, state: str, f_hz: np.ndarray) -> tuple[np.ndarray, ...]:
        """y_ds, y_d and y_s in S per um over f_hz."""
        key = (nf, wf, corner, state, f_hz.tobytes())
        if key not in self.cache:
            self.cache[key] = self._pi(nf, wf, corner, state, f_hz)
        return self.cache[key]

    def _pi(self, nf: int, wf: float, corner: str, state: str, f_hz: np.ndarray) -> tuple[np.ndarray, ...]:
        if corner not in self.corner_names:
            raise ModelError(f"{self.path} has no corner {corner!r} (it has {', '.join(self.corner_names)})")
        if state not in STATES:
            raise ModelError(f"state {state!r} is not on or off")
        lo, hi = self.f_hz[0], self.f_hz[-1]
        if np.any(f_hz < lo * (1 - 1e-9)) or np.any(f_hz > hi * (1 + 1e-9)):
            raise ModelError(f"{self.path} holds {lo / 1e9:g} to {hi / 1e9:g} GHz; the model interpolates and "
                             f"never extrapolates")
        n0, n1, a = _between(self.nfs, nf, "NF")
        w0, w1, b = _between(self.wfs, wf, "WF (um)")
        table = ((1 - a) * ((1 - b) * self.data[(n0, w0, corner, state)] + b * self.data[(n0, w1, corner, state)])
                 + a * ((1 - b) * self.data[(n1, w0, corner, state)] + b * self.data[(n1, w1, corner, state)]))
        omega_table, omega = 2 * math.pi * self.f_hz, 2 * math.pi * f_hz
        out = []
        for re, im in ((0, 1), (2, 3), (4, 5)):
            real = np.interp(f_hz, self.f_hz, table[:, re])
            cap = np.interp(f_hz, self.f_hz, table[:, im] / omega_table)
            out.append((real + 1j * omega * cap) * MS_PER_UM)
        return tuple(out)


class CrossingTable:
    """data/crossings.csv: swfet_4's rise and Cg at the corner crossings."""

    def __init__(self, path: Path = CROSS_CSV):
        self.path = path
        self.data = {row["corner"]: {k: _float(path, row, k) for k in ("rise_ps", "cg_ff_per_um")}
                     | {"nf": int(_float(path, row, "nf")), "wf": _float(path, row, "wf_um")}
                     for row in _rows(path)}

    def figure(self, crossing: str, key: str) -> float:
        if crossing not in self.data:
            raise ModelError(f"{self.path} has no crossing {crossing!r} (it has {', '.join(self.data)})")
        return self.data[crossing][key]


class EsdTable:
    """data/esd.csv per (K, perimeter, corner), linear in perimeter; a size with an unsolved corner is refused."""

    def __init__(self, path: Path = ESD_CSV):
        self.path = path
        self.data: dict[tuple[int, float, str], dict[str, float] | str] = {}
        for row in _rows(path):
            key = (int(_float(path, row, "k")), _float(path, row, "perimeter_um"), row["corner"])
            if any(row.get(k) == "not converged" for k in ESD_FIGURES):
                self.data[key] = "not converged"
            else:
                self.data[key] = {k: _float(path, row, k) for k in ESD_FIGURES}

    def figures(self, k: int, perimeter: float, corner: str) -> dict[str, float]:
        grid = sorted({p for (kk, p, c) in self.data if kk == k and c == corner})
        if not grid:
            raise ModelError(f"{self.path} has no string of K = {k} at {corner}")
        p0, p1, a = _between(grid, perimeter, f"the string's perimeter (um) at K = {k}")
        for p in (p0, p1):
            if self.data[(k, p, corner)] == "not converged":
                raise ModelError(f"{self.path}: the string K = {k}, {p:g} um has no solution at {corner}, "
                                 f"so the model has no figure there")
        lo, hi = self.data[(k, p0, corner)], self.data[(k, p1, corner)]
        return {key: (1 - a) * lo[key] + a * hi[key] for key in ESD_FIGURES}


# -- Sizes ---------------------------------------------------------------------

@dataclass(frozen=True)
class Fet:
    cells: int
    nf:    int
    wf:    float

    @property
    def cell_um(self) -> float:
        return self.nf * self.wf

    @property
    def width_um(self) -> float:
        return self.cells * self.nf * self.wf


@dataclass(frozen=True)
class Design:
    s_tx:      Fet
    s_rx:      Fet
    h_tx:      Fet
    h_rx:      Fet
    esd_k:     int | None                               # None: spdt_noesd
    perimeter: float
    spiral:    str
    bleed_ohm: float


# -- Elements ------------------------------------------------------------------

def shunt_esd(esd: EsdTable, k: int, perimeter: float, corner: str, f_hz: np.ndarray) -> np.ndarray:
    """The string's admittance at ANT: C from bench esd_ac at 5 GHz, G from its loss at 2.45 and 5 GHz."""
    fig = esd.figures(k, perimeter, corner)
    c = fig["c_ant_0v_ff"] * 1e-15

    # G from |S21| = |2 / (2 + Z0 Y)| of a shunt on the 50 Ohm line, at each loss point
    g = []
    for f, loss in zip(ESD_HZ, (fig["il_2g45_db"], fig["il_5g_db"])):
        b = Z0_OHM * 2 * math.pi * f * c
        real = (2 * 10 ** (loss / 20)) ** 2 - b * b
        if real <= 4:
            raise ModelError(f"the string K = {k}, {perimeter:g} um at {corner}: a loss of {loss:g} dB at "
                             f"{f / 1e9:g} GHz is less than its capacitance alone gives")
        g.append((math.sqrt(real) - 2) / Z0_OHM)

    # G grows as a power of f between the two points, and is carried below them the same way
    slope = math.log(g[1] / g[0]) / math.log(ESD_HZ[1] / ESD_HZ[0])
    return g[1] * (f_hz / ESD_HZ[1]) ** slope + 1j * 2 * math.pi * f_hz * c


@dataclass(frozen=True)
class Spiral:
    model: indmodel.Model

    def series(self, f_hz: np.ndarray, temp: float) -> np.ndarray:
        # the metals' TC1 on the whole series R, the ladder's own approximation
        m = self.model
        tc = (m.r_tm2_ohm * indmodel.TC1_TM2 + m.r_tm1_ohm * indmodel.TC1_TM1) / (m.r_tm2_ohm + m.r_tm1_ohm)
        z = indmodel.series_impedance(m, f_hz)
        dc = m.r_tm2_ohm * indmodel.TC1_TM2 + m.r_tm1_ohm * indmodel.TC1_TM1
        return z + (dc + (z.real - m.rdc_ohm) * tc / 2) * (temp - indmodel.T_NOMINAL_C)


_spirals: dict[str, Spiral] = {}


def spiral(cell: str, gds_folder: Path = ROOT / "build" / "gds") -> Spiral:
    """The model of a drawn spiral, read from its built GDS."""
    if cell not in _spirals:
        gds = gds_folder / f"{cell}.gds"
        try:
            _spirals[cell] = Spiral(indmodel.model(indmodel.read_spiral(gds, cell)))
        except (indmodel.SpiralError, indmodel.ModelError) as error:
            raise ModelError(f"spiral {cell}: {error} (make views builds {gds})") from None
    return _spirals[cell]


# -- Network -------------------------------------------------------------------

# nodes of the nodal matrix; the ports come first
TX, ANT, RX, COM, SUB_A, SUB_B = range(6)
NODES = 6


class Nodal:
    """A nodal admittance matrix over frequency, ground eliminated."""

    def __init__(self, f_hz: np.ndarray):
        self.f = f_hz
        self.w = 2 * math.pi * f_hz
        self.y = np.zeros((len(f_hz), NODES, NODES), dtype=complex)

    def shunt(self, node: int, y) -> None:
        self.y[:, node, node] += y

    def series(self, a: int, b: int, y) -> None:
        self.y[:, a, a] += y
        self.y[:, b, b] += y
        self.y[:, a, b] -= y
        self.y[:, b, a] -= y

    def s(self) -> np.ndarray:
        """S of the three ports on Z0, the inner nodes reduced."""
        p, i = slice(0, 3), slice(3, NODES)
        ypp, ypi, yip, yii = self.y[:, p, p], self.y[:, p, i], self.y[:, i, p], self.y[:, i, i]
        yports = ypp - ypi @ np.linalg.solve(yii, yip)
        unit = np.eye(3)[None, :, :]
        zy = Z0_OHM * yports
        return np.linalg.solve((unit + zy).transpose(0, 2, 1), (unit - zy).transpose(0, 2, 1)).transpose(0, 2, 1)


def stamp_pi(net: Nodal, fet: Fet, pi: tuple[np.ndarray, ...], d: int, s: int | None) -> None:
    """A switch FET as its characterised pi between d and s (None: VSS), scaled to its width."""
    y_ds, y_d, y_s = (y * fet.width_um for y in pi)
    net.shunt(d, y_d)
    if s is None:
        net.shunt(d, y_ds)
        return
    net.series(d, s, y_ds)
    net.shunt(s, y_s)


@dataclass
class Model:
    unit:  UnitTable
    esd:   EsdTable
    y:     YTable
    cache: dict = field(default_factory=dict)

    @classmethod
    def load(cls) -> "Model":
        return cls(UnitTable(), EsdTable(), YTable())

    def network(self, design: Design, corner: Corner, mode: str, f_hz: np.ndarray = BAND_HZ) -> skrf.Network:
        """The SPDT's three ports TX, ANT, RX in a mode at a corner."""
        f_hz = np.asarray(f_hz, dtype=float)
        return skrf.Network(frequency=skrf.Frequency.from_f(f_hz, unit="hz"), s=self.s(design, corner, mode, f_hz),
                            z0=Z0_OHM, name=f"spdt_{mode}_{corner.name}")

    def s(self, design: Design, corner: Corner, mode: str, f_hz: np.ndarray = BAND_HZ) -> np.ndarray:
        """S of the three ports, TX, ANT, RX, over f_hz."""
        if mode not in MODES:
            raise ModelError(f"mode {mode!r} is not one of {', '.join(MODES)}")
        f_hz = np.asarray(f_hz, dtype=float)
        net = Nodal(f_hz)
        scale = resistor_scale(corner)
        tx_on = mode == "tx"

        # switches
        for fet, on, d, s in ((design.s_tx, tx_on, COM, TX), (design.s_rx, not tx_on, COM, RX),
                              (design.h_tx, not tx_on, TX, None), (design.h_rx, tx_on, RX, None)):
            stamp_pi(net, fet, self.y.pi(fet.nf, fet.wf, corner.name, "on" if on else "off", f_hz), d, s)

        # spiral, LA at ANT and LB at COM
        m = spiral(design.spiral).model
        key = (design.spiral, corner.temp, f_hz.tobytes())
        if key not in self.cache:
            self.cache[key] = 1 / spiral(design.spiral).series(f_hz, corner.temp) + 1j * net.w * m.cs_f
        net.series(ANT, COM, self.cache[key])
        substrate = 1 / m.rsi_ohm + 1j * net.w * m.csi_f
        net.series(ANT, SUB_A, 1j * net.w * m.cox_a_f)
        net.series(COM, SUB_B, 1j * net.w * m.cox_b_f)
        net.shunt(SUB_A, substrate)
        net.shunt(SUB_B, substrate)

        # string and bleeds
        if design.esd_k is not None:
            key = (design.esd_k, design.perimeter, corner.name, f_hz.tobytes())
            if key not in self.cache:
                self.cache[key] = shunt_esd(self.esd, design.esd_k, design.perimeter, corner.name, f_hz)
            net.shunt(ANT, self.cache[key])
        for node in (TX, ANT, RX):
            net.shunt(node, 1 / (design.bleed_ohm * scale))
        return net.s()


# -- Figures -------------------------------------------------------------------

def db(x: np.ndarray) -> np.ndarray:
    return -20 * np.log10(np.abs(x))


def rows(network: skrf.Network, mode: str) -> dict[str, float]:
    """The bench's figures of a mode: worst over the band and spot values, from S in TX, ANT, RX order."""
    s = network.s
    if mode == "tx":
        paths = {"il": s[:, 1, 0], "iso": s[:, 2, 0], "rl_tx": s[:, 0, 0], "rl_ant": s[:, 1, 1]}
    else:
        paths = {"il": s[:, 2, 1], "iso": s[:, 0, 2], "rl_rx": s[:, 2, 2], "rl_ant": s[:, 1, 1]}
    out = {}
    for name, trace in paths.items():
        values = db(trace)
        out[f"{name}_max_db" if name == "il" else f"{name}_min_db"] = float(values.max() if name == "il"
                                                                           else values.min())
        for f in SPOTS_HZ:
            k = int(np.argmin(np.abs(network.f - f)))
            if abs(network.f[k] - f) > 1e3:
                raise ModelError(f"the grid has no point at {f / 1e9:g} GHz")
            out[f"{name}_{spot_name(f)}_db"] = float(values[k])
    return out


def spot_name(f_hz: float) -> str:
    """0.9 GHz as 0g9, 2.45 GHz as 2g45, 5 GHz as 5g, as the benches name their spots."""
    text = f"{f_hz / 1e9:g}"
    return text.replace(".", "g") if "." in text else f"{text}g"


# -- Gate rise -----------------------------------------------------------------

RISE_FACTOR = 2.2                                    # 10-90 % of a single pole, ln 9


def rise_ps(unit: UnitTable, design: Design, corner: str, driver_ohm: float,
            crossings: CrossingTable | None = None, base: str | None = None) -> float:
    """The slowest cell gate's 10-90 % in TX mode: its own RC plus the driver charging every gate on VCTX.

    At a crossing, bench unit's rise and Cg at the base corner are scaled by swfet_4's ratio of the crossing to
    the base corner, the same process and temperature behind other passives."""
    on = (design.s_tx, design.h_rx)
    if crossings is None:
        figs = [unit.figures(f.nf, f.wf, corner) for f in on]
        rise = [g["rise_ps"] for g in figs]
        cg = [g["cg_ff_per_um"] for g in figs]
    else:
        if base is None:
            raise ModelError("a crossing needs the corner whose process and temperature it shares")
        ref_nf, ref_wf = crossings.data[corner]["nf"], crossings.data[corner]["wf"]
        ref = unit.figures(ref_nf, ref_wf, base)
        k_rise = crossings.figure(corner, "rise_ps") / ref["rise_ps"]
        k_cg = crossings.figure(corner, "cg_ff_per_um") / ref["cg_ff_per_um"]
        figs = [unit.figures(f.nf, f.wf, base) for f in on]
        rise = [g["rise_ps"] * k_rise for g in figs]
        cg = [g["cg_ff_per_um"] * k_cg for g in figs]
    load_f = sum(c * f.width_um for c, f in zip(cg, on)) * 1e-15
    return max(rise) + RISE_FACTOR * driver_ohm * load_f * 1e12
