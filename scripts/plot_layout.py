#!/usr/bin/env python3
"""Plot the drawn dividers layout; makes doc/layout.png from build/layout/dividers.gds."""

import argparse
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer and datatype to fill colour, bottom up
LAYERS = {
    (65, 20): ("diff", 0x3a9a3a),
    (66, 20): ("poly", 0xc03030),
    (67, 20): ("li", 0x9090ff),
    (68, 20): ("met1", 0x3050e0),
    (69, 20): ("met2", 0xc8b400),
    (70, 20): ("met3", 0x00a0a0),
    (89, 44): ("capm", 0x707070),
    (71, 20): ("met4", 0xa020a0),
    (72, 20): ("met5", 0xff8000),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/layout/dividers.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/layout.png"))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # Load the layout with every level of the hierarchy shown
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # Keep the drawn layers only, each in its own colour
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if key in LAYERS:
            props.fill_color = props.frame_color = LAYERS[key][1]
            props.dither_pattern = 5
        view.set_layer_properties(layer, props)
        layer.next()

    # Size the image to the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(100, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
