"""The sign-off verdict lines (ladder/verdict.py): a size is signed off only when every term
holds; each term failing alone, each result missing alone and a garbled result are caught."""
import json
import os
import subprocess
import sys

import pytest

from conftest import ROOT
from ladder import verdict as V

SPEC = os.path.join(ROOT, "spec", "ladder.yaml")


def good(build, taps=16, arch="binary", binding=False):
    d = build / f"ladder{taps}"
    r = d / "results"
    r.mkdir(parents=True)
    (d / "design.json").write_text(json.dumps({"arch": arch}))
    for n in ("drc", "drc_wrap"):
        (r / f"{n}.json").write_text(json.dumps({"violations": 0, "by_rule": {}}))
    for n in ("lvs", "lvs_wrap"):
        (r / f"{n}.json").write_text(json.dumps({"match": True}))
    (r / "lef_check.json").write_text(json.dumps({"ok": True, "pins": {"ok": True}, "reasons": []}))
    (r / "pex.json").write_text(json.dumps({"ok": True}))
    for n in V.BENCH_FILES:
        (r / f"{n}.json").write_text(json.dumps({"ok": True, "runs": [{"status": "ok"}, {"status": "ok"}]}))
    (r / "accuracy.json").write_text(json.dumps({"ok": True, "pairs": [{"ok": True}] * 3}))
    cls = "binding" if binding else "stretch"
    (r / "speccheck.json").write_text(json.dumps({"ok": True, "rows": [
        {"row": "dnl", "cls": cls, "verdict": "PASS"}, {"row": "inl", "cls": cls, "verdict": "PASS"}]}))
    return r


def one(build, taps=16):
    ls = V.lines(str(build), V.binding_taps(SPEC))
    assert len(ls) == 1
    return ls[0]


def test_all_terms_hold_signed_off(tmp_path):
    good(tmp_path)
    ok, line = one(tmp_path)
    assert ok and line.startswith("ladder16 (binary) signed off: DRC 0 + 0 (wrapper), LVS match (ladder, wrapper), "
                                  "LEF covers the drawn metal, pins on their ports, extraction ok, 6/6 bench runs ok, accuracy against the reference decks ok "
                                  "(3 pairs), stretch rows: 2 PASS")


@pytest.mark.parametrize("name,body,why", [
    ("drc", {"violations": 1, "by_rule": {"M1.b": 1}}, "DRC 1 + 0 (wrapper)"),
    ("drc_wrap", {"violations": 2, "by_rule": {"M1.b": 2}}, "DRC 0 + 2 (wrapper)"),
    ("lvs", {"match": False}, "LVS ladder MISMATCH, wrapper match"),
    ("lvs_wrap", {"match": False}, "LVS ladder match, wrapper MISMATCH"),
    ("lef_check", {"ok": False, "reasons": ["Metal2: not covered"]}, "LEF check FAILED"),
    ("lef_check", {"ok": True, "reasons": []}, "LEF check FAILED (no pins term passed)"),
    ("pex", {"ok": False}, "extraction FAILED"),
    ("bench", {"ok": False, "runs": [{"status": "ok"}, {"status": "fail"}]}, "5/6 bench runs ok"),
    ("kickback", {"ok": False, "runs": [{"status": "not run"}, {"status": "ok"}]}, "kickback: not ok"),
    ("c2c", {"ok": False, "runs": []}, "4/4 bench runs ok"),
    ("accuracy", {"ok": False, "pairs": [{"ok": False}]}, "accuracy against the reference decks FAILED (1 pairs)"),
    ("speccheck", {"ok": False, "rows": []}, "speccheck: not ok"),
])
def test_each_term_failing_alone(tmp_path, name, body, why):
    r = good(tmp_path)
    (r / f"{name}.json").write_text(json.dumps(body))
    ok, line = one(tmp_path)
    assert not ok and "NOT signed off" in line and why in line, line


