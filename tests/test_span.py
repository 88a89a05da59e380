"""The reference span (spec reference:): a design parameter, not a limit. VDD and VSS are the
logic rails (supply, 0); VREFN and VREFP are the spec's span per supply, read by
ladder.benchrun.reference(). Tests of the loader (it refuses every malformed section, never
defaults), of the filled decks (tapdc, kickback, c2c, switch_path carry the span; the precharge
levels and the nodesets lie on it; the address bits stay logic), of the run records (each
carries vrefn_v / vrefp_v; the kit-formula current is the span over the string), of the design
under test (<out>/design.json's arch) and of ladder.speccheck holding each run to the spec's span.
No ngspice runs here."""
import copy
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ladder import benchrun, design, kickback, measure, netlister, speccheck  # noqa: E402

SPEC = yaml.safe_load((ROOT / "spec" / "ladder.yaml").read_text())
BE = benchrun.BenchError
N = 16


def spec_with(entries=None, drop=False):
    """A copy of the spec with its reference section replaced (entries) or left out (drop)."""
    s = copy.deepcopy(SPEC)
    if drop:
        del s["reference"]
    elif entries is not None:
        s["reference"] = entries
    return s


def narrow(vn=0.0, vp=0.2, at=1.08):
    """The spec with one supply's entry set to vn..vp, the other supplies at full rail."""
    return spec_with([{"supply_v": s, "vrefn_v": vn if s == at else 0.0,
                       "vrefp_v": vp if s == at else s} for s in SPEC["supplies_v"]])


@pytest.fixture(scope="module")
def d16():
    return design.build(N)


@pytest.fixture(scope="module")
def sim16(d16):
    return netlister.sim(d16)


# =============================================================================================
# 1. the loader
# =============================================================================================

def test_spec_reference_is_the_sizing_choice():
    # the span the sizing code chose (ladder/sizing.py TREE2_CHOSEN, reports/sizing.md), at every supply
    from ladder import sizing
    refs = benchrun.references(SPEC)
    assert sorted(refs) == sorted(float(s) for s in SPEC["supplies_v"])
    for s in SPEC["supplies_v"]:
        assert benchrun.reference(SPEC, s) == tuple(sizing.TREE2_CHOSEN["SPAN_V"])
    assert benchrun.load_spec()["reference"] == SPEC["reference"]


def test_loader_refuses_a_missing_section(tmp_path):
    with pytest.raises(BE, match="no 'reference' section"):
        benchrun.reference(spec_with(drop=True), 1.08)
    empty = spec_with()
    empty["reference"] = None
    with pytest.raises(BE, match="no 'reference' section"):
        benchrun.references(empty)
    with pytest.raises(BE, match="not a list"):
        benchrun.references(spec_with([]))
    with pytest.raises(BE, match="not a list"):
        benchrun.references(spec_with({"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": 1.08}))
    # the file loader refuses it before anything runs
    p = tmp_path / "ladder.yaml"
    p.write_text(yaml.safe_dump(spec_with(drop=True)))
    with pytest.raises(BE, match="no 'reference'"):
        benchrun.load_spec(p)
    # the command line stops before planning (exit 2, the reason on stderr)
    out = tmp_path / "ladder16"
    out.mkdir()
    assert benchrun.cli(["--out", str(out), "--netlist", "schematic", "--spec", str(p)]) == 2


def test_loader_refuses_a_missing_supply():
    one = [{"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": 1.08}]
    with pytest.raises(BE, match=r"no entry for supply 1\.32"):
        benchrun.references(spec_with(one))
    with pytest.raises(BE, match=r"no entry for supply 1\.32"):
        benchrun.reference(spec_with(one), 1.08)        # the section is checked whole
    with pytest.raises(BE, match=r"two entries for supply 1\.08"):
        benchrun.references(spec_with(one * 2 + [{"supply_v": 1.32, "vrefn_v": 0.0, "vrefp_v": 1.32}]))
    with pytest.raises(BE, match=r"supply 1\.2 V is not one of supplies_v"):
        benchrun.references(spec_with(SPEC["reference"] + [{"supply_v": 1.2, "vrefn_v": 0.0, "vrefp_v": 1.2}]))
    with pytest.raises(BE, match=r"supply 1\.2 V is not one of the spec's supplies_v"):
        benchrun.reference(SPEC, 1.2)


