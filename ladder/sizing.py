"""Device sizes, as code, the same in every view.

The binary design (sizes(): today's signed-off 16-tap layout) keeps hand-typed PLACEHOLDER sizes,
listed as such in the README. The chosen design (arch tree2, tree2_sizes()) takes the sizes the
sizing code writes into the generated block below (ladder/sizing_rules.py, `make sizing`).

All lengths in micrometres. The views format them; nothing else holds a size.
"""

# rppd string segment (and the dummy end segments): kit PCell SG13_dev/rppd, b=0
RPPD_W = 1.0
RPPD_L = 2.0

# transmission-gate tap switch (sg13_lv_nmos + sg13_lv_pmos, one finger each)
TG_WN = 1.0
TG_WP = 1.0
TG_L = 0.13

# address inverter (makes the complement of each select bit)
INV_WN = 0.5
INV_WP = 1.0
INV_L = 0.13


def sizes():
    return dict(RPPD_W=RPPD_W, RPPD_L=RPPD_L, TG_WN=TG_WN, TG_WP=TG_WP, TG_L=TG_L,
                INV_WN=INV_WN, INV_WP=INV_WP, INV_L=INV_L)


# ---------------------------------------------------------------------------------------------
# Per-architecture sizes. "binary" is the binary-tree design above (sizes()); "tree2" is the
# two-level tree (ladder.leaves.tree2) with one-hot decoders.

ARCH_SIZES = ("binary", "tree2")


# BEGIN sizes written by ladder.sizing_rules (make sizing); changed only through make sizing
# chosen: near VSS 0.2 V 0.00..0.20 V, tree2, switch 2 um (n/p by region), rppd 14.65x0.5 um x3
TREE2_CHOSEN = dict(
    RPPD_W=14.65, RPPD_L=0.5, RPPD_M=3, SW1_W=2.0, SW2_W=2.0, SW_WMIN=0.15, SW_L=0.13,
    SPAN_V=(0.0, 0.2), REGION_NMOS_BELOW_V=0.5, REGION_PMOS_ABOVE_V=0.6, DEC_INV_WN=3.05,
    DEC_INV_WP=4.0, DEC_NAND_WN=4.0, DEC_NAND_WP=3.05, DEC_L=0.13, INV_WN=4.0, INV_WP=4.0,
    INV_L=0.13,
)
# END sizes written by ladder.sizing_rules


def tree2_sizes(taps):
    """Sizes of the two-level tree: TREE2_CHOSEN, written above by the sizing code
    (ladder/sizing_rules.py, `make sizing`; reports/sizing.md says how it chose them), for the
    256-tap binding design; the same sizes serve 16 and 64 taps (stretch). Lengths and widths in
    um, voltages in V."""
    del taps
    return dict(TREE2_CHOSEN)


def arch_sizes(arch, taps):
    """The sizes dict of an architecture at a tap count ("binary": sizes(), unchanged)."""
    if arch == "binary":
        return sizes()
    if arch == "tree2":
        return tree2_sizes(taps)
    raise ValueError(f"arch {arch!r}: no sizes; known archs {ARCH_SIZES}")
