"""Fast tests of the pure figure and verdict functions (no ngspice)."""
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ladder import benchrun, design, measure, speccheck  # noqa: E402

SPEC = yaml.safe_load((Path(__file__).resolve().parent.parent / "spec" / "ladder.yaml").read_text())
ROWS = {r["id"]: r for r in SPEC["rows"]}


def ideal(n=16, v=1.08, v0=0.0):
    return v0 + v * np.arange(n) / (n - 1)


# ---- INL / DNL --------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [16, 64, 256])
def test_ideal_ladder_is_exactly_linear(n):
    v = ideal(n, 1.32, 0.1)
    assert measure.lsb(v) == pytest.approx(1.32 / (n - 1))
    assert np.allclose(measure.inl(v), 0, atol=1e-12)
    assert np.allclose(measure.dnl(v), 0, atol=1e-12)
    assert measure.worst_abs(measure.inl(v)) < 1e-12
    assert measure.worst_dnl(np.tile(v, (4, 1))) < 1e-12


def test_one_doubled_segment_closed_form():
    # 16 taps, 15 segments of 1 unit, segment 5 (tap 5 -> tap 6) doubled: 16 units in all.
    # LSB = 16/15 unit. DNL_5 = 2/(16/15) - 1 = 0.875; every other DNL = 15/16 - 1 = -0.0625.
    seg = np.ones(15)
    seg[5] = 2.0
    v = np.concatenate([[0.0], np.cumsum(seg)])
    d = measure.dnl(v)
    assert d[5] == pytest.approx(0.875)
    assert np.allclose(np.delete(d, 5), -0.0625)
    assert measure.worst_abs(d) == pytest.approx(0.875)
    # INL_k = k*15/16 - k for k <= 5, then (k+1)*15/16 - k: worst at k = 5 (-5/16) / k = 6 (+9/16)
    i = measure.inl(v)
    assert i[5] == pytest.approx(-5 / 16)
    assert i[6] == pytest.approx(9 / 16)
    assert i[0] == 0 and i[-1] == pytest.approx(0)
    assert measure.worst_abs(i) == pytest.approx(9 / 16)


def test_reversed_or_dead_ladder_refused():
    with pytest.raises(ValueError):
        measure.lsb(ideal()[::-1])
    with pytest.raises(ValueError):
        measure.inl(np.zeros(16))
    with pytest.raises(ValueError):
        measure.dnl([0.0, np.nan, 1.0])


def test_c2c_in_lsb():
    v = ideal()
    vc = np.tile(v, (4, 1))
    assert measure.c2c(vc) == 0
    vc[2, 7] += 0.03 * measure.lsb(v)
    assert measure.c2c(vc) == pytest.approx(0.03, rel=1e-3)


# ---- reducers ---------------------------------------------------------------------------------

@pytest.mark.parametrize("vals", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]])
def test_worst_reducers_any_order(vals):
    assert measure.worst(vals, "max") == 3.0
    assert measure.worst(vals, "min") == 1.0
    assert measure.worst(vals[::-1], "max") == 3.0
    assert measure.worst(vals[::-1], "min") == 1.0


def test_worst_abs_both_signs_both_orders():
    assert measure.worst_abs([-0.3, 0.2]) == pytest.approx(0.3)
    assert measure.worst_abs([0.2, -0.3]) == pytest.approx(0.3)
    assert measure.worst_abs([0.3, -0.2]) == pytest.approx(0.3)


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.worst([], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0], "largest")
    with pytest.raises(ValueError):
        measure.worst([1.0, np.nan], "max")


def test_worst_over_channels_and_current():
    a, b = ideal(), ideal().copy()
    b[3] += 0.1 * measure.lsb(a)
    assert measure.worst_inl([a, b]) == pytest.approx(0.1)
    assert measure.worst_inl([b, a]) == pytest.approx(0.1)
    assert measure.current_ua([100e-6, 101e-6, 99e-6]) == pytest.approx(101.0)


# ---- verdicts ---------------------------------------------------------------------------------

