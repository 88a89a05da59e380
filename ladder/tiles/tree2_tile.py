"""Tile: the whole ladder of the chosen design (arch tree2), from its parts:

  * the tap array (ladder.tiles.tree2_array, with level 2 in row -1): the folded string and every
    channel's level-1 and level-2 switches, the low decoder's lines across the rows;
  * the low decoder beside the array's left edge (ladder.tiles.tree2_side), its lines running on
    into the array;
  * the foot (ladder.tiles.tree2_foot): the level-2 gates' channel, the high decoder and the
    address inverters in one row, the select band;
  * the P+ guard ring (VSS) around everything, and the ports' pins: VREFN, VREFP and every SEL
    (Metal2) at the foot edge, OUT<c> and VDD (Metal3) at the right edge, VSS on the ring's
    left side; each pin's centre on a routing track of its layer (ladder.tiler.TRACKS): the SEL
    strips jog onto a Metal2 track under the foot, the OUT lines fan out onto Metal3 tracks
    just before their pins, VDD gets a pad at the edge.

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
    from .. import tiler
    bb = top.dbbox()
    ix1, iy1 = g.on_grid(bb.left - RING_GAP, up=False), g.on_grid(bb.bottom - RING_GAP, up=False)
    ix2, iy2 = g.on_grid(bb.right + RING_GAP), g.on_grid(bb.top + RING_GAP)
    RW, E, w = guard_ring.RING_W, g.PSD_C1, g.MN_W
    BX1, BY1 = round(ix1 - RW - E, 4), round(iy1 - RW - E, 4)      # the block's origin
    # the outputs fan out onto Metal3 tracks just before their pins (the jogs' slots end next to
    # the pins); the ring moves right if the slots would come nearer the array than Mn.b
    fan = tiler.fan_out(arr.out_lines, BY1)
    n_slots = max([s_ + 1 for _, s_ in fan.values() if s_ is not None] or [0])
    step = w + g.MN_SP
    ix2 = max(ix2, g.on_grid(xr + g.MN_SP + w + (n_slots - 1) * step + tiler.PIN_H - RW - E))
    X1, Y1, X2, Y2 = guard_ring.draw(cv, ix1, iy1, ix2, iy2)
    BX2 = X2 + E
    x_slot = lambda s_: round(BX2 - tiler.PIN_H - w / 2 - (n_slots - 1 - s_) * step, 4)
    ry = foot["rail_y"]
    x_row_end = max(xr, foot["x_end"])
    cv.box("M1", ix1 - 0.01, ry - 0.15, side["x_left"] + 0.01, ry + 0.15)      # VSS rail into the ring
    cv.box("M1", x_row_end - 0.01, ry - 0.15, ix2 + 0.01, ry + 0.15)
    pins = {}
    for net, y in arr.out_lines:
        yt, s_ = fan[net]
        xj = None if s_ is None else x_slot(s_)
        if xj is None:
            cv.box("M3", xr - 0.01, y - w / 2, BX2, y + w / 2)
        else:
            cv.box("M3", xr - 0.01, y - w / 2, xj + w / 2, y + w / 2)
            cv.box("M3", xj - w / 2, min(y, yt) - w / 2, xj + w / 2, max(y, yt) + w / 2)
            cv.box("M3", xj - w / 2, yt - w / 2, BX2, yt + w / 2)
        pins[net] = ("M3", BX2 - tiler.PIN_H, yt - w / 2, BX2, yt + w / 2)
    cv.box("M3", x_row_end - 0.01, ry - 0.15, BX2, ry + 0.15)
    pins["VDD"] = tiler.supply_pin(cv, ry, 0.3, BX2, BY1)
    tiler.check_space(cv, "M3", (xr, BY1, BX2, Y2 + E))
    for net, (x, y0) in arr.rails.items():                  # the rails: wide Metal2 to the foot edge
        pins[net] = tiler.edge_pin(cv, "M2", x - RAIL_W / 2, x + RAIL_W / 2, BY1, y0, BX1)
    for net, (_, x, yb) in foot["ports"].items():
        pins[net] = tiler.edge_pin(cv, "M2", x - w / 2, x + w / 2, BY1, yb + 0.01, BX1)
    tiler.check_space(cv, "M2", (BX1, BY1, BX2, iy1 + RING_GAP))
    pins["VSS"] = tiler.ring_pin(X1, Y1, BX1, BY1)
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
