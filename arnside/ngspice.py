# ==============================================================================
# ngspice.py
# Runs ngspice decks on the kit and reads their figures.
# ==============================================================================
from __future__ import annotations

import math
import os
import re
import subprocess
from pathlib import Path


# -- Kit and run settings ------------------------------------------------------

KIT       = "ihp-sg13g2"
OSDI      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SEED      = 1
TIMEOUT_S = 300.0

# the kit's section in each corner library
CORNERS: dict[str, dict[str, str]] = {
    "tt": {"cornerMOSlv.lib": "mos_tt", "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ", "cornerDIO.lib": "dio_tt"},
    "ss": {"cornerMOSlv.lib": "mos_ss", "cornerRES.lib": "res_wcs", "cornerCAP.lib": "cap_wcs", "cornerDIO.lib": "dio_ss"},
    "ff": {"cornerMOSlv.lib": "mos_ff", "cornerRES.lib": "res_bcs", "cornerCAP.lib": "cap_bcs", "cornerDIO.lib": "dio_ff"},
}


# -- Output patterns -----------------------------------------------------------

# Any of these in stdout or stderr, in any case, makes the run untrustworthy.
ERROR_PATTERNS = [
    r"^\s*error\b",                      # "Error: ...", "Error on line ...", "ERROR: ..."
    r"\bfatal\b",
    r"simulation interrupted",
    r"aborted",                          # "run simulation(s) aborted", "doAnalyses: ... aborted"
    r"timestep too small",
    r"singular matrix",
    r"iteration limit reached",
    r"no such vector",
    r"is not available",                 # "vector x is not available or has zero length"
    r"\bfailed\b",                       # "measure ... failed", "osdi: ... failed"
    r"not a valid .* line, ignored",     # an instance line dropped from the netlist
    r"can't find model",
    r"could not find",
    r"unknown subckt",
    r"unknown model",
]
_ERROR_RE = re.compile("|".join(f"(?:{p})" for p in ERROR_PATTERNS), re.IGNORECASE)

# figure lines, `name = value [key= value ...]`; an empty name ("= 5") is garbled
_FIGURE_RE = re.compile(r"^\s*(?P<name>[^\s=]*)\s*=\s*(?P<rest>.*?)\s*$")
_NAME_RE   = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")
_MEAS_KEYS = {"from", "to", "at", "targ", "trig", "when"}


class NgspiceError(RuntimeError):
    """A run or its output that cannot give a trustworthy figure."""


# -- Kit files -----------------------------------------------------------------