@pytest.mark.parametrize("rid", sorted(ROWS))
def test_each_row_just_past_fails_just_inside_passes(rid):
    r = ROWS[rid]
    lim, sense = float(r["limit"]), r["sense"]
    eps = 1e-9 * max(1.0, abs(lim))
    out_, in_ = (lim + eps, lim - eps) if sense == "max" else (lim - eps, lim + eps)
    assert speccheck.verdict(out_, lim, sense) == "FAIL"
    assert speccheck.verdict(in_, lim, sense) == "PASS"
    assert speccheck.verdict(lim, lim, sense) == "PASS"  # on the limit is inside
    assert speccheck.margin(out_, lim, sense) < 0 < speccheck.margin(in_, lim, sense)


@pytest.mark.parametrize("lim", [0.5, 400.0])
def test_min_sense_both_sides(lim):
    eps = 1e-9 * lim
    assert speccheck.verdict(lim - eps, lim, "min") == "FAIL"
    assert speccheck.verdict(lim + eps, lim, "min") == "PASS"
    assert speccheck.margin(lim - eps, lim, "min") < 0


def test_missing_value_fails():
    assert speccheck.verdict(None, 1.0, "max") == "FAIL"
    assert speccheck.verdict(float("nan"), 1.0, "max") == "FAIL"
    with pytest.raises(ValueError):
        speccheck.verdict(0.1, 1.0, "below")


def test_row_verdict():
    P, F, N = "PASS", "FAIL", "NOT RUN"
    assert speccheck.row_verdict([P, P, P]) == P
    assert speccheck.row_verdict([P, F, P]) == F
    assert speccheck.row_verdict([F, P, P]) == F
    assert speccheck.row_verdict([P, N]) == "INCOMPLETE"
    assert speccheck.row_verdict([N, F]) == F
    assert speccheck.row_verdict([N]) == N
    assert speccheck.row_verdict([]) == N


def test_classify_binding_and_stretch():
    assert speccheck.classify(SPEC, "dnl", 256, 1.08) == "binding"
    assert speccheck.classify(SPEC, "area", 256, None) == "binding"
    assert speccheck.classify(SPEC, "dnl", 256, 1.32) == "stretch"
    for rid in ROWS:
        for s in SPEC["supplies_v"]:
            assert speccheck.classify(SPEC, rid, 16, s) == "stretch"


# ---- one corner failing while others pass fails the row (through the bench.json reader) ------

def span_fields(supply, spec=None):
    """vrefn_v / vrefp_v a run records: the spec's reference span at its supply (benchrun)."""
    from ladder import benchrun
    vn, vp = benchrun.reference(spec or SPEC, supply)
    return {"vrefn_v": vn, "vrefp_v": vp}


def _run(form, corner, supply, vc, i_a, sample=None, seed=None):
    fig = {"inl_lsb": measure.worst_inl(vc), "dnl_lsb": measure.worst_dnl(vc),
           "c2c_lsb": measure.c2c(vc), "current_ua": measure.current_ua(i_a)}
    return {"name": f"{form}_{corner}_{supply}", "netlist": "sample" if sample is not None else form,
            **span_fields(supply),
            "sample": sample, "seed": seed, "corner": corner, "supply_v": supply, "status": "ok",
            "figures": fig, "taps_v": {f"OUT{c}": list(vc[c]) for c in range(4)},
            "i_vrefp_a": list(i_a)}


def _bench(taps=16, bad=None):
    runs = []
    v = ideal(taps)
    for form in ("schematic", "extracted"):
        for corner in SPEC["corners"]:
            for s in SPEC["supplies_v"]:
                vc = np.tile(v, (4, 1))
                if bad == (form, corner, s):
                    vc[:, 5:] += 0.3 * measure.lsb(v)   # one 1.3-LSB step: DNL 0.3 > 0.25
                    vc[:, -1] = v[-1]
                runs.append(_run(form, corner, s, vc, np.full(taps, 120e-6)))
    mc = SPEC["monte_carlo"]["ci"]
    for i in range(mc["samples"]):
        runs.append(_run("schematic", mc["corner"], mc["supply_v"], np.tile(v, (4, 1)),
                         np.full(taps, 120e-6), sample=i, seed=mc["seed"] + i))
    return {"taps": taps, "runs": runs, "checks": {"mc_seeds_differ": {"pass": True}}}


