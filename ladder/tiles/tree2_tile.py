"""Tile: the whole ladder of the chosen design (arch tree2), from its parts:

  * the tap array (ladder.tiles.tree2_array, with level 2 in row -1): the folded string and every
    channel's level-1 and level-2 switches, the low decoder's lines across the rows;
  * the low decoder beside the array's left edge (ladder.tiles.tree2_side), its lines running on
    into the array;
  * the foot (ladder.tiles.tree2_foot): the level-2 gates' channel, the high decoder and the
    address inverters in one row, the select band;
  * the P+ guard ring (VSS) around everything, and the ports' pins: VREFN, VREFP and every SEL
    (Metal2) at the foot edge, OUT<c> and VDD (Metal3) at the right edge, VSS on the ring.

build(design) returns (layout, top cell, wrapper cell, info) as ladder.tiler.build does; the
wrapper calls the ladder by position (labels W<i> on its pins, in port order).
"""
import time

from . import geom as g, tree2_array, tree2_side, tree2_foot
from ..leaves import guard_ring

SIDE_GAP = 1.0            # the low decoder's last column to the array's left edge
RAIL_W = 2.0              # VREFN / VREFP Metal2 from the pin to the string (the whole current)
RING_GAP = 0.70


def build(design, order="serpentine"):
    t0 = time.time()
    db = g.db
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(design.cell)
    cv = g.Canvas(ly, top)
    arr = tree2_array.build(ly, design, f"{design.cell}_taps", order=order, level2=True)
    cv.inst(arr.cell, 0.0, 0.0)
    bb = top.dbbox()
    xl, xr = round(bb.left, 4), round(bb.right, 4)
    side = tree2_side.build(ly, cv, design, round(xl - SIDE_GAP, 4), f"{design.cell}_dec")
    # the low decoder's lines from their cells on into the array
    for net, y in arr.lines:
        x0, _ = side["line_starts"][net]
        cv.box("M3", x0 - 0.145, y - g.MN_W / 2, xl + 0.01, y + g.MN_W / 2)
    reserve = [(x - RAIL_W / 2 - 0.6, x + RAIL_W / 2 + 0.6) for (x, _) in arr.rails.values()]
    foot = tree2_foot.build(cv, design, arr, side["x_left"], None, reserve=reserve, side=side)
    bb = top.dbbox()
    ix1, iy1 = g.on_grid(bb.left - RING_GAP, up=False), g.on_grid(bb.bottom - RING_GAP, up=False)
    ix2, iy2 = g.on_grid(bb.right + RING_GAP), g.on_grid(bb.top + RING_GAP)
    X1, Y1, X2, _ = guard_ring.draw(cv, ix1, iy1, ix2, iy2)
    E = g.PSD_C1
    BY1, BX2 = Y1 - E, X2 + E
    ry = foot["rail_y"]
    x_row_end = max(xr, foot["x_end"])
    cv.box("M1", ix1 - 0.01, ry - 0.15, side["x_left"] + 0.01, ry + 0.15)      # VSS rail into the ring
    cv.box("M1", x_row_end - 0.01, ry - 0.15, ix2 + 0.01, ry + 0.15)
    pins = {}
    for net, y in arr.out_lines:
        cv.box("M3", xr - 0.01, y - g.MN_W / 2, BX2, y + g.MN_W / 2)
        pins[net] = ("M3", BX2 - 0.5, y - g.MN_W / 2, BX2, y + g.MN_W / 2)
    cv.box("M3", x_row_end - 0.01, ry - 0.15, BX2, ry + 0.15)
    pins["VDD"] = ("M3", BX2 - 0.6, ry - 0.15, BX2, ry + 0.15)
    for net, (x, y0) in arr.rails.items():                  # the rails: wide Metal2 to the foot edge
        cv.box("M2", x - RAIL_W / 2, BY1, x + RAIL_W / 2, y0)
        pins[net] = ("M2", x - RAIL_W / 2, BY1, x + RAIL_W / 2, BY1 + 0.5)
    for net, (_, x, yb) in foot["ports"].items():
        cv.box("M2", x - g.MN_W / 2, BY1, x + g.MN_W / 2, yb + 0.01)
        pins[net] = ("M2", x - g.MN_W / 2, BY1, x + g.MN_W / 2, BY1 + 0.5)
    pins["VSS"] = ("M1", X1 + 0.5, BY1, X1 + 1.1, Y1 + guard_ring.RING_W)
    from .. import tiler
    wrap = tiler.finish(ly, top, cv, design, pins)
    bb = top.dbbox()
    info = dict(pitch=tree2_array.ROW, box=(bb.left, bb.bottom, bb.right, bb.top),
                area_mm2=bb.width() * bb.height() * 1e-6, seconds=time.time() - t0,
                tracks=[{"tracks": {"channel": foot["n_channel"], "band": foot["n_band"]}}],
                parts_um=dict(side=round(side["x_right"] - side["x_left"], 3),
                              array=(round(xr - xl, 3), round(arr.box[3] - arr.box[1], 3)),
                              foot_row=(round(foot["row"][0], 3), round(foot["row"][1], 3)),
                              channel_tracks=foot["n_channel"], band_tracks=foot["n_band"]))
    return ly, top, wrap, info
