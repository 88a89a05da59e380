"""The unmet list: computed from results, a met row that is missed again fails, worst picks."""
import json
import os
import shutil

import pytest
import yaml

from conftest import ROOT
from ladder import unmet


def tree(tmp_path, met=None):
    """A copy of spec/ plus an empty build/ to plant results in."""
    root = tmp_path / "r"
    shutil.copytree(os.path.join(ROOT, "spec"), root / "spec")
    (root / "build").mkdir()
    if met is not None:
        (root / "spec" / "met.yaml").write_text(yaml.safe_dump({"met": met}))
    return root


def speccheck(root, entries, taps=256):
    d = root / "build" / f"ladder{taps}" / "results"
    d.mkdir(parents=True, exist_ok=True)
    (d / "speccheck.json").write_text(json.dumps({"ok": True, "entries": entries}))


def entry(row, value, verdict, corner="tt", netlist="schematic", supply=1.08, taps=256):
    return dict(row=row, value=value, verdict=verdict, corner=corner, netlist=netlist, supply=supply, taps=taps)


def test_nothing_built_lists_all_six_binding_rows(tmp_path):
    root = tree(tmp_path)
    u, reg = unmet.collect(str(root), str(root / "build"))
    rows = [r for k, r, _ in u if k == "binding row"]
    assert rows == ["dnl", "inl", "recovery", "c2c", "current", "area"]
    assert reg == []


def test_a_row_met_everywhere_leaves_the_list(tmp_path):
    root = tree(tmp_path)
    speccheck(root, [entry("dnl", 0.01, "PASS", c) for c in ("tt", "ss", "ff")])
    u, reg = unmet.collect(str(root), str(root / "build"))
    rows = [r for k, r, _ in u if k == "binding row"]
    assert "dnl" not in rows
    # the other five binding rows stay, each with its reason: not measured in that speccheck
    assert rows == ["inl", "recovery", "c2c", "current", "area"]
    assert all(t.endswith(": not measured") for k, r, t in u if k == "binding row")
    # and the parts not built are still listed
    assert {"size256", "kickback", "lvs_tap_short"} <= {r for _, r, _ in u}
    assert reg == []


@pytest.mark.parametrize("bad", ["tt", "ss", "ff"])
def test_one_corner_failing_keeps_the_row_unmet(tmp_path, bad):
    root = tree(tmp_path)
    speccheck(root, [entry("dnl", 0.3 if c == bad else 0.01, "FAIL" if c == bad else "PASS", c) for c in ("tt", "ss", "ff")])
    u, _ = unmet.collect(str(root), str(root / "build"))
    txt = [t for k, r, t in u if r == "dnl"]
    assert txt and f"({bad}," in txt[0]          # the worst figure is the failing corner's


def test_met_row_missed_again_is_a_regression(tmp_path):
    root = tree(tmp_path, met={"dnl": "make TAPS=256, seed 20261217"})
    speccheck(root, [entry("dnl", 0.3, "FAIL")])
    _, reg = unmet.collect(str(root), str(root / "build"))
    assert reg and "dnl" in reg[0]
    root2 = tree(tmp_path / "b", met={"dnl": "x"})
    _, reg2 = unmet.collect(str(root2), str(root2 / "build"))      # not built at all: also missed
    assert reg2


def test_worst_entry_both_orders_and_senses():
    a, b = {"value": 0.1}, {"value": 0.3}
    assert unmet.worst_entry([a, b], "max") is b and unmet.worst_entry([b, a], "max") is b
    assert unmet.worst_entry([a, b], "min") is a and unmet.worst_entry([b, a], "min") is a


def test_garbled_spec_fails(tmp_path):
    root = tree(tmp_path)
    (root / "spec" / "manifest.yaml").write_text("- just a list\n")
    with pytest.raises(unmet.UnmetError, match="garbled: .*manifest.yaml"):
        unmet.collect(str(root), str(root / "build"))
    root2 = tree(tmp_path / "b")
    (root2 / "spec" / "ladder.yaml").write_text("just a string\n")
    with pytest.raises(unmet.UnmetError, match="garbled: .*ladder.yaml"):
        unmet.collect(str(root2), str(root2 / "build"))


