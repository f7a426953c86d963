"""Draw doc/vco_core_layout.png from the built GDS, with the kit's layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE doc/layout.py
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/vco_core.gds"
OUT = "doc/vco_core_layout.png"
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "sg13g2.lyp")


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.isfile(COLOURS):
        view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(OUT, 600, 900)
    layout = db.Layout()
    layout.read(GDS)
    box = layout.top_cell().dbbox()
    print(f"{OUT}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
