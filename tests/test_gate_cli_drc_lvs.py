"""The DRC and LVS gates run as their command line (`python -m ladder.drc`, `python -m ladder.lvs`)
against a fake kit, so that a mutated check cannot slip through: on the passing input and on
each failing one, the exit code AND the message AND the --json result are asserted.

The fake kit is a tree <tmp>/pdk/ihp-sg13g2/libs.tech/klayout/tech/{drc,lvs}/run_{drc,lvs}.py
holding copies of tests/cases/fakekit_run_{drc,lvs}.py (test stand-ins, never used by the
product): they run no KLayout, they write into --run_dir the files a case names (texts taken from
tests/cases/, cut from the real kit's outputs), print its stdout and exit with its code.
Every run folder is first filled with a good earlier run's outputs and every --json with a good
earlier result: a gate that read a stale file instead of this run's would pass a failing case.
"""
import json
import os
import shutil
import signal
import subprocess
import sys

import pytest

from conftest import ROOT
from ladder import kit, lvs, unmet

C = os.path.join(ROOT, "tests", "cases")
TOP = "ladder4"


def text(name):
    with open(os.path.join(C, name), encoding="utf-8") as fh:
        return fh.read()


@pytest.fixture
def pdk(tmp_path):
    """A kit tree whose run_drc.py / run_lvs.py are the fake decks."""
    root = tmp_path / "pdk"
    tech = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    for sub in ("drc", "lvs"):
        (tech / sub).mkdir(parents=True)
        shutil.copy(os.path.join(C, f"fakekit_run_{sub}.py"), tech / sub / f"run_{sub}.py")
    return root


class Raw(str):
    """A file body given in the test itself rather than by a case file's name."""


def body(v):
    return str(v) if isinstance(v, Raw) else text(v)


def deck_case(files, stdout, exit=0, sig=None):
    spec = dict(files={k: body(v) for k, v in files.items() if v is not None}, stdout=text(stdout), exit=exit)
    if sig:
        spec["signal"] = int(sig)
    return spec


