"""The flow's kickback and c2c results at 16 taps (build/ladder16/results/{kickback,c2c}.json),
held against their run folders, the specification and the other bench.

* every run of the specification's matrix is there and ran (the benches end at 16 taps);
* each run's events are the specification's short list at 16 taps;
* the DC op of the kickback deck agrees with the tap DC sweep (tapdc, a different deck and
  analysis) at the same corner, supply and netlist: string taps (the ends read at a channel's
  OUTc) against OUTc at each address (no DC current flows through the trees) and the ladder
  current;
* the c2c samples re-read from the waveform file equal the stored ones, and equal ngspice's
  own `meas` (the second reader) within its tolerance;
* the reduced model's ratios lie inside the tolerance for every kickback event and every c2c
  address (the cross-checks ran).
"""
import json
import os

import numpy as np
import pytest
import yaml

from conftest import BUILD16, ROOT, need
from ladder import benchrun, kickback, measure, pathcheck, speccheck

SPEC = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))


def result(name):
    return json.load(open(need(os.path.join(BUILD16, "results", name + ".json"))))


def by_key(res):
    return {(speccheck.netlist_label(r), r["corner"], r["supply_v"]): r for r in res["runs"]}


@pytest.mark.parametrize("bench", ["kickback", "c2c"])
def test_every_run_of_the_matrix_ran(bench):
    res = result(bench)
    assert res["ok"] is True and res["failed"] == [] and res["not_run"] == []
    assert res["partial"] is False and res["events"] == "short"
    assert sorted(by_key(res), key=str) == sorted(speccheck.expected_runs(SPEC), key=str)
    assert all(r["status"] == "ok" for r in res["runs"])
    assert res["checks"]["mc_seeds_differ"]["pass"] is True


@pytest.mark.parametrize("bench", ["kickback", "c2c"])
def test_events_are_the_specifications_short_list(bench):
    want = kickback.events(SPEC, bench, "short", 16)
    for r in result(bench)["runs"]:
        got = [{k: e[k] for k in ("e", "ch", "tap", "pre")} for e in r["events"]]
        assert got == [{k: e[k] for k in ("e", "ch", "tap", "pre")} for e in want], r["name"]
        for e, w in zip(r["events"], want):
            assert e["t"] == pytest.approx(w["t"], abs=1e-15)
            assert e["t_phase_end"] - e["t"] == pytest.approx(2 / 85e6, rel=1e-9)


@pytest.mark.parametrize("bench", ["kickback", "c2c"])
def test_dc_op_agrees_with_the_tap_dc_sweep(bench):
    dc = by_key(result("bench"))
    n = 0
    for key, r in by_key(result(bench)).items():
        t = dc[key]
        op = np.array(r["dc_taps_v"])
        vn, vp = benchrun.reference(SPEC, r["supply_v"])      # the spec's span at the run's supply
        assert (r["vrefn_v"], r["vrefp_v"]) == (vn, vp)
        assert r["dc_ports_v"][0] == pytest.approx(vn, abs=1e-9)
        assert r["dc_ports_v"][1] == pytest.approx(vp, abs=1e-9)
        assert np.all(np.diff(op) > 0)
        # both ends are read at a channel's OUTc (the short lists start a channel on each end)
        assert sorted(r["dc_ends_from"]) == ["0", "15"] and all(
            v.startswith("op V(OUT") for v in r["dc_ends_from"].values())
        for c in range(4):     # the sweep reads tap k at OUTc with the address set to k
            sweep = np.array(t["taps_v"][f"OUT{c}"])
            assert np.max(np.abs(sweep - op)) < 20e-6, (r["name"], c)
        i_dc = max(t["i_vrefp_a"])
        assert r["i_vrefp_a"] == pytest.approx(i_dc, rel=1e-4), r["name"]
        n += 1
    assert n == len(speccheck.expected_runs(SPEC))


def test_c2c_samples_reread_from_the_waveform():
    for r in result("c2c")["runs"]:
        folder = os.path.join(BUILD16, r["folder"])
        t, cs, _o, _taps = kickback.parse_wave(open(need(os.path.join(folder, kickback.WAVEFILE))).read(), 16)
        for e in r["events"]:
            v = float(np.interp(e["t_phase_end"], t, cs[e["ch"]]))
            assert v == pytest.approx(r["phase_end_v"][str(e["e"])], abs=1e-12)
            sr = r["second_reader"]["values"][f"ph_e{e['e']}"]
            assert abs(sr["ngspice_meas_v"] - v) <= benchrun.SECOND_READER_TOL_V
        xc = r["cross_check"]
        assert xc["ok"] is True and len(xc["groups"]) == len(measure.c2c_groups(r["events"]))
        # the gate is the group that sets the figure (the short list has one group: N/2)
        assert xc["figure_tap"] == max(r["c2c_groups"], key=lambda g: g["spread_lsb"])["tap"] == 8
        for g in xc["groups"]:
            assert "both_below_half_limit" not in g
            assert g["ok"] is (g["ratio"] is not None
                               and pathcheck.RATIO_TOL[0] <= g["ratio"] <= pathcheck.RATIO_TOL[1])
        fig = next(g for g in xc["groups"] if g["tap"] == xc["figure_tap"])
        assert fig["ok"] is True and pathcheck.RATIO_TOL[0] <= fig["ratio"] <= pathcheck.RATIO_TOL[1]
        # the figure from the samples, again
        again = speccheck.check_c2c_run(r, 16)["c2c_lsb"]
        assert again == pytest.approx(r["figures"]["c2c_lsb"], rel=1e-12)


def test_kickback_cross_check_ran_on_every_event():
    for r in result("kickback")["runs"]:
        xc = r["cross_check"]
        assert xc["ok"] is True and xc["figure_covered"] is True
        assert len(xc["events"]) == len(r["events"])
        for x in xc["events"]:
            assert x["ratio"] is not None
            assert pathcheck.RATIO_TOL[0] <= x["ratio"] <= pathcheck.RATIO_TOL[1], (r["name"], x)
        # the reduced model's deck names the events' taps
        deck = open(need(os.path.join(BUILD16, r["folder"], "switch_path.spice"))).read()
        for e in r["events"]:
            assert f"* event {e['e']}: channel {e['ch']}, tap {e['tap']}," in deck
        assert speccheck.check_kickback_run(r, 16)["recovery_ns"] == pytest.approx(r["figures"]["recovery_ns"])
