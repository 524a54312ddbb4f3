#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py   PNG of a routed GDS, drawn by KLayout in batch
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.lay as lay

# Fins, gates, local interconnect and the cells' M1 bury the routing at this
# scale, so only the routing layers (V1 and M2 up) are drawn, filled solid.
SHOWN = re.compile(r"\b(M[2-9]|V[1-9])\s+drawing\b")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a GDS into a PNG with the platform's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--layers", type=Path, required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    for path in (options.gds, options.layers):
        if not path.is_file():
            print(f"plot_layout: no file {path}", file=sys.stderr)
            return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(options.layers))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = bool(SHOWN.search(node.name))
        node.dither_pattern = 0
        layers.next()

    view.zoom_fit()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.out), options.size, options.size)
    print(f"wrote {options.out} ({options.out.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
