"""The chosen design's folded string as a block of its own (arch tree2), signed off apart while
the rest of the tree2 layout is not built: `python -m ladder string --taps N --out DIR` writes

  string<N>.gds        the folded string tile (ladder.tiles.folded_string) inside the P+ guard
                       ring, a pin on every tap's sense head (Metal2), VREFN / VREFP at the foot
                       (Metal2), VSS on the ring (Metal1);
  string<N>.lvs.spice  its LVS netlist: the string segments and the two dummies of the tree2
                       design (the same devices as ladder<N>.lvs.spice), ports VREFP VREFN
                       T1..T(N-2) VSS;
  string<N>.json       the drawn facts: bounding box, column and head pitch, turnarounds, and
                       every segment's centre (the gradient bench reads the drawn positions).

The layout part runs under `klayout -zz -r` (the kit's PCells), like ladder/layout_main.py.
"""
import json
import os
import subprocess

from . import design as D, kit, netlister

HERE = os.path.dirname(os.path.abspath(__file__))


def cell_name(taps):
    return f"string{taps}"


def string_design(taps):
    """The tree2 Design's string devices and the block's ports."""
    d = D.build(taps, "tree2")
    devs = [x for x in d.devices if x.model == "rppd"]
    ports = ["VREFP", "VREFN"] + [D.tap_net(k, taps) for k in range(1, taps - 1)] + ["VSS"]
    return D.Design(taps=taps, cell=cell_name(taps), ports=ports, devices=devs, sizes=d.sizes, arch="tree2")


def write_netlist(taps, out):
    sd = string_design(taps)
    p = os.path.join(out, f"{sd.cell}.lvs.spice")
    with open(p, "w") as fh:
        fh.write(netlister.lvs(sd))
    return p


def draw(taps, out, what="string", timeout=1800):
    """Run the layout under `klayout -zz -r` (ladder/string_main.py): what = "string" (the folded
    string block) or "array" (the tap array block)."""
    env = kit.klayout_env()
    cmd = [kit.tool("klayout"), "-zz", "-r", os.path.join(HERE, "string_main.py"),
           "-rd", f"taps={taps}", "-rd", f"out={os.path.abspath(out)}", "-rd", f"what={what}"]
    p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0 or "ERROR" in p.stdout + p.stderr or "Traceback" in p.stdout + p.stderr:
        raise RuntimeError(f"{what} layout failed (klayout exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-3000:]}")
    return p.stdout


def build(layout_mod, taps, order="serpentine"):
    """Under KLayout: (layout, top cell, facts). layout_mod: the klayout db module."""
    from .tiles import folded_string, geom as g
    from .leaves import guard_ring
    from . import tiler
    sd = string_design(taps)
    ly = layout_mod.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(sd.cell)
    cv = g.Canvas(ly, top)
    t = folded_string.build(ly, sd, f"{sd.cell}_fold", order=order)
    cv.inst(t.cell, 0.0, 0.0)
    bb = top.dbbox()
    gap = tiler.RING_GAP
    ix1, iy1 = g.on_grid(bb.left - gap, up=False), g.on_grid(bb.bottom - gap, up=False)
    ix2, iy2 = g.on_grid(bb.right + gap), g.on_grid(bb.top + gap)
    X1, Y1, X2, Y2 = guard_ring.draw(cv, ix1, iy1, ix2, iy2)
    E = g.PSD_C1
    BY1 = Y1 - E
    # tap pins on the sense pads; rails run down through the ring's gap? no: Metal2 crosses the
    # ring (the ring is Activ/pSD/Metal1 only) to the block's foot edge
    for p in t.pins:
        if p.net in ("VREFN", "VREFP"):
            continue
        cv.pin("M2", p.net, p.x - g.PAD2_W / 2, p.y - g.PAD2_H / 2, p.x + g.PAD2_W / 2, p.y + g.PAD2_H / 2)
    for net, (metal, a, b, c, d2) in t.ports.items():
        cv.box(metal, a, BY1, c, b + 0.01)
        cv.pin(metal, net, a, BY1, c, BY1 + 0.5)
    cv.pin("M1", "VSS", X1 + 0.5, BY1, X1 + 1.1, Y1 + guard_ring.RING_W)
    bb = top.dbbox()
    dx, dy = -round(bb.left, 4), -round(bb.bottom, 4)
    top.transform(layout_mod.Trans(g.snap(dx), g.snap(dy)))
    bb = top.dbbox()
    from . import floorplan
    pos = floorplan.segment_positions(taps, order, col_pitch=t.col_pitch, seg_pitch=t.pitch * int(sd.sizes.get("RPPD_M", 1)))
    facts = dict(taps=taps, order=order, cell=sd.cell, box_um=[bb.left, bb.bottom, bb.right, bb.top],
                 area_mm2=bb.width() * bb.height() * 1e-6, head_pitch_um=t.pitch, col_pitch_um=t.col_pitch,
                 turnarounds=t.turns, segment_centres_um=[list(map(lambda v: round(v, 4), xy)) for xy in pos],
                 n_pins=len(t.pins))
    return ly, top, facts


