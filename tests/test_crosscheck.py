"""Each reported bench figure against an independent computation, and the benches' corner
pairs, supplies and temperature against the specification file."""
import json
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest
import yaml

from conftest import ROOT, BUILD16, need

SPEC = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
# rppd as measured on this kit (kit facts notes, "rppd"): R = Rsh*L/(W+0.012) + 70/W ohm (um)
RSH = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}


def bench():
    return json.load(open(need(os.path.join(BUILD16, "results", "bench.json"))))


def string_resistors(netlist_text):
    """[(a, b, R_body_args)] of the string rppd in netlist order, dummies (a == b) left out."""
    out = []
    for ln in netlist_text.splitlines():
        w = ln.split()
        if len(w) > 4 and w[0].upper().startswith("X") and w[4] == "rppd":
            kv = dict(t.split("=") for t in w if "=" in t)
            if w[1] != w[2]:
                out.append((w[1], w[2], float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))))
    return out


def span_of(supply):
    """(VREFN, VREFP) the specification applies at a supply (its reference: section)."""
    ent = [e for e in SPEC["reference"] if abs(float(e["supply_v"]) - float(supply)) < 1e-9]
    assert len(ent) == 1, supply
    return float(ent[0]["vrefn_v"]), float(ent[0]["vrefp_v"])


def expected_taps(netlist_text, res_section, supply):
    """Tap voltages of the string from its own resistor values: a divider from VREFN to VREFP
    (the spec's span at the supply); and the current."""
    segs = string_resistors(netlist_text)
    rsh = RSH[res_section]
    # walk the string from VREFN: order the segments by their nets
    nxt = {a: (b, rsh * l / (w + 0.012) + 70.0 / w) for a, b, w, l in segs}
    node, rs = "VREFN", []
    while node in nxt:
        node, r = nxt[node]
        rs.append(r)
    assert node == "VREFP" and len(rs) == len(segs), "string does not run from VREFN to VREFP"
    cum = np.concatenate([[0.0], np.cumsum(rs)])
    vn, vp = span_of(supply)
    return vn + (vp - vn) * cum / cum[-1], (vp - vn) / cum[-1]


def nominal_runs(b, netlist):
    return [r for r in b["runs"] if r["netlist"] == netlist and r["sample"] is None and r["status"] == "ok"]


def test_schematic_tap_voltages_match_the_divider():
    b = bench()
    sim = open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read()
    runs = nominal_runs(b, "schematic")
    assert len(runs) == 6
    for r in runs:
        v_exp, _ = expected_taps(sim, r["res_section"], r["supply_v"])
        for ch, v in r["taps_v"].items():
            assert np.max(np.abs(np.array(v) - v_exp)) < 50e-6, (r["name"], ch)


def test_schematic_current_matches_v_over_r():
    b = bench()
    sim = open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read()
    for r in nominal_runs(b, "schematic"):
        _, i = expected_taps(sim, r["res_section"], r["supply_v"])
        assert r["figures"]["current_ua"] == pytest.approx(i * 1e6, rel=1e-3), r["name"]


def test_extracted_current_close_to_v_over_r():
    """Extraction adds wiring and changes the rppd head model: a few percent, never a factor."""
    b = bench()
    sim = open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read()
    runs = nominal_runs(b, "extracted")
    assert len(runs) == 6
    for r in runs:
        _, i = expected_taps(sim, r["res_section"], r["supply_v"])
        assert r["figures"]["current_ua"] == pytest.approx(i * 1e6, rel=0.03), r["name"]


def inl_dnl(v):
    v = np.asarray(v, float)
    n = len(v)
    lsb = (v[-1] - v[0]) / (n - 1)
    assert lsb > 0
    k = np.arange(n)
    return np.max(np.abs((v - v[0]) / lsb - k)), np.max(np.abs(np.diff(v) / lsb - 1))


def test_inl_dnl_figures_recomputed():
    b = bench()
    for r in b["runs"]:
        if r["status"] != "ok":
            continue
        inl = max(inl_dnl(v)[0] for v in r["taps_v"].values())
        dnl = max(inl_dnl(v)[1] for v in r["taps_v"].values())
        assert r["figures"]["inl_lsb"] == pytest.approx(inl, rel=1e-6, abs=1e-12), r["name"]
        assert r["figures"]["dnl_lsb"] == pytest.approx(dnl, rel=1e-6, abs=1e-12), r["name"]


