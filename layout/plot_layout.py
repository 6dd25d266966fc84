"""Render a drawn block's GDS to a small PNG for the datasheet, with the kit's layer colours.

Usage: python plot_layout.py IN.gds OUT.png [WIDTH_PX]
Made doc/layout_botla_lna.png from build/layout/botla_lna.gds (`make layout`), 900 px wide, and
doc/layout_botla_injsw.png from build/layout/botla_injsw.gds, 500 px wide, and
doc/layout_botla_comp.png from build/layout/botla_comp.gds likewise.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown (GDS layer/datatype): Activ, GatPoly, Metal1-4, Cont, Via1-3, pSD, PolyRes,
# and MIM with Metal5, Vmim and TopMetal1-2 for the capacitor arrays
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (19, 0), (29, 0), (49, 0),
         (14, 0), (128, 0), (36, 0), (67, 0), (129, 0), (126, 0), (134, 0)}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    bbox = view.cellview(0).cell.dbbox()
    height = max(100, int(width * bbox.height() / bbox.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png [WIDTH_PX]")
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 900)
