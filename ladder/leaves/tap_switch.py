"""Leaf: transmission-gate tap switch (sg13_lv_nmos + sg13_lv_pmos in parallel).

Passes between `a` and `y` when gn is high and gp is low. nmos bulk VSS, pmos bulk VDD.
"""
from ..design_types import Dev


def devices(tag, a, y, gn, gp, s, where):
    return [Dev(f"MTN{tag}", "sg13_lv_nmos", (a, gn, y, "VSS"), s["TG_WN"], s["TG_L"], "tap_switch", dict(where, side="n")),
            Dev(f"MTP{tag}", "sg13_lv_pmos", (a, gp, y, "VDD"), s["TG_WP"], s["TG_L"], "tap_switch", dict(where, side="p"))]


# ---------------------------------------------------------------------------------------------
# Layout (needs pya / klayout.db: import inside the functions, the netlist side stays pure Python)

def _core(cv, wn, wp, l):
    """The switch core cell (one per size): nmos left, pmos right, both gates down to pads on
    tracks T_GN / T_GP, the inner S/D columns joined by a Metal1 plate, the outer columns joined
    by a Metal1 bridge above. Origin: nmos Activ left edge, row centre."""
    from ..tiles import geom as g
    name = f"tg_w{wn:g}_{wp:g}_l{l:g}".replace(".", "p")
    c = cv.ly.cell(name)
    if c is not None:
        return c
    c = cv.ly.create_cell(name)
    k = g.Canvas(cv.ly, c)
    f = g.pair_frame(l, wn, wp)
    n = g.mos(k, "n", f["xn"], g.YA, wn, l, g.TRK[g.T_GN])
    p = g.mos(k, "p", f["xp"], g.YA, wp, l, pad_p(wp))
    top = g.YA + max(wn, wp)
    # plate: nmos right column .. pmos left column
    k.box("M1", n["cr"] - 0.105, g.YA, p["cl"] + 0.105, top)
    # bridge: nmos left column .. pmos right column, above the plate
    yb = top + g.BRIDGE_SP
    k.box("M1", n["cl"] - 0.105, yb, p["cr"] + 0.105, yb + g.BRIDGE_H)
    k.box("M1", n["cl"] - 0.105, g.YA, n["cl"] + 0.105, yb + g.BRIDGE_H)
    k.box("M1", p["cr"] - 0.105, g.YA, p["cr"] + 0.105, yb + g.BRIDGE_H)
    return c


def pad_p(wp):
    """y of the pmos gate pad: track T_GP, or T_GN for a dog-bone pmos (W < 0.30 um), whose
    contact pads reach down to where a T_GP pad would meet their Metal1."""
    from ..tiles import geom as g
    return g.TRK[g.T_GN] if g.is_dog(wp) else g.TRK[g.T_GP]


def geometry(wn, wp, l):
    """Pin spots of the core (core coordinates): gate pads, plate centre, outer column, extents."""
    from ..tiles import geom as g
    f = g.pair_frame(l, wn, wp)
    top = g.YA + max(wn, wp)
    return dict(gx_n=round(f["xn"] + g.sd_ext(wn) + l / 2, 4), gx_p=round(f["xp"] + g.sd_ext(wp) + l / 2, 4),
                plate_x=round((f["xn"] + f["aw"] - 0.15 + f["xp"] + 0.15) / 2, 4),
                plate_y=(g.YA, top), outer_x=round(f["xn"] + 0.15, 4),
                outer_y=(g.YA, top + g.BRIDGE_SP + g.BRIDGE_H), width=f["width"], aw=f["aw"],
                xp=f["xp"], pad_n=g.TRK[g.T_GN], pad_p=pad_p(wp))


def draw(cv, nmos, pmos, x, yc, mirror=False, outer="a", plate_track=None, outer_track=None, row=0):
    """Draw one transmission gate (devices `nmos`, `pmos` of this leaf) with its nmos Activ edge
    at x (mirror: the pair is flipped, nmos on the right, extending to the left of x) in the row
    centred at yc. `outer` names the terminal ('a' or 'y') on the outer columns; the other one is
    on the plate. Returns the Metal1 pins (geom.Pin) where the parent lands its via stacks."""
    from ..tiles import geom as g
    if (nmos.terms[0], nmos.terms[2]) != (pmos.terms[0], pmos.terms[2]):
        raise ValueError(f"{nmos.name}/{pmos.name}: not a transmission gate")
    if abs(nmos.l - pmos.l) > 1e-9:
        raise ValueError(f"{nmos.name}/{pmos.name}: unequal L")
    core = _core(cv, nmos.w, pmos.w, nmos.l)
    cv.inst(core, x, yc, mirror_x=mirror)
    G = geometry(nmos.w, pmos.w, nmos.l)
    sx = -1 if mirror else 1
    on_outer, on_plate = (nmos.terms[0], nmos.terms[2]) if outer == "a" else (nmos.terms[2], nmos.terms[0])

    def fits(span, t):
        y = g.TRK[t]
        return span[0] + g.HV + 0.01 <= y + 1e-9 and y + g.HV + 0.01 <= span[1] + 1e-9

    if not fits(G["plate_y"], plate_track) or not fits(G["outer_y"], outer_track):
        raise ValueError(f"{nmos.name}: track does not land on the switch")
    X = lambda v: round(x + sx * v, 4)
    return [g.Pin(nmos.terms[1], X(G["gx_n"]), round(yc + g.TRK[g.T_GN], 4), row, g.T_GN, kind="gate"),
            g.Pin(pmos.terms[1], X(G["gx_p"]), round(yc + G["pad_p"], 4), row, g.T_GP, kind="gate"),
            g.Pin(on_plate, X(G["plate_x"]), round(yc + g.TRK[plate_track], 4), row, plate_track, kind="plate"),
            g.Pin(on_outer, X(G["outer_x"]), round(yc + g.TRK[outer_track], 4), row, outer_track, kind="outer")]
