"""Leaf: address inverter (complement of one select bit), drawn from two transistors."""
from ..design_types import Dev


def devices(c, b, s):
    i, o = f"SEL{c}_{b}", f"SB{c}_{b}"
    w = {"ch": c, "bit": b}
    return [Dev(f"MIN{c}_{b}", "sg13_lv_nmos", (o, i, "VSS", "VSS"), s["INV_WN"], s["INV_L"], "inverter", dict(w, side="n")),
            Dev(f"MIP{c}_{b}", "sg13_lv_pmos", (o, i, "VDD", "VDD"), s["INV_WP"], s["INV_L"], "inverter", dict(w, side="p"))]


# ---------------------------------------------------------------------------------------------
# Layout (needs pya / klayout.db: imported inside the functions)

def _core(cv, wn, wp, l):
    """Inverter core cell (one per size): nmos left, pmos right, drains joined by a Metal1 plate,
    sources on the outer columns, gates down to pads on tracks T_GN / T_GP.
    Origin: nmos Activ left edge, row centre."""
    from ..tiles import geom as g
    name = f"inv_w{wn:g}_{wp:g}_l{l:g}".replace(".", "p")
    c = cv.ly.cell(name)
    if c is not None:
        return c
    c = cv.ly.create_cell(name)
    k = g.Canvas(cv.ly, c)
    f = g.pair_frame(l)
    n = g.mos(k, "n", f["xn"], g.YA, wn, l, g.TRK[g.T_GN])
    p = g.mos(k, "p", f["xp"], g.YA, wp, l, g.TRK[g.T_GP])
    k.box("M1", n["cr"] - 0.105, g.YA, p["cl"] + 0.105, g.YA + max(wn, wp))
    return c


def draw(cv, nmos, pmos, x, yc, ties, plate_track, row=0):
    """Draw the inverter (devices `nmos`, `pmos` of this leaf) with its nmos Activ edge at x in the
    row centred at yc. Sources are strapped in Metal1 to the tie strips: ties = {net: x of the
    strip's Metal1 edge facing the inverter}. Returns the pins (geom.Pin) of input and output."""
    from ..tiles import geom as g
    if nmos.terms[0] != pmos.terms[0] or nmos.terms[1] != pmos.terms[1]:
        raise ValueError(f"{nmos.name}/{pmos.name}: not an inverter")
    core = _core(cv, nmos.w, pmos.w, nmos.l)
    cv.inst(core, x, yc)
    f = g.pair_frame(nmos.l)
    # sources to the tie strips (Metal1 straps across the field)
    for dev, col, w in ((nmos, f["xn"] + 0.15, nmos.w), (pmos, f["xp"] + f["aw"] - 0.15, pmos.w)):
        src = dev.terms[2]
        if src not in ties:
            raise ValueError(f"{dev.name}: no tie strip for its source net {src}")
        cv.box("M1", x + col, yc + g.YA, ties[src], yc + g.YA + w)
    top = g.YA + max(nmos.w, pmos.w)
    y = g.TRK[plate_track]
    if not (g.YA + g.HV + 0.01 <= y <= top - g.HV - 0.01):
        raise ValueError(f"{nmos.name}: output track does not land on the plate")
    plate_x = round(x + (f["aw"] - 0.15 + f["xp"] + 0.15) / 2, 4)
    return [g.Pin(nmos.terms[1], round(x + f["xn"] + g.SD_EXT + nmos.l / 2, 4), round(yc + g.TRK[g.T_GN], 4), row, g.T_GN, kind="gate"),
            g.Pin(pmos.terms[1], round(x + f["xp"] + g.SD_EXT + pmos.l / 2, 4), round(yc + g.TRK[g.T_GP], 4), row, g.T_GP, kind="gate"),
            g.Pin(nmos.terms[0], plate_x, round(yc + y, 4), row, plate_track, kind="plate")]
