"""Render a GDS cell to a small PNG with the kit's layer colours (KLayout)."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, cell, png, width, height, layers):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell {cell}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    default_layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    parser.add_argument("--layers", default=default_layers)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: no file {args.gds}", file=sys.stderr)
        return 1
    try:
        render(args.gds, args.cell, args.png, args.width, args.height, args.layers)
    except (ValueError, RuntimeError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
