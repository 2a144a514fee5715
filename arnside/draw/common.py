# ==============================================================================
# common.py
# Drawing helpers and the writers shared by generators.
# ==============================================================================
from __future__ import annotations

import errno
import math
import os
import re
import tempfile

import klayout.db as kdb

from arnside import tech


# -- Layout and cell -----------------------------------------------------------

def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly


def name_number(value: float) -> str:
    """A number as it may stand in a cell name, e.g. 0.45 as 0p45."""
    return f"{value:g}".replace(".", "p").replace("-", "m").replace("+", "")


class Canvas:
    """A cell plus its layout, with shape helpers taking um."""

    def __init__(self, ly: kdb.Layout, name: str):
        self.ly = ly
        self.cell = ly.create_cell(tech.require_name("cell name", name))
        self._idx: dict[str, int] = {}

    def layer(self, name: str) -> int:
        if name not in self._idx:
            ln, dt = tech.LAYERS[name]
            self._idx[name] = self.ly.layer(ln, dt)
        return self._idx[name]

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
        b = kdb.Box(tech.dbu(_snap(min(x0, x1))), tech.dbu(_snap(min(y0, y1))),
                    tech.dbu(_snap(max(x0, x1))), tech.dbu(_snap(max(y0, y1))))
        self.cell.shapes(self.layer(layer)).insert(b)
        return b

    def polygon(self, layer: str, region: kdb.Region) -> None:
        self.cell.shapes(self.layer(layer)).insert(region)

    def ring(self, layer: str, x0: float, y0: float, x1: float, y1: float, w: float) -> None:
        """A closed ring of width w inside the box, as one polygon."""
        outer = kdb.Region(kdb.Box(tech.dbu(x0), tech.dbu(y0), tech.dbu(x1), tech.dbu(y1)))
        inner = kdb.Region(kdb.Box(tech.dbu(x0 + w), tech.dbu(y0 + w), tech.dbu(x1 - w), tech.dbu(y1 - w)))
        self.polygon(layer, outer - inner)

    def cuts(self, layer: str, x0: float, y0: float, x1: float, y1: float,
             size: float, space: float, enclosure: float) -> int:
        """Centred square cuts that fit the box less enclosure; returns the count."""
        nx = _fit(x1 - x0 - 2 * enclosure, size, space)
        ny = _fit(y1 - y0 - 2 * enclosure, size, space)
        if nx < 1 or ny < 1:
            return 0
        pitch = size + space
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space

        # Centred, then rounded down to the grid, so neither side's enclosure falls below `enclosure`.
        cx0 = _snap(x0 + enclosure + math.floor((x1 - x0 - 2 * enclosure - wx) / 2 / tech.GRID + 1e-9) * tech.GRID)
        cy0 = _snap(y0 + enclosure + math.floor((y1 - y0 - 2 * enclosure - wy) / 2 / tech.GRID + 1e-9) * tech.GRID)

        for i in range(nx):
            for j in range(ny):
                self.box(layer, cx0 + i * pitch, cy0 + j * pitch, cx0 + i * pitch + size, cy0 + j * pitch + size)
        return nx * ny

    def port(self, metal: str, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """Pin shape and label on the metal's pin layer, label on its text layer (LVS)."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        xc, yc = _snap((x0 + x1) / 2), _snap((y0 + y1) / 2)
        t = kdb.Trans(tech.dbu(xc), tech.dbu(yc))
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(kdb.Text(name, t))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(kdb.Text(name, t))

    def label(self, layer: str, name: str, x: float, y: float) -> None:
        """A net name at (x, y), on the layer's text layer where it has one."""
        text = f"{layer}.text" if f"{layer}.text" in tech.LAYERS else layer
        t = kdb.Trans(tech.dbu(_snap(x)), tech.dbu(_snap(y)))
        self.cell.shapes(self.layer(text)).insert(kdb.Text(name, t))

    def bbox_um(self, *layers: str) -> tuple[float, float, float, float]:
        b = kdb.Box()
        for name in layers or tuple(self._idx):
            if name in self._idx:
                b += self.cell.bbox_per_layer(self._idx[name])
        if b.empty():
            raise ValueError(f"cell {self.cell.name} has no shapes on {layers}")
        return (b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)


def _fit(length: float, size: float, space: float) -> int:
    if length < size - 1e-9:
        return 0
    return int(math.floor((length - size) / (size + space) + 1e-9)) + 1


def _snap(v: float) -> float:
    """Snap to the 5 nm grid (layout rules section 3.1)."""
    return round(round(v / tech.GRID) * tech.GRID, 6)


# -- GDS reader ----------------------------------------------------------------

class ReadError(ValueError):
    """A GDS file that klayout cannot read to its end."""


def klayout_reason(error: RuntimeError) -> str:
    """A klayout error message without its file and method tail."""
    reason = str(error).split(", in file:")[0]
    return re.sub(r" in \w+\.\w+$", "", reason)


def read_gds(path: str | os.PathLike) -> kdb.Layout:
    """The whole layout of a GDS file, or ReadError with klayout's reason."""
    layout  = kdb.Layout()
    options = kdb.LoadLayoutOptions()

    # Warnings off, since klayout prints its reason again on stdout.
    options.warn_level = 0
    try:
        layout.read(os.fspath(path), options)
    except RuntimeError as error:
        raise ReadError(klayout_reason(error)) from None
    return layout


# -- GDS writer ----------------------------------------------------------------

class OutputPathError(ValueError):
    """An output path that cannot name a GDS file; nothing was written."""


class WriteError(OSError):
    """A GDS write that failed; no file is left at the path."""


def check_output(path: str | os.PathLike) -> str:
    """The path as text, if its folder exists and it is not a folder."""
    text = os.fspath(path)
    if not text:
        raise OutputPathError("the output path is empty")
    folder = os.path.dirname(text) or "."
    if not os.path.lexists(folder):
        raise OutputPathError(f"cannot write {text} because its folder {folder} does not exist")
    if not os.path.isdir(folder):
        raise OutputPathError(f"cannot write {text} because {folder} is not a folder")
    if os.path.isdir(text):
        raise OutputPathError(f"cannot write {text} because it is a folder")
    if os.path.lexists(text) and not os.path.isfile(text):
        raise OutputPathError(f"cannot write {text} because it exists and is not a regular file")
    return text


def write_gds(ly: kdb.Layout, top: kdb.Cell, path: str | os.PathLike) -> None:
    """Writes every cell of ly to path, whole or not at all."""
    text = check_output(path)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False   # the same sources give the same bytes
    options.select_all_cells()
    data = ly.write_bytes(options)

    # Temporary beside the target, renamed over it when complete. klayout's own writer is not used, since
    # past a file size limit it leaves a truncated file and reports nothing. Python raises OSError (EFBIG).
    temporary = os.path.join(os.path.dirname(text), f".{os.path.basename(text)}.{os.getpid()}.tmp")
    try:
        descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
        try:
            with os.fdopen(descriptor, "wb") as stream:
                stream.write(data)
                stream.flush()
                os.fsync(stream.fileno())
            os.replace(temporary, text)
        except BaseException:
            _remove(temporary)
            raise
    except OSError as error:
        reason = error.strerror or str(error)
        kept = _remove(text)
        outcome = f"and its old file could not be removed ({kept})" if kept else "so no file is left there"
        raise WriteError(f"could not write {text} ({reason}), {outcome}") from error


def write_text(path: str | os.PathLike, text: str) -> None:
    """Writes ASCII text whole, through a temporary beside the target, or leaves the old file."""
    target = check_output(path)
    temporary = os.path.join(os.path.dirname(target) or ".", f".{os.path.basename(target)}.{os.getpid()}.tmp")
    try:
        with open(temporary, "w", encoding="ascii") as stream:
            stream.write(text)
        os.replace(temporary, target)
    except BaseException:
        _remove(temporary)
        raise


def _remove(path: str) -> str:
    """Removes path if it exists; returns the reason it could not, or ''."""
    try:
        os.unlink(path)
    except FileNotFoundError:
        pass
    except OSError as error:
        return error.strerror or str(error)
    return ""


# -- Folders and groups of texts -----------------------------------------------

# A folder that exists can still refuse a new file: /proc answers ENOENT, a read-only mount EROFS. A probe
# file finds out before anything is written, since root passes os.access everywhere.
REFUSING = {errno.EACCES: "it is not writable", errno.EPERM: "it is not writable",
            errno.EROFS:  "it is on a read-only file system"}
FAILING  = {errno.ENOSPC, errno.EDQUOT, errno.EIO, errno.EFBIG}


def check_folder(folder: str) -> str:
    """The folder, if it exists, is a folder and takes a new file."""
    if not folder:
        raise OutputPathError("the folder is empty (. names the current folder)")
    if not os.path.lexists(folder):
        raise OutputPathError(f"cannot write into the folder {folder} because it does not exist")
    if not os.path.isdir(folder):
        raise OutputPathError(f"cannot write into {folder} because it is not a folder")

    # probe
    try:
        descriptor, probe = tempfile.mkstemp(prefix=".arnside.", suffix=".probe", dir=folder)
    except OSError as error:
        reason = error.strerror or str(error)
        if error.errno in FAILING:
            raise WriteError(f"cannot write into the folder {folder} ({reason})") from None
        why = REFUSING.get(error.errno, "it takes no new file")
        raise OutputPathError(f"cannot write into the folder {folder} because {why} ({reason})") from None
    os.close(descriptor)
    os.unlink(probe)
    return folder


def write_texts(folder: str, views: dict[str, str]) -> list[str]:
    """Writes each text to FOLDER/FILE, all or none; returns the paths."""
    check_folder(folder)
    paths = {check_output(os.path.join(folder, file)): text for file, text in views.items()}

    # every temporary first, then the renames, so a failed write leaves the old files
    temporaries: dict[str, str] = {}
    renamed: list[str] = []
    try:
        for path, text in paths.items():
            temporary = os.path.join(folder, f".{os.path.basename(path)}.{os.getpid()}.tmp")
            descriptor = os.open(temporary, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
            temporaries[path] = temporary
            with os.fdopen(descriptor, "w", encoding="ascii") as stream:
                stream.write(text)
        for path, temporary in temporaries.items():
            os.replace(temporary, path)
            renamed.append(path)
    except BaseException as error:
        for path, temporary in temporaries.items():
            _remove(path if path in renamed else temporary)
        if not isinstance(error, OSError):
            raise
        removed = f", and the new {', '.join(map(os.path.basename, renamed))} removed again" if renamed else ""
        raise WriteError(f"could not write into {folder} ({error.strerror or error}), so no view was "
                         f"written{removed}") from error
    return list(paths)
