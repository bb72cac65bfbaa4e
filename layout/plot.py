"""Render a GDS to a small PNG with KLayout's layer colours."""
import argparse
import os

import klayout.lay as lay

LAYERS = {
    "nwell": ("64/20", "#3060c0", 2),
    "diff": ("65/20", "#30a030", 1),
    "tap": ("65/44", "#30a030", 1),
    "poly": ("66/20", "#c03030", 1),
    "li": ("67/20", "#a050c0", 1),
    "met1": ("68/20", "#4080ff", 1),
    "met2": ("69/20", "#e0a020", 1),
    "met3": ("70/20", "#20b0b0", 1),
    "capm": ("89/44", "#c04080", 1),
    "met4": ("71/20", "#808080", 1),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        raise SystemExit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for name, (source, colour, dither) in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = source
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
