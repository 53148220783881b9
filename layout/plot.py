"""Layout picture of a drawn cell"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom first: GDS layer, datatype, fill, pattern
# Pattern 0 is solid, 1 hollow, 5 a light hatch.
LAYERS = [
    ("nwell", 64, 20, "#c8e6a0", 1),
    ("diff", 65, 20, "#2fa84f", 0),
    ("tap", 65, 44, "#8fd18f", 0),
    ("poly", 66, 20, "#e02020", 0),
    ("licon", 66, 44, "#202020", 0),
    ("li", 67, 20, "#9b6ee8", 5),
    ("mcon", 67, 44, "#404040", 0),
    ("met1", 68, 20, "#3a78e0", 5),
    ("via", 68, 44, "#101010", 0),
    ("met2", 69, 20, "#e040b0", 5),
    ("via2", 69, 44, "#101010", 0),
    ("met3", 70, 20, "#20a0a0", 5),
    ("capm", 89, 44, "#f0c000", 5),
    ("via3", 70, 44, "#101010", 0),
    ("met4", 71, 20, "#e08020", 5),
    ("met1 label", 68, 5, "#000000", 1),
    ("met2 label", 69, 5, "#000000", 1),
    ("met4 label", 71, 5, "#000000", 1),
]

# Layers of a routed block, without the cells' inner detail
ROUTED_LAYERS = [
    ("diff", 65, 20, "#d8ead8", 0),
    ("met1", 68, 20, "#7fa8ec", 0),
    ("met2", 69, 20, "#e070c0", 0),
    ("met3", 70, 20, "#20a0a0", 0),
    ("met4", 71, 20, "#e08020", 0),
    ("met5", 72, 20, "#808080", 1),
]

WIDTH_PIXELS = 1000
MARGIN_UM = 0.6


def report(message):
    print(f"plot: {message}", file=sys.stderr, flush=True)


def scale_length(width_um):
    """Pick a round scale bar near a fifth of the cell's width."""
    for length in (0.5, 1, 2, 5, 10, 20, 50, 100):
        if length >= width_um / 5:
            return length
    return 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="top cell name, such as retimer")
    parser.add_argument("gds", help="layout, such as build/layout/retimer.gds")
    parser.add_argument("png", help="picture to write, such as doc/img/retimer_layout.png")
    parser.add_argument("--routed", action="store_true",
                        help="draw the diffusion, local interconnect and metals of a routed block")
    args = parser.parse_args()
    layers = ROUTED_LAYERS if args.routed else LAYERS

    # Read the layout
    report(f"reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.set_config("text-color", "#000000")
    view.set_config("ruler-color", "#000000")
    view.load_layout(args.gds, False)
    layout = view.active_cellview().layout()
    cell = layout.cell(args.cell)
    if cell is None:
        sys.exit(f"plot: no cell {args.cell} in {args.gds}")
    view.active_cellview().cell = cell

    # Colour the layers
    view.clear_layers()
    for name, layer, datatype, colour, pattern in layers:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.transparent = pattern != 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Add a scale bar under the cell
    box = cell.dbbox()
    margin = max(MARGIN_UM, box.width() / 50)
    length = scale_length(box.width())
    left = box.left
    bottom = box.bottom - margin / 2
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(left, bottom)
    ruler.p2 = db.DPoint(left + length, bottom)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{length:g} um"
    view.insert_annotation(ruler)

    # Render the picture
    target = box.enlarged(margin, margin)
    height_pixels = int(WIDTH_PIXELS * target.height() / target.width())
    report(f"rendering {args.cell}, {box.width():.2f} x {box.height():.2f} um")
    view.save_image_with_options(args.png, WIDTH_PIXELS, height_pixels, 0, 1, 0,
                                 target, False)
    size = os.path.getsize(args.png)
    report(f"wrote {args.png}, {size / 1000:.0f} kB")


if __name__ == "__main__":
    main()
