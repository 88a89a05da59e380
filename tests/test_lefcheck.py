"""The LEF check (ladder.lefcheck), both its terms: every metal shape the GDS draws lies under an
OBS or a PIN rectangle of its layer in the LEF, and every LEF PIN lies on its own port label of the
GDS (no other PIN there; every PIN holding one).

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
build/faults/lef_obs_first_metal_only.json like the other planted faults.

The pins term on made-up blocks (a row of Metal2 pins with their labels at 10/25, as the compiler
draws them): a label on its pin rectangle's edge or inside passes, one database unit outside fails;
another pin's rectangle over a label, a PIN holding no label, a label with no PIN of its name, a
label on another metal than its PIN's rectangle, and two pins traded (VREFN/VREFP, SEL0_0/SEL0_1,
OUT0/OUT1) fail naming exactly the pins at fault; a GDS with no port label (none, or text on another
purpose) does not pass. The CI build's pairs pass with every port label judged (24 at 16 taps, 40
at 256, tree2). The case shared/cases/c-lefpins: lef_vref_pins_swapped.patch on a copy fails the
check on VREFN and VREFP alone at 16 taps (binary and tree2) and 256 taps (tree2), the unpatched copy
passes; and the project's own tests/patches/lef_sel_bits_swapped.patch and lef_out_pins_swapped.patch
fail it on exactly the two pins they trade (16 taps, tree2)."""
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
LABELS = [("A", (10, 25), (4250, 5250))]  # the port label of pin A, Metal2 text at PIN2's centre
GOOD_OBS = [("Metal1", M1), ("Metal2", M2), ("Metal3", M3)]
GOOD_PINS = {"A": [("Metal2", PIN2)]}
CASE = os.path.join(os.path.dirname(ROOT), "shared", "cases", "c-lefobs")
CASE_PATCH = os.path.join(CASE, "obs_first_metal_only.patch")
PINS_CASE_PATCH = os.path.join(os.path.dirname(ROOT), "shared", "cases", "c-lefpins", "lef_vref_pins_swapped.patch")
PATCHES = os.path.join(ROOT, "tests", "patches")