@pytest.mark.parametrize("vn,vp", [(0.5, 0.5), (0.6, 0.5), (1.08, 0.0)])
def test_loader_refuses_vrefn_not_below_vrefp(vn, vp):
    with pytest.raises(BE, match=r"reference at 1\.08 V: vrefn_v .* is not below vrefp_v"):
        benchrun.references(narrow(vn, vp))


@pytest.mark.parametrize("vn,vp", [(-0.01, 0.5), (0.0, 1.09), (0.2, 1.5), (-1.0, -0.5)])
def test_loader_refuses_a_value_outside_0_to_supply(vn, vp):
    with pytest.raises(BE, match=r"reference at 1\.08 V: span .* lies outside 0\.\.1\.08 V"):
        benchrun.references(narrow(vn, vp))


@pytest.mark.parametrize("entry,what", [
    ({"supply_v": 1.08, "vrefn_v": "0", "vrefp_v": 1.08}, "vrefn_v"),
    ({"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": True}, "vrefp_v"),
    ({"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": float("nan")}, "vrefp_v"),
    ({"supply_v": 1.08, "vrefn_v": 0.0}, "keys"),
    ({"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": 1.08, "vref_mid": 0.5}, "keys"),
    ([1.08, 0.0, 1.08], "is not"),
])
def test_loader_refuses_a_garbled_entry(entry, what):
    with pytest.raises(BE, match=what):
        benchrun.references(spec_with([entry, {"supply_v": 1.32, "vrefn_v": 0.0, "vrefp_v": 1.32}]))


def test_loader_accepts_a_narrow_span_and_the_edges():
    s = narrow(0.0, 0.2)
    assert benchrun.reference(s, 1.08) == (0.0, 0.2)
    assert benchrun.reference(s, 1.32) == (0.0, 1.32)
    assert benchrun.reference(narrow(0.3, 1.08), 1.08) == (0.3, 1.08)      # vrefp = supply: allowed
    assert benchrun.reference(narrow(0, 1), 1.08) == (0.0, 1.0)           # integers are numbers


def test_one_supply_wrong_the_other_right_fails():
    # planted: 1.08 right, 1.32's span above its supply -> the section is refused, naming 1.32,
    # whichever supply is asked for
    bad = spec_with([{"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": 0.2},
                     {"supply_v": 1.32, "vrefn_v": 0.4, "vrefp_v": 1.4}])
    for sup in (1.08, 1.32):
        with pytest.raises(BE, match=r"reference at 1\.32 V: span 0\.4\.\.1\.4 V lies outside"):
            benchrun.reference(bad, sup)
    with pytest.raises(BE, match=r"1\.32"):
        benchrun.plan(bad, ["schematic"], benches=("tapdc",), corners=["tt"], supplies=[1.08], mc_on=False)


# =============================================================================================
# 2. the plan: each run carries its supply's span
# =============================================================================================

def test_plan_puts_each_supplys_span_on_its_runs():
    s = narrow(0.05, 0.25)
    runs = benchrun.plan(s, ["schematic"], benches=("tapdc", "kickback", "c2c"))
    assert runs
    for r in runs:
        want = (0.05, 0.25) if r["supply_v"] == 1.08 else (0.0, r["supply_v"])
        assert (r["vrefn_v"], r["vrefp_v"]) == want, r["name"]
    assert any(r["netlist"] == "sample" for r in runs)      # the Monte Carlo samples too
    assert {r["supply_v"] for r in runs} == {1.08, 1.32}


