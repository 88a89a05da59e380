"""The guard-ring rule check (ladder.guardring) on the compiled 16-tap layout and on damaged
copies of it, each made in tmp_path: the drawn ring passes; a cut across the ring on each side,
contacts removed just past the contact-gap limit, the VSS label off the ring and a device moved
out of the ring each fail; contacts removed just inside the limit pass; a missing, empty or
garbled GDS is bad input (exit 2). The planted fault tests/patches/guard_ring_removed.patch
(the ring not drawn) is applied to a copy of the sources, compiled and must fail; its record
goes to build/faults/guard_ring_removed.json like the other planted faults."""
import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
import gds_damage
from test_faults import record, patch_text, P
from ladder import guardring as gr

TOP = "ladder16"
L = {n: gr.LAYERS[n] for n in gr.LAYERS}
CUT_LAYERS = ("Activ", "pSD", "Cont", "Metal1")
GAP = round(gr.CONT_GAP_MAX + 0.01, 3)         # just wider than the contact-gap limit


# ---- the layout under test ---------------------------------------------------------------------
@pytest.fixture(scope="session")
def gds16(tmp_path_factory):
    """The 16-tap layout compiled from this tree into a folder of its own."""
    out = tmp_path_factory.mktemp("guardring16")
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--out", str(out)],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return str(out / "ladder16.gds")


@pytest.fixture(scope="session")
def drawn(gds16):
    return gr.run(gds16, TOP)


def flat(gds):
    return gds_damage._flat(gds, TOP)


def li(ly, name):
    return ly.layer(*L[name])


def replace(ly, c, name, region):
    c.shapes(li(ly, name)).clear()
    c.shapes(li(ly, name)).insert(region)


def region(ly, c, name):
    return db.Region(c.shapes(li(ly, name)))


def um(v):
    return int(round(v * 1000))


def write(ly, tmp_path, tag):
    dst = str(tmp_path / f"{tag}.gds")
    ly.write(dst)
    return dst


def ring_box(res):
    return [um(v) for v in res["checks"]["closed_ring"]["ring_bbox_um"]]