def write_gds(path, shapes=SHAPES, top=TOP, sub=None, labels=LABELS):
    """A GDS of one top cell; sub = (shapes, (dx, dy)) places a subcell holding those shapes;
    labels = [(text, (layer, datatype), (x, y))] in the top cell."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    for (ln, dt), boxes in shapes.items():
        for b in boxes:
            c.shapes(ly.layer(ln, dt)).insert(db.Box(*b))
    for text, (ln, dt), (x, y) in labels:
        c.shapes(ly.layer(ln, dt)).insert(db.Text(text, db.Trans(db.Vector(x, y))))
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
    # the labels (NAME <layer>/PIN) and the pin shapes (PIN without NET) from the kit's map, not the writer's
    text, pin = L.read_port_layers(files["layer_map"], list(routing))
    assert text["Metal1"] == [(8, 25)] and text["Metal2"] == [(10, 25)] and text["TopMetal2"] == [(134, 25)]
    assert pin["Metal2"] == [(10, 2)] and pin["TopMetal1"] == [(126, 2)]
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


@pytest.mark.parametrize("row", ["NAME             Metal2/PIN", "Metal2           PIN,LEFPIN"])
def test_a_kit_map_without_the_label_or_pin_row_of_a_layer_is_bad_input(blk, tmp_path, row):
    # the pins term cannot be judged without the labels' or pin shapes' purpose: bad input, never a pass
    g, lp, _ = blk
    _, m = L.kit_files()
    cut = tmp_path / "cut.map"
    cut.write_text("".join(l for l in open(m) if not l.startswith(row)))
    js = tmp_path / "o.json"
    assert L.main(["--gds", g, "--top", TOP, "--lef", lp, "--layer-map", str(cut), "--json", str(js)]) == 2
    r = json.loads(js.read_text())
    assert r["ok"] is False and "Metal2" in r["input_error"], r["input_error"]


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
    assert r["terms"] == dict(coverage=True, pins=True)
    assert r["pins"]["count"] == 1 and r["pins"]["labels"] == 1 and r["pins"]["per_pin"]["A"]["labels"] == [["Metal2", 4.25, 5.25]]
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
    g = write_gds(tmp_path / "o.gds", {k: [mv(b) for b in v] for k, v in SHAPES.items()},
                  labels=[(t, l, (x + dx, y + dy)) for t, l, (x, y) in LABELS])
    lp = tmp_path / "o.lef"
    lp.write_text(lef_text(at=(dx, dy)))                   # ORIGIN 0 0, FOREIGN at the corner
    r = check(g, str(lp))
    assert r["ok"] is True and r["lef_to_gds_um"] == [3.0, 2.0] and r["terms"]["pins"] is True
    lp.write_text(lef_text(at=(dx, dy + 1)))               # the FOREIGN point 1 nm off
    assert failed(check(g, str(lp))) == ["Metal1", "Metal2", "Metal3"]
    # as the compiler writes it: rectangles in GDS coordinates, ORIGIN -x0 -y0, FOREIGN x0 y0
    lp.write_text(lef_text(pins={"A": [("Metal2", mv(PIN2))]}, obs=[(n, mv(b)) for n, b in GOOD_OBS],
                           origin=(-dx, -dy), at=(dx, dy)))
    assert check(g, str(lp))["ok"] is True
    lp.write_text(lef_text(pins={"A": [("Metal2", mv(PIN2))]}, obs=[(n, mv(b)) for n, b in GOOD_OBS],
                           origin=(-dx, -dy), at=(dx - 1, dy)))
    assert failed(check(g, str(lp))) == ["Metal1", "Metal2", "Metal3"]


# ---- the pins term: every LEF PIN on its own port label of the GDS ---------------------------------

# a row of Metal2 pins, as the compiler draws a port: drawn metal (10/0), the pin shape (10/2) over it
# and the port's label (10/25) at its centre
PNAMES = ["VREFN", "SEL0_0", "SEL0_1", "OUT0", "OUT1", "VREFP"]
PBOX = {n: (2000 * i, 0, 2000 * i + 500, 500) for i, n in enumerate(PNAMES)}
PAT = {n: (b[0] + 250, 250) for n, b in PBOX.items()}
PSHAPES = {(10, 0): list(PBOX.values()), (10, 2): list(PBOX.values())}
PLABELS = [(n, (10, 25), PAT[n]) for n in PNAMES]
POBS = [("Metal2", (0, 0, 10500, 500))]
PPINS = {n: [("Metal2", b)] for n, b in PBOX.items()}


def pcheck(tmp_path, pins=PPINS, labels=PLABELS, shapes=PSHAPES):
    g = write_gds(tmp_path / "p.gds", shapes, labels=labels)
    lp = tmp_path / "p.lef"
    lp.write_text(lef_text(pins=pins, obs=POBS))
    r = check(g, str(lp))
    assert r["terms"]["coverage"] is True                  # the OBS covers the metal: the pins term decides
    return r


def pin_faults(r):
    """The names the pins term puts at fault, and the PINs whose own verdict fails."""
    return r["pins"]["failed"], sorted(p for p, d in r["pins"]["per_pin"].items() if not d["ok"])


def test_every_pin_on_its_label_passes(tmp_path):
    r = pcheck(tmp_path)
    p = r["pins"]
    assert r["ok"] is True and p["ok"] is True and p["labels"] == 6 and p["count"] == 6 and p["net_labels"] == 0
    assert all(d["ok"] and len(d["labels"]) == 1 for d in p["per_pin"].values())
    assert p["per_pin"]["VREFP"]["labels"] == [["Metal2", 10.25, 0.25]]
    assert p["failing_labels"] == [] and p["failed"] == [] and r["reasons"] == []


@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("where,ok", [("inside", True), ("edge", True), ("outside", False)])
def test_a_label_on_its_pins_edge_or_inside_passes_one_dbu_outside_fails(tmp_path, side, where, ok):
    # PIN OUT0's rectangle with one side moved to the label's point (edge), 1 nm past it (outside) or
    # left as drawn (inside); the GDS is the same. The edge counts as on the pin (Box.contains).
    x, y = PAT["OUT0"]
    b = list(PBOX["OUT0"])
    at = [x, y, x, y][side]
    step = {"inside": 0, "edge": 0, "outside": 1}[where] * (1 if side < 2 else -1)
    if where != "inside":
        b[side] = at + step
    r = pcheck(tmp_path, pins=dict(PPINS, OUT0=[("Metal2", tuple(b))]))
    assert r["ok"] is ok and r["terms"]["pins"] is ok
    if ok:
        assert r["pins"]["failed"] == [] and r["pins"]["per_pin"]["OUT0"]["labels"] == [["Metal2", x / 1000, y / 1000]]
    else:
        # just that one pin: its label lies in no rectangle of it, and it holds no label
        assert pin_faults(r) == (["OUT0"], ["OUT0"])
        assert [(f["name"], f["held_by"]) for f in r["pins"]["failing_labels"]] == [("OUT0", [])]
        assert all(d["ok"] for n, d in r["pins"]["per_pin"].items() if n != "OUT0")
        assert all(x.startswith("pins: ") and "OUT0" in x for x in r["reasons"]) and len(r["reasons"]) == 2


def test_another_pins_rect_over_a_label_fails(tmp_path):
    # SEL0_0 gets a second rectangle over VREFN's port: VREFN's label lies in PIN VREFN and in SEL0_0
    r = pcheck(tmp_path, pins=dict(PPINS, SEL0_0=PPINS["SEL0_0"] + [("Metal2", PBOX["VREFN"])]))
    assert r["ok"] is False and pin_faults(r) == (["SEL0_0", "VREFN"], ["SEL0_0", "VREFN"])
    [f] = r["pins"]["failing_labels"]
    assert f["name"] == "VREFN" and f["held_by"] == ["SEL0_0", "VREFN"] and f["at"] == [0.25, 0.25]
    assert "also in PIN SEL0_0" in f["why"]
    # a rectangle of another pin that touches the label's point with its edge is there too
    edge = ("Metal2", (PAT["VREFN"][0], 0, PAT["VREFN"][0] + 100, 500))
    r = pcheck(tmp_path, pins=dict(PPINS, SEL0_0=PPINS["SEL0_0"] + [edge]))
    assert pin_faults(r)[0] == ["SEL0_0", "VREFN"]


def test_a_pin_holding_no_label_fails(tmp_path):
    # a PIN the GDS has no port for, and a PIN whose label the GDS lacks
    r = pcheck(tmp_path, pins=dict(PPINS, EXTRA=[("Metal2", (10600, 0, 10900, 500))]))
    assert r["ok"] is False and pin_faults(r) == (["EXTRA"], ["EXTRA"])
    assert r["pins"]["failing_labels"] == [] and "PIN EXTRA holds no port label" in r["reasons"][0]
    r = pcheck(tmp_path, labels=[l for l in PLABELS if l[0] != "OUT1"])
    assert r["ok"] is False and pin_faults(r) == (["OUT1"], ["OUT1"]) and r["pins"]["labels"] == 5


def test_a_label_with_no_pin_of_its_name_fails(tmp_path):
    # the LEF lacks PIN OUT1: its label (on its pin shape) names no PIN
    r = pcheck(tmp_path, pins={n: v for n, v in PPINS.items() if n != "OUT1"})
    assert r["ok"] is False and r["pins"]["failed"] == ["OUT1"] and r["pins"]["no_pin"] == ["OUT1"]
    assert all(d["ok"] for d in r["pins"]["per_pin"].values())
    [f] = r["pins"]["failing_labels"]
    assert f["name"] == "OUT1" and f["held_by"] == [] and f["on_pin_shape"] is True and "no PIN OUT1" in f["why"]
    # a label on a pin shape under a name the LEF does not know (here over OUT1's port, whose PIN holds it)
    r = pcheck(tmp_path, labels=PLABELS + [("X", (10, 25), PAT["OUT1"])])
    assert r["ok"] is False and r["pins"]["failed"] == ["OUT1", "X"] and r["pins"]["no_pin"] == ["X"]


def test_a_net_label_passes_off_every_pin_and_fails_inside_one(tmp_path):
    # a label on no pin shape and named as no PIN names an internal net (the compiler labels some for
    # LVS): it is not a port; inside a PIN's rectangle it fails
    # drawn Metal2 beside OUT0's port (no pin shape), labelled T3
    shapes = {**PSHAPES, (10, 0): PSHAPES[(10, 0)] + [(6500, 0, 6700, 500)]}
    labels = PLABELS + [("T3", (10, 25), (6600, 250))]
    r = pcheck(tmp_path, labels=labels, shapes=shapes)
    assert r["ok"] is True and r["pins"]["net_labels"] == 1 and r["pins"]["labels"] == 6
    r = pcheck(tmp_path, labels=labels, shapes=shapes, pins=dict(PPINS, OUT0=[("Metal2", (6000, 0, 6700, 500))]))
    assert r["ok"] is False and pin_faults(r) == (["OUT0"], ["OUT0"])
    [f] = r["pins"]["failing_labels"]
    assert f["name"] == "T3" and f["port"] is False and f["held_by"] == ["OUT0"]
    # named as a PIN, a label on no pin shape is that PIN's port label all the same
    r = pcheck(tmp_path, labels=PLABELS + [("OUT1", (10, 25), (6600, 250))], shapes=shapes)
    assert r["ok"] is False and pin_faults(r) == (["OUT1"], ["OUT1"])


@pytest.mark.parametrize("a,b", [("VREFN", "VREFP"), ("SEL0_0", "SEL0_1"), ("OUT0", "OUT1")])
def test_two_pins_traded_fail_naming_those_two(tmp_path, a, b):
    r = pcheck(tmp_path, pins=dict(PPINS, **{a: PPINS[b], b: PPINS[a]}))
    assert r["ok"] is False and r["terms"] == dict(coverage=True, pins=False)
    assert pin_faults(r) == ([a, b], [a, b])
    assert {f["name"]: f["held_by"] for f in r["pins"]["failing_labels"]} == {a: [b], b: [a]}
    assert all(d["ok"] for n, d in r["pins"]["per_pin"].items() if n not in (a, b))


@pytest.mark.parametrize("how", ["label on Metal3", "pin rect on Metal3"])
def test_a_label_on_another_metal_than_its_pin_fails(tmp_path, how):
    if how == "label on Metal3":                           # VREFN's text at 30/25, at the same point
        r = pcheck(tmp_path, labels=[(t, (30, 25) if t == "VREFN" else l, p) for t, l, p in PLABELS])
        lay = "Metal3"
    else:                                                  # PIN VREFN's rectangle on Metal3
        r = pcheck(tmp_path, pins=dict(PPINS, VREFN=[("Metal3", PBOX["VREFN"])]))
        lay = "Metal2"
    assert r["ok"] is False and pin_faults(r) == (["VREFN"], ["VREFN"])
    [f] = r["pins"]["failing_labels"]
    assert f["name"] == "VREFN" and f["layer"] == lay and f["held_by"] == []


@pytest.mark.parametrize("how", ["no label", "labels on the drawing purpose", "labels on the pin purpose",
                                 "an empty label", "no pin and no label"])
def test_no_port_label_or_a_garbled_one_does_not_pass(tmp_path, how):
    labels = {"no label": [], "labels on the drawing purpose": [(t, (10, 0), p) for t, _, p in PLABELS],
              "labels on the pin purpose": [(t, (10, 2), p) for t, _, p in PLABELS],
              "an empty label": [("", l, p) if t == "OUT0" else (t, l, p) for t, l, p in PLABELS],
              "no pin and no label": []}[how]
    pins = {} if how == "no pin and no label" else PPINS
    g = write_gds(tmp_path / "p.gds", PSHAPES, labels=labels)
    lp = tmp_path / "p.lef"
    lp.write_text(lef_text(pins=pins, obs=POBS))
    js = tmp_path / "o.json"
    assert L.main(["--gds", g, "--top", TOP, "--lef", str(lp), "--json", str(js)]) == 1
    r = json.loads(js.read_text())
    assert r["ok"] is False and r["terms"] == dict(coverage=True, pins=False)
    if how == "an empty label":
        assert r["pins"]["failed"] == ["", "OUT0"]
    else:
        assert r["pins"]["labels"] == 0 and "no port label" in r["reasons"][0]
        assert r["pins"]["failed"] == sorted(pins)


def test_cli_prints_both_terms(tmp_path):
    g = write_gds(tmp_path / "p.gds", PSHAPES, labels=PLABELS)
    lp = tmp_path / "p.lef"
    lp.write_text(lef_text(pins=PPINS, obs=POBS))
    run = lambda: subprocess.run([sys.executable, "-m", "ladder.lefcheck", "--gds", g, "--top", TOP, "--lef", str(lp)],
                                 cwd=ROOT, capture_output=True, text=True, timeout=120)
    p = run()
    last = p.stdout.strip().splitlines()[-1]
    assert p.returncode == 0 and last.startswith("LEF CHECK blk: PASS: every metal drawn covered by OBS or PIN: yes; "
                                                 "every PIN on its own port label(s) of the GDS, no other's: yes"), p.stdout
    lp.write_text(lef_text(pins=dict(PPINS, VREFN=PPINS["VREFP"], VREFP=PPINS["VREFN"]), obs=POBS))
    p = run()
    last = p.stdout.strip().splitlines()[-1]
    assert p.returncode == 1 and last.startswith("LEF CHECK blk: FAIL: every metal drawn covered by OBS or PIN: yes; "
                                                 "every PIN on its own port label(s) of the GDS, no other's: NO"), p.stdout
    assert "at fault: VREFN VREFP" in p.stdout and "label VREFN at Metal2 0.25 0.25 um: held by VREFP" in p.stdout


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
# port labels of each pair's GDS (one per port: 4 outputs, 2 references, VDD, VSS and the select bits);
# the binary ladder's GDS also labels 86 internal nets (no pin shape under them), which are not ports
PORT_LABELS = {"ladder16": 24, "tree2_16": 24, "tree2_64": 32, "tree2_256": 40}


@pytest.mark.parametrize("d,top", PAIRS, ids=list(PORT_LABELS))
def test_ci_build_lef_covers_its_gds(d, top, request):
    n = PORT_LABELS[request.node.callspec.id]
    r = L.run(need(os.path.join(d, top + ".gds")), top, need(os.path.join(d, top + ".lef")))
    assert r["ok"] is True, r["reasons"]
    assert {"Metal1", "Metal2", "Metal3"} <= set(r["drawn_layers"])
    assert r["terms"] == dict(coverage=True, pins=True)
    assert r["pins"]["labels"] == n and r["pins"]["count"] == n
    assert all(d["ok"] and d["labels"] for d in r["pins"]["per_pin"].values())
    flow = json.load(open(need(os.path.join(d, "results", "lef_check.json"))))     # the flow's own run
    assert flow["ok"] is True and flow["top"] == top
    assert flow["terms"] == dict(coverage=True, pins=True) and flow["pins"]["ok"] is True
    assert flow["pins"]["labels"] == n


# ---- the cases: a copy of the sources with a deliberate test bug, compiled and checked ----------------

def _case_patch(path, where):
    assert os.path.isfile(path), f"the case's patch is not there: {path} ({where})"
    assert shutil.which("patch"), "patch is not installed"
    assert open(path).readline().startswith("# DELIBERATE TEST BUG")
    return path


def _source_copy(tmp_path):
    src = tmp_path / "src"
    for d in ("ladder", "spec", "benches", "signoff"):
        if os.path.isdir(os.path.join(ROOT, d)):
            shutil.copytree(os.path.join(ROOT, d), src / d, ignore=shutil.ignore_patterns("__pycache__"))
    return src


def _apply(src, path):
    p = subprocess.run(["patch", "-p1", "-d", str(src), "-i", path], capture_output=True, text=True)
    assert p.returncode == 0, f"the patch did not apply: {p.stdout}{p.stderr}"


def _compile_and_check(src, out, taps, arch):
    """Compile the copy's ladder; run this repository's LEF check on its GDS and LEF: (exit code, JSON)."""
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", str(taps), "--arch", arch,
                        "--out", str(out)], cwd=src, capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    js = out / "results" / "lef_check.json"
    top = f"ladder{taps}"
    q = subprocess.run([sys.executable, "-m", "ladder.lefcheck", "--gds", str(out / f"{top}.gds"), "--top", top,
                        "--lef", str(out / f"{top}.lef"), "--json", str(js)], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    return q.returncode, json.loads(js.read_text())


def _held(r):
    return {f["name"]: f["held_by"] for f in r["pins"]["failing_labels"]}


# shared/cases/c-lefobs, OBS on the first metal only

def test_obs_on_the_first_metal_only_fails_the_check(tmp_path):
    _case_patch(CASE_PATCH, "shared/ is laid beside the repository: <repo>/../shared/cases/c-lefobs")
    src = _source_copy(tmp_path)

    def compile_and_check(tag):
        return {arch: _compile_and_check(src, tmp_path / f"{tag}_{arch}", 16, arch) for arch in ("binary", "tree2")}

    clean = compile_and_check("clean")
    for arch, (rc, r) in clean.items():
        assert rc == 0 and r["ok"] is True, (arch, r["reasons"])
    _apply(src, CASE_PATCH)
    bad = compile_and_check("patched")
    caught = all(rc == 1 and r["ok"] is False for rc, r in bad.values())
    record("lef_obs_first_metal_only", caught, taps=16,
           **{arch: dict(exit_code=rc, failed=failed(r), reasons=r["reasons"]) for arch, (rc, r) in bad.items()})
    for arch, (rc, r) in bad.items():
        assert rc == 1 and r["ok"] is False, (arch, rc, r.get("reasons"))
        assert r["obs_layers"] == ["Metal1"] and failed(r) == ["Metal2", "Metal3"], (arch, failed(r))


# shared/cases/c-lefpins, PIN VREFN and PIN VREFP traded in the LEF (the GDS unchanged). The three
# compiles of the case: 16 taps in both archs and 256 taps tree2 (each compile a few seconds).
PINS_CASE_RUNS = (("tree2", 16), ("binary", 16), ("tree2", 256))


def test_vref_pins_traded_fail_the_check_on_vrefn_and_vrefp(tmp_path):
    _case_patch(PINS_CASE_PATCH, "shared/ is laid beside the repository: <repo>/../shared/cases/c-lefpins")
    src = _source_copy(tmp_path)

    def compile_and_check(tag):
        return {f"{arch}_{taps}": _compile_and_check(src, tmp_path / f"{tag}_{arch}_{taps}", taps, arch)
                for arch, taps in PINS_CASE_RUNS}

    clean = compile_and_check("clean")
    for k, (rc, r) in clean.items():
        assert rc == 0 and r["ok"] is True and r["pins"]["failed"] == [], (k, r["reasons"])
    _apply(src, PINS_CASE_PATCH)
    bad = compile_and_check("patched")
    want = ["VREFN", "VREFP"]
    caught = all(rc == 1 and r["ok"] is False and r["pins"]["failed"] == want for rc, r in bad.values())
    record("lef_vref_pins_swapped", caught,
           **{k: dict(exit_code=rc, terms=r.get("terms"), failed=r["pins"]["failed"], held_by=_held(r),
                      reasons=r["reasons"]) for k, (rc, r) in bad.items()})
    for k, (rc, r) in bad.items():
        assert rc == 1 and r["ok"] is False, (k, rc, r["reasons"])
        assert r["terms"] == dict(coverage=True, pins=False), k          # the coverage term cannot see it
        assert r["pins"]["failed"] == want and _held(r) == {"VREFN": ["VREFP"], "VREFP": ["VREFN"]}, (k, r["reasons"])
        assert sorted(p for p, d in r["pins"]["per_pin"].items() if not d["ok"]) == want


# the project's own deliberate test bugs (tests/patches): two select bits of one channel traded, and
# OUT0 and OUT1 traded, in the LEF only; 16 taps, tree2
@pytest.mark.parametrize("fid,pins", [("lef_sel_bits_swapped", ["SEL0_0", "SEL0_1"]),
                                      ("lef_out_pins_swapped", ["OUT0", "OUT1"])])
def test_pins_traded_by_a_project_patch_fail_the_check_on_those_pins(tmp_path, fid, pins):
    path = _case_patch(os.path.join(PATCHES, fid + ".patch"), "tests/patches")
    src = _source_copy(tmp_path)
    rc, r = _compile_and_check(src, tmp_path / "clean", 16, "tree2")
    assert rc == 0 and r["ok"] is True, r["reasons"]
    _apply(src, path)
    rc, r = _compile_and_check(src, tmp_path / "patched", 16, "tree2")
    caught = rc == 1 and r["ok"] is False and r["pins"]["failed"] == pins
    record(fid, caught, taps=16, arch="tree2", exit_code=rc, terms=r.get("terms"), failed=r["pins"]["failed"],
           held_by=_held(r), reasons=r["reasons"])
    assert rc == 1 and r["terms"] == dict(coverage=True, pins=False), r["reasons"]
    a, b = pins
    assert r["pins"]["failed"] == pins and _held(r) == {a: [b], b: [a]}, r["reasons"]
