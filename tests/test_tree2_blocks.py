"""The chosen design's layout: the floorplan (pure Python), the folded string's head order, the
dog-bone device, the whole ladder's sign-off verdict (ladder.blocks) on made-up and damaged
inputs, the foot's channel router, the measured area row, extraction counts, and the CI build's
sign-off results (make tree2-signoff)."""
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT, need
from ladder import floorplan as F, blocks
from ladder.tiles.tree2_array import heads

T2B = os.path.join(ROOT, "build", "tree2_blocks")


# ---- floorplan ------------------------------------------------------------------------------

def test_groups_and_refusals():
    assert [F.groups(n) for n in (16, 64, 256)] == [4, 8, 16]
    for bad in (8, 32, 128, 15, 1):
        with pytest.raises(F.FloorplanError):
            F.groups(bad)
    with pytest.raises(F.FloorplanError):
        F.check_order("nokit-order")


def test_serpentine_and_interleaved_columns():
    assert F.column_of_group(16, "serpentine") == [0, 1, 2, 3]
    assert F.column_of_group(16, "interleaved") == [0, 3, 1, 2]
    assert F.column_of_group(256, "interleaved")[:4] == [0, 15, 1, 14]
    for n in (16, 64, 256):
        for o in F.ORDERS:
            cg = F.column_of_group(n, o)
            assert sorted(cg) == list(range(F.groups(n)))          # a permutation
            ga = F.group_at(n, o)
            assert all(ga[cg[g]] == g for g in range(len(cg)))


def test_segment_slots_run_up_then_down():
    # 16 taps: group 0 up (segments 0..3 at slots 0..3), group 1 down (segment 4 at the top)
    assert F.segment_slot(0, 16) == (0, 0) and F.segment_slot(4, 16) == (1, 0)
    pos = F.segment_positions(16, "serpentine")
    assert pos[0] == (0.0, 0.5) and pos[3] == (0.0, 3.5)
    assert pos[4] == (1.0, 3.5) and pos[7] == (1.0, 0.5)          # downwards in column 1
    assert pos[8] == (2.0, 0.5)
    with pytest.raises(F.FloorplanError):
        F.segment_slot(15, 16)                                      # 15 segments: 0..14


def test_turnarounds_alternate_top_and_foot():
    t = F.turnarounds(16, "serpentine")
    assert [x[3] for x in t] == ["top", "foot", "top"]
    assert [x[0] for x in t] == [4, 8, 12]
    assert [(x[1], x[2]) for x in t] == [(0, 1), (1, 2), (2, 3)]


def test_tap_place_row_is_the_low_index():
    for k in (0, 5, 17, 255):
        col, row = F.tap_place(k, 256)
        assert row == k % 16 and col == k // 16


# ---- the string's heads ---------------------------------------------------------------------

class _D:
    def __init__(self, name, leaf="rppd_segment"):
        self.name, self.leaf = name, leaf


def test_heads_alternate_and_chain():
    us = [(_D("RS0"), "A", "B"), (_D("RS1"), "B", "C")]
    nets, first = heads(us, 3)
    assert nets == ["A", "B", "A", "B", "C", "B", "C"]
    assert first == [0, 3]


def test_heads_refuse_even_fingers_and_a_broken_chain():
    with pytest.raises(ValueError):
        heads([(_D("RS0"), "A", "B")], 2)
    with pytest.raises(ValueError):
        heads([(_D("RS0"), "A", "B"), (_D("RS1"), "C", "D")], 3)


# ---- the dog-bone device --------------------------------------------------------------------

def test_dog_bone_only_below_a_contacted_width():
    from ladder.tiles import geom as g
    assert g.is_dog(0.15) and g.is_dog(0.29) and not g.is_dog(0.30) and not g.is_dog(2.0)
    assert g.act_w(0.15, 0.13) == pytest.approx(0.87)            # the kit PCell's 0.87 um
    assert g.act_w(1.0, 0.13) == pytest.approx(0.81)             # the binary design's, unchanged
    f = g.pair_frame(0.13)
    assert f["width"] == pytest.approx(0.81 + 0.62 + 0.81)        # binary frame unchanged
    f2 = g.pair_frame(0.13, 2.0, 0.15)
    assert f2["width"] == pytest.approx(0.81 + 0.62 + 0.87)


# ---- the whole ladder's sign-off verdict (ladder.blocks) -----------------------------------------