# ---------------------------------------------------------------------------------------------
# The tap array (ladder.tiles.tree2_array): the folded string and every channel's level-1
# switches, with the low decoder's lines, the buses and the supplies as ports.

def array_cell(taps):
    return f"array{taps}"


def array_design(taps):
    d = D.build(taps, "tree2")
    from .leaves import onehot_decoder as od, tree2
    from . import floorplan
    G = floorplan.groups(taps)
    devs = [x for x in d.devices if x.model == "rppd" or
            (x.leaf == "tap_switch" and x.where.get("level") == 1)]
    ports = ["VREFP", "VREFN"]
    ports += [n for c in range(4) for i in range(G) for n in (od.line(c, "L", i), od.line_b(c, "L", i))]
    ports += [tree2.bus(c, grp) for c in range(4) for grp in range(G)]
    ports += ["VDD", "VSS"]
    return D.Design(taps=taps, cell=array_cell(taps), ports=ports, devices=devs, sizes=d.sizes, arch="tree2")


def write_array_netlist(taps, out):
    ad = array_design(taps)
    p = os.path.join(out, f"{ad.cell}.lvs.spice")
    with open(p, "w") as fh:
        fh.write(netlister.lvs(ad))
    return p


def build_array(layout_mod, taps, label_nets=False):
    """Under KLayout: (layout, top cell, facts) of the tap array block."""
    from .tiles import tree2_array, geom as g
    from .leaves import guard_ring, tree2
    from . import tiler
    ad = array_design(taps)
    ly = layout_mod.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    top = ly.create_cell(ad.cell)
    cv = g.Canvas(ly, top)
    t = tree2_array.build(ly, ad, f"{ad.cell}_taps")
    cv.inst(t.cell, 0.0, 0.0)
    bb = top.dbbox()
    xl, xr = round(bb.left, 4), round(bb.right, 4)
    # VDD rail (Metal3) below the rows; the NWell tie strips climb to it by Via1/Via2
    y_rail = round(t.rows[0] - 2.5, 4)
    cv.box("M3", xl, y_rail - 0.3, xr, y_rail + 0.3)
    for net, x in t.ties:
        if net != "VDD":
            continue
        cv.box("M1", x - 0.105, y_rail - 0.3, x + 0.105, t.rows[0] - 1.6)
        cv.stack1(x, y_rail)
        cv.via2(x, y_rail)
    bb = top.dbbox()
    gap = tiler.RING_GAP
    ix1, iy1 = g.on_grid(bb.left - gap, up=False), g.on_grid(bb.bottom - gap - 0.5, up=False)
    ix2, iy2 = g.on_grid(bb.right + gap), g.on_grid(bb.top + gap)
    X1, Y1, X2, Y2 = guard_ring.draw(cv, ix1, iy1, ix2, iy2)
    E = g.PSD_C1
    BX1, BY1, BX2 = X1 - E, Y1 - E, X2 + E
    # ports: lines (Metal3) out to the left edge, buses and rails (Metal2) down to the foot,
    # VDD rail (Metal3) to the right edge, VSS on the ring
    for net, y in t.lines:
        cv.box("M3", BX1, y - g.MN_W / 2, xl + 0.01, y + g.MN_W / 2)
        cv.pin("M3", net, BX1, y - g.MN_W / 2, BX1 + 0.5, y + g.MN_W / 2)
    for (c, grp), x in t.bus_x.items():
        net = tree2.bus(c, grp)
        y0 = t.rows[0] - 1.6
        cv.box("M2", x - g.MN_W / 2, BY1, x + g.MN_W / 2, y0 + 0.01)
        cv.pin("M2", net, x - g.MN_W / 2, BY1, x + g.MN_W / 2, BY1 + 0.5)
    for net, (x, y0) in t.rails.items():
        cv.box("M2", x - 0.4, BY1, x + 0.4, y0)
        cv.pin("M2", net, x - 0.4, BY1, x + 0.4, BY1 + 0.5)
    cv.box("M3", xr - 0.01, y_rail - 0.3, BX2, y_rail + 0.3)
    cv.pin("M3", "VDD", BX2 - 0.6, y_rail - 0.3, BX2, y_rail + 0.3)
    cv.pin("M1", "VSS", X1 + 0.5, BY1, X1 + 1.1, Y1 + guard_ring.RING_W)
    bb = top.dbbox()
    dx, dy = -round(bb.left, 4), -round(bb.bottom, 4)
    top.transform(layout_mod.Trans(g.snap(dx), g.snap(dy)))
    bb = top.dbbox()
    facts = dict(taps=taps, cell=ad.cell, box_um=[bb.left, bb.bottom, bb.right, bb.top],
                 area_mm2=bb.width() * bb.height() * 1e-6, head_pitch_um=t.pitch,
                 row_pitch_um=tree2_array.ROW, turnarounds=t.turns)
    return ly, top, facts
