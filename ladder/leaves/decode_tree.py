"""Leaf: one channel's decode tree: B address inverters and a binary tree of tap switches.

Level 0 has one switch per tap (tap k -> node N<c>_1_<k//2>); level l joins node pairs
N<c>_l_<j> -> N<c>_(l+1)_<j//2>; the last level drives OUT<c>. Switch j of level l is on when
select bit l equals j mod 2 (nmos gate SEL, pmos gate SB for odd j; swapped for even j).
"""
from . import tap_switch, inverter


def node(c, level, j, bits):
    if level == bits:
        return f"OUT{c}"
    return f"N{c}_{level}_{j}"


def devices(c, taps, s, tap_net):
    bits = taps.bit_length() - 1
    devs = []
    for b in range(bits):
        devs += inverter.devices(c, b, s)
    for level in range(bits):
        for j in range(taps >> level):
            a = tap_net(j, taps) if level == 0 else node(c, level, j, bits)
            y = node(c, level + 1, j // 2, bits)
            sel, selb = f"SEL{c}_{level}", f"SB{c}_{level}"
            gn, gp = (sel, selb) if j % 2 else (selb, sel)
            devs += tap_switch.devices(f"{c}_{level}_{j}", a, y, gn, gp, s,
                                       {"ch": c, "level": level, "j": j})
    return devs


# ---------------------------------------------------------------------------------------------
# Layout. Rows: one per tap (row k holds tap k). Level 0 switch j sits in row j (column L0);
# switch j of level l >= 1 in row j*2^l + 2^(l-1) (column UP; those rows never collide, so
# all upper levels share one column); the address inverter of bit b in row -1-b (column L0).

def row_of(level, j):
    return j if level == 0 else j * (1 << level) + (1 << (level - 1))


def draw(cv, devices, pitch, cols):
    """Place one channel's switches and inverters (`devices`, this leaf's, with their `where`
    hints) and return their pins (geom.Pin with routing preference):
    cols = dict(l0=x of the level-0 column (nmos Activ edge), up=x of the mirrored upper column,
    ties={net: x of the tie strip's Metal1 edge, for the inverter sources})."""
    from ..tiles import geom as g
    from . import tap_switch, inverter
    pairs = {}
    for d in devices:
        w = d.where
        key = ("tg", w["level"], w["j"]) if d.leaf == "tap_switch" else ("inv", w["bit"])
        pairs.setdefault(key, {})[w["side"]] = d
    pins = []
    for key in sorted(pairs, key=str):
        pr = pairs[key]
        if set(pr) != {"n", "p"}:
            raise ValueError(f"{key}: needs one nmos and one pmos, got {sorted(pr)}")
        n, p = pr["n"], pr["p"]
        if key[0] == "tg":
            level, j = key[1], key[2]
            row = row_of(level, j)
            yc = round(row * pitch, 4)
            if level == 0:
                ps = tap_switch.draw(cv, n, p, cols["l0"], yc, mirror=False, outer="a",
                                     plate_track=g.T_IN, outer_track=g.T_TAP, row=row)
                for q in ps:
                    q.pref = {"gate": "L", "plate": "M", "outer": None}[q.kind]
                    if q.kind == "outer":
                        q.kind = "tap"          # joins the string: routed by the tiler
            else:
                ps = tap_switch.draw(cv, n, p, cols["up"], yc, mirror=True, outer="y",
                                     plate_track=g.T_IN, outer_track=g.T_OUT, row=row)
                for q in ps:
                    q.pref = "R"
        else:
            row = -1 - key[1]
            ps = inverter.draw(cv, n, p, cols["l0"], round(row * pitch, 4), cols["ties"],
                               plate_track=g.T_IN, row=row)
        pins += ps
    return pins
