#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # plain white background, as for a datasheet figure
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
