"""Guard-ring rule check: the block's P+ substrate-tie ring, read from the GDS (KLayout Python).

    python -m ladder.guardring --gds G --top CELL --json OUT.json

The ring is found as the P+ substrate tie: Activ (1/0) AND pSD (14/0), NOT NWell (31/0), the
merged polygons of it that carry Cont (6/0). Devices are MOS gates (Activ AND GatPoly 5/0, one
per merged polygon) and rppd bodies (PolyRes 128/0, one per merged polygon). The top cell is
read flat (every level of the hierarchy). Five checks, each reported by name with ok and a reason:

  closed_ring  one closed ring around every device: a merged tie polygon with holes, every
               device inside its holes (the strips that run from the ring across the block make
               more than one hole; a device in any hole is enclosed by the ring's outer loop).
               The ring is the tie polygon whose holes hold the most devices; the devices not
               inside its holes are counted and named (at most 10) by position.
  width        the ring's band (the ring clipped to the frame of its bounding box, RING_W wide)
               is nowhere narrower than the kit's tie width W_REQ, the larger of the leaf's
               width guard_ring.RING_W = 0.36 um and one contact with its Activ enclosure on
               both sides, Cnt.a + 2 x Cnt.c = 0.16 + 2 x 0.07 = 0.30 um: 0.36 um.
  contacts     contacts all along: each of the four sides (its band, RING_W wide, inside the
               ring's bounding box) is walked from corner to corner and the Cont on the ring there
               is projected onto the side; the longest stretch with no Cont, the corners' ends
               included, must not exceed CONT_GAP_MAX.
  metal1       Metal1 (8/0) over the ring: the same closed-ring test on (Metal1 AND ring) for
               the devices the tie ring encloses (a device moved out of the ring fails
               closed_ring alone), every side's band covered by it with no stretch uncovered
               (limit 0), and every contact of the ring under Metal1.
  on_vss       a Metal1 text "VSS" (8/25) sits on a merged Metal1 polygon that overlaps the ring,
               and no text of another name does (merged Metal1: no via is followed, so a VSS
               label reaching the ring through Metal2 would fail, never pass).

CONT_GAP_MAX = 0.50 um, from the drawn pitch of contacts_row / contacts_column
(ladder/tiles/geom.py: contact Cnt.a 0.16 + space Cnt.b 0.18 = pitch 0.34): it is pitch +
contact = 0.34 + 0.16. Along a row or column at the drawn pitch the stretch between contacts is
0.18; at the ring's corners, where a row meets a column and the centring of each in its span
leaves up to one pitch of slack, the drawn ring shows at most 0.21 + 0.34/2 = 0.38, and at the
ends of a row at most 0.07 + 0.17 = 0.24 (the longest stretch seen: 0.215 at 16 taps, 0.24 at
256 taps). A single contact missing from a row at the drawn pitch leaves 0.18 + 0.16 + 0.18 = 0.52. So 0.50 sits above
every stretch the drawn ring has and below the smallest one a missing contact makes: a stretch
of 0.50 or less is a row whose every contact is (at least in part) in place, one of more than
0.50 is at least one contact, or a cut, missing. Removing contacts from a row at the drawn pitch
(clipping them on the 5 nm grid) can leave 0.49 at most without taking one out whole, and 0.52
at least when one goes: tests/test_guardring.py makes both and the first passes, the second fails.

The four sides walked are those of the ring's bounding box: exact for the rectangle that
ladder/leaves/guard_ring.py draws; a ring of another outline shows stretches without Cont or
Metal1 where it leaves the box's sides and fails, never passes.

Verdict: ok only when every check ran and passed. With no closed ring found, the four other
checks are reported as not run (failed). A missing, empty or unreadable file or a
missing top cell is bad input (exit 2); an empty layer the ring needs, no tie, no device, no
ring with a hole, or an exception inside a check fails (exit 1) with its reason, never a pass.
Exit 0 only when ok. The JSON is written in every case (a previous one is removed first).
"""
import argparse
import json
import os
import sys
import time

