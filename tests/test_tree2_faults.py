"""Planted faults on the chosen design's tap array block (arch tree2, ladder.string_block: the
folded string and every channel's level-1 transmission gates, no internal text labels), each
applied to a damaged COPY made in a pytest tmp folder (the product is never switched), each
recorded in build/faults/<id>.json by test_faults.record():

  lvs_wl_past_tol_256   256 taps: one device's size in a copy of the LVS netlist just past the
                        deck's tolerance fails, just inside still matches (an rppd segment's L
                        and a level-1 switch's W)
  lvs_port_swap_256     256 taps: two ports swapped in the block's .SUBCKT line; plain LVS pairs
                        top-level pins by name, so the catch is a wrapper cell that calls the
                        block by position (as the flow does for the ladder)
  lvs_wrong_label_tree2 16 taps: a tap line labelled with another tap's name fails, labelled
                        with its own name still matches
  lvs_net_open_tree2    16 taps: one tap line (Metal3) cut between its switches
  lvs_tap_short_tree2   16 taps: tap lines joined by a Metal3 bridge

The blocks are built once per module (`python -m ladder string --array`). The 256-tap tests
carry `_256` in their names and print the seconds of each LVS run (and of the whole test) to
the terminal even under -q. LVS runs of one test go two at a time (at most 2 cores).
"""
import concurrent.futures
import os
import subprocess
import sys
import time

import klayout.db as db
import pytest

from conftest import ROOT
from test_faults import record, set_param, swap_subckt_ports
from ladder import floorplan, lvs, netlister, string_block
from ladder.design import tap_net
from ladder.leaves import onehot_decoder as od
from ladder.tiles import geom as g, tree2_array

# The kit deck's size tolerance ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/):
# it sets an explicit tolerance only for inductors (custom_devices.lvs, DeviceCustomInd: 5 % on
# w, s, d) and diodes (EnDiode: 1 % on A, P). rppd (DeviceCustomRes: parameters w, l, ps, b, m,
# all primary) and the MOS devices (mos4 in mos_extraction.lvs: primary W, L) get no
# equal_parameters and no tolerance() call, so KLayout's default compare holds for them: every
# primary parameter equal within a RELATIVE tolerance of 1e-6 of the two values' mean, no
# absolute tolerance (dbDeviceClass.cc: default_relative_tolerance = 1e-6). A factor of
# 1 + 1.5e-6 is therefore just past it and 1 + 0.5e-6 just inside (as tests/patches/
# lvs_wl_past_tol.yaml picks for the ladder).
TOL_REL = 1e-6
PAST, INSIDE = 1.0 + 1.5 * TOL_REL, 1.0 + 0.5 * TOL_REL
WL_DEVICES = [("RRS100", "l"), ("MMTN1_2_100", "w")]   # an rppd segment; channel 2's level-1 nmos
PORT_SWAPS = [("VREFP", "VREFN"), ("B0_0", "B1_0"), ("DL0_1", "DLB0_1")]
JOBS = 2


def say(capsys, msg):
    with capsys.disabled():
        print(f"\n  [tree2 faults] {msg}", flush=True)


def xref(run_dir):
    """What the compare did not match, from its cross-reference (the run's .lvsdb):
    [[kind, layout name, schematic name, status]] for every net, device, pin and subcircuit pair
    whose status is not Match (schematic device names lose their element letter: RRS100 -> RS100)."""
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


def lvs_many(jobs):
    """{tag: lvs.run result, with its cross-reference's unmatched pairs under "xref"} for jobs
    {tag: (gds, netlist, top, run_dir)}, JOBS at a time."""
    def one(args):
        r = lvs.run(*args)
        r["xref"] = xref(args[3])
        return r
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {tag: ex.submit(one, args) for tag, args in jobs.items()}
        return {tag: f.result() for tag, f in futs.items()}


def brief(r, n=12):
    return dict(match=r["match"], reasons=r["reasons"][:3], seconds=r["seconds"],
                xref_unmatched=len(r["xref"]), xref=r["xref"][:n])


def schematic_names(r, kind, status=None):
    return {e[2] for e in r["xref"] if e[0] == kind and e[2] and (status is None or e[3] == status)}


