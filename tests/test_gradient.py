"""Gradient bench (ladder/gradient.py): the segment orders of ladder/floorplan.py under a
sheet-resistance gradient, numpy against hand cases and against ngspice.

ngspice runs (16 taps, 10 decks of the string alone, about 2 s) write into pytest's tmp folders.
"""
import json
import re

import numpy as np
import pytest

from ladder import floorplan, gradient as G

PTP = 0.01
SPAN = (0.0, 0.2)

HAND_NETLIST = """* hand case: 4 segments, w + 0.012 = 1 um so the body is Rsh * l
XRRDN VREFN VREFN VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
XRRS0 VREFN T1 VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
XRRS1 T1 T2 VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
XRRS2 T2 T3 VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
XRRS3 T3 VREFP VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
XRRDP VREFP VREFP VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1
"""


# ---- numpy against hand cases -------------------------------------------------------------------

def test_tap_voltages_and_figures_hand_case():
    # R = 1, 1, 1, 2 over 0..0.2 V: taps 0, .04, .08, .12, .2; LSB .05
    v = G.tap_voltages([1, 1, 1, 2], *SPAN)
    assert np.allclose(v, [0, 0.04, 0.08, 0.12, 0.2], atol=1e-15)
    fig = G.figures(v)
    assert np.allclose(fig["inl"], [0, -0.2, -0.4, -0.6, 0], atol=1e-12)
    assert np.allclose(fig["dnl"], [-0.2, -0.2, -0.2, 0.6], atol=1e-12)
    assert fig["inl_lsb"] == pytest.approx(0.6) and fig["dnl_lsb"] == pytest.approx(0.6)
    assert fig["inl_at_tap"] == 3 and fig["dnl_at_segment"] == 3


def test_rppd_formula_hand_values():
    # the chosen segment, nominal and with +1 % on its body: (260*0.5*(1+s)/14.662 + 70/14.65)/3
    assert float(G.rppd_r(14.65, 0.5, 3)) == pytest.approx((8.866457509207475 + 4.778156996587031) / 3, rel=1e-12)
    assert float(G.rppd_r(14.65, 0.5, 3, scale=0.01)) == pytest.approx(
        (8.866457509207475 * 1.01 + 4.778156996587031) / 3, rel=1e-12)
    assert G.body_fraction(14.65, 0.5) == pytest.approx(8.866457509207475 / 13.644614505794506)


def test_four_segment_string_with_known_scales():
    """Four segments in a row at x = 0..3 under a 1 % linear-x field: scales -0.5, -1/6, +1/6,
    +0.5 %; body 260 ohm (w + 0.012 = 1 um, l = 1 um), heads 70/0.988 ohm; the expected voltages are
    worked out from these figures in closed form below, not by the module under test."""
    s = G.string_of(HAND_NETLIST, 5)
    pos = [(0, 0), (1, 0), (2, 0), (3, 0)]
    f = G.field(pos, "linear_x", PTP)
    assert np.allclose(f, [-0.005, -0.01 / 6, 0.01 / 6, 0.005], atol=1e-15)
    head = 70 / 0.988
    r_hand = [258.7 + head, 260 - 260 / 600 + head, 260 + 260 / 600 + head, 261.3 + head]
    case = G.numpy_case(s, pos, "linear_x", PTP, *SPAN)
    assert np.allclose(case["r"], r_hand, rtol=1e-12)
    # tap voltages and INL by a plain loop
    total = sum(r_hand)
    v, acc = [0.0], 0.0
    for r in r_hand:
        acc += r
        v.append(0.2 * acc / total)
    lsb = (v[-1] - v[0]) / 4
    inl = [(v[k] - v[0]) / lsb - k for k in range(5)]
    dnl = [(v[k + 1] - v[k]) / lsb - 1 for k in range(4)]
    assert np.allclose(case["v"], v, atol=1e-15)
    assert np.allclose(case["inl"], inl, atol=1e-12)
    assert case["inl_lsb"] == pytest.approx(max(abs(x) for x in inl), rel=1e-9)
    assert case["dnl_lsb"] == pytest.approx(max(abs(x) for x in dnl), rel=1e-9)
    # R rises linearly along the string: the middle taps sit low (INL < 0), ends 0
    assert inl[0] == 0 and abs(inl[4]) < 1e-12 and all(x < 0 for x in inl[1:4])