def test_a_run_without_a_span_is_refused(d16, sim16):
    run = benchrun.plan(SPEC, ["schematic"], benches=("tapdc",), corners=["tt"], supplies=[1.08],
                        mc_on=False)[0]
    del run["vrefp_v"]
    with pytest.raises(kickback.KickbackError, match="no reference span"):
        benchrun.tapdc_values(run, d16, "x.spice", sim16)
    with pytest.raises(kickback.KickbackError, match="no reference span"):
        kickback.deck_values(dict(run, bench="kickback"), d16, "x.spice", sim16, SPEC, "kickback", "short",
                             netlister.wrap, benchrun.fmt_v)


# =============================================================================================
# 3. the filled decks
# =============================================================================================

def one_run(spec, bench, supply=1.08):
    return benchrun.plan(spec, ["schematic"], benches=(bench,), corners=["tt"], supplies=[supply],
                         mc_on=False)[0]


def source_value(deck, name):
    m = re.search(rf"^{name}\s+(\w+)\s+0\s+(\S+)\s*$", deck, re.M)
    assert m, f"no DC source {name} in the deck"
    return float(m.group(2))


def nodeset_values(deck):
    out = {}
    for line in deck.splitlines():
        if line.startswith(".nodeset "):
            for it in line.split()[1:]:
                m = re.match(r"^v\(xdut\.(\w+)\)=(\S+)$", it)
                out[m.group(1)] = float(m.group(2))
    return out


def pwl_sources(deck):
    out = {}
    for name, body in re.findall(r"^(\w+) \w+ 0 PWL\((.*)\)$", deck, re.M):
        nums = [float(x) for x in body.split()]
        out[name] = (np.array(nums[0::2]), np.array(nums[1::2]))
    return out


SPANS = [(0.0, 0.2), (0.1, 0.3), (0.0, 1.08)]


