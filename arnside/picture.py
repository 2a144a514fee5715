# ==============================================================================
# picture.py
# PNG pictures of layouts for the datasheets.
# ==============================================================================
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

from arnside import tech
from arnside.draw.common import ReadError, klayout_reason, read_gds

# -- Settings ------------------------------------------------------------------

LYP           = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH         = 800                    # px
MAX_HEIGHT    = 1200                   # px, reached by cells much taller than wide
MARGIN        = 0.06                   # of the cell's larger side, room for the ruler
GDS_HEADER    = b"\x00\x06\x00\x02"    # HEADER record, 6 bytes, 2-byte integer data
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

VIEW_CONFIG = (
    ("background-color",    "#000000"),
    ("grid-visible",        "false"),
    ("text-visible",        "true"),
    ("text-font",           "2"),
    ("text-color",          "#ffffff"),
    ("bitmap-oversampling", "2"),
)


class PictureError(Exception):
    """An input or output that cannot be drawn, named in the message."""


@dataclass(frozen=True)
class Source:
    path: Path
    cell: str
    bbox: kdb.DBox   # um


# -- Checks --------------------------------------------------------------------

def layer_properties() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError(f"PDK_ROOT is not set, so the kit's layer properties ($PDK_ROOT/{LYP.as_posix()}), "
                           f"which give the layers their colours, cannot be found")
    lyp = Path(root) / LYP
    if not lyp.is_file():
        raise PictureError(f"no layer properties file at $PDK_ROOT/{LYP.as_posix()} (PDK_ROOT={root})")
    return lyp


