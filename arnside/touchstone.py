# ==============================================================================
# touchstone.py
# Touchstone file of an sp bench, and scikit-rf's figures.
# ==============================================================================
from __future__ import annotations

import hashlib
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from arnside.draw.common import check_output, write_text

# -- Benches and grid ----------------------------------------------------------

@dataclass(frozen=True)
class Mode:
    """What an sp bench measures, as 0-based (row, column) of S: S21 is (1, 0)."""
    bench: str
    raw: str
    il: tuple[int, int]
    iso: tuple[int, int]
    rl: dict[str, tuple[int, int]]

    @property
    def names(self) -> list[str]:
        """The deck's worst-of-band figures, which scikit-rf recomputes."""
        return ["il_max_db", "iso_min_db", *(f"{name}_min_db" for name in self.rl)]


# Ports TX 1, ANT 2, RX 3 in both decks.
MODES = {
    "sp_tx.raw": Mode("sp_tx", "sp_tx.raw", il=(1, 0), iso=(2, 0), rl={"rl_tx": (0, 0), "rl_ant": (1, 1)}),
    "sp_rx.raw": Mode("sp_rx", "sp_rx.raw", il=(2, 1), iso=(0, 2), rl={"rl_rx": (2, 2), "rl_ant": (1, 1)}),
}
PORTS     = 3
F_LOW     = 0.1e9                                    # Hz, first point of the band
F_HIGH    = 5.0e9                                    # Hz, last point
MIN_FREQS = 50
F_TOL     = 1e-6                                     # relative, on the band's ends
Z0        = 50.0
OUT       = Path("build") / "touchstone"
SCRIPT    = "python -m arnside.touchstone"


class TouchstoneError(RuntimeError):
    """An S-parameter file that cannot give the figures, with the file and line."""


# -- ngspice raw file ----------------------------------------------------------

def s_names(ports: int = PORTS) -> list[str]:
    return [f"s_{i}_{j}" for i in range(1, ports + 1) for j in range(1, ports + 1)]