def check_rails_and_nodesets(deck, vn, vp, supply, addresses):
    assert source_value(deck, "VREFN") == pytest.approx(vn, abs=1e-12)
    assert source_value(deck, "VREFP") == pytest.approx(vp, abs=1e-12)
    assert source_value(deck, "VDD") == pytest.approx(supply, abs=1e-12)
    assert source_value(deck, "VSS") == 0.0
    assert "{{" not in deck
    ns = nodeset_values(deck)
    for k in range(1, N - 1):
        assert ns[f"t{k}"] == pytest.approx(vn + (vp - vn) * k / (N - 1), rel=1e-5, abs=1e-9)
    for c, a in addresses.items():
        for b in range(4):          # the inverters' outputs: logic rails
            assert ns[f"sb{c}_{b}"] == pytest.approx(supply * (1 - ((a >> b) & 1)), abs=1e-9)
        for lvl in range(1, 4):     # the tree nodes: their tap's value on the span
            for j in range(N >> lvl):
                k = j * 2 ** lvl + (a % 2 ** lvl)
                assert ns[f"n{c}_{lvl}_{j}"] == pytest.approx(vn + (vp - vn) * k / (N - 1), rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("span", SPANS)
def test_tapdc_deck_carries_the_span(d16, sim16, span):
    vn, vp = span
    spec = narrow(vn, vp)
    run = one_run(spec, "tapdc")
    deck = benchrun.fill((ROOT / "benches" / "tapdc.spice").read_text(),
                         benchrun.tapdc_values(run, d16, "ladder16.schematic.spice", sim16))
    check_rails_and_nodesets(deck, vn, vp, 1.08, {c: 0 for c in range(4)})
    # the address bits stay logic: 0 and the supply, whatever the span
    bits = re.findall(r"^BA\d_\d sel\d_\d 0 V = pwl\(V\(kaddr\), (.*)\)$", deck, re.M)
    assert len(bits) == 16
    levels = {float(p.split(",")[1]) for b in bits for p in b.split(", ")}
    assert levels == {0.0, 1.08}
    # the 1.32 V run of the same spec keeps its own (full-rail) span
    run132 = one_run(spec, "tapdc", 1.32)
    deck132 = benchrun.fill((ROOT / "benches" / "tapdc.spice").read_text(),
                            benchrun.tapdc_values(run132, d16, "ladder16.schematic.spice", sim16))
    assert (source_value(deck132, "VREFN"), source_value(deck132, "VREFP")) == (0.0, 1.32)


def precharge_checks(deck, evs, vn, vp, supply):
    """VPRE<c> holds each event's level (vn + f*(vp - vn)) up to the event; VA bits 0/supply."""
    src = pwl_sources(deck)
    for ev in evs:
        c = ev["ch"]
        lev = float(np.interp(ev["t"] - 1e-12, *src[f"VPRE{c}"]))
        assert lev == pytest.approx(vn + ev["pre"] * (vp - vn), abs=1e-6), (ev["e"], lev)
        for b in range(4):
            a = float(np.interp(ev["t_phase_end"], *src[f"VA{c}_{b}"]))
            assert a == pytest.approx(supply * ((ev["tap"] >> b) & 1), abs=1e-9)
    return src


@pytest.mark.parametrize("span", SPANS)
def test_kickback_deck_far_levels_on_the_span(d16, sim16, span):
    vn, vp = span
    spec = narrow(vn, vp)
    run = one_run(spec, "kickback")
    evs = kickback.events(spec, "kickback", "short", N)
    deck = benchrun.fill((ROOT / "benches" / "kickback.spice").read_text(),
                         kickback.deck_values(run, d16, "ladder16.schematic.spice", sim16, spec,
                                              "kickback", "short", netlister.wrap, benchrun.fmt_v))
    check_rails_and_nodesets(deck, vn, vp, 1.08, {c: kickback.first_address(evs, c) for c in range(4)})
    precharge_checks(deck, evs, vn, vp, 1.08)
    # 'far': the end of the span farthest from the tap: VREFN for taps k >= (N-1)/2, VREFP below
    src = pwl_sources(deck)
    for ev in evs:
        far = vn if 2 * ev["tap"] >= N - 1 else vp
        assert float(np.interp(ev["t"] - 1e-12, *src[f"VPRE{ev['ch']}"])) == pytest.approx(far, abs=1e-9)
    assert {ev["tap"] for ev in evs} == {8, 7, 0, 15}


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("span", SPANS)
def test_c2c_deck_fractions_on_the_span(d16, sim16, span, form):
    vn, vp = span
    spec = narrow(vn, vp)
    run = one_run(spec, "c2c")
    evs = kickback.events(spec, "c2c", form, N)
    deck = benchrun.fill((ROOT / "benches" / "kickback.spice").read_text(),
                         kickback.deck_values(dict(run, events=form), d16, "ladder16.schematic.spice",
                                              sim16, spec, "c2c", form, netlister.wrap, benchrun.fmt_v))
    check_rails_and_nodesets(deck, vn, vp, 1.08, {c: kickback.first_address(evs, c) for c in range(4)})
    precharge_checks(deck, evs, vn, vp, 1.08)
    src = pwl_sources(deck)
    raw = spec["kickback"]["c2c"][form]
    for ev, (_c, _t, f) in zip(evs, raw):      # the spec's fraction f, read straight from the list
        got = float(np.interp(ev["t"] - 1e-12, *src[f"VPRE{ev['ch']}"]))
        assert got == pytest.approx(vn + float(f) * (vp - vn), abs=1e-9)


@pytest.mark.parametrize("span", SPANS)
def test_switch_path_deck_carries_the_span(d16, span):
    vn, vp = span
    spec = narrow(vn, vp)
    run = one_run(spec, "kickback")
    evs = kickback.events(spec, "kickback", "short", N)
    vdc = vn + (vp - vn) * np.arange(N) / (N - 1)
    deck, _taps = benchrun.path_deck(run, d16, evs, vdc, 1e-4, spec, "kickback", (vn, vp))
    assert "{{" not in deck
    assert source_value(deck, "VDD") == pytest.approx(1.08)         # gates and bulks: logic
    assert source_value(deck, "VN") == pytest.approx(vn, abs=1e-12)  # the string's ends: the span
    assert source_value(deck, "VP") == pytest.approx(vp, abs=1e-12)
    assert f"reference span under test: {vn:.9g} .. {vp:.9g} V" in deck
    src = pwl_sources(deck)
    for ev in evs:
        far = vn if 2 * ev["tap"] >= N - 1 else vp
        assert float(np.interp(ev["t"] - 1e-12, *src[f"VPRE{ev['ch']}"])) == pytest.approx(far, abs=1e-9)


def test_op_ports_must_be_the_runs_span():
    benchrun.check_ports_span([0.0, 0.1, 0.2], (0.0, 0.2))
    with pytest.raises(BE, match="differ from the run's reference span"):
        benchrun.check_ports_span([0.0, 0.5, 1.08], (0.0, 0.2))     # a deck that applied the supply
    with pytest.raises(BE, match="differ from the run's reference span"):
        benchrun.check_ports_span([0.01, 0.1, 0.2], (0.0, 0.2))


# =============================================================================================
# 4. the run record and the kit-formula current (ngspice replaced by a result file)
# =============================================================================================

def fake_tapdc(vn, vp, i_a):
    """A tapdc result file of an ideal ladder on the span (every channel, every sweep point)."""
    lines = ["# fake"]
    S = benchrun.SUBSTEPS
    for j in range((N - 1) * S + 1):
        x = j / S
        a = benchrun.gray(j // S)
        v = vn + (vp - vn) * a / (N - 1)
        lines.append(f"{x:.6e} " + " ".join(f"{v:.12e}" for _ in range(4)) + f" {i_a:.12e}")
    return "\n".join(lines) + "\n"


def test_tapdc_record_carries_the_span_and_the_span_current(tmp_path, monkeypatch, d16, sim16):
    vn, vp = 0.0, 0.2
    spec = narrow(vn, vp)
    run = dict(one_run(spec, "tapdc"), setting="reference")     # the DC sweep deck (tapdc.spice)
    r_string = measure.string_ohm(d16, run["res"], run["temp_c"])
    i_a = (vp - vn) / r_string

    def fake_ngspice(folder, timeout_s, *a, **k):
        deck = (folder / "tapdc.spice").read_text()
        assert source_value(deck, "VREFP") == vp
        (folder / benchrun.OUTFILE).write_text(fake_tapdc(vn, vp, i_a))
        return 0

    monkeypatch.setattr(benchrun, "run_ngspice", fake_ngspice)
    ngdir = tmp_path / "ng"
    ngdir.mkdir()
    (ngdir / ".spiceinit").write_text("* kit init\n")
    out = tmp_path / "ladder16"
    rec = benchrun.execute(run, out, d16, ngdir, (ROOT / "benches" / "tapdc.spice").read_text(),
                           {"schematic": (sim16, "file", None, "ok")}, 60, spec)
    assert rec["status"] == "ok", rec.get("reason")
    assert (rec["vrefn_v"], rec["vrefp_v"], rec["supply_v"]) == (0.0, 0.2, 1.08)
    xc = rec["cross_check"]
    assert xc["expected_current_ua"] == pytest.approx((vp - vn) / r_string * 1e6, rel=1e-12)
    assert xc["rel_err"] == pytest.approx(0.0, abs=1e-9)      # the span, not the supply
    assert rec["figures"]["dnl_lsb"] < 1e-6 and rec["figures"]["inl_lsb"] < 1e-6
    assert measure.lsb(rec["taps_v"]["OUT0"]) == pytest.approx(0.2 / 15)


def test_kickback_record_keys():
    assert {"vrefn_v", "vrefp_v", "supply_v"} <= set(benchrun.RUN_KEYS)


# =============================================================================================
# 5. the design under test: <out>/design.json's arch
# =============================================================================================

def test_design_arch_from_design_json(tmp_path):
    """The bench's design is the compiled one: design.json's arch and sizes (a copy compiled with
    other sizes is benched with its own); no design.json: the binary tree of today's sizes."""
    out = tmp_path / "ladder16"
    out.mkdir()
    d, arch = benchrun.build_design(out, 16)            # no design.json: the binary tree
    assert arch is None and d.arch == "binary" and d.taps == 16
    (out / "design.json").write_text(json.dumps(design.build(16).to_dict()))
    d, arch = benchrun.build_design(out, 16)
    assert arch == "binary" and d.sizes == design.build(16).sizes
    t2 = design.build(16, arch="tree2")
    half = dict(t2.sizes, SW1_W=t2.sizes["SW1_W"] / 2)
    (out / "design.json").write_text(json.dumps(design.build(16, arch="tree2", sizes=half).to_dict()))
    d, arch = benchrun.build_design(out, 16)
    assert arch == "tree2" and d.sizes["SW1_W"] == half["SW1_W"]
    assert {x.w for x in d.devices if x.name.startswith("MTN1_")} == {half["SW1_W"]}
    (out / "design.json").write_text(json.dumps({"taps": 16, "arch": "tree2"}))
    with pytest.raises(BE, match="no sizes"):
        benchrun.build_design(out, 16)
    (out / "design.json").write_text(json.dumps({"taps": 16, "arch": 2}))
    with pytest.raises(BE, match="not a name"):
        benchrun.build_design(out, 16)
    (out / "design.json").write_text(json.dumps(dict(design.build(16).to_dict(), arch="tree3")))
    with pytest.raises(BE):
        benchrun.build_design(out, 16)
    (out / "design.json").write_text("{garbled")
    with pytest.raises(BE):
        benchrun.build_design(out, 16)


# =============================================================================================
# 6. speccheck holds each run to the spec's span
# =============================================================================================

def bench_result(spec, spans=None, drop_span=False):
    """A passing bench.json over the spec's matrix; each run records its span (spans: {supply:
    (vn, vp)} to plant another one), or none (drop_span)."""
    runs = []
    refs = benchrun.references(spec)

    def rec(form, corner, s, sample=None):
        vn, vp = (spans or {}).get(s, refs[s])
        v = vn + (vp - vn) * np.arange(N) / (N - 1)
        vc = np.tile(v, (4, 1))
        i_a = np.full(N, 100e-6)
        r = {"name": f"tapdc_{form}_{corner}_{s:g}" + ("" if sample is None else f"_s{sample}"),
             "netlist": "sample" if sample is not None else form, "sample": sample, "seed": None,
             "corner": corner, "supply_v": s, "status": "ok",
             "figures": {"inl_lsb": measure.worst_inl(vc), "dnl_lsb": measure.worst_dnl(vc),
                         "c2c_lsb": measure.c2c(vc), "current_ua": measure.current_ua(i_a)},
             "taps_v": {f"OUT{c}": list(vc[c]) for c in range(4)}, "i_vrefp_a": list(i_a)}
        if not drop_span:
            r.update(vrefn_v=vn, vrefp_v=vp)
        return r

    for form in ("schematic", "extracted"):
        for corner in spec["corners"]:
            for s in spec["supplies_v"]:
                runs.append(rec(form, corner, float(s)))
    mc = spec["monte_carlo"]["ci"]
    for i in range(mc["samples"]):
        runs.append(rec("schematic", mc["corner"], float(mc["supply_v"]), sample=i))
    return {"taps": N, "runs": runs, "checks": {"mc_seeds_differ": {"pass": True}}}


def test_speccheck_accepts_runs_at_the_specs_span():
    for spec in (SPEC, narrow(0.0, 0.2)):
        errs = []
        lines = speccheck.bench_lines(spec, N, bench_result(spec), None, errs)
        assert errs == []
        assert all(x["verdict"] == "PASS" for x in lines)


def test_speccheck_one_supply_at_the_wrong_span_fails():
    # planted: the spec narrows 1.08 to 0..0.2; the 1.08 runs carry it, the 1.32 runs carry
    # 0..0.2 too (wrong): every 1.32 run is refused, every 1.08 run passes
    spec = narrow(0.0, 0.2)
    errs = []
    lines = speccheck.bench_lines(spec, N, bench_result(spec, spans={1.32: (0.0, 0.2)}), None, errs)
    bad = [e for e in errs if "reference span" in e]
    n132 = 2 * len(spec["corners"])
    assert len(bad) == n132 and len(errs) == n132
    assert all("1.32" in e and "rerun the benches" in e for e in bad)
    for x in lines:
        assert x["verdict"] == ("FAIL" if x["supply_v"] == 1.32 else "PASS"), x
    # and the other way round: 1.08 at full rail while the spec names 0..0.2
    errs = []
    lines = speccheck.bench_lines(spec, N, bench_result(spec, spans={1.08: (0.0, 1.08)}), None, errs)
    assert errs and all("1.08" in e for e in errs)
    assert {x["verdict"] for x in lines if x["supply_v"] == 1.32} == {"PASS"}
    assert {x["verdict"] for x in lines if x["supply_v"] == 1.08} == {"FAIL"}


def test_speccheck_runs_without_a_span():
    # made before the span was a bench parameter (at 0..supply): accepted while the spec's span
    # is 0..supply (a full-rail copy of the spec), refused once it is not
    full = copy.deepcopy(SPEC)
    full["reference"] = [{"supply_v": float(s), "vrefn_v": 0.0, "vrefp_v": float(s)} for s in SPEC["supplies_v"]]
    errs = []
    speccheck.bench_lines(full, N, bench_result(full, drop_span=True), None, errs)
    assert errs == []
    spec = copy.deepcopy(full)
    spec["reference"][0] = {"supply_v": 1.08, "vrefn_v": 0.0, "vrefp_v": 0.2}
    errs = []
    lines = speccheck.bench_lines(spec, N, bench_result(full, drop_span=True), None, errs)
    assert errs and all("no reference span recorded" in e and "1.08" in e for e in errs)
    assert {x["verdict"] for x in lines if x["supply_v"] == 1.08} == {"FAIL"}
    assert {x["verdict"] for x in lines if x["supply_v"] == 1.32} == {"PASS"}
    # one of the two recorded: garbled
    b = bench_result(SPEC)
    del b["runs"][0]["vrefp_v"]
    errs = []
    speccheck.bench_lines(SPEC, N, b, None, errs)
    assert len(errs) == 1 and "only one of vrefn_v / vrefp_v" in errs[0]


def test_speccheck_without_a_reference_section_fails():
    spec = spec_with(drop=True)
    errs = []
    lines = speccheck.bench_lines(spec, N, bench_result(SPEC), None, errs)
    assert any("no 'reference' section" in e for e in errs)
    assert all(x["verdict"] == "FAIL" for x in lines)


def test_speccheck_main_refuses_a_spec_without_the_section(tmp_path, capsys):
    p = tmp_path / "ladder.yaml"
    p.write_text(yaml.safe_dump(spec_with(drop=True)))
    out = tmp_path / "ladder16"
    (out / "results").mkdir(parents=True)
    code = speccheck.main(["--out", str(out), "--spec", str(p)])
    assert code == 2
    assert "no 'reference' section" in capsys.readouterr().err
    assert json.loads((out / "results" / "speccheck.json").read_text())["reference"] is None
