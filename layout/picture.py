"""Writes a small PNG of a drawn block with the kit's layer colours (run by KLayout's Python)."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width="360"):
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, int(width), round(int(width) * box.height() / box.width()))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