def test_fault_not_in_place_is_listed(tmp_path):
    root = tree(tmp_path)
    u, _ = unmet.collect(str(root), str(root / "build"))
    faults = {r: t for k, r, t in u if k == "fault not run"}
    assert "lvs_tap_short" in faults
    assert not [r for k, r, t in u if k == "fault"]      # none ran, so none is "not caught"
    # faults of the manifest with no record in the tree's build (a fresh tree: none ran) stay listed
    for fid in ("recovery_tap_switch_half", "guard_ring_removed", "lef_obs_first_metal_only",
                "lef_vref_pins_swapped", "lef_sel_bits_swapped", "lef_out_pins_swapped"):
        assert faults.get(fid, "").endswith(": not run (no result)"), (fid, faults.get(fid))


@pytest.mark.parametrize("fid", ["lef_vref_pins_swapped", "lef_sel_bits_swapped", "lef_out_pins_swapped"])
def test_a_lef_pins_fault_leaves_the_list_only_when_recorded_caught(tmp_path, fid):
    # the LEF pins traded (tests/test_lefcheck.py records each): no record keeps it listed as not run,
    # a record of a miss lists it as not caught, a record of a catch takes it off
    root = tree(tmp_path)
    listed = lambda: {r: (k, t) for k, r, t in unmet.collect(str(root), str(root / "build"))[0]}.get(fid)
    assert listed()[0] == "fault not run" and listed()[1].endswith("not run (no result)")
    (root / "build" / "faults").mkdir()
    rec = root / "build" / "faults" / f"{fid}.json"
    rec.write_text(json.dumps({"id": fid, "caught": False}))
    assert listed()[0] == "fault" and listed()[1].endswith("NOT CAUGHT")
    rec.write_text(json.dumps({"id": fid, "caught": "yes"}))           # not plainly true: not caught
    assert listed()[0] == "fault"
    rec.write_text(json.dumps({"id": fid, "caught": True}))
    assert listed() is None


def test_fault_recorded_but_not_caught_is_listed_as_such(tmp_path):
    root = tree(tmp_path)
    (root / "build" / "faults").mkdir()
    (root / "build" / "faults" / "lvs_tap_short.json").write_text(json.dumps({"id": "lvs_tap_short", "caught": False}))
    (root / "build" / "faults" / "lvs_net_open.json").write_text(json.dumps({"id": "lvs_net_open", "caught": True}))
    u, _ = unmet.collect(str(root), str(root / "build"))
    faults = {r: t for k, r, t in u if k == "fault"}
    assert faults["lvs_tap_short"].endswith("NOT CAUGHT")
    assert "lvs_net_open" not in faults
    assert "lvs_tap_short" not in {r for k, r, _ in u if k == "fault not run"}
    assert "lvs_net_open" not in {r for k, r, _ in u if k in ("fault", "fault not run")}


# ---- the committed record of the binding size (reports/ladder256_rows.json) -------------------

def record(root, entries, taps=256, made_by="make TAPS=256 ... (test)", over=None):
    """Write reports/ladder<taps>_rows.json; `over` replaces fields inside it (the file name
    stays the one of `taps`)."""
    d = root / "reports"
    d.mkdir(exist_ok=True)
    rec = dict(taps=taps, made_by=made_by, entries=entries)
    rec.update(over or {})
    (d / f"ladder{taps}_rows.json").write_text(json.dumps(rec))


def test_record_gives_the_figures_and_is_never_met(tmp_path):
    root = tree(tmp_path)
    # every row passes in the record: still listed (a record is not a run of this commit)
    record(root, [entry(r, 0.01, "PASS") for r in ("dnl", "inl", "recovery", "c2c", "current", "area")])
    u, reg = unmet.collect(str(root), str(root / "build"))
    rows = {r: t for k, r, t in u if k == "binding row"}
    assert list(rows) == ["dnl", "inl", "recovery", "c2c", "current", "area"]
    assert all("worst 0.01 (tt, schematic)" in t and "[recorded in reports/ladder256_rows.json, not run here]" in t
               for t in rows.values())
    assert reg == []
    note = unmet.record_note(yaml.safe_load(open(root / "spec" / "ladder.yaml")), str(root / "build"), str(root))
    assert note == "reports/ladder256_rows.json: make TAPS=256 ... (test)"


def test_record_counts_fail_and_not_run_apart(tmp_path):
    root = tree(tmp_path)
    record(root, [entry("c2c", 109.1, "FAIL", "ss"), entry("c2c", 62.5, "FAIL", "ff"),
                  dict(row="c2c", verdict="NOT RUN", corner="tt", netlist="extracted", supply=1.08, taps=256)])
    u, _ = unmet.collect(str(root), str(root / "build"))
    t = [t for k, r, t in u if r == "c2c"][0]
    assert "worst 109.1 (ss, schematic)" in t and "of 3 lines 2 fail, 1 not run" in t


