"""Planted faults on the chosen design's WHOLE ladder (arch tree2: `python -m ladder compile
--taps N --arch tree2`), the project's fixed list of faults, each applied to a damaged COPY made
in a pytest tmp folder (the product is never switched), each recorded in build/faults/<id>.json
by test_faults.record() and each caught:

  t2_lvs_wl_past_tol_256  256 taps: one device's size in a copy of ladder256.lvs.spice changed
                          by 1 + 1.5e-6 fails LVS, by 1 + 0.5e-6 still matches (KLayout's
                          default relative tolerance 1e-6; an rppd segment's L and a level-1
                          switch nmos's W)
  t2_lvs_port_swap_256    256 taps: two ports swapped in the .SUBCKT line of a copy of
                          ladder256_wrap.lvs.spice fail LVS against ladder256_wrap.gds (the wrapper
                          calls the ladder by position); the clean wrapper matches
  t2_lvs_tap_short        16 taps: tap lines T3 and T7 joined by a Metal3 bridge that touches
                          exactly those two Metal3 shapes
  t2_lvs_net_open         16 taps: T3's tap line (Metal3) cut between its switches
  t2_drc_spacing_cut      16 taps: a Metal1 box 0.175 um beside the ladder's outermost Metal1
                          (M1.b: 0.18 um) fails DRC on M1.b; the control at 0.18 um is clean
  t2_key_device_size      16 taps: one level-1 switch nmos (MTN1_0_3, W = 2 um) drawn 3 um wide
                          in the layout only (its Activ and gate extended on a GDS copy): LVS fails
                          on that device alone
  t2_lvs_wrong_label      16 taps: T3's tap line labelled T5 fails LVS; labelled T3 it matches
  t2_dnl_segment_2x       16 taps: segment RS7 at twice its length in a copy of ladder16.sim.spice:
                          the tap DC bench's DNL row fails on every run (the kit formula's figure)

The ladders are compiled once per module (16 and 256 at once). LVS and DRC runs go two at a
time (JOBS); the DC bench uses at most 3 ngspice processes. Each test prints the seconds of its
runs to the terminal even under -q.
"""
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import time

import klayout.db as db
import pytest
import yaml

from conftest import ROOT
from test_faults import record, set_param, swap_subckt_ports
from test_gate_kickback_speccheck import _c2c, _kick
from ladder import design, drc, floorplan, lvs, measure
from ladder.design import tap_net
from ladder.tiles import geom as g, tree2_array

# KLayout's default compare: every primary parameter equal within a RELATIVE 1e-6 of the two
# values' mean (dbDeviceClass.cc, default_relative_tolerance); the kit's deck sets no tolerance
# for rppd or the MOS devices.
TOL_REL = 1e-6
PAST, INSIDE = 1.0 + 1.5 * TOL_REL, 1.0 + 0.5 * TOL_REL
WL_DEVICES = [("RRS100", "l"), ("MMTN1_2_100", "w")]    # an rppd segment; channel 2's level-1 nmos at tap 100
PORT_SWAPS = [("VREFP", "VREFN"), ("OUT0", "OUT1"), ("SEL2_3", "VDD")]
M1_RULE, M1_PAST, M1_AT = "M1.b", 0.175, 0.18
KEY_DEV, KEY_FACTOR = "MTN1_0_3", 1.5                    # channel 0's level-1 nmos at tap 3 (group 0, row 3)
DNL_SEG = "XRRS7"
JOBS = 2                                                 # LVS / DRC runs at a time
SIM_JOBS = min(3, len(os.sched_getaffinity(0)))


def read(gds):
    ly = db.Layout()
    ly.read(gds)
    return ly


def um(v):
    return int(round(v * 1000))


def say(capsys, msg):
    with capsys.disabled():
        print(f"\n  [tree2 ladder faults] {msg}", flush=True)


def xref(run_dir):
    """What the compare did not match, from the run's .lvsdb cross-reference: [[kind, layout
    name, schematic name, status]] for every net, device, pin and subcircuit pair whose status is
    not Match (schematic device names lose their element letter: MMTN1_0_3 -> MTN1_0_3)."""
    dbs = [f for f in os.listdir(run_dir) if f.endswith(".lvsdb")]
    assert len(dbs) == 1, dbs
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(os.path.join(run_dir, dbs[0]))
    x = lvsdb.xref()
    name = lambda o: None if o is None else o.expanded_name()
    out = []
    for cp in x.each_circuit_pair():
        for kind, each in (("net", x.each_net_pair), ("device", x.each_device_pair),
                           ("pin", x.each_pin_pair), ("subcircuit", x.each_subcircuit_pair)):
            for p in each(cp):
                if p.status() != db.NetlistCrossReference.Match:
                    out.append([kind, name(p.first()), name(p.second()), str(p.status())])
    return out


