"""PNG picture of a GDS top cell, drawn by KLayout without a display."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

from .tech import LAYERS

# name, colour, dither pattern (1 hollow, 3 sparse dots, 5 and 7 left hatching, 9 and 11 right
# hatching, 13 cross hatching), frame width
STYLES = [
    ("nwell", 0x8c6d1f, 1, 2),
    ("diff", 0x2ca02c, 7, 1),
    ("tap", 0xff7f0e, 11, 1),
    ("poly", 0xd62728, 9, 1),
    ("li", 0x9467bd, 3, 1),
    ("met1", 0x1f77b4, 5, 1),
    ("met2", 0xe377c2, 13, 1),
    ("met3", 0x17becf, 1, 2),
]
LABELS = ["li_label", "met1_label", "met2_label", "met3_label"]
TEXT_COLOUR = 0x000000


class PictureError(Exception):
    pass


def layer_source(name):
    number, datatype = LAYERS[name]
    return f"{number}/{datatype}@1"


def draw(gds, png, width, height, cell=None):
    if width < 1 or height < 1:
        raise PictureError(f"width and height must be positive, not {width} x {height}")
    if not Path(gds).is_file():
        raise PictureError(f"no GDS at {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds}: {error}") from None

    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PictureError(f"{gds} has {len(tops)} top cells; name one")
        cell = tops[0].name
    elif not layout.has_cell(cell):
        raise PictureError(f"{gds} has no cell {cell}")
    if layout.cell(cell).bbox().empty():
        raise PictureError(f"{cell} in {gds} is empty")

    view = klay.LayoutView()
    for key, value in [
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("text-visible", "true"),
        ("text-lazy-rendering", "false"),
        ("text-color", f"#{TEXT_COLOUR:06x}"),
        ("default-font-size", "2"),
        ("bitmap-oversampling", "1"),
    ]:
        view.set_config(key, value)

    index = view.show_layout(layout, False)
    view.cellview(index).set_cell_name(cell)
    view.clear_layers()

    # drawn layers, then labels
    for name, colour, dither, frame_width in STYLES:
        props = klay.LayerPropertiesNode()
        props.source = layer_source(name)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.width = frame_width
        view.insert_layer(view.end_layers(), props)
    for name in LABELS:
        props = klay.LayerPropertiesNode()
        props.source = layer_source(name)
        props.name = name
        props.frame_color = TEXT_COLOUR
        props.fill_color = TEXT_COLOUR
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    try:
        view.save_image_with_options(str(png), width, height, 1, 1, 0, kdb.DBox(), False)
    except RuntimeError as error:
        raise PictureError(f"cannot write {png}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lubeloop.layout.picture")
    parser.add_argument("gds")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=800)
    args = parser.parse_args(argv)

    try:
        draw(args.gds, args.out, args.width, args.height, args.cell)
    except PictureError as error:
        print(f"lubeloop.layout.picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
