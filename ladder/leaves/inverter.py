"""Leaf: address inverter (complement of one select bit), drawn from two transistors."""
from ..design_types import Dev


def devices(c, b, s):
    i, o = f"SEL{c}_{b}", f"SB{c}_{b}"
    w = {"ch": c, "bit": b}
    return [Dev(f"MIN{c}_{b}", "sg13_lv_nmos", (o, i, "VSS", "VSS"), s["INV_WN"], s["INV_L"], "inverter", dict(w, side="n")),
            Dev(f"MIP{c}_{b}", "sg13_lv_pmos", (o, i, "VDD", "VDD"), s["INV_WP"], s["INV_L"], "inverter", dict(w, side="p"))]
