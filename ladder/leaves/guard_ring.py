"""Leaf: P+ substrate-tie guard ring (Activ + pSD + Cont + Metal1), around everything, on VSS.

Layout only (no device: the ring is the substrate's connection, the bulk of every nmos and
rppd). draw() takes the inner edge of the ring's Activ and returns the outer box.
"""

RING_W = 0.36          # Activ width of the ring: one contact row (0.16) + 2 x 0.10


def draw(cv, x1, y1, x2, y2, w=RING_W):
    """Ring whose Activ runs from the box (x1, y1, x2, y2) outwards by w; pSD encloses the
    Activ by pSD.c1 on both sides, Metal1 covers the Activ, contacts run along its centre line.
    Returns (outer box of the ring, inner box of the Metal1, Metal1 width), um."""
    from ..tiles import geom as g
    X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
    sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
    for (a, b, c, d) in sides:
        cv.box("ACTIV", a, b, c, d)
        cv.box("M1", a, b, c, d)
    e = g.PSD_C1
    for (a, b, c, d) in [(X1 - e, Y1 - e, X2 + e, y1 + e), (X1 - e, y2 - e, X2 + e, Y2 + e),
                         (X1 - e, y1 - e, x1 + e, y2 + e), (x2 - e, y1 - e, X2 + e, y2 + e)]:
        cv.box("PSD", a, b, c, d)
    h = round(w / 2, 4)
    cv.contacts_row(round(Y1 + h, 4), X1 + g.CNT_ACT, X2 - g.CNT_ACT)
    cv.contacts_row(round(y2 + h, 4), X1 + g.CNT_ACT, X2 - g.CNT_ACT)
    cv.contacts_column(round(X1 + h, 4), y1 + g.CNT_SP / 2 + 0.02, y2 - g.CNT_SP / 2 - 0.02)
    cv.contacts_column(round(x2 + h, 4), y1 + g.CNT_SP / 2 + 0.02, y2 - g.CNT_SP / 2 - 0.02)
    return (X1, Y1, X2, Y2)
