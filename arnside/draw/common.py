"""Drawing helpers shared by the generators: boxes in um, contact and via rows, port labels."""
from __future__ import annotations

import math

import klayout.db as kdb

from arnside import tech


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = tech.DBU
    return ly


class Canvas:
    """A cell plus its layout, with shape helpers taking um."""

    def __init__(self, ly: kdb.Layout, name: str):
        self.ly = ly
        self.cell = ly.create_cell(name)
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
        """A closed rectangular ring of width w whose outer edge is (x0, y0, x1, y1), as one polygon."""
        outer = kdb.Region(kdb.Box(tech.dbu(x0), tech.dbu(y0), tech.dbu(x1), tech.dbu(y1)))
        inner = kdb.Region(kdb.Box(tech.dbu(x0 + w), tech.dbu(y0 + w), tech.dbu(x1 - w), tech.dbu(y1 - w)))
        self.polygon(layer, outer - inner)

    def cuts(self, layer: str, x0: float, y0: float, x1: float, y1: float,
             size: float, space: float, enclosure: float) -> int:
        """As many square cuts of `size` as fit inside the box less `enclosure`, centred; returns the count."""
        nx = _fit(x1 - x0 - 2 * enclosure, size, space)
        ny = _fit(y1 - y0 - 2 * enclosure, size, space)
        if nx < 1 or ny < 1:
            return 0
        pitch = size + space
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        # centred, rounded down to the grid so that neither side's enclosure falls below `enclosure`
        cx0 = _snap(x0 + enclosure + math.floor((x1 - x0 - 2 * enclosure - wx) / 2 / tech.GRID + 1e-9) * tech.GRID)
        cy0 = _snap(y0 + enclosure + math.floor((y1 - y0 - 2 * enclosure - wy) / 2 / tech.GRID + 1e-9) * tech.GRID)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, cx0 + i * pitch, cy0 + j * pitch, cx0 + i * pitch + size, cy0 + j * pitch + size)
        return nx * ny

    def port(self, metal: str, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
        """A port: pin shape and label on the metal's pin layer, and the label on its text layer (LVS decks)."""
        self.box(f"{metal}.pin", x0, y0, x1, y1)
        xc, yc = _snap((x0 + x1) / 2), _snap((y0 + y1) / 2)
        t = kdb.Trans(tech.dbu(xc), tech.dbu(yc))
        self.cell.shapes(self.layer(f"{metal}.pin")).insert(kdb.Text(name, t))
        self.cell.shapes(self.layer(f"{metal}.text")).insert(kdb.Text(name, t))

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


def write_gds(ly: kdb.Layout, top: kdb.Cell, path: str) -> None:
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False   # the same sources give the same bytes
    opt.select_all_cells()
    ly.write(path, opt)
