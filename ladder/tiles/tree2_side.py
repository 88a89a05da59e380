"""Tile part: the low decoder of the chosen design (arch tree2), beside the tap array's left edge.

Each channel c has two columns of decoder cells (ladder.leaves.dec_cell; rows of even index in
one, odd in the other, so a cell may be taller than a row), each cell placed so that its Y and
YB tracks lie on the two Metal3 tracks of its line DL<c>_<i> / DLB<c>_<i> (neighbouring tracks of
row i, tree2_array.LINE_Y): a Via2 there, and the line runs on over the cells to its right into
the array. Between a channel's two cell columns run its low select nets (SEL<c>_<b>, SB<c>_<b>,
b < low bits) and VSS as Metal2 tracks; the VDD tracks run on the columns' outer sides. A cell's
inputs leave by Metal2 stubs down into the gap under it and by Metal1 jogs (one an input, both its
gates on it) to their tracks; its VSS rail (Metal1) runs on to the VSS track, its VDD rail
(Metal2) to its VDD track. The first column is drawn mirrored (inputs and VSS towards the tracks).

build() returns: the side's x extent, the verticals that go on down into the foot (net, x, layer,
y of their lowest point), the cells' x ranges (where the foot may place the low address
inverters) and the lines' start x (the line is drawn from there to the array by the caller).
"""
from . import geom as g
from .tree2_array import line_y, row_y, ROW
from ..leaves import dec_cell

TRACK = 0.42
JOG0 = 1.58              # first input jog below the cell's Activ bottom (M1.b to the pads)
JOG_P = 0.39             # Metal1 jog pitch (0.21 tall: Via1 enclosed; + 0.18)
Y_LOW, Y_HIGH = 0.60, 1.02


def _lines(design):
    out = {}
    for d in design.devices:
        w = d.where
        if d.leaf == "onehot_decoder" and w.get("level") == "dec_low":
            out.setdefault((w["channel"], w["index"]), []).append(d)
    return out


def build(layout, cv, design, x_right, name):
    from ..leaves import tree2
    G, lb = tree2.split(design.taps)
    lines = _lines(design)
    low_nets = lambda c: [f"SEL{c}_{b}" for b in range(lb)] + [f"SB{c}_{b}" for b in range(lb)]
    # a prototype for the width
    probe = layout.create_cell(f"{name}_probe")
    r0 = dec_cell.draw(g.Canvas(layout, probe), lines[(0, 0)], 0.0, 0.0, vdd_layer="M1split",
                       y_y=Y_LOW, y_yb=Y_HIGH)
    wcell = r0["width"]
    layout.delete_cell(probe.cell_index())
    ntr = 1 + len(low_nets(0))                 # VSS + the select nets
    sub_w = round(0.6 + wcell + 0.5 + ntr * TRACK + 0.5 + wcell + 0.6, 4)
    x_left = round(x_right - 4 * sub_w, 4)
    verticals, cell_ranges, line_starts = [], [], {}
    low_side = 1e9
    y_top = row_y(G - 1) + ROW
    for c in range(4):
        xc = round(x_left + c * sub_w, 4)
        x_vdd0 = round(xc + 0.3, 4)
        a0 = round(xc + 0.6, 4)                 # mirrored column: [a0, a0 + wcell], origin a0 + wcell
        t0 = round(a0 + wcell + 0.5 + TRACK / 2, 4)
        tracks = {"VSS": t0}
        for j, net in enumerate(low_nets(c)):
            tracks[net] = round(t0 + (j + 1) * TRACK, 4)
        b0 = round(t0 + (ntr - 1) * TRACK + TRACK / 2 + 0.5, 4)
        x_vdd1 = round(b0 + wcell + 0.3, 4)
        cell_ranges += [(a0, a0 + wcell), (b0, b0 + wcell)]
        for i in range(G):
            devs = lines[(c, i)]
            q = i % 2
            y_y, y_yb = (Y_LOW, Y_HIGH) if c < 3 else (Y_HIGH, Y_LOW)
            inv = [d for d in devs if d.where.get("stage") == "inv" and d.model.endswith("nmos")][0]
            dl, dlb = inv.terms[0], inv.terms[1]
            y0 = round(line_y(i, "n", c) - y_y, 4)
            if abs(y0 + y_yb - line_y(i, "p", c)) > 1e-6:
                raise ValueError(f"line {dl}: DLB {dlb} not on the cell's YB track")
            sub = layout.create_cell(f"{name}_L{c}_{i}")
            r = dec_cell.draw(g.Canvas(layout, sub), devs, 0.0, 0.0, vdd_layer="M1split", y_y=y_y, y_yb=y_yb)
            mir = q == 0
            ox = round(a0 + wcell, 4) if mir else b0
            cv.inst(sub, ox, y0, mirror_x=mir)
            X = (lambda v, ox=ox, mir=mir: round(ox - v, 4) if mir else round(ox + v, 4))
            Y = lambda v, y0=y0: round(y0 + v, 4)
            # outputs onto their lines
            for role, net in (("Y", dl), ("YB", dlb)):
                px, py = r["roles"][role]
                cv.via2(X(px), Y(py))
                line_starts[net] = (X(px), Y(py))
            # supply rails (Metal1, VSS over the nmos part, VDD over the pmos part) on to their
            # tracks: VSS towards the select tracks, VDD outwards, a Via1 on each
            ry = Y(r["rail_y"])
            y_top = max(y_top, round(ry + 0.5, 4))
            xs_vss = tracks["VSS"]
            xv = x_vdd0 if mir else x_vdd1
            for net, xt in (("vss", xs_vss), ("vdd", xv)):
                a, b = r["rails"][net]
                a, b = sorted((X(a), X(b)))
                cv.box("M1", min(xt - 0.145, a), ry - 0.15, max(xt + 0.145, b), ry + 0.15)
                cv.via1(xt, ry)
                low_side = min(low_side, ry - 0.15)
            # inputs: both gates of input m on one Metal1 jog to its track
            by = {}
            for net, px, py in r["inputs"]:
                by.setdefault(net, []).append((X(px), Y(py)))
            for j, net in enumerate(sorted(by, key=lambda n: -min(abs(p[0] - tracks[n]) for p in by[n]))):
                yj = round(y0 - JOG0 - j * JOG_P, 4)
                xt = tracks[net]
                for px, py in by[net]:
                    cv.via1(px, py)
                    cv.box("M2", px - 0.1, yj - 0.145, px + 0.1, py + 0.145)
                    cv.via1(px, yj)
                xs_ = [p[0] for p in by[net]] + [xt]
                cv.box("M1", min(xs_) - 0.145, yj - 0.105, max(xs_) + 0.145, yj + 0.105)
                cv.via1(xt, yj)
                low_side = min(low_side, yj - 0.145)
        # the tracks: from the top cell down (the caller runs them on into the foot)
        for net, x in list(tracks.items()) + [("VDD", x_vdd0), ("VDD", x_vdd1)]:
            w = 0.3 if net == "VDD" else 0.2
            cv.box("M2", x - w / 2, row_y(0) - 6.0, x + w / 2, y_top)
            verticals.append((net, x, w))
    return dict(x_left=x_left, x_right=x_right, verticals=verticals, cell_ranges=cell_ranges, low=low_side,
                line_starts=line_starts, bottom=round(row_y(0) - 6.0, 4), sub_w=sub_w)