def test_recovery_not_back_is_printed_with_its_bound(tmp_path):
    root = tree(tmp_path)
    e = entry("recovery", 11.7647, "FAIL")
    e.update(recovered=False, note="> window (11.76 ns): 131 LSB left (event 3, out)")
    record(root, [e])
    u, _ = unmet.collect(str(root), str(root / "build"))
    t = [t for k, r, t in u if r == "recovery"][0]
    assert "worst > 11.7647 (tt, schematic; > window (11.76 ns): 131 LSB left" in t


def test_a_build_of_the_size_takes_the_place_of_the_record(tmp_path):
    root = tree(tmp_path)
    record(root, [entry("dnl", 0.3, "FAIL")])
    speccheck(root, [entry("dnl", 0.01, "PASS")])
    u, _ = unmet.collect(str(root), str(root / "build"))
    assert "dnl" not in [r for k, r, _ in u if k == "binding row"]
    assert unmet.record_note(yaml.safe_load(open(root / "spec" / "ladder.yaml")), str(root / "build"), str(root)) is None


@pytest.mark.parametrize("over", [dict(taps=64), dict(made_by=""), dict(made_by=None), dict(entries="x")])
def test_garbled_record_fails(tmp_path, over):
    root = tree(tmp_path)
    record(root, [entry("dnl", 0.01, "PASS")], over=over)
    with pytest.raises(unmet.UnmetError, match="garbled"):
        unmet.collect(str(root), str(root / "build"))


def test_truncated_record_fails(tmp_path):
    root = tree(tmp_path)
    record(root, [entry("dnl", 0.01, "PASS")])
    p = root / "reports" / "ladder256_rows.json"
    p.write_text(p.read_text()[:20])
    with pytest.raises(unmet.UnmetError, match="garbled"):
        unmet.collect(str(root), str(root / "build"))


def test_the_committed_record_holds_the_binding_rows():
    """reports/ladder256_rows.json (the 256-tap figures of the chosen design) is readable, names the
    command that made it and holds an entry for every binding row at the binding supply."""
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
    rec, path = unmet.load_record(ROOT, 256)
    assert rec is not None, path
    assert "ladder.benchrun" in rec["made_by"] and "--bench tapdc,kickback,c2c" in rec["made_by"]
    rows = {e["row"] for e in rec["entries"] if e["supply"] == spec["binding"]["supply_v"]}
    assert rows == set(spec["binding"]["rows"])


def test_speccheck_record_needs_the_command_that_made_it(tmp_path):
    from ladder import speccheck
    with pytest.raises(SystemExit) as e:
        speccheck.main(["--out", str(tmp_path / "ladder16"), "--record", str(tmp_path / "r.json")])
    assert e.value.code == 2
    with pytest.raises(SystemExit) as e:
        speccheck.main(["--out", str(tmp_path / "ladder16"), "--record", str(tmp_path / "r.json"),
                        "--made-by", "  "])
    assert e.value.code == 2
    assert not (tmp_path / "r.json").exists()


# ---- only this build marks a part built; the CI Monte Carlo; reference netlists (issue 23) ------

def manifest(root):
    return yaml.safe_load((root / "spec" / "manifest.yaml").read_text())


def set_manifest(root, man):
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))


def by_id(u):
    return {r: (k, t) for k, r, t in u}


def test_spec_ci_monte_carlo_is_the_specifications_40_samples():
    """The specification: "CI runs 40 samples; a make target runs 500" (a count never revised)."""
    spec = yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))
    assert spec["monte_carlo"]["ci"]["samples"] == 40
    assert spec["monte_carlo"]["planned"] == [500]
    assert spec["monte_carlo"]["ci"]["corner"] == "tt" and spec["monte_carlo"]["ci"]["supply_v"] == 1.08


@pytest.mark.parametrize("path", ["reports/tree2_256_mc40.json", "reports/x.json", "./reports/x.json",
                                  "tests/cases/x.json", "x.json"])