try:
    import klayout.db as db
except ImportError:                       # inside `klayout -zz -r`
    import pya as db

from .leaves import guard_ring
from .tiles import geom as g

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1_pin": (8, 2),
          "Metal1_text": (8, 25), "GatPoly": (5, 0), "NWell": (31, 0), "PolyRes": (128, 0)}
NEEDED = ("Activ", "pSD", "Cont", "Metal1", "Metal1_text")      # an empty one fails the check

RING_W = guard_ring.RING_W                 # 0.36 um, the leaf's ring Activ width
TIE_MIN = round(g.CNT + 2 * g.CNT_ACT, 4)  # 0.30 um: one contact and its Activ enclosure
W_REQ = max(RING_W, TIE_MIN)               # the tie width the ring must keep everywhere
PITCH = round(g.CNT + g.CNT_SP, 4)         # 0.34 um, contacts_row / contacts_column
CONT_GAP_MAX = round(PITCH + g.CNT, 4)     # 0.50 um (see the module docstring)
M1_GAP_MAX = 0.0                           # Metal1 covers each side with no break
VSS = "VSS"
CHECKS = ("closed_ring", "width", "contacts", "metal1", "on_vss")
SIDES = ("bottom", "top", "left", "right")


class InputError(RuntimeError):
    """The input cannot be read as the layout asked for (exit 2)."""


def load(gds, top):
    if not gds or not os.path.isfile(gds):
        raise InputError(f"GDS missing: {gds}")
    if os.path.getsize(gds) == 0:
        raise InputError(f"GDS empty (0 bytes): {gds}")
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:                 # klayout raises RuntimeError on a garbled stream
        raise InputError(f"GDS unreadable ({gds}): {str(e).splitlines()[0] if str(e) else type(e).__name__}")
    if not top or not ly.has_cell(top):
        names = sorted(c.name for c in ly.each_cell())[:8]
        raise InputError(f"no top cell {top!r} in {gds} (cells: {names})")
    cell = ly.cell(top)
    if cell.bbox().empty():
        raise InputError(f"top cell {top} of {gds} holds no shape")
    return ly, cell


def _region(ly, cell, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def _texts(ly, cell, name):
    """[(string, db.Point in top coordinates)] of a text layer, every level."""
    li = ly.find_layer(*LAYERS[name])
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, t.trans.disp))
        it.next()
    return out


def _um(v, dbu):
    return round(v * dbu, 4)


def _hull(poly):
    return db.Polygon(list(poly.each_point_hull()))


def _holes(poly):
    """Region of the holes of one polygon (its hull less itself)."""
    return (db.Region(_hull(poly)) - db.Region(poly)).merged()


def _enclosure(polys, devices):
    """Of merged polygons, the one whose holes hold the most devices.
    Returns (polygon or None, its holes region, devices inside, polygons with a hole)."""
    best, best_holes, best_in, with_holes = None, db.Region(), -1, 0
    for p in polys:
        if p.holes() == 0:
            continue
        with_holes += 1
        h = _holes(p)
        n = devices.count() - devices.not_inside(h).count()
        if n > best_in or (n == best_in and best is not None and p.area() > best.area()):
            best, best_holes, best_in = p, h, n
    return best, best_holes, max(best_in, 0), with_holes


def _where(region, dbu, n=10):
    return [[_um(p.bbox().center().x, dbu), _um(p.bbox().center().y, dbu)] for p in list(region.each())[:n]]


def _side_boxes(bb, w):
    """The four side bands (inside the box bb, w wide) and their walk axis: (name, box, axis)."""
    return [("bottom", db.Box(bb.left, bb.bottom, bb.right, bb.bottom + w), "x"),
            ("top", db.Box(bb.left, bb.top - w, bb.right, bb.top), "x"),
            ("left", db.Box(bb.left, bb.bottom, bb.left + w, bb.top), "y"),
            ("right", db.Box(bb.right - w, bb.bottom, bb.right, bb.top), "y")]


