# Floorplan image of a drawn block

import argparse
import math
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Drawn layers with their fill colour and KLayout dither pattern
PALETTE = [
    ("nwell", (64, 20), 0xc8b560, 5),
    ("diff", (65, 20), 0x2e9e3e, 9),
    ("poly", (66, 20), 0xd62728, 0),
    ("li", (67, 20), 0x8c5bb8, 13),
    ("met1", (68, 20), 0x1f77b4, 5),
    ("met2", (69, 20), 0xe07b00, 9),
    ("met3", (70, 20), 0x11a8bb, 5),
    ("met4", (71, 20), 0x9c9c14, 9),
    ("capm", (89, 44), 0xd45fae, 1),
]
LABEL_LAYERS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
LABEL_COLOUR = 0x000000
OUTLINE_COLOUR = "#000000"

# Cells that are outlined and named where they are placed
BLOCKS = ("carry_detector", "summing_amp", "summing_array")

MARGIN = 0.03
BAR_GAP = 0.04
BAR_STEPS = (1, 2, 5)


class ImageError(Exception):
    pass


def add_comment(path, comment):
    # Name the generator in a text chunk after the PNG header
    data = path.read_bytes()
    header_end = 8 + 8 + 13 + 4
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ImageError(f"{path} is not a PNG")
    body = b"tEXt" + b"Comment\x00" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def layer_node(name, source, colour, dither, top_only=False):
    node = lay.LayerPropertiesNode()
    node.name = name
    node.source = source
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.width = 1
    if top_only:
        node.upper_hier_level = 1
    return node


def bar_length(span):
    # Pick the longest 1, 2 or 5 step that fits a fifth of the span
    target = span / 5
    decade = 10 ** math.floor(math.log10(target))
    return max(step * decade for step in BAR_STEPS if step * decade <= target)


def placed_blocks(top):
    blocks = []
    for instance in top.each_inst():
        name = instance.cell.name
        if name in BLOCKS:
            blocks.append((name, instance.dbbox()))
    return sorted(blocks, key=lambda block: (block[1].bottom, block[1].left, block[0]))


def outline_blocks(view, top):
    placed = placed_blocks(top)
    for name, box in placed:
        outline = lay.Annotation()
        outline.p1 = box.p1
        outline.p2 = box.p2
        outline.outline = lay.Annotation.OutlineBox
        outline.style = lay.Annotation.StyleLine
        outline.fmt = name
        outline.fmt_x = ""
        outline.fmt_y = ""
        outline.main_position = lay.Annotation.PositionP2
        outline.main_xalign = lay.Annotation.AlignRight
        outline.main_yalign = lay.Annotation.AlignTop
        view.insert_annotation(outline)
        print(f"floorplan: {name} at ({box.left:.2f}, {box.bottom:.2f}; {box.right:.2f}, {box.top:.2f}) um")
    return placed


def scale_bar(view, extent):
    # Place the bar under the layout's left edge and return the lowest point it needs
    length = bar_length(extent.width())
    y = extent.bottom - BAR_GAP * max(extent.width(), extent.height())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(extent.left, y)
    ruler.p2 = db.DPoint(extent.left + length, y)
    ruler.style = lay.Annotation.StyleRuler
    ruler.outline = lay.Annotation.OutlineDiag
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)
    return db.DPoint(extent.left, y - BAR_GAP * max(extent.width(), extent.height()))


def draw(gds, output, width):
    if not gds.is_file():
        raise ImageError(f"no GDS at {gds}")
    view = lay.LayoutView()
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise ImageError(f"{gds} can't be read: {error}") from None
    layout = view.cellview(0).layout()
    if len(layout.top_cells()) != 1:
        raise ImageError(f"{gds} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    if top.bbox().empty():
        raise ImageError(f"{gds}: {top.name} is empty")

    # Show every level in the palette, and the labels of the top cell's ports
    view.max_hier()
    view.clear_layers()
    for name, (layer, datatype), colour, dither in PALETTE:
        view.insert_layer(view.end_layers(), layer_node(name, f"{layer}/{datatype}@1", colour, dither))
    for layer, datatype in LABEL_LAYERS:
        view.insert_layer(view.end_layers(),
                          layer_node(f"label {layer}/{datatype}", f"{layer}/{datatype}@1", LABEL_COLOUR, 1, top_only=True))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("ruler-color", OUTLINE_COLOUR)
    view.set_config("ruler-halo", "false")

    # Outline the blocks, add the scale bar and frame all of it
    if not outline_blocks(view, top):
        print(f"floorplan: {top.name} places none of {', '.join(BLOCKS)}")
    extent = top.dbbox()
    framed = extent + scale_bar(view, extent)
    framed = framed.enlarged(MARGIN * framed.width(), MARGIN * framed.height())
    height = max(1, round(width * framed.height() / framed.width()))
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(output), width, height, 0, 1, 0, framed, False)
    if not output.is_file():
        raise ImageError(f"KLayout wrote no image to {output}")
    add_comment(output, f"Generated by layout/floorplan_image.py from {gds}, {width} px wide")
    print(f"floorplan: wrote {output}, {width} by {height} px, {output.stat().st_size // 1024} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS layout with its blocks outlined.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels (default 1200)")
    arguments = parser.parse_args(argv)
    if arguments.width < 100:
        parser.error("--width must be at least 100 pixels")
    try:
        draw(arguments.gds, arguments.output, arguments.width)
    except ImageError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        arguments.output.unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
