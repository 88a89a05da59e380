"""A picture of a layout (PNG), under KLayout with the kit's layer properties:

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r ladder/picture.py \\
    -rd gds=build/tree2/ladder256/ladder256.gds -rd png=build/tree2/ladder256/ladder256.png

Optional: -rd width=2400 (pixels; the height follows the layout's aspect), -rd box=x1,y1,x2,y2 (um).
"""
import os

import pya


def main(gds, png, width=2400, box=None):
    if not os.path.isfile(gds):
        raise SystemExit(f"no GDS: {gds}")
    lv = pya.LayoutView()
    lv.load_layout(gds, 0)
    lv.max_hier()
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.isfile(lyp):
        lv.load_layer_props(lyp)
    if box:
        x1, y1, x2, y2 = (float(v) for v in box.split(","))
        b = pya.DBox(x1, y1, x2, y2)
    else:
        b = lv.cellview(0).cell.dbbox()
    lv.zoom_box(b)
    w = int(width)
    h = max(200, int(w * b.height() / max(b.width(), 1e-9)) + 40)
    lv.save_image(png, w, h)
    print(f"wrote {png} ({w} x {h} px)")


_g = globals()
main(_g["gds"], _g["png"], _g.get("width", 2400), _g.get("box"))