# ---- the blocks under test ---------------------------------------------------------------------
@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """array16 and array256 built from this tree into a tmp folder (both at once)."""
    base = tmp_path_factory.mktemp("tree2_array")
    t0 = time.time()
    procs = {}
    for n in (16, 256):
        cmd = [sys.executable, "-m", "ladder", "string", "--array", "--taps", str(n), "--out", str(base / f"array{n}")]
        procs[n] = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    out = {}
    for n, p in procs.items():
        log = p.communicate(timeout=900)[0]
        assert p.returncode == 0, log[-3000:]
        d = base / f"array{n}"
        out[n] = dict(dir=d, gds=str(d / f"array{n}.gds"), netlist=str(d / f"array{n}.lvs.spice"),
                      top=string_block.array_cell(n))
        for f in ("gds", "netlist"):
            assert os.path.getsize(out[n][f]) > 0
    out["build_s"] = round(time.time() - t0, 1)
    return out


def read(gds):
    ly = db.Layout()
    ly.read(gds)
    return ly


def um(v):
    return int(round(v * 1000))


def tap_line(ly, taps, grp, row):
    """Group grp's Metal3 tap line of row `row`: (its column cell, the line's box in that cell,
    the cell -> top transformation, the x of the Via2s on it (tap pick-up and switches), sorted)."""
    top = ly.cell(string_block.array_cell(taps))
    col = ly.cell(f"{string_block.array_cell(taps)}_taps_col{grp}")
    assert col is not None and top is not None
    assert len(list(col.each_parent_inst())) == 1, "the column cell is placed once (edited in place)"
    m3, v2 = ly.find_layer(*g.LAYERS["M3"]), ly.find_layer(*g.LAYERS["VIA2"])
    y = um(tree2_array.tap_y(row))
    boxes = [s.bbox() for s in col.shapes(m3).each() if s.bbox().center().y == y]
    assert len(boxes) == 1, f"group {grp} row {row}: {len(boxes)} Metal3 lines at y = {y} dbu"
    line = boxes[0]
    vias = sorted(s.bbox().center().x for s in col.shapes(v2).each()
                  if s.bbox().center().y == y and line.left <= s.bbox().center().x <= line.right)
    assert len(vias) == 5, f"expected the pick-up and four switches on the line, got {vias}"
    it = top.begin_shapes_rec(m3)
    tr = None
    while not it.at_end():
        if it.cell().cell_index() == col.cell_index():
            tr = it.trans()
            break
        it.next()
    assert tr is not None
    return col, line, tr, vias


def m3_touching(ly, taps, box_top):
    """How many merged Metal3 shapes of the whole block a box (top coordinates) touches."""
    top = ly.cell(string_block.array_cell(taps))
    reg = db.Region(top.begin_shapes_rec(ly.find_layer(*g.LAYERS["M3"]))).merged()
    return reg.interacting(db.Region(box_top)).count()


def add_top(ly, taps, layer, shape):
    ly.cell(string_block.array_cell(taps)).shapes(ly.layer(*g.LAYERS[layer])).insert(shape)


# ---- 1: W / L just past the deck's tolerance (256 taps) -----------------------------------------
def test_lvs_wl_past_tol_256(blocks, tmp_path, capsys):
    t0 = time.time()
    say(capsys, f"array16 and array256 built in {blocks['build_s']} s (once for the module)")
    b = blocks[256]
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
            jobs[key] = (b["gds"], str(nl), b["top"], str(tmp_path / f"lvs_{dev}_{tag}"))
    res = lvs_many(jobs)
    for k, r in res.items():
        say(capsys, f"256 taps, {k} -> {changed[k]:.9g}u: {'MATCH' if r['match'] else 'MISMATCH'} in {r['seconds']} s")
    # the catch is the size: the changed device is paired but flagged (MatchWithWarning)
    flagged = {k: k.split(".")[0][1:] in schematic_names(r, "device", "MatchWithWarning") for k, r in res.items()}
    past_caught = all(r["match"] is False and flagged[k] for k, r in res.items() if k.endswith(":past"))
    inside_ok = all(r["match"] is True and not r["xref"] for k, r in res.items() if k.endswith(":inside"))
    dt = round(time.time() - t0, 1)
    say(capsys, f"lvs_wl_past_tol_256: {len(res)} LVS runs in {dt} s")
    record("lvs_wl_past_tol_256", past_caught and inside_ok, taps=256, tolerance_relative=TOL_REL,
           factor_past=PAST, factor_inside=INSIDE,
           runs={k: dict(brief(r), value_um=changed[k]) for k, r in res.items()}, seconds=dt)
    assert past_caught, {k: (brief(r), flagged[k]) for k, r in res.items()}
    assert inside_ok, "a change inside the deck's tolerance should still match: " + str({k: brief(r) for k, r in res.items()})