def counts(run_dir, top):
    """{"layout": (nets, devices), "schematic": (nets, devices)} of the top circuit, from the run's
    .lvsdb: an open adds a layout net, a short takes one away, whatever the compare pairs."""
    dbs = [f for f in os.listdir(run_dir) if f.endswith(".lvsdb")]
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(os.path.join(run_dir, dbs[0]))
    out = {}
    for side, nl in (("layout", lvsdb.netlist()), ("schematic", lvsdb.reference)):
        c = nl.circuit_by_name(top) or nl.circuit_by_name(top.upper())
        assert c is not None, (side, top)
        out[side] = (len(list(c.each_net())), len(list(c.each_device())))
    return out


def paired_param(run_dir, sch_device, param):
    """(layout value, schematic value) of a device parameter, for the layout device the compare
    paired with schematic device `sch_device` (its name without the element letter)."""
    dbs = [f for f in os.listdir(run_dir) if f.endswith(".lvsdb")]
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(os.path.join(run_dir, dbs[0]))
    x = lvsdb.xref()
    for cp in x.each_circuit_pair():
        for p in x.each_device_pair(cp):
            if p.second() is not None and p.second().expanded_name() == sch_device and p.first() is not None:
                return p.first().parameter(param), p.second().parameter(param)
    raise AssertionError(f"{sch_device} not paired")


def run_many(jobs):
    """{tag: result} for jobs {tag: ("lvs", gds, netlist, top, run_dir) | ("drc", gds, top, run_dir)},
    JOBS at a time; an LVS result carries its cross-reference's unmatched pairs under "xref"."""
    def one(job):
        if job[0] == "drc":
            return drc.run(*job[1:])
        r = lvs.run(*job[1:])
        r["xref"] = xref(job[4])
        r["counts"] = counts(job[4], job[3])
        return r
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {tag: ex.submit(one, job) for tag, job in jobs.items()}
        return {tag: f.result() for tag, f in futs.items()}


def brief(r, n=12):
    return dict(match=r["match"], reasons=r["reasons"][:3], seconds=r["seconds"], counts=r["counts"],
                xref_unmatched=len(r["xref"]), xref=r["xref"][:n])


def names(r, kind, status=None):
    return {e[2] for e in r["xref"] if e[0] == kind and e[2] and (status is None or e[3] == status)}


def verdict(r):
    return "MATCH" if r["match"] else "MISMATCH"


# ---- the ladders under test --------------------------------------------------------------------
@pytest.fixture(scope="module")
def ladders(tmp_path_factory):
    """ladder16 and ladder256 (arch tree2) compiled from this tree into a tmp folder (both at once)."""
    base = tmp_path_factory.mktemp("tree2_ladder")
    t0 = time.time()
    procs = {}
    for n in (16, 256):
        cmd = [sys.executable, "-m", "ladder", "compile", "--taps", str(n), "--arch", "tree2",
               "--out", str(base / f"ladder{n}")]
        procs[n] = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = {}
    for n, p in procs.items():
        log = p.communicate(timeout=900)[0]
        assert p.returncode == 0, log[-3000:]
        d = base / f"ladder{n}"
        cell = f"ladder{n}"
        out[n] = dict(dir=d, top=cell, wtop=f"{cell}_wrap",
                      gds=str(d / f"{cell}.gds"), wgds=str(d / f"{cell}_wrap.gds"),
                      netlist=str(d / f"{cell}.lvs.spice"), wnetlist=str(d / f"{cell}_wrap.lvs.spice"),
                      sim=str(d / f"{cell}.sim.spice"), design=str(d / "design.json"))
        for k in ("gds", "wgds", "netlist", "wnetlist", "sim", "design"):
            assert os.path.getsize(out[n][k]) > 0, out[n][k]
        assert json.load(open(out[n]["design"]))["arch"] == "tree2"
    out["build_s"] = round(time.time() - t0, 1)
    return out


def layer(ly, name):
    li = ly.find_layer(*g.LAYERS[name])
    assert li is not None, name
    return li


def region(ly, top, name):
    """The merged shapes of a layer over the whole hierarchy of `top` (top coordinates)."""
    return db.Region(top.begin_shapes_rec(layer(ly, name))).merged()


def col_trans(ly, top, col):
    """The column cell -> top transformation (the column cell is placed once)."""
    assert len(list(col.each_parent_inst())) == 1, f"{col.name} is placed once (edited in place)"
    it = top.begin_shapes_rec(layer(ly, "M3"))
    while not it.at_end():
        if it.cell().cell_index() == col.cell_index():
            return it.trans()
        it.next()
    raise AssertionError(f"{col.name} not under {top.name}")


