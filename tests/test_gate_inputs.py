"""DRC and LVS gates fail when their input is missing, empty, truncated or garbled."""
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ladder import drc, lvs, kit

C = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(C, name)


def test_lyrdb_counts():
    assert drc.count_lyrdb(case("drc_clean_lyrdb.xml")) == {}
    assert drc.count_lyrdb(case("drc_two_lyrdb.xml")) == {"M1.b": 1, "LU.a": 1}


@pytest.mark.parametrize("name", ["drc_truncated_lyrdb.xml", "drc_no_items_lyrdb.xml", "does_not_exist.xml"])
def test_lyrdb_garbled_or_missing_fails(name):
    with pytest.raises(drc.DrcError):
        drc.count_lyrdb(case(name))


def test_lyrdb_empty_fails(tmp_path):
    p = tmp_path / "e.lyrdb"
    p.write_text("")
    with pytest.raises(drc.DrcError):
        drc.count_lyrdb(str(p))


def test_drc_missing_gds_fails(tmp_path):
    # refused before the kit runs, with its own reason (not a failure further down)
    with pytest.raises(drc.DrcError, match="GDS missing or empty"):
        drc.run(str(tmp_path / "none.gds"), "ladder16", str(tmp_path / "run"))
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(drc.DrcError, match="GDS missing or empty"):
        drc.run(str(tmp_path / "empty.gds"), "ladder16", str(tmp_path / "run"))
    assert not (tmp_path / "run").exists()


def test_drc_cli_missing_gds_exits_nonzero(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ladder.drc", "--gds", str(tmp_path / "none.gds"), "--top", "x",
                        "--run-dir", str(tmp_path / "r")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2 and "FAILED TO RUN" in p.stderr


def test_drc_missing_report_section_fails(tmp_path):
    # a run folder with the full report but without the antenna section's log: undecided -> fail
    stem = "ladder16_ladder16"
    for sec in ("main", "sg13g2_maximal"):
        (tmp_path / f"{stem}_{sec}.log").write_text("completed\n")
    with pytest.raises(drc.DrcError):
        drc.check_logs(str(tmp_path), stem)


def read(name):
    return open(case(name)).read()


def test_lvs_verdict_match():
    ok, why = lvs.verdict(read("lvs_match_log.txt"), read("lvs_clean_lvsdb.txt"))
    assert ok, why


@pytest.mark.parametrize("log,db", [
    ("lvs_nomatch_log.txt", "lvs_clean_lvsdb.txt"),     # log says no
    ("lvs_match_log.txt", "lvs_error_lvsdb.txt"),       # log says yes, lvsdb holds a port error
    ("lvs_match_log.txt", "lvs_no_xref_lvsdb.txt"),     # lvsdb lacks its cross-reference section
])
def test_lvs_verdict_mismatch(log, db):
    ok, why = lvs.verdict(read(log), read(db))
    assert not ok and why


def test_lvs_verdict_empty_or_truncated():
    assert not lvs.verdict("", read("lvs_clean_lvsdb.txt"))[0]
    assert not lvs.verdict(read("lvs_match_log.txt"), "")[0]
    assert not lvs.verdict(read("lvs_match_log.txt"), read("lvs_clean_lvsdb.txt")[:20])[0]


def test_lvs_netlist_line_it_cannot_parse_fails():
    with pytest.raises(lvs.LvsError):
        lvs.count_devices("Q1 a b c npn\n")
    with pytest.raises(lvs.LvsError):
        lvs.count_devices("R1 a b c\n")          # no known model
    with pytest.raises(lvs.LvsError):
        lvs.flat_counts(".subckt top a\nX1 a blackbox\n.ends\n", "top")
    with pytest.raises(lvs.LvsError):
        lvs.flat_counts(".subckt top a\n.ends\n", "top")   # empty: black box
    # a subcircuit that calls itself: refused by name, not a RecursionError traceback
    with pytest.raises(lvs.LvsError, match="recursion"):
        lvs.flat_counts(".subckt top a\nR1 a b VSS rppd w=1u l=2u\nX1 a top\n.ends\n", "top")


def test_lvs_missing_inputs_fail(tmp_path):
    with pytest.raises(lvs.LvsError):
        lvs.run(str(tmp_path / "none.gds"), case("ladder16_reference.spice"), "ladder16", str(tmp_path / "r"))


def test_tool_missing_from_path_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(kit.KitError):
        kit.tool("klayout")
    p = subprocess.run(["bash", os.path.join(ROOT, "signoff", "check_tools.sh")], capture_output=True, text=True,
                       env=dict(os.environ, PATH="/usr/bin:/bin"))
    assert p.returncode != 0 and "missing tool" in p.stderr