# ---- 2: two ports swapped (256 taps), plain and through a wrapper --------------------------------
def wrapper_gds(src, top, ports, dst):
    """A copy of the block under a wrapper cell `<top>_wrap`: one instance of the block, and on
    each port's pin shape (read from the GDS: the pin rectangle holding the port's label, as
    ladder/views/lef.py pins() does) the metal, pin rectangle and label W<i>, i = port position."""
    ly = read(src)
    blk = ly.cell(top)
    pins = {p: [] for p in ports}
    for m in ("M1", "M2", "M3"):
        pin_l, txt_l = (ly.find_layer(*g.LAYERS[x]) for x in g.PIN_OF[m])
        if pin_l is None or txt_l is None:
            continue
        rects = [s.bbox() for s in blk.shapes(pin_l).each() if not s.is_text()]
        for s in blk.shapes(txt_l).each():
            if s.is_text() and s.text.string in pins:
                pt = s.text.trans.disp
                pins[s.text.string] += [(m, r) for r in rects if r.contains(pt)]
    bad = {p: len(v) for p, v in pins.items() if len(v) != 1}
    assert not bad, f"ports without exactly one pin shape: {bad}"
    wrap = ly.create_cell(f"{top}_wrap")
    wrap.insert(db.CellInstArray(blk.cell_index(), db.Trans()))
    for i, p in enumerate(ports):
        m, r = pins[p][0]
        pin_name, txt_name = g.PIN_OF[m]
        wrap.shapes(ly.layer(*g.LAYERS[m])).insert(r)
        wrap.shapes(ly.layer(*g.LAYERS[pin_name])).insert(r)
        wrap.shapes(ly.layer(*g.LAYERS[txt_name])).insert(db.Text(f"W{i}", db.Trans(r.center().x, r.center().y)))
    ly.write(dst)
    return dst


def test_lvs_port_swap_256(blocks, tmp_path, capsys):
    t0 = time.time()
    b = blocks[256]
    ad = string_block.array_design(256)
    src = open(b["netlist"]).read()
    assert src == netlister.lvs(ad), "the block's netlist is netlister.lvs of array_design"
    top, wtop = b["top"], netlister.wrapper_cell(ad)
    wgds = wrapper_gds(b["gds"], top, ad.ports, str(tmp_path / f"{wtop}.gds"))
    wsrc = netlister.lvs_wrapper(ad)
    (tmp_path / "wrap_clean.spice").write_text(wsrc)
    jobs = {"wrapper_clean": (wgds, str(tmp_path / "wrap_clean.spice"), wtop, str(tmp_path / "lvs_wrap_clean"))}
    # plain: the block alone, its own .SUBCKT line with the first pair swapped
    a0, b0 = PORT_SWAPS[0]
    plain = swap_subckt_ports(src, top, a0, b0)
    assert plain != src
    (tmp_path / "plain_swap.spice").write_text(plain)
    jobs[f"plain:{a0}<->{b0}"] = (b["gds"], str(tmp_path / "plain_swap.spice"), top, str(tmp_path / "lvs_plain"))
    # wrapper: the block's .SUBCKT line swapped, the wrapper's call (by position) left alone
    for a, c in PORT_SWAPS:
        text = swap_subckt_ports(wsrc, top, a, c)
        assert text != wsrc
        nl = tmp_path / f"wrap_swap_{a}_{c}.spice"
        nl.write_text(text)
        jobs[f"wrapper:{a}<->{c}"] = (wgds, str(nl), wtop, str(tmp_path / f"lvs_wrap_{a}_{c}"))
    res = lvs_many(jobs)
    for k, r in res.items():
        say(capsys, f"256 taps, {k}: {'MATCH' if r['match'] else 'MISMATCH'} in {r['seconds']} s")
    clean_ok = res["wrapper_clean"]["match"] is True
    swaps = {k: r["match"] for k, r in res.items() if k.startswith("wrapper:")}
    # caught by position: the compare reports the wrapper's pins W<i>, W<j> of the swapped pair
    by_pos = {}
    for a, c in PORT_SWAPS:
        why = " ".join(res[f"wrapper:{a}<->{c}"]["reasons"])
        by_pos[f"{a}<->{c}"] = "Port mismatch" in why and all(
            f"W{ad.ports.index(p)}\\'" in why for p in (a, c))
    caught = all(m is False for m in swaps.values()) and all(by_pos.values())
    plain_key = f"plain:{a0}<->{b0}"
    dt = round(time.time() - t0, 1)
    say(capsys, f"lvs_port_swap_256: {len(res)} LVS runs in {dt} s; plain LVS with {a0}<->{b0} swapped: "
        + ("MATCH (top-level pins paired by name)" if res[plain_key]["match"] else "MISMATCH"))
    record("lvs_port_swap_256", caught and clean_ok, taps=256, wrapper_clean=brief(res["wrapper_clean"]),
           wrapper_match=swaps, plain_top_swap=brief(res[plain_key]),
           reasons={k: r["reasons"][:3] for k, r in res.items()}, seconds=dt)
    assert clean_ok, res["wrapper_clean"]["reasons"]
    assert caught, (swaps, by_pos, {k: r["reasons"] for k, r in res.items()})


