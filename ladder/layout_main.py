"""Layout entry point, run under KLayout:

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -r ladder/layout_main.py -rd taps=16 -rd out=build/ladder16

writes <out>/<cell>.gds (top cell ladder<taps>) and <out>/<cell>_wrap.gds (the LVS wrapper:
one instance of the ladder and its own labels W0.. on the ladder's pins, in port order).
Depends on pya and the ladder package only.
"""
import os
import sys
import time

_here = os.path.dirname(os.path.abspath(__file__))
_root = os.path.dirname(_here)
if _root not in sys.path:
    sys.path.insert(0, _root)

from ladder import design as _design, tiler as _tiler  # noqa: E402


def main(taps, out, arch="binary"):
    t0 = time.time()
    d = _design.build(taps, arch)
    if arch == "tree2":
        from ladder.tiles import tree2_tile
        ly, top, wrap, info = tree2_tile.build(d)
    else:
        ly, top, wrap, info = _tiler.build(d)
    os.makedirs(out, exist_ok=True)
    p1 = os.path.join(out, f"{d.cell}.gds")
    p2 = os.path.join(out, f"{wrap.name}.gds")
    _tiler.write(ly, top, p1)
    _tiler.write(ly, wrap, p2)
    x1, y1, x2, y2 = info["box"]
    print(f"{d.cell}: {x2 - x1:.3f} x {y2 - y1:.3f} um = {info['area_mm2']:.5f} mm2, "
          f"row pitch {info['pitch']} um, Metal2 tracks per channel "
          f"{info['tracks'][0]['tracks']}, "
          f"built in {info['seconds']:.2f} s, total {time.time() - t0:.2f} s")
    print(f"wrote {p1}\nwrote {p2}")


_g = globals()
main(_g.get("taps", "16"), _g.get("out", os.path.join("build", f"ladder{_g.get('taps', '16')}")),
     _g.get("arch", "binary"))
