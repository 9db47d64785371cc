"""The drawn core as doc/layout.png, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "dawlet_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {1, 5, 8, 10, 30, 31, 36, 50, 67, 126, 134}      # Activ, GatPoly, NWell, MIM, metals
SIZE = 900


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} not found: run layout/core.py first")
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "true")
    lv.load_layout(GDS, True)
    lv.load_layer_props(LYP)
    it = lv.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = lp.source_layer in SHOWN and lp.source_datatype in (0, 25)
        lv.set_layer_properties(it, lp)
        it.next()
    lv.max_hier()
    lv.zoom_fit()
    bb = lv.active_cellview().cell.dbbox()
    w = SIZE
    h = int(round(SIZE * bb.height() / bb.width()))
    lv.save_image(PNG, w, h)
    print(f"{PNG}: {os.path.getsize(PNG) / 1024:.0f} kB, {bb.width():.1f} x {bb.height():.1f} um")


main()
