"""The LEF obstruction check (ladder.lefcheck): every metal shape the GDS draws lies under an OBS
or a PIN rectangle of its layer in the LEF.

Made-up blocks (a GDS written here with klayout.db, a LEF written here as text): a LEF that covers
every shape exactly passes, an OBS or a pin rectangle one database unit short of a shape fails;
each of Metal1, Metal2 and Metal3 in turn left out of an otherwise good OBS fails that layer alone;
a layer the compiler's writer does not list (TopMetal2), a fill shape and a shape in a placed
subcell are judged too; the ORIGIN / FOREIGN offset is applied. A missing, empty or garbled input
(GDS, LEF, the kit's files), an unknown layer, a line not parsed and a name that is not the top
cell are bad input: exit 2 through main(). The CI build's own LEF/GDS pairs (build/ladder16 and
build/tree2/ladder16/64/256) pass. The case shared/cases/c-lefobs: a copy of the sources with
obs_first_metal_only.patch (OBS on the first metal only) compiles a LEF that fails the check, at
16 taps in both archs, while the same copy unpatched passes; its record goes to
build/faults/lef_obs_first_metal_only.json like the other planted faults."""
import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, BUILD16, need
from test_faults import record
from ladder import lefcheck as L
from ladder.views import lef as writer

TOP = "blk"
# drawn shapes (GDS layer, datatype) -> box in database units (1 nm)
M1 = (0, 0, 10000, 1000)
M2 = (0, 2000, 1000, 12000)
M3 = (2000, 2000, 12000, 3000)
PIN2 = (4000, 5000, 4500, 5500)           # a Metal2 pin shape (10/2), no drawing under it
SHAPES = {(8, 0): [M1], (10, 0): [M2], (30, 0): [M3], (10, 2): [PIN2]}
GOOD_OBS = [("Metal1", M1), ("Metal2", M2), ("Metal3", M3)]
GOOD_PINS = {"A": [("Metal2", PIN2)]}
CASE = os.path.join(os.path.dirname(ROOT), "shared", "cases", "c-lefobs")
CASE_PATCH = os.path.join(CASE, "obs_first_metal_only.patch")