def test_monte_carlo_moves_the_taps_by_the_expected_amount():
    """Mismatch of 1x2 um rppd: sigma(dR/R) ~ 1.5 %*um/sqrt(W*L) ~ 1 % of a segment, i.e. DNL
    of order 0.01 LSB; the samples must show that order (not zero, not tens of LSB)."""
    b = bench()
    samples = [r for r in b["runs"] if r["sample"] is not None]
    assert len(samples) == SPEC["monte_carlo"]["ci"]["samples"]
    dnl = [r["figures"]["dnl_lsb"] for r in samples]
    assert all(1e-3 < x < 0.2 for x in dnl), dnl


def deck(run, name="tapdc.spice"):
    return open(os.path.join(BUILD16, run["folder"], name)).read()


def result_of(bench_name):
    if bench_name == "tapdc":
        return bench()
    name = {"tapdc_reference": "bench_reference"}.get(bench_name, bench_name)
    return json.load(open(need(os.path.join(BUILD16, "results", f"{name}.json"))))


# the benches' own decks (the staircase, the fast kickback deck) and the reference decks the
# accuracy check runs (the DC sweep, the kickback deck's reference setting; no Monte Carlo)
@pytest.mark.parametrize("bench_name,deck_name", [("tapdc", "tapdc_stair.spice"), ("kickback", "kickback.spice"),
                                                  ("c2c", "kickback.spice"), ("tapdc_reference", "tapdc.spice"),
                                                  ("kickback_reference", "kickback.spice"),
                                                  ("c2c_reference", "kickback.spice")])
def test_bench_corners_supplies_temperature_match_the_spec(bench_name, deck_name):
    b = result_of(bench_name)
    corners = SPEC["corners"]
    seen = set()
    for r in b["runs"]:
        text = deck(r, deck_name)
        if deck_name == "kickback.spice":
            # the load and the timing of the specification's definitions, in the filled deck
            caps = re.findall(r"^CS[0-3]\s+cs[0-3]\s+0\s+(\S+)", text, re.M)
            assert [float(c) for c in caps] == [0.5e-12] * 4, r["name"]
            T = 1 / 85e6
            for c in range(4):       # channel c connects at lead + c*T for 2T (every 4T after)
                pw = re.search(rf"^VCON{c}\s+con{c}\s+0\s+PWL\(([^)]*)\)", text, re.M).group(1).split()
                pts = [(float(pw[i]), float(pw[i + 1])) for i in range(0, len(pw), 2)]
                rise = [t for (t, v), (_t2, v2) in zip(pts, pts[1:]) if v == 0 and v2 == 1]
                fall = [t for (t, v), (_t2, v2) in zip(pts, pts[1:]) if v == 1 and v2 == 0]
                assert rise[0] == pytest.approx(1e-9 + c * T, abs=1e-15), (r["name"], c)
                assert fall[0] - rise[0] == pytest.approx(2 * T, abs=1e-15), (r["name"], c)
                assert all(b - a == pytest.approx(4 * T, abs=1e-15) for a, b in zip(rise, rise[1:]))
            # the reduced model of the cross-check runs the run's corner, nominal section
            sp = deck(r, "switch_path.spice")
            assert re.search(r"^\.lib\s+cornerMOSlv\.lib\s+(\S+)", sp, re.M).group(1) == corners[r["corner"]]["mos"]
            assert float(re.search(r"^\.temp\s+(\S+)", sp, re.M).group(1)) == SPEC["temperature_c"]
        mos = re.search(r"^\.lib\s+cornerMOSlv\.lib\s+(\S+)", text, re.M).group(1)
        res = re.search(r"^\.lib\s+cornerRES\.lib\s+(\S+)", text, re.M).group(1)
        temp = float(re.search(r"^\.temp\s+(\S+)", text, re.M).group(1))
        vp = float(re.search(r"^VREFP\s+\S+\s+0\s+(\S+)", text, re.M | re.I).group(1))
        vn = float(re.search(r"^VREFN\s+\S+\s+0\s+(\S+)", text, re.M | re.I).group(1))
        vdd = float(re.search(r"^VDD\s+\S+\s+0\s+(\S+)", text, re.M | re.I).group(1))
        pair = corners[r["corner"]]
        suffix = "_mismatch" if r["sample"] is not None else ""
        assert (mos, res) == (pair["mos"] + suffix, pair["res"] + suffix), r["name"]
        assert temp == SPEC["temperature_c"]
        assert vdd == r["supply_v"] and r["supply_v"] in SPEC["supplies_v"]
        assert (vn, vp) == span_of(r["supply_v"]) == (r["vrefn_v"], r["vrefp_v"]), r["name"]
        if r["sample"] is not None:
            seed = int(re.search(r"^\.option\s+seed=(\d+)", text, re.M).group(1))
            assert seed == SPEC["monte_carlo"]["ci"]["seed"] + r["sample"]
        seen.add((r["netlist_form"], r["corner"], r["supply_v"], r["sample"]))
    for nl in ("schematic", "extracted"):
        for c in corners:
            for v in SPEC["supplies_v"]:
                assert (nl, c, v, None) in seen, (nl, c, v)
    mc = SPEC["monte_carlo"]["ci"]
    for i in range(mc["samples"]):
        if bench_name.endswith("_reference"):
            assert (mc["netlist"], mc["corner"], mc["supply_v"], i) not in seen
        else:
            assert (mc["netlist"], mc["corner"], mc["supply_v"], i) in seen


