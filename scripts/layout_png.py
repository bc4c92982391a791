"""Draw a PNG picture of a GDS file's top cell with KLayout, for the datasheet."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
MARGIN = 0.02

# GDS files open with a 6-byte HEADER record
GDS_HEADER = bytes.fromhex("00060002")

# KLayout's stock stipples
SOLID = 0
HOLLOW = 1
DOTTED = 2
HATCHED = 4

# sky130 GDS layers, lowest first; later entries are drawn over earlier ones.
# Metal 3 and metal 4 are drawn hollow so that the MIM units and the metal 2 shield show
# through the top plates.
LAYERS = (
    (65, 20, "diffusion", 0x2e8b2e, SOLID),
    (65, 44, "tap", 0x6b8e23, SOLID),
    (66, 20, "poly", 0xd0302b, HATCHED),
    (68, 20, "metal 1", 0x3a63c4, SOLID),
    (69, 20, "metal 2", 0xb9a9e0, DOTTED),
    (70, 20, "metal 3", 0xe08a2c, HOLLOW),
    (89, 44, "MIM capm", 0xe8c27a, SOLID),
    (71, 20, "metal 4", 0x1f9e96, HOLLOW),
)


def fail(message):
    sys.exit(f"layout_png: {message}")


def read_top_cell(gds, cell_name):
    if not gds.is_file():
        fail(f"no GDS file at {gds}")
    try:
        with gds.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        fail(f"cannot open {gds}: {error}")
    if header != GDS_HEADER:
        fail(f"{gds} is not a GDS file: it does not open with a HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"{gds} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        fail(f"{gds} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"{gds} has several top cells ({names}); pick one with --cell")
    return layout, tops[0]


def draw(layout, cell, png, width):
    box = cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"top cell {cell.name} has no shapes")
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    for name, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                        ("text-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(name, value)
    index = view.show_layout(layout, False)
    view.cellview(index).cell = cell
    view.max_hier()
    view.clear_layers()

    for layer, datatype, name, color, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)

    view.save_image_with_options(str(png), width, height, 0, 2, 0, box, False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw when the file has several top cells")
    parser.add_argument("--width", type=int, default=WIDTH, help="image width in pixels")
    args = parser.parse_args()

    layout, cell = read_top_cell(args.gds, args.cell)
    args.png.parent.mkdir(parents=True, exist_ok=True)
    draw(layout, cell, args.png, args.width)
    if not args.png.is_file():
        fail(f"KLayout wrote no image to {args.png}")


if __name__ == "__main__":
    main()
