# ==============================================================================
# xschem_run.py
# xschem's netlist of a schematic, for the tests.
# ==============================================================================
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
XHOME  = ROOT / "build" / "xhome"

# the Makefile's XSCHEM, with PDK as the Makefile exports it
XSCHEM = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
          "--tcl", "set undo_type memory; set top_is_subckt 1"]


def xschem_netlist(schematic_path: Path, out: Path) -> str:
    """xschem's netlist of a schematic, as the Makefile writes one; a failed run fails the test."""
    assert shutil.which("xschem"), "xschem is not on PATH; the machine image must provide it"
    (XHOME / ".xschem").mkdir(parents=True, exist_ok=True)
    out.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(XHOME), PDK="ihp-sg13g2")
    log = out / f"{schematic_path.stem}.xschem.txt"
    result = subprocess.run([*XSCHEM, "-l", str(log), "-o", str(out), "--netlist_filename",
                             f"{schematic_path.stem}.spice", str(schematic_path)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, log.read_text() if log.is_file() else result.stderr
    text = (out / f"{schematic_path.stem}.spice").read_text()
    assert "IS MISSING" not in text, log.read_text()
    return text
