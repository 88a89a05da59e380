"""Leaf: transmission-gate tap switch (sg13_lv_nmos + sg13_lv_pmos in parallel).

Passes between `a` and `y` when gn is high and gp is low. nmos bulk VSS, pmos bulk VDD.
"""
from ..design_types import Dev


def devices(tag, a, y, gn, gp, s, where):
    return [Dev(f"MTN{tag}", "sg13_lv_nmos", (a, gn, y, "VSS"), s["TG_WN"], s["TG_L"], "tap_switch", dict(where, side="n")),
            Dev(f"MTP{tag}", "sg13_lv_pmos", (a, gp, y, "VDD"), s["TG_WP"], s["TG_L"], "tap_switch", dict(where, side="p"))]
