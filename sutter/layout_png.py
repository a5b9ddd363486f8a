# ---------------------------------------------------------------------------
# layout_png.py   PNG of a drawn block from its GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def render(cell, folder="build/gds", out_folder="doc", gds=None, size=(WIDTH, HEIGHT)):
    view = lay.LayoutView()
    view.load_layout(gds or os.path.join(folder, f"{cell}.gds"))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(os.path.join(out_folder, f"layout_{cell}.png"), *size)


if __name__ == "__main__":
    # --gds PATH CELL draws one GDS from elsewhere, such as the flow's routed
    # block, smaller because its routing fills every pixel
    if sys.argv[1:2] == ["--gds"]:
        render(sys.argv[3], gds=sys.argv[2], size=(500, 500))
    else:
        for name in sys.argv[1:]:
            render(name)
