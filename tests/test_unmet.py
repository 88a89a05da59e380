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
    for fid in ("recovery_tap_switch_half", "guard_ring_removed"):
        assert faults.get(fid, "").endswith(": not run (no result)"), (fid, faults.get(fid))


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