def test_fields_peak_to_peak_and_shape():
    pos = G.positions(256, "serpentine")
    xc, yc, lx, ly = G.box(pos)
    assert (lx, ly) == pytest.approx((15 * 31.0, 15 * 3.18))
    for kind in G.GRADIENTS:
        f = G.field(pos, kind, PTP)
        assert np.ptp(f) <= PTP * (1 + 1e-12), kind
    # linear fields reach +-ptp/2 on the box's edges (the centres fill the box's corners)
    for kind in ("linear_x", "linear_y", "diagonal"):
        f = G.field(pos, kind, PTP)
        assert f.min() == pytest.approx(-PTP / 2) and f.max() == pytest.approx(PTP / 2), kind
    # bowl: highest at the corners, lowest next to the centre, symmetric about it
    f = G.field(pos, "quadratic", PTP)
    assert f.max() == pytest.approx(PTP / 2)
    d2 = (pos[:, 0] - xc) ** 2 + (pos[:, 1] - yc) ** 2
    assert np.argmin(f) == np.argmin(d2)
    assert np.all(G.field(pos, G.ZERO, PTP) == 0)
    with pytest.raises(G.GradientError):
        G.field(pos, "radial", PTP)
    with pytest.raises(G.GradientError):
        G.field(pos, "linear_x", 0.7)


def test_nominal_pitches_are_the_defaults():
    nom = G.nominal_pitches()
    assert nom == {"col_pitch_um": 31.0, "seg_pitch_um": 3.18}
    assert np.array_equal(G.positions(64, "interleaved"),
                          np.array(floorplan.segment_positions(64, "interleaved", 31.0, 3.18)))
    # drawn pitches pass through
    p = G.positions(16, "serpentine", col_pitch=40.0, seg_pitch=2.0)
    assert G.box(p)[2:] == pytest.approx((3 * 40.0, 3 * 2.0))


# ---- the two orders ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def s256():
    return G.string_of(G.default_netlist(256), 256)


def case256(s, order, kind, ptp=PTP):
    return G.numpy_case(s, G.positions(256, order), kind, ptp, *SPAN)


def test_zero_gradient_both_orders_linear(s256):
    for order in G.ORDERS:
        c = case256(s256, order, G.ZERO)
        assert c["inl_lsb"] < 1e-9 and c["dnl_lsb"] < 1e-9, order
        # a zero field also leaves every deck line as the netlist wrote it
    for taps in (16, 64, 256):
        text = G.default_netlist(taps)
        s = G.string_of(text, taps)
        lines = G.string_lines(s, np.zeros(taps - 1))
        rppd = [ln for ln in text.splitlines() if re.match(r"XR\S+ .* rppd ", ln)]
        assert sorted(lines) == sorted(rppd) and len(lines) == taps + 1


def test_linear_x_serpentine_order_of_magnitude(s256):
    """A ramp of the segment resistance across the string (beta * ptp peak-to-peak, beta the
    body's share) bows the taps by about beta * ptp * (N - 1) / 8 LSB; the serpentine order runs
    the string column by column across x, so it must show that figure (0.207 LSB here) within a
    factor of 2, and twice the gradient must give twice the INL."""
    beta = (260 * 0.5 / 14.662) / (260 * 0.5 / 14.662 + 70 / 14.65)
    expect = beta * PTP * 255 / 8
    c = case256(s256, "serpentine", "linear_x")
    assert 0.5 * expect < c["inl_lsb"] < 2 * expect
    assert abs(c["inl"][128]) > 0.8 * c["inl_lsb"]          # the bow's extreme is mid-string
    c2 = case256(s256, "serpentine", "linear_x", 2 * PTP)
    assert c2["inl_lsb"] == pytest.approx(2 * c["inl_lsb"], rel=0.01)
    # interleaving cancels the ramp pair by pair: far below the serpentine figure
    ci = case256(s256, "interleaved", "linear_x")
    assert ci["inl_lsb"] < 0.5 * c["inl_lsb"]


def test_interleaved_is_not_the_serpentine_order(s256):
    ps, pi = G.positions(256, "serpentine"), G.positions(256, "interleaved")
    assert not np.array_equal(ps, pi)
    # the same places in another order, but for the one empty slot of the G x G grid (N - 1
    # segments): after the last group, at the foot of its column
    a, b = set(map(tuple, ps.tolist())), set(map(tuple, pi.tolist()))
    assert len(a) == len(b) == 255 and len(a & b) == 254
    assert G.box(ps) == G.box(pi)
    assert not np.array_equal(ps[:, 0], pi[:, 0])
    assert np.array_equal(ps[:, 1], pi[:, 1])                   # the orders move whole columns
    for kind in ("linear_x", "diagonal", "quadratic"):
        a, b = case256(s256, "serpentine", kind), case256(s256, "interleaved", kind)
        assert np.max(np.abs(a["inl"] - b["inl"])) > 0.01, kind
    a, b = case256(s256, "serpentine", "linear_y"), case256(s256, "interleaved", "linear_y")
    assert np.max(np.abs(a["inl"] - b["inl"])) < 1e-12


