"""Leaf: dummy end segment. Same rppd as a string segment, both ends on the adjacent rail,
so the first and last active segments see the same neighbourhood as the inner ones."""
from ..design_types import Dev


def devices(name, rail, s, slot):
    return [Dev(name, "rppd", (rail, rail, "VSS"), s["RPPD_W"], s["RPPD_L"], "dummy_segment",
                {"slot": slot})]