def tap_line(ly, taps, grp, row):
    """Group grp's Metal3 tap line of row `row` (tree2_array.tap_y): (its column cell, the line's
    box in that cell, the cell -> top transformation, the x of the Via2s on it (the tap's pick-up
    and its four switches), sorted)."""
    top = ly.cell(f"ladder{taps}")
    col = ly.cell(f"ladder{taps}__taps_col{grp}")
    assert col is not None and top is not None
    m3, v2 = layer(ly, "M3"), layer(ly, "VIA2")
    y = um(tree2_array.tap_y(row))
    boxes = [s.bbox() for s in col.shapes(m3).each() if s.bbox().center().y == y]
    assert len(boxes) == 1, f"group {grp} row {row}: {len(boxes)} Metal3 lines at y = {y} dbu"
    line = boxes[0]
    vias = sorted(s.bbox().center().x for s in col.shapes(v2).each()
                  if s.bbox().center().y == y and line.left <= s.bbox().center().x <= line.right)
    assert len(vias) == 5, f"expected the pick-up and four switches on the line, got {vias}"
    return col, line, col_trans(ly, top, col), vias


# ---- 1: W / L just past the deck's tolerance (256 taps) -----------------------------------------
def test_t2_lvs_wl_past_tol_256(ladders, tmp_path, capsys):
    t0 = time.time()
    say(capsys, f"ladder16 and ladder256 (tree2) compiled in {ladders['build_s']} s (once for the module)")
    b = ladders[256]
    src = open(b["netlist"]).read()
    jobs, changed = {}, {}
    for dev, par in WL_DEVICES:
        for tag, f in (("past", PAST), ("inside", INSIDE)):
            text, new = set_param(src, dev, par, f)
            assert text != src
            nl = tmp_path / f"{dev}_{par}_{tag}.spice"
            nl.write_text(text)
            key = f"{dev}.{par}:{tag}"
            changed[key] = new
            jobs[key] = ("lvs", b["gds"], str(nl), b["top"], str(tmp_path / f"lvs_{dev}_{tag}"))
    res = run_many(jobs)
    for k, r in res.items():
        say(capsys, f"256 taps, {k} -> {changed[k]:.9g}u: {verdict(r)} in {r['seconds']} s")
    # the catch is the size: the changed device is paired but flagged (MatchWithWarning)
    flagged = {k: k.split(".")[0][1:] in names(r, "device", "MatchWithWarning") for k, r in res.items()}
    past_caught = all(r["match"] is False and flagged[k] for k, r in res.items() if k.endswith(":past"))
    inside_ok = all(r["match"] is True and not r["xref"] for k, r in res.items() if k.endswith(":inside"))
    dt = round(time.time() - t0, 1)
    say(capsys, f"t2_lvs_wl_past_tol_256: {len(res)} LVS runs in {dt} s")
    record("t2_lvs_wl_past_tol_256", past_caught and inside_ok, taps=256, arch="tree2", cell=b["top"],
           tolerance_relative=TOL_REL, factor_past=PAST, factor_inside=INSIDE,
           runs={k: dict(brief(r), value_um=changed[k]) for k, r in res.items()}, seconds=dt)
    assert past_caught, {k: (brief(r), flagged[k]) for k, r in res.items()}
    assert inside_ok, "a change inside the tolerance should still match: " + str({k: brief(r) for k, r in res.items()})


# ---- 2: two ports swapped in the .SUBCKT line, caught through the wrapper (256 taps) -------------
def test_t2_lvs_port_swap_256(ladders, tmp_path, capsys):
    t0 = time.time()
    b = ladders[256]
    src = open(b["wnetlist"]).read()
    ports = json.load(open(b["design"]))["ports"]
    jobs = {"clean": ("lvs", b["wgds"], b["wnetlist"], b["wtop"], str(tmp_path / "lvs_clean"))}
    for a, c in PORT_SWAPS:
        text = swap_subckt_ports(src, b["top"], a, c)
        assert text != src
        nl = tmp_path / f"wrap_swap_{a}_{c}.spice"
        nl.write_text(text)
        jobs[f"{a}<->{c}"] = ("lvs", b["wgds"], str(nl), b["wtop"], str(tmp_path / f"lvs_{a}_{c}"))
    res = run_many(jobs)
    for k, r in res.items():
        say(capsys, f"256 taps, wrapper {k}: {verdict(r)} in {r['seconds']} s")
    clean_ok = res["clean"]["match"] is True and not res["clean"]["xref"]
    swaps = {k: r["match"] for k, r in res.items() if k != "clean"}
    # caught by position: the compare pairs the wrapper's pins W<i>, W<j> of the swapped pair the
    # wrong way round, in both directions ("Port mismatch 'W25' vs. 'W38'", and back)
    by_pos = {}
    for a, c in PORT_SWAPS:
        why = " ".join(res[f"{a}<->{c}"]["reasons"])
        i, j = ports.index(a), ports.index(c)
        by_pos[f"{a}<->{c}"] = all(f"Port mismatch \\'W{x}\\' vs. \\'W{y}\\'" in why for x, y in ((i, j), (j, i)))
    caught = all(m is False for m in swaps.values()) and all(by_pos.values())
    dt = round(time.time() - t0, 1)
    say(capsys, f"t2_lvs_port_swap_256: {len(res)} LVS runs in {dt} s")
    record("t2_lvs_port_swap_256", caught and clean_ok, taps=256, arch="tree2", cell=b["wtop"],
           wrapper_clean=brief(res["clean"]), wrapper_match=swaps, named_by_position=by_pos,
           runs={k: brief(r) for k, r in res.items() if k != "clean"}, seconds=dt)
    assert clean_ok, brief(res["clean"])
    assert caught, (swaps, by_pos, {k: brief(r) for k, r in res.items()})


