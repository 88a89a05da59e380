"""Leaf: one rppd string segment (kit PCell SG13_dev/rppd, b=0), from tap k to tap k+1.

Netlist: RS<k> (a=lower tap, b=upper tap, bn=VSS).
Layout: drawn by the kit's PCell under `klayout -zz -r`; see draw().
"""
from ..design_types import Dev


def devices(k, lo, hi, s):
    return [Dev(f"RS{k}", "rppd", (lo, hi, "VSS"), s["RPPD_W"], s["RPPD_L"], "rppd_segment",
                {"slot": k})]


def pcell(layout, w_um, l_um):
    """The kit PCell variant for one segment (needs the SG13_dev library: klayout -zz)."""
    c = layout.create_cell("rppd", "SG13_dev", {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "b": 0})
    if c is None:
        raise RuntimeError("kit PCell library SG13_dev not found: run under klayout -zz with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return c
