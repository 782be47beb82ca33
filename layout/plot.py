"""Draws doc/xo_tia_layout.png from build/layout/xo_tia.gds, the GDS that layout/xo_tia.tcl writes."""
import os
import sys

import klayout.lay as lay

GDS = "build/layout/xo_tia.gds"
PNG = "doc/xo_tia_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2, 2)
    height = round(width * box.height() / box.width())
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    gds, png = sys.argv[1:3] if len(sys.argv) == 3 else (GDS, PNG)
    plot(gds, png)
    print(f"{png} written, {os.path.getsize(png) // 1024} kB")