def side_window(bb, side, a, b, margin=um(0.2)):
    """A box across the ring's band on one side, from a to b along the side (dbu)."""
    X1, Y1, X2, Y2 = bb
    w = um(gr.W_REQ)
    if side == "bottom":
        return db.Box(a, Y1 - margin, b, Y1 + w + margin // 2)
    if side == "top":
        return db.Box(a, Y2 - w - margin // 2, b, Y2 + margin)
    if side == "left":
        return db.Box(X1 - margin, a, X1 + w + margin // 2, b)
    return db.Box(X2 - w - margin // 2, a, X2 + margin, b)


def side_contacts(ly, c, bb, side):
    """The ring contacts in one side's band, as (lo, hi) along the side, sorted."""
    X1, Y1, X2, Y2 = bb
    w = um(gr.W_REQ)
    band = {"bottom": db.Box(X1, Y1, X2, Y1 + w), "top": db.Box(X1, Y2 - w, X2, Y2),
            "left": db.Box(X1, Y1, X1 + w, Y2), "right": db.Box(X2 - w, Y1, X2, Y2)}[side]
    cont = region(ly, c, "Cont") & db.Region(band)
    horiz = side in ("bottom", "top")
    return sorted((p.bbox().left, p.bbox().right) if horiz else (p.bbox().bottom, p.bbox().top)
                  for p in cont.each())


def mid(bb, side):
    X1, Y1, X2, Y2 = bb
    return (X1 + X2) // 2 if side in ("bottom", "top") else (Y1 + Y2) // 2


# ---- the drawn ring ----------------------------------------------------------------------------
def test_drawn_ring_passes(drawn):
    assert drawn["ok"] is True, drawn["reasons"]
    assert drawn["failed"] == []
    for name in gr.CHECKS:
        assert drawn["checks"][name]["ran"] and drawn["checks"][name]["ok"], drawn["checks"][name]
    a = drawn["checks"]["closed_ring"]
    assert a["devices"] == 289 and a["mos_gates"] == 272 and a["rppd_bodies"] == 17 and a["outside"] == 0
    for side, v in drawn["checks"]["contacts"]["sides"].items():
        assert 0 < v["longest_um"] <= gr.CONT_GAP_MAX, (side, v)
        assert v["pieces"] > 100, (side, v)
    assert drawn["limits"]["cont_gap_max_um"] == 0.5 and drawn["limits"]["width_um"] == 0.36


def test_limits_from_the_leaf_and_the_rules():
    from ladder.leaves import guard_ring
    from ladder.tiles import geom as g
    assert gr.RING_W == guard_ring.RING_W == 0.36
    assert gr.TIE_MIN == pytest.approx(g.CNT + 2 * g.CNT_ACT) == pytest.approx(0.30)
    assert gr.W_REQ == 0.36
    assert gr.PITCH == pytest.approx(0.34) and gr.CONT_GAP_MAX == pytest.approx(0.50)
    # one contact missing from a row at the drawn pitch leaves 2 spaces + 1 contact: past the limit
    assert 2 * g.CNT_SP + g.CNT > gr.CONT_GAP_MAX > g.CNT_SP


def test_cli_passes_on_the_drawn_ring(gds16, tmp_path):
    js = tmp_path / "gr.json"
    js.write_text('{"ok": true}')                 # a stale result must not stand
    p = subprocess.run([sys.executable, "-m", "ladder.guardring", "--gds", gds16, "--top", TOP,
                        "--json", str(js)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = json.loads(js.read_text())
    assert r["ok"] is True and set(r["checks"]) == set(gr.CHECKS)
    assert "PASS" in p.stdout


def test_flattened_copy_still_passes(gds16, tmp_path):
    """The damage below works on a flat copy: undamaged, it must pass (else the faults prove nothing)."""
    ly, c = flat(gds16)
    r = gr.run(write(ly, tmp_path, "flat"), TOP)
    assert r["ok"] is True, r["reasons"]


# ---- a cut across the ring, one side at a time -------------------------------------------------
@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_gap_across_the_ring_fails(gds16, drawn, tmp_path, side):
    bb = ring_box(drawn)
    ly, c = flat(gds16)
    m = mid(bb, side)
    cut = db.Region(side_window(bb, side, m, m + um(GAP)))
    for name in CUT_LAYERS:
        replace(ly, c, name, region(ly, c, name) - cut)
    r = gr.run(write(ly, tmp_path, f"cut_{side}"), TOP)
    assert r["ok"] is False
    a = r["checks"]["closed_ring"]
    assert a["ran"] and a["ok"] is False and 0 < a["outside"] < a["devices"], a
    cs = r["checks"]["contacts"]
    assert cs["ok"] is False and cs["sides"][side]["longest_um"] >= GAP, cs["sides"][side]
    assert [s for s, v in cs["sides"].items() if v["longest_um"] > gr.CONT_GAP_MAX] == [side]
    m1 = r["checks"]["metal1"]
    assert m1["ok"] is False and m1["sides"][side]["longest_um"] >= GAP, m1["sides"][side]
    assert r["checks"]["width"]["ok"] is True      # the ring that is left keeps its width


def test_narrow_cut_across_the_ring_still_fails(gds16, drawn, tmp_path):
    """The contact-gap limit is for contacts only: a cut across the ring's four layers opens the
    ring whatever its width (here 0.01 um below the limit) and fails closed_ring and metal1."""
    bb = ring_box(drawn)
    ly, c = flat(gds16)
    m = mid(bb, "bottom")
    cut = db.Region(side_window(bb, "bottom", m, m + um(gr.CONT_GAP_MAX - 0.01)))
    for name in CUT_LAYERS:
        replace(ly, c, name, region(ly, c, name) - cut)
    r = gr.run(write(ly, tmp_path, "cut_narrow"), TOP)
    assert r["ok"] is False
    assert r["checks"]["closed_ring"]["ok"] is False and r["checks"]["metal1"]["ok"] is False


# ---- contacts only: just inside and just past the limit ---------------------------------------
def _remove_contacts(gds16, drawn, tmp_path, side, which):
    """Remove Cont of the ring over a stretch in the middle of one side. 'inside': contacts i and
    i+1 clipped to one 5 nm grid step each, none taken out whole: 0.49 um without Cont;
    'past': contact i+1 taken out whole: 0.18 + 0.16 + 0.18 = 0.52 um."""
    bb = ring_box(drawn)
    ly, c = flat(gds16)
    cs = side_contacts(ly, c, bb, side)
    m = mid(bb, side)
    i = min(range(len(cs) - 2), key=lambda k: abs(cs[k][0] - m))
    (a0, a1), (b0, b1), (c0, c1) = cs[i], cs[i + 1], cs[i + 2]
    assert b0 - a0 == c0 - b0 == um(gr.PITCH) and a1 - a0 == um(0.16)   # the drawn pitch
    lo, hi = (a0 + 5, b1 - 5) if which == "inside" else (a1, c0)
    win = db.Region(side_window(bb, side, lo, hi))
    replace(ly, c, "Cont", region(ly, c, "Cont") - win)
    return gr.run(write(ly, tmp_path, f"cont_{which}_{side}"), TOP), (hi - lo) / 1000


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_contacts_removed_just_inside_the_limit_pass(gds16, drawn, tmp_path, side):
    r, stretch = _remove_contacts(gds16, drawn, tmp_path, side, "inside")
    assert stretch == pytest.approx(0.49)
    assert r["checks"]["contacts"]["sides"][side]["longest_um"] == pytest.approx(0.49)
    assert r["ok"] is True, r["reasons"]


@pytest.mark.parametrize("side", ["left", "right", "top", "bottom"])
def test_contacts_removed_just_past_the_limit_fail(gds16, drawn, tmp_path, side):
    r, stretch = _remove_contacts(gds16, drawn, tmp_path, side, "past")
    assert stretch == pytest.approx(0.52)
    assert r["checks"]["contacts"]["sides"][side]["longest_um"] == pytest.approx(0.52)
    assert r["ok"] is False and r["failed"] == ["contacts"], r["reasons"]
    assert f"{side} side: 0.52 um without Cont" in r["checks"]["contacts"]["reason"]


@pytest.mark.parametrize("sliver,ok", [(0.02, True), (0.015, False)])
def test_contact_gap_at_the_limit(gds16, drawn, tmp_path, sliver, ok):
    """The decision itself, off the drawn pitch: one contact taken out whole and a Cont sliver
    put back against its left neighbour leaves exactly 0.50 um (passes) or 0.505 um (fails)."""
    bb = ring_box(drawn)
    ly, c = flat(gds16)
    cs = side_contacts(ly, c, bb, "bottom")
    m = mid(bb, "bottom")
    i = min(range(len(cs) - 2), key=lambda k: abs(cs[k][0] - m))
    a1, c0 = cs[i][1], cs[i + 2][0]
    cont = region(ly, c, "Cont") - db.Region(side_window(bb, "bottom", a1, c0))
    X1, Y1, X2, Y2 = bb
    h = um(gr.W_REQ) // 2
    cont.insert(db.Box(a1, Y1 + h - 80, a1 + um(sliver), Y1 + h + 80))
    replace(ly, c, "Cont", cont)
    r = gr.run(write(ly, tmp_path, f"sliver_{sliver}"), TOP)
    gap = r["checks"]["contacts"]["sides"]["bottom"]["longest_um"]
    assert gap == pytest.approx(0.52 - sliver)
    assert r["ok"] is ok, r["reasons"]


def test_longest_gap_counts_the_ends():
    assert gr.longest_gap([], 0, 100) == (100, 0, 100)
    assert gr.longest_gap([(10, 20), (15, 40), (60, 90)], 0, 100) == (20, 40, 60)
    assert gr.longest_gap([(0, 10), (20, 30)], 0, 100) == (70, 30, 100)
    assert gr.longest_gap([(30, 40)], 0, 40)[0] == 30


# ---- the ring not on VSS ------------------------------------------------------------------------
def _move_vss(ly, c, to):
    tl = li(ly, "Metal1_text")
    vss = [s for s in c.shapes(tl).each() if s.is_text() and s.text.string == "VSS"]
    assert len(vss) == 1
    c.shapes(tl).erase(vss[0])
    c.shapes(tl).insert(db.Text("VSS", db.Trans(to.x, to.y)))


def _island(ly, c):
    """A point on a Metal1 box not connected to the ring."""
    tie = (region(ly, c, "Activ") & region(ly, c, "pSD")) - region(ly, c, "NWell")
    m1 = region(ly, c, "Metal1").merged()
    for p in m1.not_interacting(tie).each():
        if p.is_box():
            return p.bbox().center()
    raise AssertionError("no Metal1 box off the ring")


@pytest.mark.parametrize("where", ["metal1_off_ring", "no_metal"])
def test_vss_label_off_the_ring_fails(gds16, drawn, tmp_path, where):
    ly, c = flat(gds16)
    bb = ring_box(drawn)
    to = _island(ly, c) if where == "metal1_off_ring" else db.Point(bb[0] - um(3), bb[1] - um(3))
    _move_vss(ly, c, to)
    r = gr.run(write(ly, tmp_path, f"vss_{where}"), TOP)
    assert r["ok"] is False and r["failed"] == ["on_vss"], r["reasons"]
    assert "not on Metal1 connected to the ring" in r["checks"]["on_vss"]["reason"]


def test_ring_carrying_another_label_fails(gds16, drawn, tmp_path):
    """A second name on the ring's Metal1 (VDD beside VSS) is a short, not a ring on VSS."""
    ly, c = flat(gds16)
    tl = li(ly, "Metal1_text")
    p = [s.text.trans.disp for s in c.shapes(tl).each() if s.is_text() and s.text.string == "VSS"][0]
    c.shapes(tl).insert(db.Text("VDD", db.Trans(p.x + um(0.2), p.y)))
    r = gr.run(write(ly, tmp_path, "vss_vdd"), TOP)
    assert r["ok"] is False and r["failed"] == ["on_vss"], r["reasons"]


# ---- one device outside the ring ---------------------------------------------------------------
def _move(ly, c, names_polys, dx):
    for name, polys in names_polys:
        reg = region(ly, c, name)
        moved = db.Region()
        for p in polys:
            moved.insert(p)
        replace(ly, c, name, (reg - moved) + moved.moved(dx, 0))


@pytest.mark.parametrize("kind", ["mos", "rppd"])
def test_one_device_moved_out_of_the_ring_fails(gds16, drawn, tmp_path, kind):
    bb = ring_box(drawn)
    ly, c = flat(gds16)
    act, gp, psd = region(ly, c, "Activ").merged(), region(ly, c, "GatPoly").merged(), region(ly, c, "pSD")
    if kind == "mos":
        # an nmos of its own Activ (one gate) whose gate poly crosses no other Activ
        for a in act.not_interacting(psd).each():
            ar = db.Region(a)
            polys = gp.interacting(ar)
            if (ar & gp).count() == 1 and polys.count() == 1 and act.interacting(polys).count() == 1:
                move = [("Activ", [a]), ("GatPoly", list(polys.each()))]
                x0 = a.bbox().left
                break
        else:
            raise AssertionError("no single-gate nmos found")
    else:
        pr = region(ly, c, "PolyRes").merged()
        body = list(pr.each())[len(list(pr.each())) // 2]
        # the body alone (its poly heads are shared with the neighbouring segments)
        move = [("PolyRes", [body])]
        x0 = body.bbox().left
    dx = bb[0] - um(8) - x0                                     # 8 um left of the ring, outside it
    _move(ly, c, move, dx)
    r = gr.run(write(ly, tmp_path, f"moved_{kind}"), TOP)
    a = r["checks"]["closed_ring"]
    assert a["devices"] == drawn["checks"]["closed_ring"]["devices"], a
    assert a["outside"] == 1, a
    assert a["outside_at_um"][0][0] < bb[0] / 1000, a
    assert r["ok"] is False and r["failed"] == ["closed_ring"], r["reasons"]


# ---- bad and empty input -------------------------------------------------------------------------
def _cli(tmp_path, gds, top=TOP):
    js = tmp_path / "out.json"
    p = subprocess.run([sys.executable, "-m", "ladder.guardring", "--gds", str(gds), "--top", top,
                        "--json", str(js)], cwd=ROOT, capture_output=True, text=True)
    return p, (json.loads(js.read_text()) if js.exists() else None)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled_text", "garbled_truncated", "no_top_cell"])
def test_bad_input_exits_2(gds16, tmp_path, case):
    g = tmp_path / "in.gds"
    top = TOP
    if case == "empty":
        g.write_bytes(b"")
    elif case == "garbled_text":
        g.write_bytes(b"this is not a GDS stream\n" * 40)
    elif case == "garbled_truncated":
        g.write_bytes(open(gds16, "rb").read()[:3000])
    elif case == "no_top_cell":
        shutil.copy(gds16, g)
        top = "ladder17"
    p, r = _cli(tmp_path, g, top)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert "BAD INPUT" in p.stderr
    assert r is not None and r["ok"] is False and r["input_error"]
    assert all(not v["ok"] for v in r["checks"].values())


@pytest.mark.parametrize("layer", ["Cont", "Activ", "Metal1_text"])
def test_empty_layer_fails(gds16, tmp_path, layer):
    ly, c = flat(gds16)
    c.shapes(li(ly, layer)).clear()
    p, r = _cli(tmp_path, write(ly, tmp_path, f"no_{layer}"))
    assert p.returncode == 1, p.stdout + p.stderr
    assert r["ok"] is False and set(r["failed"]) == set(gr.CHECKS)
    assert all(v["ran"] is False for v in r["checks"].values())
    assert f"{gr.LAYERS[layer][0]}/{gr.LAYERS[layer][1]}" in r["reasons"][0]


def test_no_device_fails(gds16, tmp_path):
    ly, c = flat(gds16)
    for name in ("GatPoly", "PolyRes"):
        c.shapes(li(ly, name)).clear()
    r = gr.run(write(ly, tmp_path, "no_dev"), TOP)
    assert r["ok"] is False and "no device" in r["reasons"][0]


def test_an_exception_is_a_failure(gds16, monkeypatch):
    def boom(ly, cell):
        raise RuntimeError("planted")
    monkeypatch.setattr(gr, "check", boom)
    r = gr.run(gds16, TOP)
    assert r["ok"] is False and set(r["failed"]) == set(gr.CHECKS)
    assert "exception: RuntimeError: planted" in r["reasons"][0]


# ---- the planted fault: the ring not drawn ---------------------------------------------------------
def test_guard_ring_removed_patch_is_caught(tmp_path):
    name = "guard_ring_removed.patch"
    patch_text(name)                       # first line says it is a deliberate test bug
    src = tmp_path / "src"
    for d in ("ladder", "spec", "benches", "signoff"):
        if os.path.isdir(os.path.join(ROOT, d)):
            shutil.copytree(os.path.join(ROOT, d), src / d, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-d", str(src), "-i", os.path.join(P, name)], capture_output=True, text=True)
    assert p.returncode == 0, f"patch {name} did not apply: {p.stdout}{p.stderr}"
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--out", str(out)],
                       cwd=src, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    js = out / "results" / "guardring.json"
    q = subprocess.run([sys.executable, "-m", "ladder.guardring", "--gds", str(out / "ladder16.gds"), "--top", TOP,
                        "--json", str(js)], cwd=ROOT, capture_output=True, text=True)
    r = json.loads(js.read_text())
    caught = q.returncode == 1 and r["ok"] is False and r["checks"]["closed_ring"]["ok"] is False
    record("guard_ring_removed", caught, exit_code=q.returncode, failed=r["failed"], reasons=r["reasons"][:3],
           taps=16)
    assert caught, (q.returncode, r["reasons"])
    assert "no closed ring" in r["checks"]["closed_ring"]["reason"]