def longest_gap(intervals, lo, hi):
    """Longest stretch of [lo, hi] covered by none of the intervals (a, b): (length, start, end)."""
    best = (0, lo, lo)
    pos = lo
    for a, b in sorted(intervals):
        if a > pos and a - pos > best[0]:
            best = (a - pos, pos, a)
        pos = max(pos, b)
    if hi > pos and hi - pos > best[0]:
        best = (hi - pos, pos, hi)
    return best


def _walk(region, bb, w, dbu):
    """Per side: longest stretch of the side (corner to corner) that `region` does not cover."""
    out = {}
    for name, box, axis in _side_boxes(bb, w):
        part = region & db.Region(box)
        if axis == "x":
            iv = [(p.bbox().left, p.bbox().right) for p in part.each()]
            lo, hi = box.left, box.right
        else:
            iv = [(p.bbox().bottom, p.bbox().top) for p in part.each()]
            lo, hi = box.bottom, box.top
        n, a, b = longest_gap(iv, lo, hi)
        out[name] = dict(longest_um=_um(n, dbu), at_um=[_um(a, dbu), _um(b, dbu)], axis=axis,
                         pieces=part.count())
    return out


def _result(name, ok, reason, **detail):
    return dict(name=name, ran=True, ok=bool(ok), reason=reason, **detail)


def _not_run(name, reason):
    return dict(name=name, ran=False, ok=False, reason=reason)