def _del(*path):
    """A change to a result object: delete the item at path."""
    def f(b):
        d = b
        for k in path[:-1]:
            d = d[k]
        del d[path[-1]]
    return f


def _set(path, value):
    """A change to a result object: set the item at path to value."""
    def f(b):
        d = b
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = value
    return f


def _summary(lines, rid):
    return next(s for s in speccheck.summaries(SPEC, lines) if s["row"] == rid)


def test_one_corner_failing_fails_the_row():
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, _bench(), None, errs)
    assert not errs
    assert _summary(lines, "dnl")["verdict"] == "PASS"
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, _bench(bad=("extracted", "ss", 1.32)), None, errs)
    assert not errs
    dn = [x for x in lines if x["row"] == "dnl"]
    assert sum(x["verdict"] == "FAIL" for x in dn) == 1
    assert sum(x["verdict"] == "PASS" for x in dn) == len(dn) - 1
    assert _summary(lines, "dnl")["verdict"] == "FAIL"


def test_garbled_figure_is_an_input_error():
    b = _bench()
    b["runs"][0]["figures"]["dnl_lsb"] = 0.0 + 0.01   # stored figure disagrees with raw data
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, b, None, errs)
    assert errs
    assert _summary(lines, "dnl")["verdict"] == "FAIL"


def test_failed_and_absent_runs_never_pass():
    b = _bench()
    b["runs"][1] = dict(b["runs"][1], status="fail", reason="ngspice exit code 1")
    del b["runs"][2]
    errs = []
    lines = speccheck.bench_lines(SPEC, 16, b, None, errs)
    assert errs
    s = _summary(lines, "inl")
    assert s["verdict"] == "FAIL" and s["failed"] == 1 and s["not_run"] == 1


# ---- bench output parser: a missing value or an unparsable line fails, never a zero ----------

def _outfile(taps=4, drop=None, garble=None, substeps=benchrun.SUBSTEPS):
    """A tapdc result file in the Gray-order dc sweep format: rows "x out0 out1 out2 out3 i_vrefp",
    `substeps` points per address step, x from 0 to taps-1. At whole x = i the address is gray(i)
    and, for address a, channel c reads 0.1*a + 0.001*c V and the current is 1e-4*(1 + a) A
    (the points between whole positions carry the values of the position before). Row `drop`
    is left out; row `garble` gets a nan current."""
    lines = ["# header", "# columns"]
    for j in range((taps - 1) * substeps + 1):
        if j == drop:
            continue
        x = j / substeps
        a = benchrun.gray(j // substeps)
        vals = [x] + [0.1 * a + 0.001 * c for c in range(4)] + [1e-4 * (1 + a)]
        line = " ".join(f"{v:.12e}" for v in vals)
        if j == garble:
            line = line.rsplit(" ", 1)[0] + " nan"
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_parser_good_and_bad():
    vc, i_a = benchrun.parse_tapdc(_outfile(), 4)
    assert vc.shape == (4, 4) and i_a.shape == (4,)
    # values by address, not by sweep position (positions 0..3 hold addresses 0, 1, 3, 2)
    assert [benchrun.gray(i) for i in range(4)] == [0, 1, 3, 2]
    assert np.allclose(vc, [[0.1 * a + 0.001 * c for a in range(4)] for c in range(4)], rtol=0, atol=1e-15)
    assert np.allclose(i_a, [1e-4 * (1 + a) for a in range(4)], rtol=0, atol=1e-18)
    S = benchrun.SUBSTEPS
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile(drop=2), 4)          # a point between addresses missing
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile(drop=2 * S), 4)      # a whole position missing
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile(garble=1), 4)
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile(garble=S), 4)
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile().replace("e-04", "e-04 junk", 1), 4)
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc(_outfile(substeps=1), 4)      # one point per address: the old format
    with pytest.raises(benchrun.BenchError):
        benchrun.parse_tapdc("", 4)


