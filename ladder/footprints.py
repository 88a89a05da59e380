"""Leaf footprints as drawn, for the sizing model's area term (ladder/sizing_rules.py).

Run under KLayout with the kit's PCells (writes a small JSON the project commits):

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -r ladder/footprints.py -rd out=tests/cases/leaf_footprints.json

It draws, each into its own cell, and reads the bounding box of every drawn layer:
  * the kit PCell SG13_dev/rppd (b=0) over a grid of W x L, with its contact-to-contact length
    (the string's row pitch when neighbouring segments share a head, string_tile.pitch_of);
  * the transmission-gate core of ladder/leaves/tap_switch.py over a grid of (wn, wp);
  * the address inverter core of ladder/leaves/inverter.py at today's size;
  * the decoder cell of the chosen design (arch tree2; ladder/leaves/dec_cell.py draw(), one cell
    a decoder line: an n-input NAND and its inverter; n = 0 an address inverter alone) at the
    sizes of ladder.sizing.tree2_sizes, for n = 2, 3, 4 (16, 64, 256 taps) and 0, each with
    and without its P+ substrate tie (the NWell tie is always drawn), with the VDD rail on
    Metal2 (the low decoder beside the array, ladder/tiles/tree2_side.py) and on Metal3 (the foot's
    decoder row, ladder/tiles/tree2_foot.py); the address inverter as the foot draws it (Metal3,
    out_extra = OUT_EXTRA_ADDR for its output drop).
Also the design rules the area model adds between leaves (the tiler's FEOL_GAP, RING_GAP, the
guard ring's width and the Metal2/Metal3 track pitch), read from the modules that draw them.
"""
import json
import os
import sys
import time

_here = os.path.dirname(os.path.abspath(__file__))
_root = os.path.dirname(_here)
if _root not in sys.path:
    sys.path.insert(0, _root)

from ladder import sizing  # noqa: E402
from ladder.leaves import rppd_segment, tap_switch, inverter, guard_ring  # noqa: E402
from ladder.leaves import dec_cell, onehot_decoder  # noqa: E402
from ladder.tiles import geom as g  # noqa: E402
from ladder import tiler  # noqa: E402

RPPD_W = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 40.0)
RPPD_L = (0.5, 1.0, 2.0, 4.0)
TG_W = (0.15, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
DEC_N = (0, 2, 3, 4)           # NAND inputs of a decoder line (0: an address inverter)
OUT_EXTRA_ADDR = 0.6           # the foot's address inverters (tree2_foot: out_extra=0.6)


def bbox_um(cell):
    b = cell.dbbox()
    return [round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4)]


def dec_devices(n, s):
    """The devices of one decoder line with n NAND inputs (n = 0: an address inverter) at the
    sizes s, as the design writes them (line 0 of a channel-0 high decoder)."""
    if n == 0:
        return inverter.devices(0, 0, s)
    devs = onehot_decoder.devices(0, "H", list(range(n)), s)
    return [d for d in devs if d.where["index"] == 0]


def dec_rows(ly):
    """Bounding boxes of the decoder cells at the tree2 sizes (see the module doc)."""
    s = sizing.tree2_sizes(256)
    rows = []
    for n in DEC_N:
        devs = dec_devices(n, s)
        nand = [d for d in devs if d.where.get("stage") == "nand"]
        inv_n = next(d for d in devs if d.model.endswith("nmos") and d.where.get("stage") != "nand")
        inv_p = next(d for d in devs if d.model.endswith("pmos") and d.where.get("stage") != "nand")
        nand_w = lambda kind: next((d.w for d in nand if d.model.endswith(kind)), None)
        extra = OUT_EXTRA_ADDR if n == 0 else 0.0
        for vdd in (("M3",) if n == 0 else ("M2", "M3")):
            for ptie in (True, False):
                c = ly.create_cell(f"dec_n{n}_{vdd}_{'p' if ptie else 'nop'}")
                r = dec_cell.draw(g.Canvas(ly, c), devs, 0.0, 0.0, vdd_layer=vdd, ptie=ptie, ntie=True,
                                  out_extra=extra)
                bb = bbox_um(c)
                rows.append({"n": n, "nand_wn": nand_w("nmos"), "nand_wp": nand_w("pmos"),
                             "inv_wn": inv_n.w, "inv_wp": inv_p.w, "l": inv_n.l,
                             "ptie": ptie, "ntie": True, "vdd_layer": vdd, "out_extra": extra,
                             "bbox": bb, "width": round(bb[2] - bb[0], 4),
                             "height": round(bb[3] - bb[1], 4), "drawn_width": r["width"]})
    return rows


def main(out):
    t0 = time.time()
    ly = g.db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell("FOOT")
    cv = g.Canvas(ly, top)
    res = {"made_by": "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r "
                      "ladder/footprints.py -rd out=tests/cases/leaf_footprints.json",
           "units": "um", "rppd": [], "tg": [], "inverter": None,
           "rules": {"feol_gap": tiler.FEOL_GAP, "metal_gap": tiler.METAL_GAP,
                     "ring_gap": tiler.RING_GAP, "ring_w": guard_ring.RING_W,
                     "track_pitch": g.TRACK_PITCH, "row_min": g.ROW_MIN}}
    for w in RPPD_W:
        for l in RPPD_L:
            c = rppd_segment.pcell(ly, w, l)
            x0, ylo, yhi = rppd_segment.head_geometry(c, ly)
            bb = bbox_um(c)
            res["rppd"].append({"w": w, "l": l, "bbox": bb, "width": round(bb[2] - bb[0], 4),
                                "height": round(bb[3] - bb[1], 4), "pitch_cc": round(yhi - ylo, 4)})
    for wn in TG_W:
        for wp in TG_W:
            c = tap_switch._core(cv, wn, wp, sizing.TG_L)
            bb = bbox_um(c)
            res["tg"].append({"wn": wn, "wp": wp, "l": sizing.TG_L, "bbox": bb,
                              "width": round(bb[2] - bb[0], 4), "height": round(bb[3] - bb[1], 4)})
    c = inverter._core(cv, sizing.INV_WN, sizing.INV_WP, sizing.INV_L)
    bb = bbox_um(c)
    res["inverter"] = {"wn": sizing.INV_WN, "wp": sizing.INV_WP, "l": sizing.INV_L, "bbox": bb,
                       "width": round(bb[2] - bb[0], 4), "height": round(bb[3] - bb[1], 4)}
    res["dec_cell"] = dec_rows(ly)
    res["seconds"] = round(time.time() - t0, 2)
    with open(out, "w") as fh:
        json.dump(res, fh, indent=1)
    print(f"wrote {out}: {len(res['rppd'])} rppd, {len(res['tg'])} tg cores, "
          f"{len(res['dec_cell'])} decoder cells in {res['seconds']} s")


_g = globals()
if "out" not in _g:
    raise SystemExit("give -rd out=PATH")
main(_g["out"])