def gate(tmp_path, pdk, module, args, files, stdout, exit=0, sig=None, before=()):
    """Run `python -m <module> <args>` with the fake kit writing `files` ({name: case file, Raw
    text or None}) and printing the case file `stdout`; returns the CompletedProcess. `before`:
    deck_case()s the deck's first calls take in turn; the calls are counted in <tmp>/calls."""
    spec = deck_case(files, stdout, exit, sig)
    spec.update(argv_out=str(tmp_path / "argv.json"), calls=str(tmp_path / "calls"), before=list(before))
    (tmp_path / "case.json").write_text(json.dumps(spec))
    env = dict(os.environ, PDK_ROOT=str(pdk), PYTHON_EXE=sys.executable,
               FAKEKIT_CASE=str(tmp_path / "case.json"))
    return subprocess.run([sys.executable, "-m", module] + [str(a) for a in args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def deck_argv(tmp_path):
    return json.load(open(tmp_path / "argv.json"))


def stale(run_dir, files, json_path, result):
    """A good earlier run: its outputs in the run folder, its result at the --json path."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, src in files.items():
        (run_dir / name.format(gds=TOP, top=TOP)).write_text(text(src))
    json_path.parent.mkdir(parents=True, exist_ok=True)
    json_path.write_text(json.dumps(result))


# ---------------------------------------------------------------- DRC

DRC_GOOD = {
    "{gds}_{top}_main.log": "drc_main_log.txt",
    "{gds}_{top}_sg13g2_maximal.log": "drc_maximal_log.txt",
    "{gds}_{top}_antenna.log": "drc_antenna_log.txt",
    "{gds}_{top}_full.lyrdb": "drc_ladder4_clean_lyrdb.xml",
}
DRC_GOOD_JSON = {"top": TOP, "violations": 0, "by_rule": {}, "exit_code": 0}


def run_drc(tmp_path, pdk, changes=None, stdout="drc_clean_stdout.txt", exit=0, sig=None, before=()):
    gds = tmp_path / f"{TOP}.gds"
    gds.write_bytes(b"not a real GDS: the fake deck does not read it")
    files = dict(DRC_GOOD, **(changes or {}))
    run_dir, js = tmp_path / "run", tmp_path / "results" / "drc.json"
    stale(run_dir, DRC_GOOD, js, DRC_GOOD_JSON)
    p = gate(tmp_path, pdk, "ladder.drc", ["--gds", gds, "--top", TOP, "--run-dir", run_dir, "--json", js],
             files, stdout, exit, sig, before)
    return p, js


def test_drc_clean_report_passes(tmp_path, pdk):
    p, js = run_drc(tmp_path, pdk)
    assert p.returncode == 0, p.stderr
    assert f"DRC {TOP}: 0 violation(s) on the full deck but density" in p.stdout
    assert "DRC not run: density" in p.stdout
    r = json.load(open(js))
    assert r["violations"] == 0 and r["by_rule"] == {} and r["exit_code"] == 0
    argv = deck_argv(tmp_path)                  # the full deck but density, antenna on
    assert f"--topcell={TOP}" in argv and "--no_density" in argv and "--antenna" in argv
    narrowing = ("--table", "--disable_extra_rules", "--antenna_only", "--density_only", "--no_feol", "--no_beol",
                 "--no_offgrid", "--no_angle", "--no_recommended")
    assert not [a for a in argv if a.startswith(narrowing)]
    assert "KLayout DRC Check Passed" in open(tmp_path / "run" / "run_drc.out.log", encoding="utf-8").read()


@pytest.mark.parametrize("kit_exit", [1, 0])   # the kit exits 1 on violations; 0 must not matter
def test_drc_one_violation_fails_naming_its_rule(tmp_path, pdk, kit_exit):
    p, js = run_drc(tmp_path, pdk, {"{gds}_{top}_full.lyrdb": "drc_one_lyrdb.xml"},
                    stdout="drc_violation_stdout.txt", exit=kit_exit)
    assert p.returncode == 1, p.stderr
    assert f"DRC {TOP}: 1 violation(s)" in p.stdout and "; M1.b: 1" in p.stdout
    r = json.load(open(js))
    assert r["violations"] == 1 and r["by_rule"] == {"M1.b": 1} and r["exit_code"] == kit_exit


DRC_FAILS = [
    # id, changed files, kit stdout, kit exit, signal, message the gate must print
    ("main_not_completed", {"{gds}_{top}_main.log": "drc_main_cut_log.txt"}, "drc_clean_stdout.txt", 0, None,
     "DRC main section did not complete"),
    ("maximal_not_completed", {"{gds}_{top}_sg13g2_maximal.log": "drc_maximal_cut_log.txt"},
     "drc_clean_stdout.txt", 0, None, "DRC sg13g2_maximal section did not complete"),
    ("item_without_category", {"{gds}_{top}_full.lyrdb": "drc_item_no_category_lyrdb.xml"},
     "drc_clean_stdout.txt", 0, None, "DRC report item without a rule"),
    ("truncated_report", {"{gds}_{top}_full.lyrdb": "drc_truncated_lyrdb.xml"}, "drc_clean_stdout.txt", 0, None,
     "DRC report unreadable"),
    ("report_without_items", {"{gds}_{top}_full.lyrdb": "drc_no_items_lyrdb.xml"}, "drc_clean_stdout.txt", 0,
     None, "DRC report has no categories/items section"),
    ("kit_exit_1_empty_report", {}, "drc_clean_stdout.txt", 1, None,
     "run_drc.py exited 1 with an empty report: undecided"),
    ("kit_killed_empty_report", {}, "drc_clean_stdout.txt", 0, signal.SIGSEGV,
     f"run_drc.py exited {-int(signal.SIGSEGV)} with an empty report: undecided"),
    ("kit_skipped_a_section_report", {}, "drc_merge_skipped_stdout.txt", 0, None,
     "run_drc.py logged an error with an empty report: undecided"),
    ("missing_main_log", {"{gds}_{top}_main.log": None}, "drc_clean_stdout.txt", 0, None,
     f"DRC section main did not run (no {TOP}_{TOP}_main.log)"),
    ("missing_maximal_log", {"{gds}_{top}_sg13g2_maximal.log": None}, "drc_clean_stdout.txt", 0, None,
     f"DRC section sg13g2_maximal did not run (no {TOP}_{TOP}_sg13g2_maximal.log)"),
    ("missing_antenna_log", {"{gds}_{top}_antenna.log": None}, "drc_clean_stdout.txt", 0, None,
     f"DRC section antenna did not run (no {TOP}_{TOP}_antenna.log)"),
    ("missing_report", {"{gds}_{top}_full.lyrdb": None}, "drc_clean_stdout.txt", 0, None,
     "DRC report missing: "),
]


@pytest.mark.parametrize("changes,stdout,kit_exit,sig,msg", [c[1:] for c in DRC_FAILS],
                         ids=[c[0] for c in DRC_FAILS])
def test_drc_undecided_run_fails(tmp_path, pdk, changes, stdout, kit_exit, sig, msg):
    p, js = run_drc(tmp_path, pdk, changes, stdout, kit_exit, sig)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "DRC FAILED TO RUN: " in p.stderr and msg in p.stderr, p.stderr
    assert "violation(s)" not in p.stdout
    assert not js.exists(), "an earlier run's drc.json must not stand for this failed run"


def test_drc_missing_deck_fails(tmp_path, pdk):
    os.remove(pdk / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py")
    p, js = run_drc(tmp_path, pdk)
    assert p.returncode == 2 and "DRC FAILED TO RUN: kit file missing" in p.stderr and "run_drc.py" in p.stderr
    assert not js.exists()


# KLayout 0.30.8 crashed here (signal 11 in free() while a finished deck's deep-mode store was
# destroyed) in 1 of 6 DRC runs of the 256-tap ladder started together, and in CI's run of stop 27:
# run_drc.py then exits 1 with no full report. klayout_crash_drc_stdout.txt is the end of that run's
# output (the maximal deck's last lines, KLayout's crash report, run_drc.py's traceback). A run in
# which KLayout crashed decides nothing: ladder.drc runs the whole deck again, 3 runs at most.
DRC_CRASH = deck_case({**DRC_GOOD, "{gds}_{top}_full.lyrdb": None}, "klayout_crash_drc_stdout.txt", 1)


def test_kit_reads_klayout_crash_line():
    assert kit.klayout_crash(text("klayout_crash_drc_stdout.txt")) == 11
    for t in ("drc_clean_stdout.txt", "drc_violation_stdout.txt", "drc_merge_skipped_stdout.txt",
              "lvs_match_stdout.txt", "lvs_crash_stdout.txt"):
        assert kit.klayout_crash(text(t)) is None, t
    assert kit.klayout_crash("x ERROR: Signal number: 11\n") is None     # the handler's line only
    assert kit.klayout_crash("a\nERROR: Signal number: 6\nb") == 6


def calls(tmp_path):
    return int((tmp_path / "calls").read_text())


@pytest.mark.parametrize("n_crash", [1, 2])
def test_drc_klayout_crash_runs_the_deck_again(tmp_path, pdk, n_crash):
    p, js = run_drc(tmp_path, pdk, before=[DRC_CRASH] * n_crash)
    assert p.returncode == 0, p.stderr
    assert calls(tmp_path) == n_crash + 1
    for k in range(1, n_crash + 1):
        assert f"DRC {TOP}: KLayout crashed (signal 11) in run {k}, which decided nothing" in p.stdout
    assert f"DRC {TOP}: 0 violation(s)" in p.stdout
    r = json.load(open(js))
    assert [c["attempt"] for c in r["klayout_crashes"]] == list(range(1, n_crash + 1))
    assert {c["signal"] for c in r["klayout_crashes"]} == {11} and {c["exit_code"] for c in r["klayout_crashes"]} == {1}
    for c in r["klayout_crashes"]:                  # each crashed run's output kept, the last run's in the log
        assert "ERROR: Signal number: 11" in open(c["output"]).read()
    assert "KLayout DRC Check Passed" in open(tmp_path / "run" / "run_drc.out.log", encoding="utf-8").read()


def test_drc_klayout_crash_in_every_run_fails(tmp_path, pdk):
    p, js = run_drc(tmp_path, pdk, {"{gds}_{top}_full.lyrdb": None}, "klayout_crash_drc_stdout.txt", 1,
                    before=[DRC_CRASH] * 2)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert calls(tmp_path) == kit.KLAYOUT_ATTEMPTS == 3
    assert "DRC FAILED TO RUN: KLayout crashed in each of 3 runs (signal(s) 11, 11, 11" in p.stderr
    assert "violation(s) on the full deck" not in p.stdout
    assert not js.exists()


def test_drc_crashed_run_report_is_never_read(tmp_path, pdk):
    """A crashed run that left a clean full report, then a run that finds one violation: 1 violation.
    And a crashed run that left a violation, then a clean run: 0 (the crash decided nothing)."""
    crash_clean = deck_case(DRC_GOOD, "klayout_crash_drc_stdout.txt", 1)
    p, js = run_drc(tmp_path, pdk, {"{gds}_{top}_full.lyrdb": "drc_one_lyrdb.xml"}, "drc_violation_stdout.txt", 1,
                    before=[crash_clean])
    assert p.returncode == 1 and f"DRC {TOP}: 1 violation(s)" in p.stdout, (p.stdout, p.stderr)
    assert json.load(open(js))["violations"] == 1


def test_drc_crashed_run_violation_is_never_counted(tmp_path, pdk):
    crash_bad = deck_case({**DRC_GOOD, "{gds}_{top}_full.lyrdb": "drc_one_lyrdb.xml"},
                          "klayout_crash_drc_stdout.txt", 1)
    p, js = run_drc(tmp_path, pdk, before=[crash_bad])
    assert p.returncode == 0 and f"DRC {TOP}: 0 violation(s)" in p.stdout, (p.stdout, p.stderr)
    assert json.load(open(js))["violations"] == 0


@pytest.mark.parametrize("case", ["kit_exit_1_empty_report", "kit_killed_empty_report", "missing_report"])
def test_drc_failure_without_klayout_crash_runs_once(tmp_path, pdk, case):
    changes, stdout, kit_exit, sig, msg = [c[1:] for c in DRC_FAILS if c[0] == case][0]
    p, js = run_drc(tmp_path, pdk, changes, stdout, kit_exit, sig)
    assert p.returncode == 2 and msg in p.stderr
    assert calls(tmp_path) == 1 and "KLayout crashed" not in p.stdout + p.stderr


# ---------------------------------------------------------------- LVS

LVS_GOOD = {
    "{gds}.log": "lvs_ladder4_match_log.txt",
    "{gds}.lvsdb": "lvs_ladder4_lvsdb.txt",
    "{gds}_extracted.cir": "lvs_ladder4_extracted.cir",
}
LVS_GOOD_JSON = {"top": TOP, "match": True, "reasons": []}
SCHEMATIC = os.path.join(C, "lvs_ladder4_schematic.spice")


def run_lvs(tmp_path, pdk, changes=None, stdout="lvs_match_stdout.txt", exit=0, sig=None, netlist=SCHEMATIC,
            before=()):
    gds = tmp_path / f"{TOP}.gds"
    gds.write_bytes(b"not a real GDS: the fake deck does not read it")
    files = dict(LVS_GOOD, **(changes or {}))
    run_dir, js = tmp_path / "run", tmp_path / "results" / "lvs.json"
    stale(run_dir, LVS_GOOD, js, LVS_GOOD_JSON)
    p = gate(tmp_path, pdk, "ladder.lvs", ["--gds", gds, "--netlist", netlist, "--top", TOP,
                                           "--run-dir", run_dir, "--json", js], files, stdout, exit, sig, before)
    return p, js


def test_lvs_match_passes(tmp_path, pdk):
    p, js = run_lvs(tmp_path, pdk)
    assert p.returncode == 0, p.stderr
    assert f"LVS {TOP}: MATCH" in p.stdout and "MISMATCH" not in p.stdout
    r = json.load(open(js))
    assert r["match"] is True and r["reasons"] == []
    assert r["devices"] == {"rppd": 5, "sg13_lv_nmos": 2, "sg13_lv_pmos": 2}
    argv = deck_argv(tmp_path)                  # deep mode, strict ports, no implicit nets
    assert "--run_mode=deep" in argv and f"--topcell={TOP}" in argv
    assert not any(a.startswith(("--implicit_nets", "--ignore_top_ports_mismatch", "--net_only",
                                 "--top_lvl_pins", "--purge", "--combine_devices", "--no_")) for a in argv)


@pytest.mark.parametrize("kind", ["missing", "empty"])
def test_lvs_bad_netlist_fails_before_the_kit_runs(tmp_path, pdk, kind):
    net = tmp_path / "ladder4.lvs.spice"
    if kind == "empty":
        net.write_text("")
    p, js = run_lvs(tmp_path, pdk, netlist=net)
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert f"LVS FAILED TO RUN: input missing or empty: {net}" in p.stderr
    assert "MATCH" not in p.stdout and not js.exists()
    assert not (tmp_path / "argv.json").exists(), "the deck must not run on a bad input"


@pytest.mark.parametrize("missing", ["{gds}.lvsdb", "{gds}.log", "{gds}_extracted.cir"])
def test_lvs_missing_output_fails_naming_it(tmp_path, pdk, missing):
    p, js = run_lvs(tmp_path, pdk, {missing: None})
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert f"LVS FAILED TO RUN: LVS output missing: {missing.format(gds=TOP)} (run_lvs.py exit 0)" in p.stderr
    assert "MATCH" not in p.stdout and not js.exists()


def test_lvs_unparsed_extracted_line_fails(tmp_path, pdk):
    odd = text("lvs_ladder4_extracted.cir").replace(".ENDS ladder4", "Q$10 VSS VSS VSS npn13G2 AE=0.07p\n.ENDS ladder4")
    p, js = run_lvs(tmp_path, pdk, {"{gds}_extracted.cir": Raw(odd)})
    assert p.returncode == 2, (p.stdout, p.stderr)
    assert "LVS FAILED TO RUN: netlist line not understood: 'Q$10" in p.stderr
    assert "MATCH" not in p.stdout and not js.exists()


LVS_MISMATCHES = [
    # id, changed files, kit stdout, kit exit, reason the gate must print
    ("kit_exit_1_outputs_match", {}, "lvs_match_stdout.txt", 1, "run_lvs.py exited 1"),
    ("log_says_no_match", {"{gds}.log": "lvs_ladder4_nomatch_log.txt"}, "lvs_match_stdout.txt", 0,
     "log: netlists don't match"),
    ("device_lost_in_layout", {"{gds}_extracted.cir": "lvs_ladder4_lost_device_extracted.cir"},
     "lvs_match_stdout.txt", 0, "device counts differ: schematic {'rppd': 5, 'sg13_lv_nmos': 2, 'sg13_lv_pmos': 2}"
                                ", layout {'rppd': 5, 'sg13_lv_nmos': 2, 'sg13_lv_pmos': 1}"),
    ("lvsdb_error_entry", {"{gds}.lvsdb": "lvs_error_lvsdb.txt"}, "lvs_match_stdout.txt", 0,
     "lvsdb: error entries: Port mismatch"),
    ("lvsdb_without_xref", {"{gds}.lvsdb": "lvs_no_xref_lvsdb.txt"}, "lvs_match_stdout.txt", 0,
     "lvsdb: no cross-reference section"),
    ("lvsdb_cut_inside_xref", {"{gds}.lvsdb": "lvs_cut_in_xref_lvsdb.txt"}, "lvs_match_stdout.txt", 0,
     "lvsdb: truncated (unbalanced brackets)"),
]


@pytest.mark.parametrize("changes,stdout,kit_exit,reason", [c[1:] for c in LVS_MISMATCHES],
                         ids=[c[0] for c in LVS_MISMATCHES])
def test_lvs_mismatch_fails(tmp_path, pdk, changes, stdout, kit_exit, reason):
    p, js = run_lvs(tmp_path, pdk, changes, stdout, kit_exit)
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert f"LVS {TOP}: MISMATCH" in p.stdout and reason in p.stdout, p.stdout
    r = json.load(open(js))
    assert r["match"] is False and any(reason in x for x in r["reasons"])


# The kit's run_lvs.py was seen to print its summary "Status | PASS" after the compare crashed
# (segfault, 256 taps without net labels): the layout log stops at the start of the comparison,
# with no "Congratulations" line, and the .lvsdb is cut before its cross-reference section Z(...).
CRASH = {"{gds}.log": "lvs_crash_log.txt", "{gds}.lvsdb": "lvs_crash_lvsdb.txt"}


@pytest.mark.parametrize("kit_exit,sig", [(0, None), (139, None), (0, signal.SIGSEGV)],
                         ids=["kit_exit_0", "kit_exit_139", "kit_killed_sigsegv"])
def test_lvs_crash_with_pass_summary_fails(tmp_path, pdk, kit_exit, sig):
    assert "| Status           | PASS " in text("lvs_crash_stdout.txt")      # the case is what it claims
    p, js = run_lvs(tmp_path, pdk, CRASH, "lvs_crash_stdout.txt", kit_exit, sig)
    assert "| Status           | PASS " in open(tmp_path / "run" / "run_lvs.out.log").read()
    assert p.returncode == 1, (p.stdout, p.stderr)
    assert f"LVS {TOP}: MISMATCH" in p.stdout
    assert "log: no match line" in p.stdout and "lvsdb: no cross-reference section" in p.stdout
    r = json.load(open(js))
    assert r["match"] is False
    code = kit_exit or -int(sig or 0)
    assert (f"run_lvs.py exited {code}" in r["reasons"]) == (code != 0)


def test_lvs_verdict_on_the_crash_is_no_match():
    ok, why = lvs.verdict(text("lvs_crash_log.txt"), text("lvs_crash_lvsdb.txt"))
    assert not ok
    assert "log: no match line" in why and "lvsdb: no cross-reference section" in why
    # and the good pair of the same design is a match (the crash case differs only where it crashed)
    assert lvs.verdict(text("lvs_ladder4_match_log.txt"), text("lvs_ladder4_lvsdb.txt")) == (True, [])
    ok, why = lvs.verdict(text("lvs_ladder4_match_log.txt"), text("lvs_cut_in_xref_lvsdb.txt"))
    assert not ok and why == ["lvsdb: truncated (unbalanced brackets)"]


def test_lvs_missing_deck_fails(tmp_path, pdk):
    os.remove(pdk / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py")
    p, js = run_lvs(tmp_path, pdk)
    assert p.returncode == 2 and "LVS FAILED TO RUN: kit file missing" in p.stderr and "run_lvs.py" in p.stderr
    assert not js.exists()


LVS_CRASH = deck_case({}, "klayout_crash_drc_stdout.txt", 1)     # KLayout's crash report, no output files


def test_lvs_klayout_crash_runs_the_deck_again(tmp_path, pdk):
    p, js = run_lvs(tmp_path, pdk, before=[LVS_CRASH])
    assert p.returncode == 0, (p.stdout, p.stderr)
    assert calls(tmp_path) == 2
    assert f"LVS {TOP}: KLayout crashed (signal 11) in run 1, which decided nothing" in p.stdout
    assert f"LVS {TOP}: MATCH" in p.stdout
    r = json.load(open(js))
    assert r["match"] is True and [c["attempt"] for c in r["klayout_crashes"]] == [1]


def test_lvs_klayout_crash_in_every_run_fails(tmp_path, pdk):
    p, js = run_lvs(tmp_path, pdk, {k: None for k in LVS_GOOD}, "klayout_crash_drc_stdout.txt", 1,
                    before=[LVS_CRASH] * 2)
    assert p.returncode == 2 and calls(tmp_path) == 3, (p.stdout, p.stderr)
    assert "LVS FAILED TO RUN: KLayout crashed in each of 3 runs" in p.stderr
    assert "MATCH" not in p.stdout and not js.exists()


@pytest.mark.parametrize("first,last,rc", [("match", "mismatch", 1), ("mismatch", "match", 0)])
def test_lvs_crashed_run_outputs_are_never_read(tmp_path, pdk, first, last, rc):
    """A crashed run's log and database (a match, or a mismatch) decide nothing: the next run's do."""
    mism = {"{gds}.log": "lvs_crash_log.txt", "{gds}.lvsdb": "lvs_crash_lvsdb.txt"}
    files = {"match": {}, "mismatch": mism}
    crash = deck_case({**LVS_GOOD, **files[first]}, "klayout_crash_drc_stdout.txt", 1)
    p, js = run_lvs(tmp_path, pdk, files[last], "lvs_match_stdout.txt", 0, before=[crash])
    assert p.returncode == rc, (p.stdout, p.stderr)
    assert json.load(open(js))["match"] is (rc == 0)


# ---------------------------------------------------------------- sign-off results read downstream

GOOD_RESULTS = {"drc": {"violations": 0}, "drc_wrap": {"violations": 0}, "lvs": {"match": True},
                "lvs_wrap": {"match": True}, "lef_check": {"ok": True, "pins": {"ok": True}},
                "pex": {"ok": True}, "bench": {"ok": True}, "kickback": {"ok": True},
                "c2c": {"ok": True}, "accuracy": {"ok": True}, "speccheck": {"ok": True}}


def results(tmp_path, taps=16, **over):
    d = tmp_path / "build" / f"ladder{taps}" / "results"
    d.mkdir(parents=True, exist_ok=True)
    for name, body in dict(GOOD_RESULTS, **over).items():
        if body is not None:
            (d / f"{name}.json").write_text(body if isinstance(body, str) else json.dumps(body))
    return str(tmp_path / "build")


def test_signoff_all_good(tmp_path):
    assert set(GOOD_RESULTS) == set(unmet.SIGNOFF_FILES)
    assert unmet.signoff_ok(results(tmp_path), 16) == (True, "")


@pytest.mark.parametrize("name,body,why", [
    ("lvs_wrap", {"match": False}, "lvs_wrap: no match"),
    ("lvs_wrap", {"match": "true"}, "lvs_wrap: no match"),
    ("lvs_wrap", None, "no lvs_wrap result"),
    ("lvs_wrap", '{"match": tr', "no lvs_wrap result"),
    ("drc_wrap", {"violations": 1}, "drc_wrap: 1 violations"),
    ("drc_wrap", {}, "drc_wrap: None violations"),
    ("lvs", {"match": False}, "lvs: no match"),
    ("drc", {"violations": 2}, "drc: 2 violations"),
    ("kickback", {"ok": False}, "kickback: not ok"),
    ("c2c", None, "no c2c result"),
    ("pex", "[1]", "no pex result"),
    ("lef_check", {"ok": False}, "lef_check: not ok"),
    ("lef_check", None, "no lef_check result"),
    ("lef_check", {"ok": True}, "lef_check: no pins term passed (every LEF PIN on its port label)"),
    ("lef_check", {"ok": True, "pins": {"ok": False}}, "lef_check: no pins term passed (every LEF PIN on its port label)"),
])
def test_signoff_one_bad_result_fails_naming_it(tmp_path, name, body, why):
    ok, reason = unmet.signoff_ok(results(tmp_path, **{name: body}), 16)
    assert ok is False and reason == why


def test_signoff_reads_the_gate_written_lvs_wrap_json(tmp_path, pdk):
    """The JSON the LVS gate writes for the crash case, as lvs_wrap.json: the size is not signed off."""
    p, js = run_lvs(tmp_path, pdk, CRASH, "lvs_crash_stdout.txt", 0)
    assert p.returncode == 1
    build = results(tmp_path, lvs_wrap=js.read_text())
    assert unmet.signoff_ok(build, 16) == (False, "lvs_wrap: no match")


# ---------------------------------------------------------------- worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_on_unequal_values_in_both_orders(order):
    lo, hi = dict(value=0.1, corner="ff"), dict(value=0.3, corner="ss")
    ent = [lo, hi][::order]
    assert unmet.worst_entry(ent, "max") is hi
    assert unmet.worst_entry(ent, "min") is lo