# ---- 3: tap lines shorted by a Metal3 bridge (16 taps) ------------------------------------------
def test_t2_lvs_tap_short(ladders, tmp_path, capsys):
    """Row 3 of group 0 (T3) and of group 1 (T7): their tap lines face each other across the gap
    between the two columns (group 1's column is mirrored), so a bar on the lines' own track joins
    the two taps and nothing else."""
    t0 = time.time()
    b = ladders[16]
    G = floorplan.groups(16)
    ly = read(b["gds"])
    top = ly.cell(b["top"])
    _, la, ta, _ = tap_line(ly, 16, 0, 3)
    _, lb, tb, _ = tap_line(ly, 16, 1, 3)
    A, B = la.transformed(ta), lb.transformed(tb)
    assert A.center().y == B.center().y
    left, right = (A, B) if A.right < B.left else (B, A)
    w = um(g.MN_W) // 2
    box = db.Box(left.right - w, A.center().y - w, right.left + w, A.center().y + w)
    nets = [tap_net(0 * G + 3, 16), tap_net(1 * G + 3, 16)]
    assert nets == ["T3", "T7"]
    m3 = region(ly, top, "M3")
    touched = m3.interacting(db.Region(box))
    assert touched.count() == 2, f"the bridge must touch exactly 2 Metal3 shapes, touches {touched.count()}"
    assert all(p.bbox() in (A, B) for p in touched.each()), "the bridge touches the two tap lines alone"
    # no via under or over it but the two lines' own end vias (inside the lines, on their nets)
    for via, ld in (("Via2", g.LAYERS["VIA2"]), ("Via3", (49, 0))):
        li = ly.find_layer(*ld)
        hit = [] if li is None else list(db.Region(top.begin_shapes_rec(li)).interacting(db.Region(box)).each())
        assert all((A & v.bbox()) == v.bbox() or (B & v.bbox()) == v.bbox() for v in hit), (via, hit)
    top.shapes(layer(ly, "M3")).insert(box)
    gds = str(tmp_path / "ladder16_short.gds")
    ly.write(gds)
    r = run_many({"short": ("lvs", gds, b["netlist"], b["top"], str(tmp_path / "lvs"))})["short"]
    say(capsys, f"16 taps, Metal3 bridge T3-T7 ({(box.right - box.left) / 1000} um): {verdict(r)} in {r['seconds']} s")
    # one net fewer in the layout (the two taps' nets are one), every device still there; the
    # compare names both taps among its unmatched nets
    (ln, ld), (sn, sd) = r["counts"]["layout"], r["counts"]["schematic"]
    named = set(nets) <= names(r, "net")
    caught = r["match"] is False and ln == sn - 1 and ld == sd and named
    dt = round(time.time() - t0, 1)
    record("t2_lvs_tap_short", caught, taps=16, arch="tree2", cell=b["top"], nets=nets, layer="Metal3",
           box_um=[v / 1000 for v in (box.left, box.bottom, box.right, box.top)],
           metal3_shapes_touched=touched.count(), **brief(r), total_seconds=dt)
    assert caught, (brief(r), named, r["counts"])


