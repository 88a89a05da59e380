"""Device sizes, as code. Placeholders until the sizing issue: legal, and the same in every view.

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
