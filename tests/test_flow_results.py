"""The flow's own sign-off result files (drc.json, drc_wrap.json, lvs.json, lvs_wrap.json,
pex.json), each read and held against a recount from the report it came from and against the
way the specification says the step runs. speccheck reads none of them (it lists them as
results no row reads); ladder.unmet and these tests do."""
import json
import os
import re

import pytest

from conftest import BUILD16, need
from ladder import design

D16 = design.build(16)


def result(name):
    return json.load(open(need(os.path.join(BUILD16, "results", name + ".json"))))


@pytest.mark.parametrize("name,top,run", [("drc", "ladder16", "drc"), ("drc_wrap", "ladder16_wrap", "drc_wrap")])
def test_drc_results_are_clean_and_agree_with_the_report(name, top, run):
    r = result(name)
    assert r["top"] == top and os.path.basename(r["gds"]) == f"{top}.gds"
    assert r["violations"] == 0 and r["by_rule"] == {} and r["exit_code"] == 0
    # the deck ran as the README and the step's docstring say: antenna in, density out
    assert "--antenna" in r["options"] and "--no_density" in r["options"]
    assert f"--topcell={top}" in r["options"]
    assert "density" in r["not_run"]
    # recount: <item> elements in the report the step read, and each section's log
    rep = need(os.path.join(BUILD16, run, f"{top}_{top}_full.lyrdb"))
    text = open(rep).read()
    assert "<items>" in text or "<items/>" in text
    assert len(re.findall(r"<item>", text)) == r["violations"]
    for sec in ("main", "sg13g2_maximal", "antenna"):
        assert os.path.isfile(os.path.join(BUILD16, run, f"{top}_{top}_{sec}.log")), sec


@pytest.mark.parametrize("name,top,run", [("lvs", "ladder16", "lvs"), ("lvs_wrap", "ladder16_wrap", "lvs_wrap")])
def test_lvs_results_match_and_agree_with_the_design(name, top, run):
    r = result(name)
    assert r["top"] == top and r["match"] is True and r["reasons"] == []
    want = {}
    for x in D16.devices:
        want[x.model] = want.get(x.model, 0) + 1
    assert r["devices"] == want == {"rppd": 17, "sg13_lv_nmos": 136, "sg13_lv_pmos": 136}
    opts = " ".join(r["options"])
    assert "--run_mode=deep" in opts and f"--topcell={top}" in opts
    assert "--implicit_nets" not in opts and "--ignore_top_ports_mismatch" not in opts
    # the compare's own verdict in the KLayout log (not run_lvs.py's summary table)
    log = open(need(os.path.join(BUILD16, run, f"{top}.log"))).read()
    assert "Congratulations! Netlists match." in log and "Netlists don't match" not in log


def test_pex_result_recomputed_from_its_values():
    r = result("pex")
    assert r["ok"] is True and r["failures"] == []
    assert r["checks"] == {"magic": True, "netlist": True, "dc_compare": True}
    assert r["devices"] == r["devices_schematic"] == {"rppd": 17, "sg13_lv_nmos": 136, "sg13_lv_pmos": 136}
    assert r["n_r"] > 0 and r["n_c"] > 0
    c = r["compare"]
    assert (c["tol_mv"], c["tol_pct"]) == (5.0, 2.0) and c["corner"] == "mos_tt/res_typ"
    # independent recount of the worst voltage and current deviations from the stored values
    dv = {v["name"]: abs(v["extracted"] - v["schematic"]) * 1e3 for v in c["values"] if v["kind"] == "V"}
    di = {v["name"]: abs(v["extracted"] - v["schematic"]) / abs(v["schematic"]) * 100
          for v in c["values"] if v["kind"] == "I" and abs(v["schematic"]) >= 1e-6}
    assert len(dv) == c["n_voltages"] == 16 and len(di) == c["n_currents"]
    wv = max(dv, key=dv.get)
    wi = max(di, key=di.get)
    # (a tie, e.g. VREFP's and VREFN's currents, may name either: compare the values)
    assert dv[c["worst_v_node"]] == pytest.approx(dv[wv], abs=1e-9)
    assert di[c["worst_i_source"]] == pytest.approx(di[wi], abs=1e-9)
    assert c["max_abs_dv_mv"] == pytest.approx(dv[wv], abs=1e-4)
    assert c["max_abs_di_pct"] == pytest.approx(di[wi], abs=1e-4)
    assert dv[wv] <= c["tol_mv"] and di[wi] <= c["tol_pct"]
    # the worst is the largest: no other node is further off
    assert all(x <= dv[wv] for x in dv.values()) and min(dv.values()) <= dv[wv]