def inspect(path: str | os.PathLike) -> Source:
    """The only top cell of one GDS file; raises PictureError naming the file."""
    file = Path(path)

    # file and header
    if not file.exists():
        raise PictureError(f"{file}: no such file")
    if not file.is_file():
        raise PictureError(f"{file}: not a regular file")
    with open(file, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if len(head) < len(GDS_HEADER):
        raise PictureError(f"{file}: not a GDSII file (only {len(head)} bytes)")
    if head != GDS_HEADER:
        raise PictureError(f"{file}: not a GDSII file (it does not begin with a GDSII HEADER record, "
                           f"first bytes {head.hex(' ')})")

    # whole library
    try:
        layout = read_gds(file)
    except ReadError as error:
        raise PictureError(f"{file}: garbled or truncated GDSII ({error})") from None

    # one top cell
    tops = layout.top_cells()
    if not tops:
        raise PictureError(f"{file}: no top cell (the library holds no cell)")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise PictureError(f"{file}: {len(tops)} top cells ({names}), but a picture needs exactly one")
    top = tops[0]

    # The picture is named after the top cell, so a name such as '../../x' would put it outside the folder.
    try:
        tech.require_name("top cell", top.name)
    except tech.RuleError as error:
        raise PictureError(f"{file}: {error}") from None

    # area to draw
    bbox = top.dbbox()
    if bbox.empty() or bbox.width() <= 0 or bbox.height() <= 0:
        raise PictureError(f"{file}: top cell {top.name} has no area to draw")
    return Source(file, top.name, bbox)


def check_folder(folder: Path) -> None:
    """Raise PictureError when pictures cannot be written into folder, made later if missing."""
    existing = next((path for path in (folder, *folder.parents) if path.exists() or path.is_symlink()), None)
    if existing is None:
        return   # make_folder reports it

    # folder itself
    if existing == folder:
        if not folder.is_dir():
            raise PictureError(f"output folder {folder} {not_folder(folder)}")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise PictureError(f"output folder {folder} is not writable (no write permission)")
        return

    # nearest existing parent
    if not existing.is_dir():
        raise PictureError(f"output folder {folder} cannot be made because {existing} {not_folder(existing)}")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise PictureError(f"output folder {folder} cannot be made because {existing} is not writable "
                           f"(no write permission)")


def not_folder(path: Path) -> str:
    return "is a file, not a folder" if path.is_file() else "is not a folder"


def make_folder(folder: Path) -> None:
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PictureError(f"output folder {folder} cannot be made ({error.strerror})") from None


# -- Drawing -------------------------------------------------------------------

def size_px(bbox: kdb.DBox) -> tuple[int, int]:
    """Picture size for a cell of this box with the margin around it: WIDTH wide, or MAX_HEIGHT high if taller."""
    margin = MARGIN * max(bbox.width(), bbox.height())
    width_um, height_um = bbox.width() + 2 * margin, bbox.height() + 3 * margin   # one more margin for the ruler
    width, height = WIDTH, round(WIDTH * height_um / width_um)
    if height > MAX_HEIGHT:
        width, height = round(MAX_HEIGHT * width_um / height_um), MAX_HEIGHT
    return max(width, 1), max(height, 1)


def draw(source: Source, folder: Path, lyp: Path) -> Path:
    """Draw one cell to folder/<cell>.png."""
    out = folder / f"{source.cell}.png"
    if out.resolve().parent != folder.resolve():
        raise PictureError(f"{source.path}: the picture of top cell {source.cell!r} would be written to {out}, "
                           f"outside the output folder {folder}")

    # view
    view = klay.LayoutView()
    for key, value in VIEW_CONFIG:
        view.set_config(key, value)
    view.load_layout(str(source.path), False)
    view.load_layer_props(str(lyp), -1, True)
    view.max_hier()

    # labels and ruler
    box = source.bbox
    margin = MARGIN * max(box.width(), box.height())
    # text-font 2 is a stroke font, so the label size is given in um of the layout
    view.set_config("default-text-size", f"{max(box.width(), box.height()) / 40:.4f}")
    ruler_y = box.bottom - 1.2 * margin
    ruler = klay.Annotation()
    ruler.p1 = kdb.DPoint(box.left, ruler_y)
    ruler.p2 = kdb.DPoint(box.right, ruler_y)
    ruler.style = klay.Annotation.StyleArrowBoth
    ruler.outline = klay.Annotation.OutlineDiag
    ruler.fmt = "$(sprintf('%.2f um', abs(X)))"
    view.insert_annotation(ruler)

    # shown area, at the picture's aspect ratio
    width, height = size_px(box)
    area = kdb.DBox(box.left - margin, box.bottom - 2 * margin, box.right + margin, box.top + margin)
    if area.width() / area.height() < width / height:
        area = area.enlarged(kdb.DVector((area.height() * width / height - area.width()) / 2, 0))
    else:
        area = area.enlarged(kdb.DVector(0, (area.width() * height / width - area.height()) / 2))

    # PNG, written whole or not at all
    part = out.with_name(out.name + ".part")
    gds = source.path if not source.path.is_absolute() else Path(source.path.name)   # no machine paths
    try:
        view.save_image_with_options(str(part), width, height, 0, 2, 0, area, False)
        label_png(part, {
            "Title": f"{source.cell}: layout, every hierarchy level",
            "Software": f"arnside.picture, klayout {getattr(kdb, '__version__', '(version unknown)')}",
            "Comment": f"Generated by `python3 -m arnside.picture` from {gds.as_posix()} (top cell {source.cell}), "
                       f"layer colours from $PDK_ROOT/{LYP.as_posix()}. Do not edit; rebuild with `make pictures`.",
        })
        os.replace(part, out)
    except OSError as error:
        raise PictureError(f"{out}: cannot write the picture ({error.strerror})") from None
    except RuntimeError as error:
        raise PictureError(f"{out}: cannot write the picture ({klayout_reason(error)})") from None
    finally:
        if part.is_file():
            part.unlink()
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


# -- Command line --------------------------------------------------------------

def pictures(outdir: str | os.PathLike, gds: list[str]) -> list[Path]:
    """Check every input and the output folder, then draw each; PictureError lists every fault."""
    if not gds:
        raise PictureError("no GDS file given")
    errors: list[str] = []
    sources: list[Source] = []

    # inputs
    for name in gds:
        try:
            sources.append(inspect(name))
        except PictureError as error:
            errors.append(str(error))

    # one picture per cell name
    seen: dict[str, Path] = {}
    for source in sources:
        if source.cell in seen:
            errors.append(f"{source.path}: top cell {source.cell} is also the top cell of {seen[source.cell]}, "
                          f"so both would be drawn to {source.cell}.png")
        seen.setdefault(source.cell, source.path)

    # output folder
    folder = Path(outdir)
    try:
        check_folder(folder)
    except PictureError as error:
        errors.append(str(error))
    if errors:
        raise PictureError("\n".join(errors))

    # pictures
    lyp = layer_properties()
    make_folder(folder)
    return [draw(source, folder, lyp) for source in sources]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m arnside.picture",
        description="PNG picture of the top cell of each GDS file, in the kit's colours.",
        epilog="Exit status 0 when every picture is written, 1 when an input or the output folder is refused "
               "or a picture cannot be written.")
    parser.add_argument("outdir", help="folder for the pictures, made if missing (make pictures uses doc/img)")
    parser.add_argument("gds", nargs="+", help="GDS files, each with exactly one top cell")
    args = parser.parse_args(argv)

    try:
        done = pictures(args.outdir, args.gds)
    except PictureError as error:
        for line in str(error).splitlines():
            print(f"arnside.picture: {line}", file=sys.stderr)
        return 1

    for path in done:
        print(f"arnside.picture: wrote {path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
