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
    faults = {r: t for k, r, t in u if k == "fault"}
    assert "lvs_tap_short" in faults
    # the two faults of the specification's acceptance that are not built yet stay listed
    for fid in ("recovery_tap_switch_half", "guard_ring_removed"):
        assert faults.get(fid, "").endswith(": not in place"), (fid, faults.get(fid))


def test_fault_recorded_but_not_caught_is_listed_as_such(tmp_path):
    root = tree(tmp_path)
    (root / "build" / "faults").mkdir()
    (root / "build" / "faults" / "lvs_tap_short.json").write_text(json.dumps({"id": "lvs_tap_short", "caught": False}))
    (root / "build" / "faults" / "lvs_net_open.json").write_text(json.dumps({"id": "lvs_net_open", "caught": True}))
    u, _ = unmet.collect(str(root), str(root / "build"))
    faults = {r: t for k, r, t in u if k == "fault"}
    assert faults["lvs_tap_short"].endswith("NOT CAUGHT")
    assert "lvs_net_open" not in faults