# ---- 4: a tap line cut between its switches (16 taps) --------------------------------------------
def test_t2_lvs_net_open(ladders, tmp_path, capsys):
    """T3's tap line (group 0, row 3) cut midway between its second and third switch: the two
    outer switches are then off the tap. The column cell is placed once: edited in place."""
    t0 = time.time()
    b = ladders[16]
    ly = read(b["gds"])
    col, line, tr, vias = tap_line(ly, 16, 0, 3)
    x = (vias[2] + vias[3]) // 2
    h = um(0.4) // 2
    cut = db.Box(x - h, line.bottom - 10, x + h, line.top + 10)
    m3 = layer(ly, "M3")
    reg = db.Region(col.shapes(m3))
    n0 = reg.merged().count()
    assert db.Region(col.shapes(layer(ly, "VIA2"))).interacting(db.Region(cut)).is_empty(), "the cut takes no Via2"
    col.shapes(m3).clear()
    col.shapes(m3).insert(reg - db.Region(cut))
    assert (reg - db.Region(cut)).merged().count() == n0 + 1, "the cut splits the line in two"
    # nothing else (the decoder's Metal3 lines run across the rows) joins the two pieces again
    top = ly.cell(b["top"])
    gap = db.Region(cut.transformed(tr))
    assert (db.Region(top.begin_shapes_rec(m3)) & gap).is_empty(), "Metal3 left in the cut"
    gds = str(tmp_path / "ladder16_open.gds")
    ly.write(gds)
    r = run_many({"open": ("lvs", gds, b["netlist"], b["top"], str(tmp_path / "lvs"))})["open"]
    say(capsys, f"16 taps, T3's tap line cut: {verdict(r)} in {r['seconds']} s")
    # one net more in the layout (T3 in two pieces), every device still there; the compare names
    # T3 and, among the devices it cannot pair, the switches of the channels cut off at tap 3
    # (without internal labels it also leaves the symmetric parts of those channels unpaired)
    cut_off = {f"MT{s_}1_{c}_3" for c in (2, 3) for s_ in "NP"}
    (ln, ld), (sn, sd) = r["counts"]["layout"], r["counts"]["schematic"]
    caught = r["match"] is False and ln == sn + 1 and ld == sd and "T3" in names(r, "net") \
        and cut_off <= names(r, "device")
    dt = round(time.time() - t0, 1)
    record("t2_lvs_net_open", caught, taps=16, arch="tree2", cell=b["top"], net="T3", layer="Metal3",
           group=0, row=3, cut_x_um=(tr * db.Point(x, 0)).x / 1000, cut_um=0.4, switches_cut_off=sorted(cut_off),
           **brief(r), total_seconds=dt)
    assert caught, brief(r)