@pytest.mark.parametrize("bad", [
    None,
    [],
    "garbled",
    "missing one",
    "nan",
    "triples",
    "words",
    "duplicate",
])
def test_garbled_or_missing_positions_fail(s256, bad):
    good = [tuple(p) for p in G.positions(256, "serpentine")]
    pos = {None: None, "garbled": "x0 y0 x1 y1", "missing one": good[:-1],
           "nan": good[:5] + [(float("nan"), 1.0)] + good[6:],
           "triples": [(x, y, 0.0) for x, y in good], "words": [("a", "b")] * len(good),
           "duplicate": good[:1] + good[:-1]}.get(bad, bad) if not isinstance(bad, list) else bad
    with pytest.raises(G.GradientError):
        G.numpy_case(s256, pos, "linear_x", PTP, *SPAN)


def test_positions_refuse_bad_order_taps_and_pitch():
    with pytest.raises(G.GradientError):
        G.positions(256, "spiral")
    with pytest.raises(G.GradientError):
        G.positions(32, "serpentine")
    with pytest.raises(G.GradientError):
        G.positions(16, "serpentine", col_pitch=0.0)
    # a box without width has no x gradient
    with pytest.raises(G.GradientError):
        G.field([(0.0, float(k)) for k in range(15)], "linear_x", PTP)


def test_string_of_refuses_broken_netlists():
    G.string_of(HAND_NETLIST, 5)
    with pytest.raises(G.GradientError):                          # a segment missing
        G.string_of(HAND_NETLIST.replace("XRRS2 T2 T3 VSS rppd w=0.988u l=1u b=0 m=1 mm_ok=1\n", ""), 5)
    with pytest.raises(G.GradientError):                          # misconnected
        G.string_of(HAND_NETLIST.replace("XRRS2 T2 T3", "XRRS2 T3 T2"), 5)
    with pytest.raises(G.GradientError):                          # no dummy
        G.string_of(HAND_NETLIST.replace("XRRDP VREFP VREFP", "* "), 5)
    with pytest.raises(G.GradientError):                          # no l
        G.string_of(HAND_NETLIST.replace("XRRS1 T1 T2 VSS rppd w=0.988u l=1u", "XRRS1 T1 T2 VSS rppd w=0.988u"), 5)
    with pytest.raises(G.GradientError):                          # wrong tap count
        G.string_of(HAND_NETLIST, 6)


def test_parse_out_refuses_missing_repeated_garbled():
    names = G.print_names(5)
    good = "# header\n" + "\n".join(f"{n} = {0.05 * i:.15e}" for i, n in enumerate(names)) + "\n"
    v, i = G.parse_out(good, 5)
    assert len(v) == 5 and v[1] == pytest.approx(0.05)
    for bad in (good.replace("v(t2) =", "v(t9) ="), good + "v(t1) = 1\n", good.replace("v(t3) = ", "v(t3) = x"),
                good + "ngspice garbage\n", good.replace(f"v(t1) = {0.05:.15e}\n", "")):
        with pytest.raises(G.GradientError):
            G.parse_out(bad, 5)


# ---- ngspice against numpy -------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench16(tmp_path_factory):
    run = tmp_path_factory.mktemp("gradient16")
    return G.run_bench(16, run, jobs=2, timeout_s=60), run


def ng_v(res, order, kind):
    r = next(r for r in res["results"] if r["order"] == order and r["gradient"] == kind)
    folder = r["ngspice"]["run_folder"]
    return G.parse_out(open(f"{folder}/{G.OUTFILE}").read(), res["taps"])[0]


def test_ngspice_agrees_with_numpy_16(bench16):
    res, _ = bench16
    assert len(res["results"]) == 2 * (1 + len(G.GRADIENTS))
    for r in res["results"]:
        assert r["status"] == "ok", r
        a = r["agreement"]
        assert a["ok"] and a["inl_max_diff_lsb"] <= a["inl_tol_lsb"]
        n, g = r["numpy"]["inl_lsb"], r["ngspice"]["inl_lsb"]
        assert abs(g - n) <= max(0.05 * n, 1e-4), r
        # the string current of 15 segments of 4.548 ohm over 0.2 V
        assert r["ngspice"]["i_vrefp_ua"] == pytest.approx(0.2 / (15 * res["segment"]["r_ohm"]) * 1e6, rel=0.02)
    assert G.all_ok(res)
    # the gradients do show in ngspice (not all figures at the zero-gradient floor)
    assert min(r["ngspice"]["inl_lsb"] for r in res["results"] if r["gradient"] != G.ZERO) > 1e-3


