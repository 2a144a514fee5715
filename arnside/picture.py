"""Pictures of layouts for the datasheets: python -m arnside.picture OUTDIR A.gds [B.gds ...]

Writes OUTDIR/<top cell>.png for each GDS file, drawn by klayout.lay.LayoutView (the pip `klayout` module, no GUI):
- the kit's layer properties, $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp, so layers have the kit's
  colours and patterns (on the black background they are made for); layers the file does not name get defaults;
- every hierarchy level shown; port labels drawn;
- a ruler under the cell giving its drawn width in um;
- 800 px wide, unless the cell is so tall that the picture would exceed 1200 px; it is then 1200 px high.

Every input is checked before any picture is drawn. A missing file, a file that is not GDSII or cannot be read to its
end, or a GDS without exactly one top cell stops the run with a message naming the file, exit status 1, and no
picture written. `make pictures` runs this on build/gds/*.gds into docs/img.
"""
from __future__ import annotations

import argparse
import os
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LYP = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 800          # px
MAX_HEIGHT = 1200    # px
MARGIN = 0.06        # of the larger side of the cell, around the cell (room for the ruler)
GDS_HEADER = b"\x00\x06\x00\x02"   # record length 6, record type HEADER (0x00), data type 2-byte integer (0x02)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PictureError(Exception):
    """An input that cannot be drawn; the message names the file."""


@dataclass(frozen=True)
class Source:
    path: Path
    cell: str
    bbox: kdb.DBox   # um


def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set: the kit's layer properties ($PDK_ROOT/" + LYP.as_posix()
                           + ") give the layers their colours")
    lyp = Path(root) / LYP
    if not lyp.is_file():
        raise PictureError(f"no layer properties file at $PDK_ROOT/{LYP.as_posix()} (PDK_ROOT={root})")
    return lyp


def inspect(path: str | os.PathLike) -> Source:
    """Read one GDS file and return its only top cell, or raise PictureError naming the file."""
    p = Path(path)
    if not p.exists():
        raise PictureError(f"{p}: no such file")
    if not p.is_file():
        raise PictureError(f"{p}: not a regular file")
    with open(p, "rb") as f:
        head = f.read(len(GDS_HEADER))
    if len(head) < len(GDS_HEADER):
        raise PictureError(f"{p}: not a GDSII file (only {len(head)} bytes)")
    if head != GDS_HEADER:
        raise PictureError(f"{p}: not a GDSII file (it does not begin with a GDSII HEADER record; "
                           f"first bytes {head.hex(' ')})")
    ly = kdb.Layout()
    try:
        ly.read(str(p))
    except RuntimeError as e:
        msg = str(e).split(", in file:")[0].removesuffix(" in Layout.read")
        raise PictureError(f"{p}: garbled or truncated GDSII ({msg})") from None
    tops = ly.top_cells()
    if not tops:
        raise PictureError(f"{p}: no top cell (the library holds no cell)")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise PictureError(f"{p}: {len(tops)} top cells ({names}); a picture needs exactly one")
    top = tops[0]
    bbox = top.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        raise PictureError(f"{p}: top cell {top.name} has no area to draw")
    return Source(p, top.name, bbox)


def size_px(bbox: kdb.DBox) -> tuple[int, int]:
    """Picture size for a cell of this box with the margin around it: WIDTH wide, or MAX_HEIGHT high if taller."""
    m = MARGIN * max(bbox.width(), bbox.height())
    w_um, h_um = bbox.width() + 2 * m, bbox.height() + 3 * m   # one more margin below, for the ruler
    w, h = WIDTH, round(WIDTH * h_um / w_um)
    if h > MAX_HEIGHT:
        w, h = round(MAX_HEIGHT * w_um / h_um), MAX_HEIGHT
    return max(w, 1), max(h, 1)