def check(ly, cell):
    """The five checks on a loaded layout; returns {name: result}."""
    dbu = ly.dbu
    R = {n: _region(ly, cell, n) for n in LAYERS if n != "Metal1_text"}
    texts = _texts(ly, cell, "Metal1_text")
    empty = [f"{n} {LAYERS[n][0]}/{LAYERS[n][1]}" for n in NEEDED
             if (R[n].is_empty() if n != "Metal1_text" else not texts)]
    checks = {}
    if empty:
        why = f"empty layer(s): {', '.join(empty)}"
        return {c: _not_run(c, why) for c in CHECKS}

    tie = ((R["Activ"] & R["pSD"]) - R["NWell"]).merged()
    tie = tie.interacting(R["Cont"])
    gates = (R["Activ"] & R["GatPoly"]).merged()
    bodies = R["PolyRes"].merged()
    devices = gates + bodies
    n_dev = devices.count()
    if tie.is_empty():
        return {c: _not_run(c, "no P+ tie (Activ AND pSD, not in NWell, with Cont) found") for c in CHECKS}
    if n_dev == 0:
        return {c: _not_run(c, "no device (Activ AND GatPoly, PolyRes) found: nothing to enclose")
                for c in CHECKS}

    # ---- (a) one closed ring around every device ----------------------------------------------
    polys = list(tie.each())
    ring, holes, _, with_holes = _enclosure(polys, devices)
    if ring is None:
        checks["closed_ring"] = _result(
            "closed_ring", False, f"no closed ring: none of the {len(polys)} tie polygon(s) has a hole; "
            f"all {n_dev} devices outside", devices=n_dev, outside=n_dev, tie_polygons=len(polys),
            tie_polygons_with_holes=0)
        for c in CHECKS[1:]:
            checks[c] = _not_run(c, "no closed ring found: nothing to check")
        return checks
    else:
        out = devices.not_inside(holes)
        n_out = out.count()
        ok = n_out == 0
        checks["closed_ring"] = _result(
            "closed_ring", ok,
            f"all {n_dev} devices ({gates.count()} MOS gates, {bodies.count()} rppd bodies) inside one "
            f"closed ring ({ring.holes()} hole(s))" if ok else
            f"{n_out} of {n_dev} devices outside the ring (ring has {ring.holes()} hole(s)); "
            f"first at {_where(out, dbu, 3)} um",
            devices=n_dev, mos_gates=gates.count(), rppd_bodies=bodies.count(), outside=n_out,
            outside_at_um=_where(out, dbu), ring_holes=ring.holes(), tie_polygons=len(polys),
            tie_polygons_with_holes=with_holes)
    ring_r = db.Region(ring)
    bb = ring.bbox()
    w = int(round(W_REQ / dbu))
    ring_box_um = [_um(bb.left, dbu), _um(bb.bottom, dbu), _um(bb.right, dbu), _um(bb.top, dbu)]
    checks["closed_ring"]["ring_bbox_um"] = ring_box_um

    # ---- (b) width ----------------------------------------------------------------------------
    frame = db.Region(bb) - db.Region(bb.enlarged(-w, -w))
    band = ring_r & frame
    narrow = band.width_check(w)
    if band.is_empty():
        checks["width"] = _result("width", False, "the ring has no band along its bounding box",
                                  required_um=W_REQ)
    else:
        spots = [dict(width_um=_um(ep.distance(), dbu),
                      at_um=[_um(ep.bbox().center().x, dbu), _um(ep.bbox().center().y, dbu)])
                 for ep in list(narrow.each())[:10]]
        ok = narrow.count() == 0
        checks["width"] = _result(
            "width", ok,
            f"ring at least {W_REQ} um wide all along (kit tie: RING_W {RING_W}, one contact "
            f"{g.CNT} + 2 x {g.CNT_ACT} enclosure = {TIE_MIN})" if ok else
            f"ring narrower than {W_REQ} um at {narrow.count()} place(s): "
            f"{', '.join('%s um at %s' % (s['width_um'], s['at_um']) for s in spots[:3])}",
            required_um=W_REQ, ring_w_um=RING_W, tie_min_um=TIE_MIN, narrow=narrow.count(), narrow_at=spots)

    # ---- (c) contacts all along ----------------------------------------------------------------
    cont_ring = R["Cont"] & ring_r
    walk = _walk(cont_ring, bb, w, dbu)
    bad = {s: v for s, v in walk.items() if v["longest_um"] > CONT_GAP_MAX + 1e-9}
    worst = max(walk, key=lambda s: walk[s]["longest_um"])
    checks["contacts"] = _result(
        "contacts", not bad,
        f"longest stretch without Cont {walk[worst]['longest_um']} um ({worst}) <= {CONT_GAP_MAX} um"
        if not bad else
        "; ".join(f"{s} side: {v['longest_um']} um without Cont at {v['axis']} {v['at_um']} um "
                  f"(limit {CONT_GAP_MAX} um)" for s, v in bad.items()),
        limit_um=CONT_GAP_MAX, pitch_um=PITCH, sides=walk, contacts=cont_ring.count())

    # ---- (d) Metal1 over the ring ----------------------------------------------------------------
    m1_ring = (R["Metal1"] & ring_r).merged()
    reasons = []
    # the devices the tie ring encloses (all of them when there is no ring) must lie inside the
    # Metal1 loop too: a device moved out of the ring fails closed_ring alone, not this check
    inside = devices.inside(holes)
    inside = inside if not inside.is_empty() else devices
    m_ring, _, m_in, _ = _enclosure(list(m1_ring.each()), inside)
    m_out = inside.count() - m_in if m_ring is not None else inside.count()
    if m_ring is None:
        reasons.append("Metal1 over the ring is no closed loop (no hole)")
    elif m_out:
        reasons.append(f"{m_out} of the {inside.count()} devices inside the tie ring are outside the "
                       "closed Metal1 loop over it")
    mwalk = _walk(m1_ring, bb, w, dbu)
    mbad = {s: v for s, v in mwalk.items() if v["longest_um"] > M1_GAP_MAX + 1e-9}
    for s, v in mbad.items():
        reasons.append(f"{s} side: {v['longest_um']} um of the ring without Metal1 at {v['axis']} {v['at_um']} um")
    bare = cont_ring.not_inside(R["Metal1"])
    if not bare.is_empty():
        reasons.append(f"{bare.count()} ring contact(s) not under Metal1, first at {_where(bare, dbu, 3)} um")
    checks["metal1"] = _result(
        "metal1", not reasons,
        "Metal1 covers the ring as one closed loop around every device, every side unbroken, every "
        "contact covered" if not reasons else "; ".join(reasons),
        outside=m_out, sides=mwalk, bare_contacts=bare.count())

    # ---- (e) on VSS ----------------------------------------------------------------------------
    m1 = R["Metal1"].merged()
    ring_m1 = m1.interacting(m1_ring)
    on, off = [], []
    for s, p in texts:
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        (on if not ring_m1.interacting(probe).is_empty() else off).append(
            dict(text=s, at_um=[_um(p.x, dbu), _um(p.y, dbu)]))
    names_on = sorted({t["text"] for t in on})
    vss_off = [t for t in off if t["text"] == VSS]
    if VSS in names_on and names_on == [VSS]:
        ok, why = True, f"Metal1 text {VSS} at {[t['at_um'] for t in on]} um on the ring's Metal1"
    elif VSS in names_on:
        ok, why = False, f"the ring's Metal1 carries {VSS} and also {[n for n in names_on if n != VSS]} (a short)"
    elif names_on:
        ok, why = False, f"the ring's Metal1 carries {names_on}, not {VSS}"
    elif vss_off:
        ok, why = False, (f"Metal1 text {VSS} at {[t['at_um'] for t in vss_off]} um is not on Metal1 "
                          "connected to the ring")
    else:
        ok, why = False, f"no Metal1 text {VSS} (8/25) in the layout"
    checks["on_vss"] = _result("on_vss", ok, why, labels_on_ring=on, vss_elsewhere=vss_off)
    return checks