@pytest.mark.parametrize("name", ["drc", "drc_wrap", "lvs", "lvs_wrap", "lef_check", "pex", "bench", "kickback",
                                  "c2c", "accuracy", "speccheck"])
def test_each_result_missing_alone(tmp_path, name):
    r = good(tmp_path)
    (r / f"{name}.json").unlink()
    ok, line = one(tmp_path)
    assert not ok and "NOT signed off" in line


@pytest.mark.parametrize("name,text", [("drc", "{not json"), ("lvs", json.dumps({"match": "yes"})),
                                       ("pex", json.dumps([1])), ("lef_check", json.dumps({"ok": "yes"})),
                                       ("bench", json.dumps({"runs": [{}]})),
                                       ("speccheck", json.dumps({"ok": True, "rows": [{"row": "dnl"}]})),
                                       ("drc_wrap", json.dumps({"violations": True}))])
def test_garbled_result_is_an_input_error(tmp_path, name, text):
    r = good(tmp_path)
    (r / f"{name}.json").write_text(text)
    with pytest.raises(V.VerdictError, match="garbled"):
        V.lines(str(tmp_path), 256)
    p = subprocess.run([sys.executable, "-m", "ladder.verdict", "--build", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2 and "VERDICT CANNOT BE COMPUTED" in p.stderr


def test_binding_size_needs_its_binding_rows_passing(tmp_path):
    r = good(tmp_path, taps=256, binding=True)
    ok, _ = one(tmp_path)
    assert ok
    sc = json.loads((r / "speccheck.json").read_text())
    sc["rows"][1]["verdict"] = "FAIL"              # one binding row of two fails, the other passes
    (r / "speccheck.json").write_text(json.dumps(sc))
    ok, line = one(tmp_path)
    assert not ok and "binding rows: 1 FAIL, 1 PASS" in line
    sc["rows"][1]["verdict"] = "PASS"
    sc["rows"][0]["verdict"] = "NOT RUN"           # the other order
    (r / "speccheck.json").write_text(json.dumps(sc))
    ok, line = one(tmp_path)
    assert not ok and "binding rows: 1 NOT RUN, 1 PASS" in line


def test_binding_size_with_stretch_rows_only_is_not_signed_off(tmp_path):
    good(tmp_path, taps=256, binding=False)
    ok, line = one(tmp_path)
    assert not ok and "no binding row judged" in line


def test_tree2_layout_only_is_not_signed_off(tmp_path):
    r = tmp_path / "tree2" / "ladder16" / "results"
    r.mkdir(parents=True)
    (r / "signoff.json").write_text(json.dumps({"ok": True, "drc_items": 0, "area_mm2": 0.0109, "reasons": []}))
    ok, line = one(tmp_path)
    assert not ok and "layout signed off" in line and "benches not run" in line and "not extracted" in line
    (r / "pex.json").write_text(json.dumps({"ok": False}))
    ok, line = one(tmp_path)
    assert not ok and "extraction FAILED" in line
    (r / "signoff.json").write_text(json.dumps({"ok": False, "drc_items": 3, "reasons": ["drc: 3 item(s)"]}))
    ok, line = one(tmp_path)
    assert not ok and "layout NOT signed off (DRC 3)" in line and "drc: 3 item(s)" in line


def test_binding_taps_read_from_the_specification(tmp_path):
    assert V.binding_taps(SPEC) == 256
    bad = tmp_path / "s.yaml"
    bad.write_text("binding: {}\n")
    with pytest.raises(V.VerdictError):
        V.binding_taps(str(bad))


def test_cli_prints_one_line_per_size(tmp_path):
    good(tmp_path)
    good(tmp_path, taps=64)
    p = subprocess.run([sys.executable, "-m", "ladder.verdict", "--build", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0
    ls = p.stdout.splitlines()
    assert ls[0] == "== Sign-off verdicts ==" and len(ls) == 3
    assert ls[1].startswith("  ladder16 (binary) signed off") and ls[2].startswith("  ladder64 (binary) signed off")