def draw(src: Source, out: Path, lyp: Path) -> Path:
    """Draw one cell to out (a PNG file)."""
    view = klay.LayoutView()
    for key, value in (("background-color", "#000000"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-font", "2"), ("text-color", "#ffffff"), ("bitmap-oversampling", "2")):
        view.set_config(key, value)
    view.load_layout(str(src.path), False)
    view.load_layer_props(str(lyp), -1, True)
    view.max_hier()

    b = src.bbox
    m = MARGIN * max(b.width(), b.height())
    # labels in a size taken from the cell (text-font 2, a stroke font, scales with the layout)
    view.set_config("default-text-size", f"{max(b.width(), b.height()) / 40:.4f}")
    y_ruler = b.bottom - 1.2 * m
    ruler = klay.Annotation()
    ruler.p1 = kdb.DPoint(b.left, y_ruler)
    ruler.p2 = kdb.DPoint(b.right, y_ruler)
    ruler.style = klay.Annotation.StyleArrowBoth
    ruler.outline = klay.Annotation.OutlineDiag
    ruler.fmt = "$(sprintf('%.2f um', abs(X)))"
    view.insert_annotation(ruler)

    w, h = size_px(b)
    # the shown area: the cell plus margins, widened to the picture's aspect ratio
    area = kdb.DBox(b.left - m, b.bottom - 2 * m, b.right + m, b.top + m)
    if area.width() / area.height() < w / h:
        area = area.enlarged(kdb.DVector((area.height() * w / h - area.width()) / 2, 0))
    else:
        area = area.enlarged(kdb.DVector(0, (area.width() * h / w - area.height()) / 2))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".part")
    gds = src.path if not src.path.is_absolute() else Path(src.path.name)   # no machine paths in a committed file
    try:
        view.save_image_with_options(str(tmp), w, h, 0, 2, 0, area, False)
        label_png(tmp, {
            "Title": f"{src.cell}: layout, every hierarchy level",
            "Software": f"arnside.picture, klayout {getattr(kdb, '__version__', '(version unknown)')}",
            "Comment": f"Generated by `python3 -m arnside.picture` from {gds.as_posix()} (top cell {src.cell}), "
                       f"layer colours from $PDK_ROOT/{LYP.as_posix()}. Do not edit; rebuild with `make pictures`.",
        })
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    return out


def label_png(path: Path, text: dict[str, str]) -> None:
    """Insert tEXt chunks (Latin-1 key and value) after the PNG's IHDR chunk, so the file says what made it."""
    data = path.read_bytes()
    if not data.startswith(PNG_SIGNATURE):
        raise PictureError(f"{path}: klayout wrote no PNG")
    ihdr_end = len(PNG_SIGNATURE) + 8 + struct.unpack(">I", data[8:12])[0] + 4
    chunks = b""
    for key, value in text.items():
        body = b"tEXt" + key.encode("latin-1") + b"\0" + value.encode("latin-1", "replace")
        chunks += struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)
    path.write_bytes(data[:ihdr_end] + chunks + data[ihdr_end:])


def pictures(outdir: str | os.PathLike, gds: list[str]) -> list[Path]:
    """Check every input, then draw each; raises PictureError listing every bad input."""
    if not gds:
        raise PictureError("no GDS file given")
    errors: list[str] = []
    sources: list[Source] = []
    for g in gds:
        try:
            sources.append(inspect(g))
        except PictureError as e:
            errors.append(str(e))
    seen: dict[str, Path] = {}
    for s in sources:
        if s.cell in seen:
            errors.append(f"{s.path}: top cell {s.cell} is also the top cell of {seen[s.cell]}; "
                          f"both would be drawn to {s.cell}.png")
        seen.setdefault(s.cell, s.path)
    if errors:
        raise PictureError("\n".join(errors))
    lyp = layer_properties()
    return [draw(s, Path(outdir) / f"{s.cell}.png", lyp) for s in sources]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m arnside.picture",
                                 description="PNG picture of the top cell of each GDS file, in the kit's colours.")
    ap.add_argument("outdir", help="folder for the pictures (made if missing)")
    ap.add_argument("gds", nargs="+", help="GDS files, each with exactly one top cell")
    a = ap.parse_args(argv)
    try:
        done = pictures(a.outdir, a.gds)
    except PictureError as e:
        for line in str(e).splitlines():
            print(f"arnside.picture: {line}", file=sys.stderr)
        return 1
    for p in done:
        print(f"arnside.picture: wrote {p} ({p.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
