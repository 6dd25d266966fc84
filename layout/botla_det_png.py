"""Render build/layout/botla_det.gds to doc/layout_botla_det.png (560 px wide).

layout/plot_layout.py with the layers of the detector's MIM capacitors and wells added, as for
the bias (layout/botla_bias_png.py).

    python3 layout/botla_det_png.py build/layout/botla_det.gds doc/layout_botla_det.png

Made doc/layout_botla_det.png from the GDS of `make build/layout/botla_det.gds`.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_layout  # noqa: E402

# NWell, MIM, Via4, Metal5, TopVia1, TopMetal1
plot_layout.SHOWN |= {(31, 0), (36, 0), (66, 0), (67, 0), (125, 0), (126, 0)}

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: botla_det_png.py IN.gds OUT.png")
    plot_layout.render(sys.argv[1], sys.argv[2], 560)
