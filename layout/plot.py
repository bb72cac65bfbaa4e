"""Render a GDS to a small PNG with KLayout, one colour per layer."""
import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYERS = (
    ("nwell", "64/20", 0xb0c8f0),
    ("diff", "65/20", 0x30a030),
    ("tap", "65/44", 0x30a030),
    ("poly", "66/20", 0xc03030),
    ("li", "67/20", 0xa050c0),
    ("met1", "68/20", 0x4080ff),
    ("met2", "69/20", 0xe0a020),
    ("met3", "70/20", 0x20b0b0),
    ("capm", "89/44", 0xc04080),
    ("met4", "71/20", 0x707070),
)


def render(gds, png, width):
    if not os.path.isfile(gds):
        raise SystemExit(f"no layout at {gds}")
    layout = db.Layout()
    layout.read(gds)
    bbox = layout.top_cell().dbbox()
    if bbox.empty() or bbox.width() <= 0:
        raise SystemExit(f"{gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, source, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    height = max(1, round(width * bbox.height() / bbox.width()))
    view.zoom_box(bbox.enlarged(0.02 * bbox.width(), 0.02 * bbox.width()))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