def test_a_result_outside_build_is_refused(tmp_path, path):
    root = tree(tmp_path)
    man = manifest(root)
    man["benches"].append({"id": "x", "what": "x", "check": "result", "path": path})
    set_manifest(root, man)
    with pytest.raises(unmet.UnmetError, match="under build/"):
        unmet.collect(str(root), str(root / "build"))


def test_committed_records_never_mark_a_ci_part_built(tmp_path):
    """reports/tree2_256_mc40.json and reports/tapdc256.json (made outside CI, ok: true) are
    there: the CI Monte Carlo and the 256-tap tap DC bench stay on the list, with the record
    named beside them."""
    root = tree(tmp_path)
    shutil.copytree(os.path.join(ROOT, "reports"), root / "reports")
    u, _ = unmet.collect(str(root), str(root / "build"))
    got = by_id(u)
    for rid, rec in (("mc40_ci", "reports/tree2_256_mc40.json"), ("tapdc256_tree2", "reports/tapdc256.json")):
        assert got[rid][0] == "bench", got.get(rid)
        assert f"[recorded in {rec} by make tree2-256" in got[rid][1] and "never counted]" in got[rid][1]
    assert "monte carlo" in got["mc40_ci"][1].lower() and "40 samples" in got["mc40_ci"][1]
    # every manifest result lies under build/
    for sec in ("sizes", "benches", "views", "cells"):
        for it in manifest(root).get(sec) or []:
            if it["check"] == "result":
                assert it["path"].startswith("build/"), it


def test_a_result_of_this_build_marks_the_part_built(tmp_path):
    root = tree(tmp_path)
    d = root / "build" / "tree2_bench" / "ladder256" / "results"
    d.mkdir(parents=True)
    (d / "bench.json").write_text(json.dumps({"ok": True}))
    assert "tapdc256_tree2" not in by_id(unmet.collect(str(root), str(root / "build"))[0])
    (d / "bench.json").write_text(json.dumps({"ok": False}))
    assert "tapdc256_tree2" in by_id(unmet.collect(str(root), str(root / "build"))[0])


def ci_samples(root, n=None, taps=256, drop=None, over=None):
    """bench/kickback/c2c results at `taps` holding the spec's CI Monte Carlo samples (all ok);
    drop = (file, sample) leaves one out; over = (file, sample, {field: value}) changes one."""
    spec = yaml.safe_load((root / "spec" / "ladder.yaml").read_text())
    mc = spec["monte_carlo"]["ci"]
    n = mc["samples"] if n is None else n
    d = root / "build" / f"ladder{taps}" / "results"
    d.mkdir(parents=True, exist_ok=True)
    for name in unmet.SAMPLE_FILES:
        runs = [dict(netlist="schematic", corner="tt", supply_v=1.08, status="ok", sample=None, seed=None)]
        for i in range(n):
            if drop == (name, i):
                continue
            r = dict(netlist="sample", corner=mc["corner"], supply_v=mc["supply_v"], status="ok",
                     sample=i, seed=mc["seed"] + i)
            if over and over[:2] == (name, i):
                r.update(over[2])
            runs.append(r)
        (d / f"{name}.json").write_text(json.dumps({"taps": taps, "runs": runs}))


def test_ci_monte_carlo_every_sample_run_marks_it_built(tmp_path):
    root = tree(tmp_path)
    ci_samples(root)
    assert "mc40_ci" not in by_id(unmet.collect(str(root), str(root / "build"))[0])


@pytest.mark.parametrize("name", ["bench", "kickback", "c2c"])
@pytest.mark.parametrize("i", [0, 39])
def test_ci_monte_carlo_one_sample_missing_in_one_bench_keeps_it_listed(tmp_path, name, i):
    root = tree(tmp_path)
    ci_samples(root, drop=(name, i))
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert got["mc40_ci"][0] == "bench" and f"{name}: 1 of 40 samples not run or not ok" in got["mc40_ci"][1]


@pytest.mark.parametrize("change", [{"status": "fail"}, {"status": "not run"}, {"seed": 1},
                                    {"corner": "ss"}, {"supply_v": 1.32}])
def test_ci_monte_carlo_one_sample_not_ok_or_off_the_set_keeps_it_listed(tmp_path, change):
    root = tree(tmp_path)
    ci_samples(root, over=("kickback", 7, change))
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert "kickback: 1 of 40 samples not run or not ok" in got["mc40_ci"][1]