def test_spec_corner_pairs_are_the_issue_pairs():
    assert SPEC["corners"] == {"tt": {"mos": "mos_tt", "res": "res_typ"},
                               "ss": {"mos": "mos_ss", "res": "res_wcs"},
                               "ff": {"mos": "mos_ff", "res": "res_bcs"}}
    assert SPEC["supplies_v"] == [1.08, 1.32] and SPEC["temperature_c"] == 27
    rows = {r["id"]: (r["sense"], r["limit"], r["unit"]) for r in SPEC["rows"]}
    assert rows == {"dnl": ("max", 0.25, "LSB"), "inl": ("max", 0.5, "LSB"), "recovery": ("max", 8.0, "ns"),
                    "c2c": ("max", 0.1, "LSB"), "current": ("max", 400.0, "uA"), "area": ("max", 0.05, "mm2")}
    assert SPEC["binding"] == {"taps": 256, "supply_v": 1.08, "rows": ["dnl", "inl", "recovery", "c2c", "current", "area"]}


def test_bench_fails_without_ngspice(tmp_path):
    out = tmp_path / "ladder16"
    out.mkdir()
    shutil.copy(need(os.path.join(BUILD16, "ladder16.sim.spice")), out / "ladder16.sim.spice")
    env = dict(os.environ, PATH="/usr/bin:/bin")
    assert shutil.which("ngspice", path=env["PATH"]) is None
    p = subprocess.run([sys.executable, "-m", "ladder.benchrun", "--out", str(out), "--netlist", "schematic", "--jobs", "2"],
                       cwd=ROOT, capture_output=True, text=True, env=env, timeout=600)
    assert p.returncode == 1, p.stdout[-1500:] + p.stderr[-1500:]
    # the three benches (the default), each with its own FAILED line and result file
    failed = [ln for ln in p.stderr.splitlines() if ln.startswith("FAILED (")]
    assert [ln.split(":")[0] for ln in failed] == ["FAILED (tapdc)", "FAILED (kickback)", "FAILED (c2c)"]
    # every corner and supply of the schematic and the spec's CI Monte Carlo samples
    n = len(SPEC["corners"]) * len(SPEC["supplies_v"]) + SPEC["monte_carlo"]["ci"]["samples"]
    assert n == 3 * 2 + 40
    for bench, fname, ln in zip(("tapdc", "kickback", "c2c"), ("bench.json", "kickback.json", "c2c.json"), failed):
        assert ln.startswith(f"FAILED ({bench}): {n} run(s)") and ln.endswith("; Monte Carlo check failed"), ln
        b = json.load(open(out / "results" / fname))
        assert b["bench"] == bench
        assert b["ok"] is False and len(b["failed"]) == len(b["runs"]) == n
        assert all(r["name"].startswith(f"{bench}_") for r in b["runs"])
        # every run failed for the reason it had: no ngspice, never a figure
        assert {r["status"] for r in b["runs"]} == {"fail"}
        assert {r["reason"] for r in b["runs"]} == {"ngspice not found on PATH"}
        assert not any("figures" in r for r in b["runs"])
        assert b["checks"]["mc_seeds_differ"]["pass"] is False


def test_bench_fails_on_a_netlist_line_it_cannot_parse(tmp_path):
    out = tmp_path / "ladder16"
    out.mkdir()
    text = open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read()
    (out / "ladder16.sim.spice").write_text(text.replace("XRRS3 ", "XRRS3 ??garbled{ ", 1))
    p = subprocess.run([sys.executable, "-m", "ladder.benchrun", "--out", str(out), "--netlist", "schematic", "--jobs", "4"],
                       cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert p.returncode == 1, p.stdout[-1500:] + p.stderr[-1500:]
    b = json.load(open(out / "results" / "bench.json"))
    assert b["ok"] is False and {r["status"] for r in b["runs"]} == {"fail"}
    # the reason names ngspice's complaint about the garbled instance, not just an exit code
    for r in b["runs"]:
        assert r["reason"].startswith("ngspice exit code 1:"), r["reason"]
        assert "xrrs3" in r["reason"].lower() and "rppd" in r["reason"], r["reason"]
