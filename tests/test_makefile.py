# ==============================================================================
# test_makefile.py
# Tests of each cell's prerequisites in the Makefile.
# ==============================================================================
from __future__ import annotations

import ast
import subprocess
from pathlib import Path

import pytest

from arnside import build

ROOT = Path(__file__).resolve().parents[1]

# what every layout follows besides its own generator modules
COMMON = {"arnside/tech.py", "arnside/build.py", "arnside/draw/common.py", "arnside/draw/__init__.py"}


# -- Helpers -------------------------------------------------------------------

def make_variable(name: str) -> list[str]:
    result = subprocess.run(["make", "-s", "--no-print-directory", "-f", "Makefile", f"print-{name}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def prerequisites(targets: list[str]) -> dict[str, set[str]]:
    """Each target's normal prerequisites, as make's database gives them after its rules apply."""
    result = subprocess.run(["make", "-pnR", "-f", "Makefile", *targets], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr[-2000:]
    found: dict[str, set[str]] = {}
    for line in result.stdout.splitlines():
        head, colon, rest = line.partition(": ")
        if colon and head in targets and not line.startswith("#"):
            found.setdefault(head, set()).update(rest.split("|")[0].split())
    missing = [t for t in targets if t not in found]
    assert not missing, f"make's database names no rule of {missing}"
    return found


def draw_imports(module: str, root: Path = ROOT) -> set[str]:
    """The files of arnside.draw modules that module imports, itself included, followed through."""
    seen: set[str] = set()
    todo = [module]
    while todo:
        name = todo.pop()
        path = f"arnside/draw/{name}.py"
        if path in seen:
            continue
        assert (root / path).is_file(), f"{path} is absent"
        seen.add(path)
        for node in ast.walk(ast.parse((root / path).read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == "arnside.draw":
                todo += [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("arnside.draw."):
                todo.append(node.module.split(".")[2])
    return seen


def drawing_module(cell: str) -> str:
    """The arnside.draw module whose function build.py's recipe of cell calls."""
    names = [n for n in build.CELLS[cell].make.__code__.co_names if (ROOT / f"arnside/draw/{n}.py").is_file()]
    assert len(names) == 1, f"{cell}'s recipe calls {names}"
    return names[0]


# -- Prerequisites -------------------------------------------------------------

def test_every_cell_follows_exactly_its_generator_modules():
    cells = make_variable("CELLS")
    assert set(cells) <= set(build.CELLS) and len(cells) == 13
    found = prerequisites([f"build/gds/{cell}.gds" for cell in cells])
    for cell in cells:
        want = COMMON | draw_imports(drawing_module(cell))
        assert found[f"build/gds/{cell}.gds"] == want, cell


def test_a_switch_fet_patch_leaves_the_esd_cells_alone():
    assert "arnside/draw/swfet.py" not in draw_imports("esd")
    found = prerequisites(["build/gds/esd_ant.gds", "build/gds/swfet_4.gds"])
    assert "arnside/draw/swfet.py" in found["build/gds/swfet_4.gds"]
    assert "arnside/draw/swfet.py" not in found["build/gds/esd_ant.gds"]


def test_draw_imports_follow_a_chain(tmp_path):
    folder = tmp_path / "arnside" / "draw"
    folder.mkdir(parents=True)
    (folder / "a.py").write_text("from arnside.draw import b\n")
    (folder / "b.py").write_text("from arnside.draw.c import X\nfrom arnside import tech\n")
    (folder / "c.py").write_text("X = 1\n")
    assert draw_imports("a", tmp_path) == {"arnside/draw/a.py", "arnside/draw/b.py", "arnside/draw/c.py"}
    with pytest.raises(AssertionError, match="absent"):
        draw_imports("d", tmp_path)