def test_log_errors_fail():
    benchrun.check_log("Circuit: x\nNote: Starting dynamic gmin stepping\nTAPDC_DONE\n")
    with pytest.raises(benchrun.BenchError):
        benchrun.check_log("Error: no such vector out9\nTAPDC_DONE\n")
    with pytest.raises(benchrun.BenchError):
        benchrun.check_log("Circuit: x\n")


HANDOVER = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "Note: Starting true gmin stepping\n")
DATA = "op1.v(out0) = 1.0\n"


def test_log_gmin_handover_passes():
    # ngspice's op fallback from dynamic to true gmin stepping, then data: a converged op
    assert benchrun.check_log("Circuit: x\n" + HANDOVER + DATA + "TAPDC_DONE\n") == 2


def test_log_source_stepping_after_glued_failure_passes():
    # the failure message glued to a buffered stdout line (as seen in a CI log), then source
    # stepping completes: a converged op
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\n"
           "OSDI(debug) n.x4.nr1: WARNING: V(i1,c) voltage is greater than specified b"
           "Warning: True gmin stepping failed\ny vmax\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n" + DATA + "TAPDC_DONE\n")
    assert benchrun.check_log(log) == 3


@pytest.mark.parametrize("tail", [
    # true gmin fails and nothing follows: no solution
    "Warning: True gmin stepping failed\n" + DATA,
    # the chain's last method fails
    "Warning: True gmin stepping failed\nNote: Starting source stepping\n"
    "Warning: source stepping failed\n" + DATA,
    # true gmin fails, and the next op starts over: the failed op was left without a solution
    "Warning: True gmin stepping failed\n" + DATA + "Note: Starting dynamic gmin stepping\n"
    "Note: Dynamic gmin stepping completed\n" + DATA,
    # an abort line
    "doAnalyses: iteration limit reached\nop simulation(s) aborted\n",
])
def test_log_op_chain_failure_fails(tail):
    with pytest.raises(benchrun.BenchError):
        benchrun.check_log("Circuit: x\n" + HANDOVER + tail + "TAPDC_DONE\n")


def test_log_failed_method_is_not_a_bad_line_only_when_followed():
    # the same failure message, followed or not by the chain's next method
    ok = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nTAPDC_DONE\n"
    assert benchrun.check_log(ok) == 1
    with pytest.raises(benchrun.BenchError):
        benchrun.check_log("Warning: Dynamic gmin stepping failed\nTAPDC_DONE\n")
    with pytest.raises(benchrun.BenchError):
        benchrun.check_log("Warning: Dynamic gmin stepping failed\n"
                           "Note: Starting dynamic gmin stepping\nTAPDC_DONE\n")


# ---- current cross-check formula --------------------------------------------------------------

def test_expected_current_from_formula():
    d = design.build(16)
    w, l = d.sizes["RPPD_W"], d.sizes["RPPD_L"]
    for sec, rsh in (("res_typ", 260.0), ("res_bcs", 234.0), ("res_wcs", 286.0)):
        r = rsh * l / (w + 0.012) + 70.0 / w
        assert measure.expected_current_ua(d, 1.08, sec) == pytest.approx(1.08 / (15 * r) * 1e6)
    assert measure.expected_current_ua(d, 1.08, "res_typ_mismatch") == \
        measure.expected_current_ua(d, 1.08, "res_typ")
    with pytest.raises(ValueError):
        measure.rppd_ohm(1.0, 2.0, "res_xyz")


def test_expected_current_postsim_heads():
    d = design.build(16)
    r = 260.0 * 2.0 / 1.012 + 61.0
    assert measure.expected_current_ua(d, 1.08, "res_typ", postsim=True) == pytest.approx(1.08 / (15 * r) * 1e6)


def test_table_number_format_at_its_switch():
    """The table prints 4 significant digits from 1e-3 up (and 0), scientific below."""
    assert speccheck.fmt(1e-3) == "0.001"
    assert speccheck.fmt(0.99e-3) == "9.90e-04"
    assert speccheck.fmt(-1e-3) == "-0.001" and speccheck.fmt(-0.99e-3) == "-9.90e-04"
    assert speccheck.fmt(0.0) == "0" and speccheck.fmt(None) == "-"
    assert speccheck.fmt(167.3456) == "167.3"