def _res(drc=None, drc_wrap=None, lvs=True, lvs_wrap=True, ring=True, area="pass", lef=True):
    d = lambda by: dict(violations=sum((by or {}).values()), by_rule=by or {})
    m = lambda ok: dict(match=ok, reasons=[] if ok else ["x"])
    return dict(drc=d(drc), drc_wrap=d(drc_wrap), lvs=m(lvs), lvs_wrap=m(lvs_wrap),
                guardring=dict(ok=ring, reasons=[] if ring else ["no ring"]), area_check=dict(verdict=area),
                lef_check=dict(ok=lef, pins=dict(ok=True), reasons=[] if lef else ["Metal2: 1 drawn region(s) not covered"]))


def test_verdict_passes_a_clean_ladder():
    assert blocks.verdict(_res()) == (True, [])


@pytest.mark.parametrize("bad", [dict(drc={"M1.b": 1}), dict(drc={"Ant.b_Metal3": 1}),
                                 dict(drc_wrap={"M2.b": 1}), dict(lvs=False), dict(lvs_wrap=False),
                                 dict(ring=False), dict(area="fail"), dict(lef=False)])
def test_one_item_or_one_term_fails(bad):
    ok, why = blocks.verdict(_res(**bad))
    assert not ok and len(why) == 1


@pytest.mark.parametrize("lc", [dict(ok=True, reasons=[]), dict(ok=True, pins=3, reasons=[]),
                                dict(ok=True, pins=dict(ok=False), reasons=[])])
def test_a_lef_check_without_a_passed_pins_term_fails(lc):
    # a lef_check.json of the check before pins were judged (no pins term), or one whose pins term
    # is not a passed one, does not sign the ladder off
    r = _res()
    r["lef_check"] = lc
    ok, why = blocks.verdict(r)
    assert not ok and len(why) == 1 and "pins term" in why[0]


def test_garbled_results_refused():
    for name, broken in (("drc", dict(violations=1, by_rule={})), ("drc_wrap", {}), ("lvs", {}),
                         ("lvs_wrap", {}), ("guardring", {}), ("area_check", dict(checks=[])),
                         ("lef_check", dict(reasons=[]))):
        r = _res()
        r[name] = broken
        with pytest.raises(blocks.BlockError):
            blocks.verdict(r)


def test_cli_exit_codes(tmp_path):
    res = tmp_path / "l" / "results"
    res.mkdir(parents=True)
    (res / "area.json").write_text(json.dumps(dict(taps=16, area_mm2=0.01)))
    for name, d in _res().items():
        (res / f"{name}.json").write_text(json.dumps(d))
    run = lambda: subprocess.run([sys.executable, "-m", "ladder.blocks", "--dir", str(tmp_path / "l"),
                                  "--json", str(tmp_path / "o.json")], cwd=ROOT,
                                 capture_output=True, text=True).returncode
    assert run() == 0 and json.loads((tmp_path / "o.json").read_text())["ok"] is True
    (res / "lvs_wrap.json").write_text(json.dumps(dict(match=False, reasons=["swap"])))
    assert run() == 1 and json.loads((tmp_path / "o.json").read_text())["ok"] is False
    (res / "lvs_wrap.json").write_text("{not json")
    assert run() == 2 and not (tmp_path / "o.json").exists()
    (res / "lvs_wrap.json").unlink()
    assert run() == 2


# ---- the channel router of the foot -------------------------------------------------------------

def test_interval_tracks_share_only_disjoint_spans():
    from ladder.tiles.tree2_foot import interval_tracks
    t = interval_tracks({"a": (0, 5), "b": (6, 9), "c": (4, 7)})
    assert t["a"] == t["b"] != t["c"]


def test_constrained_tracks_keep_a_net_two_tracks_below():
    from ladder.tiles.tree2_foot import constrained_tracks
    spans = {"a": (0, 5), "b": (6, 9), "c": (10, 12)}
    free = constrained_tracks(spans, {})
    assert set(free.values()) == {0}                          # disjoint spans share track 0
    t = constrained_tracks(spans, {"a": ["c"]})               # a's riser under c's gate
    assert t["a"] >= t["c"] + 2
    t = constrained_tracks(spans, {"c": ["a"]})               # the other order
    assert t["c"] >= t["a"] + 2
    with pytest.raises(ValueError):
        constrained_tracks(spans, {"a": ["b"], "b": ["a"]})


# ---- the measured area row and the default-design item of the unmet list ----------------------------

