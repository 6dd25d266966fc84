"""Plot of botla_seq's routed layout for the datasheet (doc/layout_botla_seq.png).

    $PYTHON_EXE flow/layout_png.py GDS LYP PNG

GDS is the flow's 6_final.gds (`make seq_flow` writes build/seq_flow/...), LYP the platform's layer
colours. KLayout draws the whole die, every layer of the stock cells and the routing, 600 pixels
wide, on a white ground.
"""
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: layout_png.py GDS LYP PNG")
    gds, lyp, png = argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"layout_png: {gds} holds no drawn top cell")
    box = top.dbbox()
    width = 600
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(png, width, height)
    print(f"layout_png: {top.name} {box.width():.1f} x {box.height():.1f} um -> {png}")


if __name__ == "__main__":
    main(sys.argv)
