#!/usr/bin/env python3
"""Picture of the routed delay line for the reference manual, rendered with KLayout."""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as error:
    sys.exit(f"picture: this python has no KLayout module with a layout view ({error})")

ROOT = Path(__file__).resolve().parents[1]
SOFTWARE = "block/picture.py"
TOP_CELL = "delay_line"
MAX_PNG_BYTES = 400_000

WIDTH = 2400
OVERSAMPLING = 2
MARGIN_UM = 0.4
BACKGROUND = "#ffffff"
GDS_HEADER = b"\x00\x06\x00\x02"

# drawn in this order, each over the ones before it
LAYERS = (
    ("nwell", 64, 20, "#deeddb", "fill"),
    ("diff", 65, 20, "#f2dcb6", "fill"),
    ("poly", 66, 20, "#f3c4c4", "fill"),
    ("li1", 67, 20, "#ddd3ee", "fill"),
    ("cell outline", 235, 4, "#8c8c8c", "frame"),
    ("met1", 68, 20, "#2050d0", "fill"),
    ("met2", 69, 20, "#d03030", "fill"),
    ("met3", 70, 20, "#10a040", "fill"),
)
LEGEND = "met1 blue, met2 red, met3 green, cell outlines grey, nwell, diff, poly and li1 faint"


class PictureError(Exception):
    pass


def load(gds):
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    try:
        with gds.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise PictureError(f"cannot read {gds}: {error.strerror}") from error
    if header != GDS_HEADER:
        raise PictureError(f"{gds} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from error

    tops = layout.top_cells()
    names = ", ".join(sorted(cell.name for cell in tops)) or "none"
    if len(tops) != 1 or tops[0].name != TOP_CELL:
        raise PictureError(f"{gds} must have exactly one top cell, {TOP_CELL}, and has {len(tops)} ({names})")
    return layout, tops[0]


def colour(text):
    return int(text.lstrip("#"), 16)


def render(layout, top):
    if top.bbox().empty():
        raise PictureError(f"the render is empty, because {TOP_CELL} holds no shapes")

    # a tall block is turned a quarter clockwise, so its column reads from row 0 on the left
    if top.bbox().height() > top.bbox().width():
        top.transform(db.Trans(db.Trans.R270))
    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height = max(1, round(WIDTH * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("drawing-workers", "1")
    view.show_layout(layout, False)
    view.clear_layers()
    for name, number, datatype, shade, style in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour(shade)
        node.frame_color = colour(shade)
        node.dither_pattern = 1 if style == "frame" else 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    pixels = view.get_pixels_with_options(WIDTH, height, 1, OVERSAMPLING, 0, box)
    blank = lay.PixelBuffer(WIDTH, height)
    blank.fill(0xFF000000 | colour(BACKGROUND))
    if pixels == blank:
        shown = ", ".join(f"{number}/{datatype}" for _, number, datatype, _, _ in LAYERS)
        raise PictureError(f"the render is empty, because {TOP_CELL} has no shapes on {shown}")
    return pixels.to_png_data(), WIDTH, height


def text_chunk(keyword, text):
    body = keyword.encode("latin-1") + b"\0" + text.encode("latin-1", "replace")
    return struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))


def with_text(png, texts):
    # the text goes right after IHDR, which is 13 bytes of data and so ends at byte 33
    if png[12:16] != b"IHDR":
        raise PictureError("KLayout wrote a PNG without IHDR first")
    return png[:33] + b"".join(text_chunk(keyword, text) for keyword, text in texts) + png[33:]


def shown_path(path):
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def write(out, data):
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    try:
        partial.write_bytes(data)
        os.replace(partial, out)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise PictureError(f"cannot write {out}: {error.strerror}") from error


def picture(gds, out):
    layout, top = load(gds)
    png, width, height = render(layout, top)
    png = with_text(png, [
        ("Software", f"{SOFTWARE} with KLayout {db.__version__}"),
        ("Comment", f"rendered from {shown_path(gds)}, top cell {TOP_CELL}"),
        ("Description", LEGEND),
    ])
    if len(png) > MAX_PNG_BYTES:
        raise PictureError(f"the PNG would be {len(png)} bytes, over the bound of {MAX_PNG_BYTES}")
    write(out, png)
    return len(png), width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "block" / "delay_line.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "block_delay_line.png"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        size, width, height = picture(Path(arguments.gds), out)
    except PictureError as error:
        print(f"picture: {error}, so {shown_path(out)} was not written", file=sys.stderr)
        return 1
    print(f"wrote {shown_path(out)} ({size} bytes, {width} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