def _area_tree(tmp_path, area, ok=True, taps=256):
    res = tmp_path / "build" / "tree2" / f"ladder{taps}" / "results"
    res.mkdir(parents=True)
    (res / "area.json").write_text(json.dumps(dict(taps=taps, area_mm2=area, source="x")))
    (res / "signoff.json").write_text(json.dumps(dict(ok=ok)))
    return str(tmp_path / "build")


@pytest.mark.parametrize("area,ok,met", [(0.0499999, True, True), (0.0500001, True, False),
                                         (0.04, False, False), (0.0748, True, False)])
def test_measured_area_against_the_limit(tmp_path, area, ok, met):
    from ladder import unmet
    import yaml
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
    got = unmet.measured_area(spec, _area_tree(tmp_path, area, ok), "area")
    assert got[0] is met
    assert f"{area:.5f}" in got[1]


def test_measured_area_garbled_or_absent(tmp_path):
    from ladder import unmet
    import yaml
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
    assert unmet.measured_area(spec, str(tmp_path / "none"), "area") is None
    for bad in ("x", None, float("nan")):
        b = tmp_path / f"b{bad}"
        with pytest.raises(unmet.UnmetError):
            unmet.measured_area(spec, _area_tree(b, bad), "area")
    with pytest.raises(unmet.UnmetError):                     # a 64-tap figure for the 256-tap row
        b = tmp_path / "b64"
        res = b / "build" / "tree2" / "ladder256" / "results"
        res.mkdir(parents=True)
        (res / "area.json").write_text(json.dumps(dict(taps=64, area_mm2=0.01)))
        unmet.measured_area(spec, str(b / "build"), "area")


# ---- the CI build: the whole ladder at 16, 64 and 256 taps ------------------------------------

T2 = os.path.join(ROOT, "build", "tree2")


@pytest.mark.parametrize("taps", [16, 64, 256])
def test_ci_tree2_ladder_signed_off(taps):
    d = os.path.join(T2, f"ladder{taps}")
    s = json.load(open(need(os.path.join(d, "results", "signoff.json"))))
    assert s["ok"] is True, s["reasons"]
    lvs = json.load(open(need(os.path.join(d, "results", "lvs.json"))))
    from ladder import design as Dz
    want = {}
    for x in Dz.build(taps, "tree2").devices:
        want[x.model] = want.get(x.model, 0) + 1
    assert lvs["devices"] == want
    drc = json.load(open(need(os.path.join(d, "results", "drc.json"))))
    assert drc["violations"] == 0 and "--antenna" in drc["options"]
    design = json.load(open(need(os.path.join(d, "design.json"))))
    assert design["arch"] == "tree2" and design["taps"] == taps


@pytest.mark.parametrize("taps", [16, 256])
def test_ci_tree2_ladder_needs_no_internal_labels(taps):
    """LVS matched with labels on the ports only: no text on any other net in the GDS."""
    import gdstk
    d = os.path.join(T2, f"ladder{taps}")
    lib = gdstk.read_gds(need(os.path.join(d, f"ladder{taps}.gds")))
    top = [c for c in lib.top_level() if c.name == f"ladder{taps}"][0]
    design = json.load(open(need(os.path.join(d, "design.json"))))
    texts = {lab.text for lab in top.flatten().labels if lab.texttype == 25}
    assert texts and texts <= set(design["ports"]), texts - set(design["ports"])


# ---- extraction: a segment of m fingers is m extracted devices ----------------------------------

def test_pex_counts_devices_by_their_multiplicity():
    from ladder import pex
    sch = (".subckt top a b VSS\nXR1 a b VSS rppd w=14.65u l=0.5u b=0 m=3 mm_ok=1\n"
           "XM1 a b a VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 mm_ok=1\n.ends top\n")
    ext = (".subckt top a b VSS\n" + "".join(f"X{i} a b VSS rppd l=0.5u w=14.65u b=0\n" for i in range(3))
           + "X9 a b a VSS sg13_lv_nmos w=2u l=0.13u\n.ends top\n")
    assert pex.count_devices(sch, "top") == {"rppd": 3, "sg13_lv_nmos": 1}
    assert pex.count_devices(ext, "top") == pex.count_devices(sch, "top")
    assert pex.size_hist(ext, "top") == pex.size_hist(sch, "top")
    two = ext.replace("X2 a b VSS rppd l=0.5u w=14.65u b=0\n", "")
    assert pex.count_devices(two, "top") != pex.count_devices(sch, "top")
    with pytest.raises(pex.PexError):
        pex.count_devices(sch.replace("m=3", "m=2.5"), "top")