# ---- 3: a wrong internal label (16 taps) --------------------------------------------------------
def labelled_copy(b, text, dst, grp=0, row=3):
    """A copy of array16 with a Metal3 text `text` on group grp's row-`row` tap line, midway
    between its second and third switch."""
    ly = read(b["gds"])
    col, line, tr, vias = tap_line(ly, 16, grp, row)
    x = (vias[2] + vias[3]) // 2
    pt = tr * db.Point(x, line.center().y)
    add_top(ly, 16, "M3_TXT", db.Text(text, db.Trans(pt.x, pt.y)))
    ly.write(dst)
    return dst


def test_lvs_wrong_label_tree2(blocks, tmp_path, capsys):
    """The array matches without internal labels; a label only names a net. Tap 3 sits in group
    0's column at row 3: its line labelled T5 (another internal net, group 1 row 1) must fail,
    labelled T3 (its own name, the control) must still match."""
    b = blocks[16]
    G = floorplan.groups(16)
    k = 0 * G + 3
    assert tap_net(k, 16) == "T3"
    wrong, right = "T5", tap_net(k, 16)
    jobs = {}
    for tag, name in (("wrong", wrong), ("right", right)):
        gds = labelled_copy(b, name, str(tmp_path / f"array16_{tag}.gds"))
        jobs[tag] = (gds, b["netlist"], b["top"], str(tmp_path / f"lvs_{tag}"))
    res = lvs_many(jobs)
    for k_, r in res.items():
        say(capsys, f"16 taps, label {wrong if k_ == 'wrong' else right} on T3's line: "
            f"{'MATCH' if r['match'] else 'MISMATCH'} in {r['seconds']} s")
    devs = schematic_names(res["wrong"], "device")
    on = lambda t: {d for d in devs if d.startswith("MT") and d.endswith(f"_{t}")}
    caught = res["wrong"]["match"] is False and bool(on(3)) and bool(on(5))
    record("lvs_wrong_label_tree2", caught and res["right"]["match"] is True, taps=16,
           line="group 0 row 3 (T3), Metal3 text 30/25", wrong_label=wrong, control_label=right,
           wrong=brief(res["wrong"]), control=brief(res["right"]))
    assert res["right"]["match"] is True, res["right"]["reasons"]
    assert caught, ("a wrong label on an internal net should fail LVS, on the switches of T3 and T5", brief(res["wrong"]))


# ---- 4: tap line opened, tap lines shorted (16 taps) --------------------------------------------
def opened_copy(b, dst, grp=0, row=3, cut_um=0.4):
    """Cut group grp's row-`row` tap line (Metal3) midway between its second and third switch
    (the two outer switches are then off the tap). The column cell is placed once, so it is
    edited in place."""
    ly = read(b["gds"])
    col, line, tr, vias = tap_line(ly, 16, grp, row)
    x = (vias[2] + vias[3]) // 2
    h = um(cut_um) // 2
    cut = db.Box(x - h, line.bottom - 10, x + h, line.top + 10)
    m3 = ly.find_layer(*g.LAYERS["M3"])
    reg = db.Region(col.shapes(m3))
    n0 = reg.merged().count()
    v2 = db.Region(col.shapes(ly.find_layer(*g.LAYERS["VIA2"])))
    assert v2.interacting(db.Region(cut)).is_empty(), "the cut must not take a Via2"
    col.shapes(m3).clear()
    col.shapes(m3).insert(reg - db.Region(cut))
    pieces = (reg - db.Region(cut)).merged()
    assert pieces.count() == n0 + 1, "the cut must split the line in two"
    ly.write(dst)
    return dst, dict(group=grp, row=row, net=tap_net(grp * floorplan.groups(16) + row, 16),
                     cut_x_um=(tr * db.Point(x, 0)).x / 1000, cut_um=cut_um)