def run(gds, top):
    """The check on a GDS; raises InputError for bad input, never for a failing ring."""
    t0 = time.time()
    ly, cell = load(gds, top)
    try:
        checks = check(ly, cell)
    except Exception as e:                          # a crash is a failure with its reason
        checks = {c: _not_run(c, f"exception: {type(e).__name__}: {e}") for c in CHECKS}
    ok = all(checks.get(c, {}).get("ran") and checks[c].get("ok") for c in CHECKS)
    failed = [c for c in CHECKS if not (checks.get(c, {}).get("ran") and checks[c].get("ok"))]
    return dict(tool="ladder.guardring", gds=gds, top=top, ok=ok, failed=failed,
                reasons=[f"{c}: {checks[c]['reason']}" for c in failed],
                checks=checks, limits=dict(width_um=W_REQ, ring_w_um=RING_W, tie_min_um=TIE_MIN,
                                           cont_gap_max_um=CONT_GAP_MAX, cont_pitch_um=PITCH,
                                           metal1_gap_max_um=M1_GAP_MAX),
                input_error=None, seconds=round(time.time() - t0, 3))


def _write(path, rec):
    if path:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as fh:
            json.dump(rec, fh, indent=1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--json")
    a = ap.parse_args(argv)
    if a.json and os.path.exists(a.json):
        os.remove(a.json)                    # no result from an earlier run may stand for this one
    try:
        r = run(a.gds, a.top)
    except InputError as e:
        _write(a.json, dict(tool="ladder.guardring", gds=a.gds, top=a.top, ok=False, failed=list(CHECKS),
                            reasons=[f"input: {e}"], checks={c: _not_run(c, f"bad input: {e}") for c in CHECKS},
                            input_error=str(e)))
        print(f"GUARD RING {a.top}: BAD INPUT: {e}", file=sys.stderr)
        return 2
    _write(a.json, r)
    for c in CHECKS:
        x = r["checks"][c]
        print(f"  {c:12s} {'ok  ' if x['ok'] else 'FAIL'} {x['reason']}")
    print(f"GUARD RING {a.top}: {'PASS' if r['ok'] else 'FAIL'} ({r['seconds']} s)"
          + ("" if r["ok"] else f"; failed: {', '.join(r['failed'])}"))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main())
