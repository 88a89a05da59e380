"""Leaf: dummy end segment. Same rppd as a string segment, both ends on the adjacent rail,
so the first and last active segments see the same neighbourhood as the inner ones."""
from ..design_types import Dev


def devices(name, rail, s, slot):
    return [Dev(name, "rppd", (rail, rail, "VSS"), s["RPPD_W"], s["RPPD_L"], "dummy_segment",
                {"slot": slot}, m=int(s.get("RPPD_M", 1)))]


def draw(cv, dev, x, y_lo, open_heads=()):
    """Layout: the same kit PCell as a string segment (rppd_segment.draw); both heads on `rail`.
    open_heads as in rppd_segment.draw."""
    from . import rppd_segment
    if dev.terms[0] != dev.terms[1]:
        raise ValueError(f"{dev.name}: a dummy segment has both ends on one rail")
    return rppd_segment.draw(cv, dev, x, y_lo, open_heads)
