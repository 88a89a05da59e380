"""Under KLayout: the tree2 string block (ladder.string_block).

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -r ladder/string_main.py -rd taps=16 -rd out=build/string16
"""
import json
import os
import sys
import time

_here = os.path.dirname(os.path.abspath(__file__))
_root = os.path.dirname(_here)
if _root not in sys.path:
    sys.path.insert(0, _root)

import pya  # noqa: E402
from ladder import string_block, tiler  # noqa: E402


def main(taps, out, what="string"):
    t0 = time.time()
    if what == "array":
        ly, top, facts = string_block.build_array(pya, int(taps))
    else:
        ly, top, facts = string_block.build(pya, int(taps))
    os.makedirs(out, exist_ok=True)
    p = os.path.join(out, f"{top.name}.gds")
    tiler.write(ly, top, p)
    facts["seconds"] = round(time.time() - t0, 2)
    with open(os.path.join(out, f"{top.name}.json"), "w") as fh:
        json.dump(facts, fh, indent=1)
    b = facts["box_um"]
    print(f"{top.name}: {b[2] - b[0]:.3f} x {b[3] - b[1]:.3f} um = {facts['area_mm2']:.5f} mm2 in {facts['seconds']} s")
    print(f"wrote {p}")


_g = globals()
main(_g.get("taps", "16"), _g.get("out", os.path.join("build", f"string{_g.get('taps', '16')}")), _g.get("what", "string"))