def test_deck_scales_l_by_the_field(bench16):
    res, run = bench16
    f = G.field(G.positions(16, "interleaved"), "quadratic", PTP)
    deck = (run / "interleaved_quadratic" / G.DECK).read_text()
    ls = {int(m.group(1)): float(m.group(2)) for m in
          re.finditer(r"^XRRS(\d+) \S+ \S+ \S+ rppd w=14.65u l=(\S+)u b=0 m=3", deck, re.M)}
    assert sorted(ls) == list(range(15))
    assert np.allclose([ls[k] / 0.5 - 1 for k in range(15)], f, atol=1e-11)
    assert ".lib cornerRES.lib res_typ" in deck and ".lib cornerMOSlv.lib mos_tt" in deck
    assert "VREFP vrefp 0 0.2" in deck and "VREFN vrefn 0 0\n" in deck
    assert "{{" not in deck
    assert "set num_threads=1" in (run / "interleaved_quadratic" / ".spiceinit").read_text()


def test_comparison_catches_factor_two_and_swapped_orders(bench16):
    res, _ = bench16
    s = G.string_of(G.default_netlist(16), 16)
    for kind in G.GRADIENTS:
        for order in G.ORDERS:
            v = ng_v(res, order, kind)
            pos = G.positions(16, order)
            assert G.compare(G.numpy_case(s, pos, kind, PTP, *SPAN), v)["ok"]
            # numpy at twice (or half) the gradient: caught
            assert not G.compare(G.numpy_case(s, pos, kind, 2 * PTP, *SPAN), v)["ok"], (order, kind)
            assert not G.compare(G.numpy_case(s, pos, kind, PTP / 2, *SPAN), v)["ok"], (order, kind)
        # the other order's numpy against this order's ngspice: caught wherever the orders differ
        other = G.numpy_case(s, G.positions(16, "interleaved"), kind, PTP, *SPAN)
        caught = not G.compare(other, ng_v(res, "serpentine", kind))["ok"]
        assert caught == (kind != "linear_y"), kind     # y: both orders are the same string


def test_a_wrong_numpy_model_fails_the_bench(tmp_path, monkeypatch):
    """The whole bench with numpy's body scaling doubled: every gradient run disagrees, the CLI
    exits 1 and the report says so."""
    real = G.rppd_r
    monkeypatch.setattr(G, "rppd_r", lambda w, l, m=1, rsh=260.0, scale=0.0:
                        real(w, l, m, rsh, 2 * np.asarray(scale)))
    rc = G.main(["--taps", "16", "--run-dir", str(tmp_path / "run"), "--report", str(tmp_path / "g.md"),
                 "--json", str(tmp_path / "g.json"), "--jobs", "2"])
    assert rc == 1
    rec = json.loads((tmp_path / "g.json").read_text())
    assert not rec["all_ok"]
    st = {(r["order"], r["gradient"]): r["status"] for r in rec["results"]}
    assert all(st[(o, g)] == "disagree" for o in G.ORDERS for g in G.GRADIENTS)
    assert all(st[(o, G.ZERO)] == "ok" for o in G.ORDERS)
    assert "DISAGREE" in (tmp_path / "g.md").read_text()


def test_cli_writes_report_and_json(tmp_path):
    md, js = tmp_path / "g.md", tmp_path / "g.json"
    rc = G.main(["--taps", "16", "--run-dir", str(tmp_path / "run"), "--report", str(md), "--json", str(js)])
    assert rc == 0
    rec = json.loads(js.read_text())
    assert rec["all_ok"] and rec["taps"] == 16 and rec["ptp"] == PTP
    assert rec["command"].startswith("python -m ladder.gradient --taps 16") and re.match(r"\d{4}-\d\d-\d\d$", rec["date"])
    assert rec["col_pitch_um"] == 31.0 and rec["seg_pitch_um"] == 3.18
    text = md.read_text()
    for kind in G.GRADIENTS:
        for order in G.ORDERS:
            assert re.search(rf"\| {re.escape(G.GRAD_TEXT[kind])} \| {order} \| [0-9.e-]+ \| [0-9.e-]+ \|", text), (kind, order)
    assert "## Which order wins" in text and rec["command"] in text and rec["date"] in text
    assert len(rec["sentences"]) == 2
    # refused inputs: exit 2, nothing written
    assert G.main(["--taps", "32", "--numpy-only", "--report", str(tmp_path / "x.md")]) == 2
    assert not (tmp_path / "x.md").exists()
    assert G.main(["--taps", "16"]) == 2