def test_ci_monte_carlo_four_samples_are_not_the_forty(tmp_path):
    root = tree(tmp_path)
    ci_samples(root, n=4)
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert "36 of 40 samples not run" in got["mc40_ci"][1]
    # at another size the samples do not count for the binding size
    root2 = tree(tmp_path / "b")
    ci_samples(root2, taps=16)
    assert "mc40_ci" in by_id(unmet.collect(str(root2), str(root2 / "build"))[0])


@pytest.mark.parametrize("bad", ["nothing", "x", 0])
def test_ci_monte_carlo_without_a_sample_count_fails(tmp_path, bad):
    root = tree(tmp_path)
    spec = yaml.safe_load((root / "spec" / "ladder.yaml").read_text())
    if bad == "nothing":
        del spec["monte_carlo"]["ci"]
    else:
        spec["monte_carlo"]["ci"]["samples"] = bad
    (root / "spec" / "ladder.yaml").write_text(yaml.safe_dump(spec))
    with pytest.raises(unmet.UnmetError, match="monte_carlo.ci"):
        unmet.collect(str(root), str(root / "build"))


def test_reference_netlists_listed_until_written_and_compared(tmp_path):
    root = tree(tmp_path)
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert got["refnet64"][0] == "view" and "no tests/cases/ladder64_reference.spice" in got["refnet64"][1]
    assert "refnet16_tree2" in got
    (root / "tests" / "cases").mkdir(parents=True)
    (root / "tests" / "cases" / "ladder64_reference.spice").write_text("* reference\n")
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert "no test under tests/ compares" in got["refnet64"][1]
    (root / "tests" / "test_ref.py").write_text("REF = 'ladder64_reference.spice'\n")
    got = by_id(unmet.collect(str(root), str(root / "build"))[0])
    assert "refnet64" not in got and "refnet16_tree2" in got


def test_the_16_tap_binary_reference_is_compared_by_a_test():
    """The one reference that exists (tests/cases/ladder16_reference.spice) is read by a test."""
    assert unmet.reference_ok(ROOT, "tests/cases/ladder16_reference.spice") == (True, "")
    assert unmet.reference_ok(ROOT, "tests/cases/ladder64_reference.spice")[0] is False


def test_case_c_unmet_check_passes_here_and_fails_on_four_samples(tmp_path):
    """Case c-unmet (../shared/cases): its check.sh on this tree's spec and unmet list passes;
    on a copy whose spec holds 4 CI samples, or whose manifest counts the committed Monte Carlo
    record as built, it exits 1."""
    import subprocess
    from conftest import shared_case
    script = shared_case("c-unmet", "check.sh")
    root = tmp_path / "r"
    for part in ("spec", "ladder", "reports", "tests", "datasheet"):
        shutil.copytree(os.path.join(ROOT, part), root / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / ".venv" / "bin").mkdir(parents=True)
    import sys
    (root / ".venv" / "bin" / "python").symlink_to(sys.executable)
    run = lambda: subprocess.run(["bash", script], cwd=root, capture_output=True, text=True, timeout=120)
    r = run()
    assert r.returncode == 0, r.stdout + r.stderr
    spec = (root / "spec" / "ladder.yaml").read_text()
    (root / "spec" / "ladder.yaml").write_text(spec.replace("samples: 40,", "samples: 4,", 1))
    r = run()
    assert r.returncode == 1 and "monte_carlo.ci.samples is 4" in r.stdout, r.stdout + r.stderr
    (root / "spec" / "ladder.yaml").write_text(spec)
    man = yaml.safe_load((root / "spec" / "manifest.yaml").read_text())
    man["benches"] = [dict(it, check="samples", taps=16) if it["id"] == "mc40_ci" else it for it in man["benches"]]
    (root / "spec" / "manifest.yaml").write_text(yaml.safe_dump(man))
    d = root / "build" / "ladder16" / "results"
    tree_spec = yaml.safe_load(spec)
    mc = tree_spec["monte_carlo"]["ci"]
    d.mkdir(parents=True)
    for name in unmet.SAMPLE_FILES:      # the 40 samples at 16 taps: the item leaves the list
        runs = [dict(netlist="sample", corner="tt", supply_v=1.08, status="ok", sample=i, seed=mc["seed"] + i)
                for i in range(mc["samples"])]
        (d / f"{name}.json").write_text(json.dumps({"runs": runs}))
    r = run()
    assert r.returncode == 1 and "no unmet item names the CI Monte Carlo" in r.stdout, r.stdout + r.stderr