def write_gds(path, shapes=SHAPES, top=TOP, sub=None):
    """A GDS of one top cell; sub = (shapes, (dx, dy)) places a subcell holding those shapes."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    for (ln, dt), boxes in shapes.items():
        for b in boxes:
            c.shapes(ly.layer(ln, dt)).insert(db.Box(*b))
    if sub:
        s = ly.create_cell("sub")
        for (ln, dt), boxes in sub[0].items():
            for b in boxes:
                s.shapes(ly.layer(ln, dt)).insert(db.Box(*b))
        c.insert(db.CellInstArray(s.cell_index(), db.Trans(db.Vector(*sub[1]))))
    ly.write(str(path))
    return str(path)


def lef_text(pins=GOOD_PINS, obs=GOOD_OBS, name=TOP, foreign=None, origin=(0, 0), at=(0, 0)):
    f = lambda v: f"{v / 1000:.3f}"
    r = lambda b: f"RECT {f(b[0])} {f(b[1])} {f(b[2])} {f(b[3])} ;"
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
           "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;", f"  ORIGIN {f(origin[0])} {f(origin[1])} ;",
           f"  FOREIGN {foreign or name} {f(at[0])} {f(at[1])} ;", "  SIZE 12.000 BY 12.000 ;", "  SYMMETRY X Y ;"]
    for p, shapes in pins.items():
        out += [f"  PIN {p}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        for layer, b in shapes:
            out += [f"      LAYER {layer} ;", f"        {r(b)}"]
        out += ["    END", f"  END {p}"]
    out += ["  OBS"]
    for layer, b in obs:
        out += [f"    LAYER {layer} ;", f"      {r(b)}"]
    out += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


@pytest.fixture
def blk(tmp_path):
    """(gds, lef path, write(text)) of the made-up block with its good LEF."""
    g = write_gds(tmp_path / "blk.gds")
    lp = tmp_path / "blk.lef"
    lp.write_text(lef_text())
    return g, str(lp), lambda t: lp.write_text(t)


def check(gds, lef, top=TOP):
    return L.run(gds, top, lef)


def failed(r):
    return sorted(n for n, d in r["layers"].items() if not d["ok"])


# ---- the kit's routing layers --------------------------------------------------------------------

def test_routing_layers_come_from_the_kit():
    names, routing, files = L.routing_layers()
    assert list(routing) == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
    assert routing["Metal1"] == [(8, 0), (8, 2), (8, 22)]        # drawing, pin, fill
    assert routing["TopMetal2"] == [(134, 0), (134, 2), (134, 22)]
    assert {"Via1", "Cont", "GatPoly"} <= names                  # the kit's other layers, known by name
    assert files["tech_lef"].endswith("sg13g2_tech.lef") and files["layer_map"].endswith("sg13g2.map")
    # the writer's own table lacks layers the kit routes on: the check does not read it
    assert set(routing) - set(writer.METALS) == {"TopMetal1", "TopMetal2"}


def test_a_kit_map_without_a_routing_layer_is_bad_input(blk, tmp_path):
    g, lp, _ = blk
    _, m = L.kit_files()
    cut = tmp_path / "cut.map"
    cut.write_text("".join(l for l in open(m) if not l.startswith("TopMetal2")))
    js = tmp_path / "o.json"
    assert L.main(["--gds", g, "--top", TOP, "--lef", lp, "--layer-map", str(cut), "--json", str(js)]) == 2
    assert "TopMetal2" in json.loads(js.read_text())["input_error"]


def test_no_kit_is_bad_input(blk, tmp_path, monkeypatch):
    g, lp, _ = blk
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert L.main(["--gds", g, "--top", TOP, "--lef", lp]) == 2


# ---- coverage --------------------------------------------------------------------------------------

def test_every_shape_covered_exactly_passes(blk, tmp_path):
    g, lp, _ = blk
    js = tmp_path / "o.json"
    assert L.main(["--gds", g, "--top", TOP, "--lef", lp, "--json", str(js)]) == 0
    r = json.loads(js.read_text())
    assert r["ok"] is True and r["drawn_layers"] == ["Metal1", "Metal2", "Metal3"]
    assert r["layers"]["Metal2"]["drawn_shapes"] == 2 and r["layers"]["Metal2"]["pin_rects"] == 1
    assert r["layers"]["Metal4"] == dict(r["layers"]["Metal4"], ok=True, drawn_shapes=0)


@pytest.mark.parametrize("side", range(4))
def test_an_obs_one_dbu_short_of_a_shape_fails(blk, side):
    g, lp, put = blk
    b = list(M1)
    b[side] += 1 if side < 2 else -1                       # left/bottom in, right/top in, by 1 nm
    put(lef_text(obs=[("Metal1", tuple(b))] + GOOD_OBS[1:]))
    r = check(g, lp)
    assert not r["ok"] and failed(r) == ["Metal1"]
    d = r["layers"]["Metal1"]
    assert d["uncovered_polygons"] == 1
    assert d["uncovered_area_um2"] == pytest.approx((1000 if side in (0, 2) else 10000) * 1e-6)


def test_a_shape_covered_by_its_pin_rect_alone_passes_and_fails_one_dbu_short(blk):
    g, lp, put = blk
    assert check(g, lp)["ok"] is True                      # PIN2 has no OBS over it: its PIN rect covers it
    x0, y0, x1, y1 = PIN2
    put(lef_text(pins={"A": [("Metal2", (x0, y0, x1, y1 - 1))]}))
    r = check(g, lp)
    assert failed(r) == ["Metal2"] and r["layers"]["Metal2"]["examples"] == [[4.0, 5.499, 4.5, 5.5]]
    put(lef_text(pins={"A": [("Metal3", PIN2)]}))           # the pin's shape on another layer covers nothing
    assert failed(check(g, lp)) == ["Metal2"]


@pytest.mark.parametrize("gone", ["Metal1", "Metal2", "Metal3"])
def test_one_layer_left_out_of_the_obs_fails_that_layer_alone(blk, gone):
    g, lp, put = blk
    put(lef_text(obs=[o for o in GOOD_OBS if o[0] != gone]))
    r = check(g, lp)
    assert r["ok"] is False and failed(r) == [gone]
    assert all(d["ok"] for n, d in r["layers"].items() if n != gone)
    assert len(r["reasons"]) == 1 and r["reasons"][0].startswith(gone + ":")


def test_the_union_of_rects_covers_and_a_one_dbu_gap_fails(blk):
    g, lp, put = blk
    halves = [("Metal1", (0, 0, 5000, 1000)), ("Metal1", (5000, 0, 10000, 1000))]
    put(lef_text(obs=halves + GOOD_OBS[1:]))
    assert check(g, lp)["ok"] is True
    put(lef_text(obs=[halves[0], ("Metal1", (5001, 0, 10000, 1000))] + GOOD_OBS[1:]))
    r = check(g, lp)
    assert failed(r) == ["Metal1"] and r["layers"]["Metal1"]["examples"] == [[5.0, 0.0, 5.001, 1.0]]


def test_a_layer_the_writer_does_not_list_and_a_fill_shape_are_judged(tmp_path):
    top2 = (100, 100, 11000, 11000)
    g = write_gds(tmp_path / "t.gds", {**SHAPES, (134, 0): [top2], (8, 22): [(0, 11000, 500, 11500)]})
    lp = tmp_path / "t.lef"
    lp.write_text(lef_text())
    r = check(g, str(lp))
    assert failed(r) == ["Metal1", "TopMetal2"]
    lp.write_text(lef_text(obs=GOOD_OBS + [("TopMetal2", top2), ("Metal1", (0, 11000, 500, 11500))]))
    assert check(g, str(lp))["ok"] is True


def test_a_shape_in_a_placed_subcell_is_judged_where_it_is_placed(tmp_path):
    g = write_gds(tmp_path / "s.gds", SHAPES, sub=({(30, 0): [(0, 0, 1000, 1000)]}, (5000, 6000)))
    lp = tmp_path / "s.lef"
    lp.write_text(lef_text(obs=GOOD_OBS + [("Metal3", (0, 0, 1000, 1000))]))      # where it is drawn in sub
    assert failed(check(g, str(lp))) == ["Metal3"]
    lp.write_text(lef_text(obs=GOOD_OBS + [("Metal3", (5000, 6000, 6000, 7000))]))
    assert check(g, str(lp))["ok"] is True


def test_origin_and_foreign_map_lef_to_gds(tmp_path):
    # the block drawn 3 um right, 2 um up of the GDS origin; the LEF's rectangles from its own corner
    dx, dy = 3000, 2000
    mv = lambda b: (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
    g = write_gds(tmp_path / "o.gds", {k: [mv(b) for b in v] for k, v in SHAPES.items()})
    lp = tmp_path / "o.lef"
    lp.write_text(lef_text(at=(dx, dy)))                   # ORIGIN 0 0, FOREIGN at the corner
    r = check(g, str(lp))
    assert r["ok"] is True and r["lef_to_gds_um"] == [3.0, 2.0]
    lp.write_text(lef_text(at=(dx, dy + 1)))               # the FOREIGN point 1 nm off
    assert failed(check(g, str(lp))) == ["Metal1", "Metal2", "Metal3"]
    # as the compiler writes it: rectangles in GDS coordinates, ORIGIN -x0 -y0, FOREIGN x0 y0
    lp.write_text(lef_text(pins={"A": [("Metal2", mv(PIN2))]}, obs=[(n, mv(b)) for n, b in GOOD_OBS],
                           origin=(-dx, -dy), at=(dx, dy)))
    assert check(g, str(lp))["ok"] is True
    lp.write_text(lef_text(pins={"A": [("Metal2", mv(PIN2))]}, obs=[(n, mv(b)) for n, b in GOOD_OBS],
                           origin=(-dx, -dy), at=(dx - 1, dy)))
    assert failed(check(g, str(lp))) == ["Metal1", "Metal2", "Metal3"]


# ---- bad input: exit 2 through main() ---------------------------------------------------------------

def _cut(t, marker):
    return t[:t.index(marker)]


BAD_LEF = {      # what is done to the good LEF -> what the error says
    "truncated mid-macro": (lambda t: _cut(t, "  OBS"), "cut short: no END blk"),
    "truncated before END LIBRARY": (lambda t: _cut(t, "END LIBRARY"), "cut short: no END LIBRARY"),
    "truncated mid-line": (lambda t: _cut(t, "RECT 0.000 2.000"), "cut short"),
    "garbled RECT": (lambda t: t.replace("RECT 0.000 2.000 1.000 12.000 ;", "RECT 0.000 2.000 1.000 ;"),
                     "line not understood"),
    "RECT with a word": (lambda t: t.replace("RECT 0.000 2.000 1.000 12.000 ;", "RECT 0.000 2.000 1.x00 12.000 ;"),
                         "line not understood"),
    "unknown layer": (lambda t: t.replace("LAYER Metal3 ;", "LAYER Metal9 ;"), "the kit does not have: Metal9"),
    "POLYGON": (lambda t: t.replace("RECT 0.000 2.000 1.000 12.000 ;", "POLYGON 0 0 1 0 1 1 ;"),
                "line not understood"),
    "a LAYER with options": (lambda t: t.replace("LAYER Metal3 ;", "LAYER Metal3 SPACING 0.2 ;"),
                             "line not understood"),
    "two statements on a line": (lambda t: t.replace("    LAYER Metal3 ;\n      RECT", "    LAYER Metal3 ; RECT"),
                                 "line not understood"),
    "RECT before its LAYER": (lambda t: t.replace("  OBS\n    LAYER Metal1 ;\n", "  OBS\n"), "RECT before any LAYER"),
    "unknown statement in the macro": (lambda t: t.replace("  SYMMETRY X Y ;", "  SYMMETRY X Y ;\n  DENSITY 1 ;"),
                                       "line not understood"),
    "macro of another name": (lambda t: t.replace("MACRO blk", "MACRO blk2").replace("END blk\n", "END blk2\n"),
                              "MACRO blk2 is not the top cell blk"),
    "FOREIGN of another name": (lambda t: t.replace("FOREIGN blk", "FOREIGN other"), "FOREIGN other is not the top"),
    "no FOREIGN": (lambda t: t.replace("  FOREIGN blk 0.000 0.000 ;\n", ""), "has no FOREIGN"),
    "off the grid": (lambda t: t.replace("RECT 0.000 2.000 1.000 12.000 ;", "RECT 0.000 2.000 1.0005 12.000 ;"),
                     "not on the GDS grid"),
    "second MACRO": (lambda t: t.replace("END LIBRARY", "MACRO blk\nEND blk\n\nEND LIBRARY"), "a second MACRO"),
    "empty": (lambda t: "", "empty"),
}


@pytest.mark.parametrize("what", list(BAD_LEF))
def test_a_damaged_lef_is_bad_input(blk, tmp_path, what):
    g, lp, put = blk
    damage, says = BAD_LEF[what]
    bad = damage(lef_text())
    assert bad != lef_text()
    put(bad)
    js = tmp_path / "o.json"
    js.write_text("{}")                                    # an earlier result must not stand
    assert L.main(["--gds", g, "--top", TOP, "--lef", lp, "--json", str(js)]) == 2
    r = json.loads(js.read_text())
    assert r["ok"] is False and says in r["input_error"], r["input_error"]


@pytest.mark.parametrize("what", ["missing LEF", "missing GDS", "empty GDS", "garbled GDS", "no such top cell"])
def test_a_missing_or_garbled_input_is_bad_input(blk, tmp_path, what):
    g, lp, _ = blk
    top = TOP
    if what == "missing LEF":
        os.remove(lp)
    elif what == "missing GDS":
        os.remove(g)
    elif what == "empty GDS":
        open(g, "w").close()
    elif what == "garbled GDS":
        with open(g, "r+b") as fh:
            fh.truncate(os.path.getsize(g) // 2)
    else:
        top = "nosuch"
    js = tmp_path / "o.json"
    assert L.main(["--gds", g, "--top", top, "--lef", lp, "--json", str(js)]) == 2
    assert json.loads(js.read_text())["ok"] is False


def test_cli_exit_codes(blk, tmp_path):
    g, lp, put = blk
    run = lambda: subprocess.run([sys.executable, "-m", "ladder.lefcheck", "--gds", g, "--top", TOP, "--lef", lp,
                                  "--json", str(tmp_path / "o.json")], cwd=ROOT, capture_output=True, text=True,
                                 timeout=120)
    p = run()
    assert p.returncode == 0 and "LEF CHECK blk: PASS" in p.stdout, p.stdout + p.stderr
    put(lef_text(obs=GOOD_OBS[:1]))
    p = run()
    assert p.returncode == 1 and "FAIL" in p.stdout and "Metal2" in p.stdout and "Metal3" in p.stdout
    put("MACRO blk\n")
    p = run()
    assert p.returncode == 2 and "BAD INPUT" in p.stderr


# ---- the CI build's LEF/GDS pairs -------------------------------------------------------------------

PAIRS = [(BUILD16, "ladder16")] + [(os.path.join(ROOT, "build", "tree2", f"ladder{n}"), f"ladder{n}")
                                   for n in (16, 64, 256)]


@pytest.mark.parametrize("d,top", PAIRS, ids=["ladder16", "tree2_16", "tree2_64", "tree2_256"])
def test_ci_build_lef_covers_its_gds(d, top):
    r = L.run(need(os.path.join(d, top + ".gds")), top, need(os.path.join(d, top + ".lef")))
    assert r["ok"] is True, r["reasons"]
    assert {"Metal1", "Metal2", "Metal3"} <= set(r["drawn_layers"])
    flow = json.load(open(need(os.path.join(d, "results", "lef_check.json"))))     # the flow's own run
    assert flow["ok"] is True and flow["top"] == top


# ---- the case: shared/cases/c-lefobs, OBS on the first metal only ----------------------------------

def test_obs_on_the_first_metal_only_fails_the_check(tmp_path):
    assert os.path.isfile(CASE_PATCH), (f"the case's patch is not there: {CASE_PATCH} (shared/ is laid beside "
                                        "the repository: <repo>/../shared/cases/c-lefobs)")
    assert shutil.which("patch"), "patch is not installed"
    assert open(CASE_PATCH).readline().startswith("# DELIBERATE TEST BUG")
    src = tmp_path / "src"
    for d in ("ladder", "spec", "benches", "signoff"):
        if os.path.isdir(os.path.join(ROOT, d)):
            shutil.copytree(os.path.join(ROOT, d), src / d, ignore=shutil.ignore_patterns("__pycache__"))

    def compile_and_check(tag):
        out = {}
        for arch in ("binary", "tree2"):
            o = tmp_path / f"{tag}_{arch}"
            p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--arch", arch,
                                "--out", str(o)], cwd=src, capture_output=True, text=True, timeout=900)
            assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
            js = o / "results" / "lef_check.json"
            q = subprocess.run([sys.executable, "-m", "ladder.lefcheck", "--gds", str(o / "ladder16.gds"), "--top",
                                "ladder16", "--lef", str(o / "ladder16.lef"), "--json", str(js)], cwd=ROOT,
                               capture_output=True, text=True, timeout=300)
            out[arch] = (q.returncode, json.loads(js.read_text()))
        return out

    clean = compile_and_check("clean")
    for arch, (rc, r) in clean.items():
        assert rc == 0 and r["ok"] is True, (arch, r["reasons"])
    p = subprocess.run(["patch", "-p1", "-d", str(src), "-i", CASE_PATCH], capture_output=True, text=True)
    assert p.returncode == 0, f"the case's patch did not apply: {p.stdout}{p.stderr}"
    bad = compile_and_check("patched")
    caught = all(rc == 1 and r["ok"] is False for rc, r in bad.values())
    record("lef_obs_first_metal_only", caught, taps=16,
           **{arch: dict(exit_code=rc, failed=failed(r), reasons=r["reasons"]) for arch, (rc, r) in bad.items()})
    for arch, (rc, r) in bad.items():
        assert rc == 1 and r["ok"] is False, (arch, rc, r.get("reasons"))
        assert r["obs_layers"] == ["Metal1"] and failed(r) == ["Metal2", "Metal3"], (arch, failed(r))