def kit_folder() -> Path:
    """$PDK_ROOT/ihp-sg13g2; raises when PDK_ROOT or the kit is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set: it must name the folder holding ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise NgspiceError(f"the kit folder {kit} does not exist (PDK_ROOT = {root})")
    return kit


def models_folder() -> Path:
    models = kit_folder() / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise NgspiceError(f"the kit has no ngspice models folder {models}")
    return models


def spiceinit_text() -> str:
    ng = kit_folder() / "libs.tech" / "ngspice"

    # ngspice 45 built with OpenMP ignores OMP_NUM_THREADS and takes its thread
    # count from num_threads, which defaults to 2.
    lines = [
        "* written by arnside.ngspice",
        "set num_threads=1",
        "set ng_nomodcheck",
        "set numdgt=10",
        f"set rndseed={SEED}",
        f"setcs sourcepath = ( $sourcepath '{models_folder()}' )",
    ]

    # the kit's OSDI models
    for name in OSDI:
        p = ng / "osdi" / name
        if not p.is_file():
            raise NgspiceError(f"the kit has no OSDI model {p}")
        lines.append(f"osdi '{p}'")
    return "\n".join(lines) + "\n"


def deck_head(corner: str, temp: float) -> str:
    if corner not in CORNERS:
        raise NgspiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    models = models_folder()
    lines = [f"* arnside.ngspice run, corner {corner}, {temp:g} C"]
    for lib, section in CORNERS[corner].items():
        if not (models / lib).is_file():
            raise NgspiceError(f"the kit has no corner library {models / lib}")
        lines.append(f".lib {lib} {section}")
    lines += [f".temp {temp:g}", f".option seed={SEED}"]
    return "\n".join(lines) + "\n"


# -- Runs ----------------------------------------------------------------------

def run_deck(deck_text: str, workdir: str | os.PathLike, corner: str = "tt", timeout_s: float = TIMEOUT_S,
             expect: tuple[str, ...] | list[str] = (), temp: float = 27.0) -> dict[str, float]:
    """Runs deck_text at a corner; its first line is a netlist line, not the title."""
    if not deck_text.strip():
        raise NgspiceError("empty deck")

    # ngspice reads .spiceinit from its working folder and then skips the one in HOME.
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(spiceinit_text())

    # title, corner libraries, deck
    body = deck_text.rstrip() + "\n"
    if not re.search(r"^\s*\.end\s*$", body, re.IGNORECASE | re.MULTILINE):
        body += ".end\n"
    (work / "run.sp").write_text(deck_head(corner, temp) + body)

    # run, log stdout then stderr
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True,
                           timeout=timeout_s, stdin=subprocess.DEVNULL)
    except FileNotFoundError as e:
        raise NgspiceError("ngspice is not on PATH") from e
    except subprocess.TimeoutExpired as e:
        (work / "run.log").write_text(_text(e.stdout) + _text(e.stderr))
        raise NgspiceError(f"ngspice timed out after {timeout_s:g} s in {work}") from e
    out = p.stdout + p.stderr
    (work / "run.log").write_text(out)
    if p.returncode != 0:
        raise NgspiceError(f"ngspice exited with {p.returncode} in {work}: {_tail(out)}")
    return parse_figures(out, expect)


# -- Figures -------------------------------------------------------------------

def parse_figures(text: str, expect: tuple[str, ...] | list[str] = ()) -> dict[str, float]:
    """Figures from `name = number` lines that echo or meas print."""
    figures: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if _ERROR_RE.search(line):
            raise NgspiceError(f"ngspice reported an error, line {n}: {line.strip()!r}")
        m = _FIGURE_RE.match(line)
        if not m:
            continue
        name, rest = m.group("name"), m.group("rest")
        if not name:
            raise NgspiceError(f"line {n} {line.strip()!r} gives a value without a name")
        if not _NAME_RE.match(name):
            continue  # print output such as "v(b) = ..."
        if name in figures:
            raise NgspiceError(f"figure {name} is printed twice (line {n})")
        figures[name] = _value(name, rest, n)
    if not figures:
        raise NgspiceError("no figure (`name = number`) in the ngspice output")
    missing = [e for e in expect if e not in figures]
    if missing:
        raise NgspiceError(f"figure(s) {', '.join(missing)} missing from the ngspice output "
                           f"(found: {', '.join(sorted(figures))})")
    return figures


def _value(name: str, rest: str, n: int) -> float:
    toks = rest.split()
    if not toks:
        raise NgspiceError(f"figure {name} has no value (line {n})")
    v = _number(name, toks[0], n)
    tail = toks[1:]

    # meas tail, "from= a to= b" or "at= t", with each key and its "=" joined
    while tail:
        key = tail[0]
        if not (key.endswith("=") and key[:-1].lower() in _MEAS_KEYS and len(tail) >= 2):
            raise NgspiceError(f"figure {name}: value {rest!r} is not a number (line {n})")
        _number(f"{name} ({key[:-1]})", tail[1], n)
        tail = tail[2:]
    return v


def _number(name: str, tok: str, n: int) -> float:
    try:
        v = float(tok)
    except ValueError:
        raise NgspiceError(f"figure {name}: {tok!r} is not a number (line {n})") from None
    if not math.isfinite(v):
        raise NgspiceError(f"figure {name} is {tok} (line {n})")
    return v


# -- Helpers -------------------------------------------------------------------

def _text(b: bytes | str | None) -> str:
    if b is None:
        return ""
    return b if isinstance(b, str) else b.decode(errors="replace")


def _tail(text: str, lines: int = 8) -> str:
    t = [l for l in text.strip().splitlines() if l.strip()]
    return " | ".join(t[-lines:]) if t else "(no output)"