# ---- 5: a Metal1 shape just past M1.b (16 taps) -------------------------------------------------
def spaced_copy(b, dist_um, dst, width_um=0.5, length_um=2.0):
    """A copy with a floating Metal1 box dist_um to the right of the ladder's outermost Metal1
    (as tests/gds_damage.py spacer does, without flattening), beside that shape's middle."""
    ly = read(b["gds"])
    top = ly.cell(b["top"])
    m1 = region(ly, top, "M1")
    bb = m1.bbox()
    edge = [p for p in m1.each() if p.bbox().right == bb.right]
    pb = edge[0].bbox()
    d, wid, ln = um(dist_um), um(width_um), um(length_um)
    grid = um(0.005)                                           # the kit's manufacturing grid
    yc = (pb.top + pb.bottom) // 2 // grid * grid
    hgt = min(ln, pb.height()) // (2 * grid) * 2 * grid
    assert bb.right % grid == 0
    box = db.Box(bb.right + d, yc - hgt // 2, bb.right + d + wid, yc - hgt // 2 + hgt)
    nb = db.Region(box)
    # its distance to the nearest Metal1 is dist_um exactly (Euclidean)
    assert m1.separation_check(nb, d).is_empty() and not m1.separation_check(nb, d + 1).is_empty()
    top.shapes(layer(ly, "M1")).insert(box)
    ly.write(dst)
    return dst, [v / 1000 for v in (box.left, box.bottom, box.right, box.top)]


def test_t2_drc_spacing_cut(ladders, tmp_path, capsys):
    t0 = time.time()
    b = ladders[16]
    bad, bad_box = spaced_copy(b, M1_PAST, str(tmp_path / "ladder16_m1_past.gds"))
    ok, ok_box = spaced_copy(b, M1_AT, str(tmp_path / "ladder16_m1_at.gds"))
    res = run_many({"past": ("drc", bad, b["top"], str(tmp_path / "drc_past")),
                    "at_rule": ("drc", ok, b["top"], str(tmp_path / "drc_at"))})
    for k, r in res.items():
        say(capsys, f"16 taps, Metal1 box {M1_PAST if k == 'past' else M1_AT} um off: "
            f"{r['violations']} DRC item(s) {r['by_rule']} in {r['seconds']} s")
    caught = res["past"]["by_rule"].get(M1_RULE, 0) > 0 and set(res["past"]["by_rule"]) == {M1_RULE}
    dt = round(time.time() - t0, 1)
    record("t2_drc_spacing_cut", caught and res["at_rule"]["violations"] == 0, taps=16, arch="tree2",
           cell=b["top"], rule=M1_RULE, distance_um=M1_PAST, control_distance_um=M1_AT,
           box_um=bad_box, control_box_um=ok_box, past=res["past"]["by_rule"], at_rule=res["at_rule"]["by_rule"],
           seconds={k: r["seconds"] for k, r in res.items()}, total_seconds=dt)
    assert caught, res["past"]["by_rule"]
    assert res["at_rule"]["violations"] == 0, res["at_rule"]["by_rule"]


# ---- 6: a key device drawn 1.5 times as wide in the layout only (16 taps) ------------------------
def widened_copy(b, dst, grp=0, row=3, factor=KEY_FACTOR):
    """A copy with channel 0's level-1 nmos of group grp, row `row` drawn `factor` times as wide:
    its Activ extended upwards by (factor - 1) W and its gate poly with it (same endcap), drawn
    in the top cell over the one switch core of that place (the core cell is shared by every
    switch). The top row's switches have nothing above them on Activ or GatPoly (only the
    turnarounds' Metal1/Metal2), which the copy checks: the new shapes touch, and come within
    0.18 um of, their own device's Activ and gate alone."""
    ly = read(b["gds"])
    top = ly.cell(b["top"])
    col = ly.cell(f"{b['top']}__taps_col{grp}")
    ctr = col_trans(ly, top, col)
    lo, hi = (ctr * db.Point(0, um(tree2_array.row_y(row) + d)) for d in (-tree2_array.ROW / 2, tree2_array.ROW / 2))
    cbox = col.bbox().transformed(ctr)
    act, poly = layer(ly, "ACTIV"), layer(ly, "GATPOLY")
    sizes = json.load(open(b["design"]))["sizes"]
    wn = sizes["SW1_W"]
    # every switch core's nmos Activ (as high as the device's W) in that row of that column
    cands = []
    it = top.begin_shapes_rec(act)
    while not it.at_end():
        if it.cell().name.startswith(f"{b['top']}__tg_w"):
            bx = it.shape().bbox().transformed(it.trans())
            if bx.height() == um(wn) and lo.y <= bx.center().y <= hi.y and cbox.contains(bx.center()):
                cands.append(bx)
        it.next()
    assert len(cands) == 4, f"four level-1 nmos in group {grp} row {row}, found {len(cands)}"
    # channel 0: the leftmost pair's unmirrored switch (rightmost if the column is drawn mirrored)
    A = (max if ctr.is_mirror() else min)(cands, key=lambda bx: bx.left)
    polys = [p for p in db.Region(top.begin_shapes_rec(poly)).merged().each() if p.bbox().overlaps(A)]
    assert len(polys) == 1, polys
    gate = (db.Region(polys[0]) & db.Region(A)).bbox()       # the channel: L wide, W high
    assert gate.height() == A.height() and gate.width() == um(sizes["SW_L"])
    ext = um(wn * (factor - 1))
    endcap = polys[0].bbox().top - A.top
    new_act = db.Box(A.left, A.top, A.right, A.top + ext)
    new_poly = db.Box(gate.left, A.top, gate.right, A.top + ext + endcap)
    # the new shapes touch their own device's Activ and gate and nothing else that makes devices
    for name, shape in (("ACTIV", new_act), ("GATPOLY", new_poly)):
        reg = region(ly, top, name)
        assert reg.interacting(db.Region(shape)).count() == 1, f"{name}: the extension touches another shape"
        assert reg.interacting(db.Region(shape).sized(um(0.18))).count() == 1, \
            f"{name}: the extension comes within 0.18 um of another shape"
    for name in ("CONT", "NWELL", "PSD"):
        reg = region(ly, top, name)
        for shape in (new_act, new_poly):
            assert reg.interacting(db.Region(shape)).is_empty(), f"the extension touches {name}"
    top.shapes(act).insert(new_act)
    top.shapes(poly).insert(new_poly)
    ly.write(dst)
    return dst, dict(w_um=wn, w_drawn_um=round((A.height() + ext) / 1000, 4), l_um=gate.width() / 1000,
                     activ_um=[v / 1000 for v in (A.left, A.bottom, A.right, A.top + ext)])


def test_t2_key_device_size(ladders, tmp_path, capsys):
    t0 = time.time()
    b = ladders[16]
    gds, what = widened_copy(b, str(tmp_path / "ladder16_wide.gds"))
    assert abs(what["w_drawn_um"] - KEY_FACTOR * what["w_um"]) < 1e-6, what
    r = run_many({"wide": ("lvs", gds, b["netlist"], b["top"], str(tmp_path / "lvs"))})["wide"]
    # the catch is the size of that device alone: it is paired but flagged (MatchWithWarning), no
    # other device is unmatched, and the nets flagged are its own four terminals
    line = [ln.split() for ln in open(b["netlist"]) if ln.startswith(f"M{KEY_DEV} ")]
    assert len(line) == 1, line
    terms = set(line[0][1:5])
    (ln_, ld), (sn, sd) = r["counts"]["layout"], r["counts"]["schematic"]
    w_lay, w_sch = paired_param(str(tmp_path / "lvs"), KEY_DEV, "W")
    l_lay, l_sch = paired_param(str(tmp_path / "lvs"), KEY_DEV, "L")
    say(capsys, f"16 taps, {KEY_DEV} drawn {what['w_drawn_um']} um wide (netlist {what['w_um']} um; extracted "
        f"W {w_lay:g} um, L {l_lay:g} um against {w_sch:g}, {l_sch:g} um): {verdict(r)} in {r['seconds']} s")
    caught = r["match"] is False and (ln_, ld) == (sn, sd) and names(r, "device") == {KEY_DEV} \
        and abs(w_lay - KEY_FACTOR * w_sch) < 1e-6 and abs(l_lay - l_sch) < 1e-9 \
        and names(r, "device", "MatchWithWarning") == {KEY_DEV} and names(r, "net") <= terms
    dt = round(time.time() - t0, 1)
    record("t2_key_device_size", caught, taps=16, arch="tree2", cell=b["top"], device=KEY_DEV,
           factor=KEY_FACTOR, how="GDS copy: Activ and gate poly extended upwards in the top cell", **what,
           terminals=sorted(terms), extracted_um=dict(W=[w_lay, w_sch], L=[l_lay, l_sch]),
           **brief(r), total_seconds=dt)
    assert caught, brief(r)


# ---- 7: a wrong internal label (16 taps) --------------------------------------------------------
def labelled_copy(b, text, dst, grp=0, row=3):
    """A copy with a Metal3 text `text` on group grp's row-`row` tap line, midway between its
    second and third switch."""
    ly = read(b["gds"])
    col, line, tr, vias = tap_line(ly, 16, grp, row)
    pt = tr * db.Point((vias[2] + vias[3]) // 2, line.center().y)
    ly.cell(b["top"]).shapes(layer(ly, "M3_TXT")).insert(db.Text(text, db.Trans(pt.x, pt.y)))
    ly.write(dst)
    return dst


def test_t2_lvs_wrong_label(ladders, tmp_path, capsys):
    """The ladder matches without internal labels; a label only names a net. T3's line (group 0,
    row 3) labelled T5 (another tap, group 1 row 1) must fail; labelled T3 it must still match."""
    t0 = time.time()
    b = ladders[16]
    G = floorplan.groups(16)
    assert tap_net(0 * G + 3, 16) == "T3"
    wrong, right = "T5", "T3"
    jobs = {}
    for tag, name in (("wrong", wrong), ("right", right)):
        gds = labelled_copy(b, name, str(tmp_path / f"ladder16_{tag}.gds"))
        jobs[tag] = ("lvs", gds, b["netlist"], b["top"], str(tmp_path / f"lvs_{tag}"))
    res = run_many(jobs)
    for k, r in res.items():
        say(capsys, f"16 taps, label {wrong if k == 'wrong' else right} on T3's line: {verdict(r)} in {r['seconds']} s")
    # a label names a net and joins nothing: the same nets and devices, and the compare fails
    cw = res["wrong"]["counts"]
    caught = res["wrong"]["match"] is False and cw["layout"] == cw["schematic"] and bool(names(res["wrong"], "net"))
    right_ok = res["right"]["match"] is True and not res["right"]["xref"]
    dt = round(time.time() - t0, 1)
    record("t2_lvs_wrong_label", caught and right_ok, taps=16, arch="tree2", cell=b["top"],
           line="group 0 row 3 (T3), Metal3 text 30/25", wrong_label=wrong, control_label=right,
           wrong=brief(res["wrong"]), control=brief(res["right"]), total_seconds=dt)
    assert right_ok, brief(res["right"])
    assert caught, brief(res["wrong"])


# ---- 8: one string segment doubled in length in the simulation netlist (16 taps) -----------------
def bench(out, *extra):
    p = subprocess.run([sys.executable, "-m", "ladder.benchrun", "--out", str(out), "--netlist", "schematic",
                        "--bench", "tapdc", "--jobs", str(SIM_JOBS), *extra],
                       cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    b = json.load(open(out / "results" / "bench.json"))
    assert b["ok"] is True and b["failed"] == [] and b["not_run"] == []
    return b


def test_t2_dnl_segment_2x(ladders, tmp_path, capsys):
    """A copy of ladder16.sim.spice with XRRS7 at twice its length (design.json copied with it, so
    that the bench rebuilds the tree2 design), the tap DC bench over the spec's matrix on the
    schematic form, then speccheck: every DNL line fails, each at the kit formula's figure for
    one segment of 15 at 2 L (the heads do not double): R(2L) / mean(R) - 1. A control copy of
    the clean netlist at tt, 1.08 V passes the DNL row."""
    t0 = time.time()
    b = ladders[16]
    src = open(b["sim"]).read()
    text, new_l = set_param(src, DNL_SEG, "l", 2.0)
    assert text != src
    dd = json.load(open(b["design"]))
    s = dd["sizes"]
    assert abs(new_l - 2 * s["RPPD_L"]) < 1e-9
    outs = {}
    for tag, nl in (("fault", text), ("clean", src)):
        out = tmp_path / tag / "ladder16"
        out.mkdir(parents=True)
        (out / "ladder16.sim.spice").write_text(nl)
        (out / "design.json").write_text(json.dumps(dd))
        outs[tag] = out
    tb = time.time()
    bf = bench(outs["fault"])
    t_fault = round(time.time() - tb, 1)
    tb = time.time()
    bc = bench(outs["clean"], "--corners", "tt", "--supplies", "1.08", "--no-mc")
    t_clean = round(time.time() - tb, 1)
    ran = [r for r in bf["runs"] if r["status"] == "ok"]
    assert len(ran) >= 6 + 4, [r["name"] for r in bf["runs"]]
    # speccheck needs kickback.json and c2c.json too; the DNL row reads bench.json alone, so these
    # are passing files made by test_gate_kickback_speccheck's builders (as test_faults does)
    (outs["fault"] / "results" / "kickback.json").write_text(json.dumps(_kick(16)))
    (outs["fault"] / "results" / "c2c.json").write_text(json.dumps(_c2c(16)))
    p = subprocess.run([sys.executable, "-m", "ladder.speccheck", "--out", str(outs["fault"])],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]     # 16 taps: every row stretch
    assert "No binding row at 16 taps" in p.stdout
    assert any(ln.split()[:3] == ["dnl", "stretch", "FAIL"] for ln in p.stdout.splitlines()), p.stdout[-1500:]
    sc = json.load(open(outs["fault"] / "results" / "speccheck.json"))
    assert sc["exit_code"] == 0 and sc["input_errors"] == []
    dnl = [e for e in sc["entries"] if e["row"] == "dnl" and e.get("value") is not None]
    assert len(dnl) == len(ran)
    fails = [e for e in dnl if e["verdict"] == "FAIL"]
    # each run's figure is the kit formula's (15 segments, one at 2 L), at its resistor section
    d = design.build(16, arch="tree2", sizes={k: (tuple(v) if isinstance(v, list) else v) for k, v in s.items()})
    nseg = sum(1 for x in d.devices if x.leaf == "rppd_segment" and x.name.startswith("RS"))
    assert nseg == 15, nseg

    def formula(res_sec, temp):
        sec = res_sec.replace("_mismatch", "")
        r1 = measure.rppd_ohm(s["RPPD_W"], s["RPPD_L"], sec, temp)
        r2 = measure.rppd_ohm(s["RPPD_W"], 2 * s["RPPD_L"], sec, temp)
        return r2 / ((nseg - 1) * r1 + r2) * nseg - 1
    per_run = {r["name"]: (round(r["figures"]["dnl_lsb"], 5), round(formula(r["res_section"], r["temp_c"]), 5))
               for r in ran}
    # a Monte Carlo sample (name ..._s<i>) moves the figure by its mismatch: 0.02 LSB there
    # (about seven sigma of a segment at 16 taps), 0.005 LSB on the nominal runs
    off = {k: v for k, v in per_run.items() if abs(v[0] - v[1]) > (0.02 if re.search(r"_s\d+$", k) else 0.005)}
    clean_dnl = [r["figures"]["dnl_lsb"] for r in bc["runs"] if r["status"] == "ok"]
    limit = [r for r in yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))["rows"] if r["id"] == "dnl"][0]["limit"]
    clean_ok = len(clean_dnl) == 1 and clean_dnl[0] <= limit
    caught = len(fails) == len(dnl) and not off
    worst = max(e["value"] for e in dnl)
    dt = round(time.time() - t0, 1)
    say(capsys, f"16 taps, {DNL_SEG} at l={new_l:g}u: DNL worst {worst:.4f} LSB, {len(fails)} of {len(dnl)} lines FAIL "
        f"(bench {t_fault} s, {len(ran)} runs, {SIM_JOBS} at a time); clean control tt 1.08 V DNL "
        f"{clean_dnl[0] if clean_dnl else None:.4f} LSB ({t_clean} s); {dt} s in all")
    record("t2_dnl_segment_2x", caught and clean_ok, taps=16, arch="tree2", segment=DNL_SEG, l_um=new_l,
           worst_dnl_lsb=worst, entries=len(dnl), failing=len(fails), limit_lsb=limit,
           dnl_measured_vs_formula=per_run, clean_control_dnl_lsb=clean_dnl,
           seconds=dict(bench=t_fault, control=t_clean, total=dt))
    assert not off, ("DNL off the kit formula's figure", off)
    assert caught, (worst, len(fails), len(dnl))
    assert clean_ok, clean_dnl