def shorted_copy(b, dst, how):
    """Tap lines joined by a Metal3 bridge (0.2 um, Mn.a), drawn in the top cell.
    how="rows":    group 0's rows 2 and 3 (T2, T3), a vertical bar midway between the second and
                   third switch. Metal3 is full between two rows (the eight decode lines of row 3
                   run the array's width), so the bar also joins those lines.
    how="columns": row 3 of group 0 (T3) and of group 1 (T7), whose lines face each other across
                   the gap between the two columns: a bar on the lines' own track joins the two
                   taps and nothing else."""
    ly = read(b["gds"])
    w = um(g.MN_W) // 2
    if how == "rows":
        col, l3, tr, vias = tap_line(ly, 16, 0, 3)
        _, l2, tr2, _ = tap_line(ly, 16, 0, 2)
        x = (vias[2] + vias[3]) // 2
        p2, p3 = tr2 * db.Point(x, l2.center().y), tr * db.Point(x, l3.center().y)
        box = db.Box(p2.x - w, p2.y - w, p3.x + w, p3.y + w)
        nets = ["T2", "T3"] + [n for c in range(4) for n in (od.line(c, "L", 3), od.line_b(c, "L", 3))]
    elif how == "columns":
        _, la, ta, _ = tap_line(ly, 16, 0, 3)
        _, lb, tb, _ = tap_line(ly, 16, 1, 3)
        A, B = la.transformed(ta), lb.transformed(tb)
        assert A.center().y == B.center().y
        left, right = (A, B) if A.right < B.left else (B, A)
        box = db.Box(left.right - w, A.center().y - w, right.left + w, A.center().y + w)
        nets = ["T3", tap_net(1 * floorplan.groups(16) + 3, 16)]
    else:
        raise ValueError(how)
    touched = m3_touching(ly, 16, box)
    add_top(ly, 16, "M3", box)
    ly.write(dst)
    return dst, dict(bridge=how, nets=nets, box_um=[v / 1000 for v in (box.left, box.bottom, box.right, box.top)],
                     metal3_shapes_touched=touched)


def test_lvs_net_open_tree2(blocks, tmp_path, capsys):
    b = blocks[16]
    gds, what = opened_copy(b, str(tmp_path / "array16_open.gds"))
    assert what["net"] == "T3"
    r = lvs_many({"open": (gds, b["netlist"], b["top"], str(tmp_path / "lvs"))})["open"]
    say(capsys, f"16 taps, T3's tap line cut: {'MATCH' if r['match'] else 'MISMATCH'} in {r['seconds']} s")
    # the unmatched devices are the switches cut off: two channels' nmos and pmos at tap 3
    off = schematic_names(r, "device")
    caught = r["match"] is False and len(off) == 4 and all(d.startswith("MT") and d.endswith("_3") for d in off) \
        and "T3" in schematic_names(r, "net")
    record("lvs_net_open_tree2", caught, taps=16, **what, **brief(r))
    assert caught, brief(r)


def test_lvs_tap_short_tree2(blocks, tmp_path, capsys):
    b = blocks[16]
    jobs, what = {}, {}
    for how in ("rows", "columns"):
        gds, what[how] = shorted_copy(b, str(tmp_path / f"array16_short_{how}.gds"), how)
        jobs[how] = (gds, b["netlist"], b["top"], str(tmp_path / f"lvs_{how}"))
    # the bridge touches exactly the shapes of the nets it names
    assert what["columns"]["metal3_shapes_touched"] == 2, what["columns"]
    assert what["rows"]["metal3_shapes_touched"] == 2 + 8, what["rows"]
    res = lvs_many(jobs)
    for how, r in res.items():
        say(capsys, f"16 taps, Metal3 bridge {'+'.join(what[how]['nets'][:2])} ({how}): "
            f"{'MATCH' if r['match'] else 'MISMATCH'} in {r['seconds']} s")
    # the precise bridge: the compare names both taps among its unmatched nets
    named = set(what["columns"]["nets"]) <= schematic_names(res["columns"], "net")
    caught = all(r["match"] is False for r in res.values()) and named
    record("lvs_tap_short_tree2", caught, taps=16,
           bridges={how: dict(what[how], **brief(res[how])) for how in res})
    assert caught, ({how: brief(r) for how, r in res.items()}, named)