def _complex(path: Path, number: int, text: str) -> complex:
    """One 're,im' value of an ASCII raw file."""
    parts = text.split(",")
    if len(parts) != 2:
        raise TouchstoneError(f"{path}:{number}: {text!r} is not a complex value 're,im'")
    try:
        value = complex(float(parts[0]), float(parts[1]))
    except ValueError:
        raise TouchstoneError(f"{path}:{number}: {text!r} is not a complex value 're,im'") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise TouchstoneError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def read_raw(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies (Hz) and S (points x 3 x 3) from the ASCII raw file that ngspice's write makes after sp."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: the S-parameter file is missing; the deck writes it after sp") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot read ({error})") from None

    # header
    header: dict[str, str] = {}
    names: list[str] = []
    at = 0
    while at < len(lines) and lines[at].strip() != "Values:":
        line = lines[at]
        if line.strip() == "Variables:":
            count = _header_count(path, header, "No. Variables", at)
            for k in range(count):
                at += 1
                fields = lines[at].split() if at < len(lines) else []
                if len(fields) < 2 or fields[0] != str(k):
                    raise TouchstoneError(f"{path}:{at + 1}: variable {k} expected, found {' '.join(fields)!r}")
                names.append(fields[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
        at += 1
    if at == len(lines):
        raise TouchstoneError(f"{path}: no 'Values:' line; not an ASCII raw file")
    if "complex" not in header.get("Flags", ""):
        raise TouchstoneError(f"{path}: Flags is {header.get('Flags')!r}, where sp writes complex values")
    wanted = ["frequency", *s_names()]
    if names[:1] != ["frequency"] or sorted(names[1:]) != sorted(wanted[1:]):
        raise TouchstoneError(f"{path}: the variables are {names}, where {wanted} are expected")
    points = _header_count(path, header, "No. Points", at)

    # values, one block of len(names) lines per point
    data = [line for line in enumerate(lines[at + 1:], start=at + 2) if line[1].strip()]
    if len(data) != points * len(names):
        raise TouchstoneError(f"{path}: {len(data)} value lines, where {points} points of {len(names)} "
                              f"variables make {points * len(names)}")
    freqs = np.empty(points)
    s = np.empty((points, PORTS, PORTS), dtype=complex)
    for p in range(points):
        block = data[p * len(names):(p + 1) * len(names)]
        number, first = block[0]
        fields = first.split()
        if len(fields) != 2 or fields[0] != str(p):
            raise TouchstoneError(f"{path}:{number}: point {p} expected, found {first.strip()!r}")
        values = [_complex(path, number, fields[1])]
        for number, line in block[1:]:
            if len(line.split()) != 1:
                raise TouchstoneError(f"{path}:{number}: {line.strip()!r} is not one complex value")
            values.append(_complex(path, number, line.strip()))
        freqs[p] = values[0].real
        for name, value in zip(names[1:], values[1:]):
            i, j = (int(x) - 1 for x in name.split("_")[1:])
            s[p, i, j] = value
    return freqs, s


def _header_count(path: Path, header: dict[str, str], key: str, at: int) -> int:
    try:
        count = int(header[key])
    except (KeyError, ValueError):
        raise TouchstoneError(f"{path}:{at + 1}: no whole number {key!r} before this line") from None
    if count < 1:
        raise TouchstoneError(f"{path}: {key} is {count}")
    return count


# -- Grid ----------------------------------------------------------------------

def check_grid(freqs: np.ndarray, path: str | os.PathLike) -> None:
    """The bench's grid: rising, from 0.1 to 5 GHz, at least 50 points."""
    if len(freqs) < MIN_FREQS:
        raise TouchstoneError(f"{path}: {len(freqs)} frequencies, where the band needs at least {MIN_FREQS}")
    steps = np.diff(freqs)
    if not np.all(steps > 0):
        k = int(np.argmin(steps > 0))
        raise TouchstoneError(f"{path}: frequency {k + 2} ({freqs[k + 1] / 1e9:.6g} GHz) does not rise above "
                              f"the one before ({freqs[k] / 1e9:.6g} GHz)")
    for what, found, wanted in (("first", freqs[0], F_LOW), ("last", freqs[-1], F_HIGH)):
        if abs(found - wanted) > F_TOL * wanted:
            raise TouchstoneError(f"{path}: the {what} frequency is {found / 1e9:.6g} GHz, where the band "
                                  f"runs from {F_LOW / 1e9:g} to {F_HIGH / 1e9:g} GHz")


# -- Touchstone ----------------------------------------------------------------

def touchstone_text(freqs: np.ndarray, s: np.ndarray, comments: list[str]) -> str:
    """Touchstone 1.0, S in real and imaginary parts, one row of S a line."""
    lines = [f"! {line}" for line in comments]
    lines.append(f"# HZ S RI R {Z0:g}")
    for f, matrix in zip(freqs, s):
        for i, row in enumerate(matrix):
            cells = " ".join(f"{v.real: .12e} {v.imag: .12e}" for v in row)
            lines.append(f"{f:.12e} {cells}" if i == 0 else f"{'':18} {cells}")
    return "\n".join(lines) + "\n"


def write_touchstone(path: str | os.PathLike, freqs: np.ndarray, s: np.ndarray, comments: list[str]) -> None:
    """Writes the file whole or not at all."""
    if s.shape != (len(freqs), PORTS, PORTS):
        raise TouchstoneError(f"{path}: S has the shape {s.shape}, where {(len(freqs), PORTS, PORTS)} is expected")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(s))):
        raise TouchstoneError(f"{path}: NaN or infinity in the network; nothing was written")
    write_text(path, touchstone_text(freqs, s, comments))


def check_touchstone(path: str | os.PathLike) -> tuple[np.ndarray, np.ndarray]:
    """Each line of a 3-port Touchstone 1.0 file in Hz and RI, read as this module writes it."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise TouchstoneError(f"{path}: the Touchstone file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: cannot read ({error})") from None

    numbers: list[float] = []
    option = None
    width = 1 + 2 * PORTS * PORTS
    for number, line in enumerate(lines, start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            if option is not None:
                raise TouchstoneError(f"{path}:{number}: a second option line")
            option = text.upper().split()
            if option != ["#", "HZ", "S", "RI", "R", f"{Z0:g}"]:
                raise TouchstoneError(f"{path}:{number}: option line {text!r}, where '# HZ S RI R {Z0:g}' "
                                      f"is expected")
            continue
        if option is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")

        # a point's first line holds its frequency and a row of S; the others a row each
        fields = text.split()
        first = len(numbers) % width == 0
        if len(fields) != (1 + 2 * PORTS if first else 2 * PORTS):
            raise TouchstoneError(f"{path}:{number}: {len(fields)} numbers, where "
                                  f"{1 + 2 * PORTS if first else 2 * PORTS} are expected ({text!r})")
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise TouchstoneError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise TouchstoneError(f"{path}:{number}: {field!r} is not a finite number")
            numbers.append(value)
    if option is None:
        raise TouchstoneError(f"{path}: no option line; not a Touchstone file")
    if not numbers or len(numbers) % width:
        raise TouchstoneError(f"{path}: {len(numbers)} numbers, not whole points of {width}")
    table = np.array(numbers).reshape(-1, width)
    s = (table[:, 1::2] + 1j * table[:, 2::2]).reshape(-1, PORTS, PORTS)
    return table[:, 0], s


def read_touchstone(path: str | os.PathLike) -> skrf.Network:
    """The file checked line by line, then read by scikit-rf, whose network must hold the same points."""
    freqs, s = check_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:                       # scikit-rf raises many kinds on a bad file
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None
    if network.s.shape != s.shape or not np.allclose(network.f, freqs, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf reads {network.s.shape[0]} points of {network.nports} ports, "
                              f"where the file holds {len(freqs)} of {PORTS}")
    if not np.allclose(network.s, s, rtol=1e-9, atol=1e-15):
        raise TouchstoneError(f"{path}: scikit-rf reads other S values than the file holds")
    return network


# -- Figures -------------------------------------------------------------------

def figures(s_db: np.ndarray, mode: Mode) -> dict[str, float]:
    """Worst over the band: largest loss, least isolation, least return loss; s_db is points x 3 x 3."""
    loss = -s_db
    values = {"il_max_db":  float(np.max(loss[:, mode.il[0], mode.il[1]])),
              "iso_min_db": float(np.min(loss[:, mode.iso[0], mode.iso[1]]))}
    for name, (i, j) in mode.rl.items():
        values[f"{name}_min_db"] = float(np.min(loss[:, i, j]))
    return values


def deck_figures(log: Path, names: list[str]) -> dict[str, float]:
    """The same figures as the deck printed them in its run.log, each once."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError as error:
        raise TouchstoneError(f"{log}: cannot read the deck's log ({error.strerror or error})") from None

    # Only the figure lines are read: signoff judges the log's errors, and gmin stepping's warnings
    # ("... stepping failed") belong to a good run.
    values: dict[str, float] = {}
    for name in names:
        found = [(n, line) for n, line in enumerate(lines, start=1) if line.split("=")[0].strip() == name]
        if len(found) != 1:
            raise TouchstoneError(f"{log}: the deck printed {name} {len(found)} times, where once is expected")
        number, line = found[0]
        try:
            values[name] = float(line.split("=", 1)[1])
        except ValueError:
            raise TouchstoneError(f"{log}:{number}: {line.strip()!r} is not 'name = number'") from None
        if not math.isfinite(values[name]):
            raise TouchstoneError(f"{log}:{number}: {line.strip()!r} is not a finite number")
    return values


# -- Run -----------------------------------------------------------------------

def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise TouchstoneError(f"${name} is not set; signoff sets it for a bench's post script")
    return value


def find_raw(folder: Path) -> tuple[Path, Mode]:
    """The one S-parameter file of the run folder, and the bench it names."""
    found = [(folder / name, mode) for name, mode in MODES.items() if (folder / name).is_file()]
    if len(found) != 1:
        what = "none" if not found else " and ".join(str(p) for p, _ in found)
        raise TouchstoneError(f"{folder}: one of {', '.join(MODES)} is expected, found {what}")
    return found[0]


def output_path(folder: Path, bench: str, corner: str, sample: str, root: Path) -> Path:
    """build/touchstone/ under the run folder's path, so that two runs never share a file."""
    try:
        place = folder.resolve().relative_to((root / "build").resolve())
    except ValueError:
        place = Path("elsewhere") / hashlib.sha1(str(folder.resolve()).encode()).hexdigest()[:12]
    return OUT / place / f"{bench}_{corner}_{sample}.s3p"


def run(root: Path) -> tuple[Path, dict[str, float]]:
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    seed = os.environ.get("SIGNOFF_SEED", "")
    sample = f"sample{seed}" if seed else "nominal"

    raw, mode = find_raw(folder)
    freqs, s = read_raw(raw)
    check_grid(freqs, raw)
    deck = deck_figures(folder / "run.log", mode.names)

    # written, then read back by scikit-rf, whose figures are printed; a file that fails is removed
    place = output_path(folder, mode.bench, corner, sample, root)
    target = root / place
    target.parent.mkdir(parents=True, exist_ok=True)
    check_output(target)
    source = raw.resolve().relative_to(root.resolve()) if raw.resolve().is_relative_to(root.resolve()) else raw
    comments = [f"{mode.bench} at {corner}, {sample}: ports TX 1, ANT 2, RX 3",
                f"Written by {SCRIPT} from {source}; do not edit."]
    write_touchstone(target, freqs, s, comments)
    try:
        network = read_touchstone(target)
        check_grid(network.f, target)
    except TouchstoneError:
        target.unlink(missing_ok=True)
        raise
    values = figures(network.s_db, mode)

    # figures, and the largest difference from the deck's own
    printed = {f"skrf_{name}": value for name, value in values.items()}
    printed["skrf_diff_max_db"] = max(abs(values[name] - deck[name]) for name in mode.names)
    return place, printed


def main(argv: list[str] | None = None) -> int:
    if argv:
        print(f"touchstone: takes no arguments (given {' '.join(argv)}); it reads $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        target, values = run(Path.cwd())
    except (TouchstoneError, OSError) as error:
        print(f"touchstone: error: {error}", file=sys.stderr)
        return 1
    print(f"touchstone: wrote {target}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
