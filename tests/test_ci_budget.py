"""The CI time gate (.ci/budget, called last by .ci/run): a run that takes longer than the
specification's 60 minutes fails.

The budget against the specification's value (spec/ladder.yaml ci: budget_min, 60 minutes); the
limit on both sides (3599, 3600 s pass, 3601 s fails) and far past it (the case's 5287 s); a
missing, garbled or absent budget, a time that is not a whole number and an end before the start
are bad input (exit 2), never a pass; .ci/run takes its start before any install step and calls
the gate after make test and the case checks, with the spec's file. Case c-citime (../shared/cases):
its figures read from its CASE.md fail the gate."""
import os
import re
import shutil
import subprocess

import pytest
import yaml

from conftest import ROOT, shared_case

BUDGET = os.path.join(ROOT, ".ci", "budget")
RUN = os.path.join(ROOT, ".ci", "run")
SPEC = os.path.join(ROOT, "spec", "ladder.yaml")
T0 = 1797600000


def gate(spec, start, end):
    p = subprocess.run(["bash", BUDGET, str(spec), str(start), str(end)], capture_output=True, text=True,
                       timeout=60)
    return p.returncode, p.stdout.strip()


def test_budget_is_the_specifications_sixty_minutes():
    spec = yaml.safe_load(open(SPEC))
    assert spec["ci"]["budget_min"] == 60           # the specification: CI ends within 60 minutes


@pytest.mark.parametrize("took,rc", [(0, 0), (1800, 0), (3599, 0), (3600, 0), (3601, 1), (3660, 1), (5287, 1),
                                     (7200, 1)])
def test_gate_both_sides_of_the_limit(took, rc):
    got, out = gate(SPEC, T0, T0 + took)
    assert got == rc, out
    assert len(out.splitlines()) == 1
    assert f"{took} s" in out and "3600 s" in out
    assert ("FAILED" in out) == (rc == 1) and ("within the budget" in out) == (rc == 0)


def _spec_with(tmp_path, text):
    p = tmp_path / "ladder.yaml"
    p.write_text(text)
    return p


@pytest.mark.parametrize("what,mangle", [
    ("no ci section", lambda s: re.sub(r"\nci:\n  budget_min: 60\n", "\n", s)),
    ("budget not a number", lambda s: s.replace("budget_min: 60", "budget_min: sixty")),
    ("budget zero", lambda s: s.replace("budget_min: 60", "budget_min: 0")),
    ("budget empty", lambda s: s.replace("budget_min: 60", "budget_min:")),
    ("budget under another key", lambda s: s.replace("\nci:\n  budget_min: 60", "\nci_old:\n  budget_min: 60")),
])
def test_garbled_spec_is_bad_input(tmp_path, what, mangle):
    s = open(SPEC).read()
    g = mangle(s)
    assert g != s, what
    rc, out = gate(_spec_with(tmp_path, g), T0, T0 + 10)
    assert rc == 2 and "error" in out, (what, out)


def test_a_smaller_budget_in_the_spec_is_the_one_applied(tmp_path):
    """The gate reads the spec's figure, not a number of its own: 30 minutes there fails 1801 s."""
    p = _spec_with(tmp_path, open(SPEC).read().replace("budget_min: 60", "budget_min: 30"))
    assert gate(p, T0, T0 + 1800)[0] == 0
    rc, out = gate(p, T0, T0 + 1801)
    assert rc == 1 and "1800 s" in out


def test_missing_spec_and_bad_times_are_bad_input(tmp_path):
    assert gate(tmp_path / "none.yaml", T0, T0 + 1)[0] == 2
    for start, end in [("abc", T0), (T0, "12x"), ("", T0), (T0, T0 - 1), ("-5", T0), (T0, "3.5")]:
        rc, out = gate(SPEC, start, end)
        assert rc == 2 and "error" in out, (start, end, out)
    p = subprocess.run(["bash", BUDGET, SPEC, str(T0)], capture_output=True, text=True, timeout=60)
    assert p.returncode == 2


def test_ci_run_times_the_whole_run_and_calls_the_gate_last():
    lines = [x.strip() for x in open(RUN).read().splitlines()]
    code = [x for x in lines if x and not x.startswith("#")]
    i_start = code.index("start=$(date +%s)")
    assert i_start <= 2, "the start must be taken before any install step"       # after set -e only
    assert not [x for x in code if x.startswith("start=") and x != "start=$(date +%s)"]
    i_test = code.index("make test")
    i_gate = next(i for i, x in enumerate(code) if x.startswith("bash .ci/budget "))
    assert code[i_gate] == 'bash .ci/budget spec/ladder.yaml "$start" "$(date +%s)"'
    assert i_start < i_test < i_gate and i_gate == len(code) - 1
    assert "set -euo pipefail" in code[:i_start + 1]
    # no claim of a budget on a machine that was not measured
    assert not re.search(r"within the 60-minute budget on 2 cores", open(RUN).read())


def test_case_citime_figures_fail_the_gate():
    """Case c-citime: the run it reports (and its second estimate) take longer than 3600 s and must
    fail; the case's own budget is the spec's."""
    text = open(shared_case("c-citime", "CASE.md")).read()
    assert "3600 s" in text
    done = [int(x) for x in re.findall(r"ci: done in (\d+) s", text)]
    assert done, "c-citime: no 'ci: done in N s' figure read"
    est = [int(x) for x in re.findall(r"about (\d+) s in all", text)]
    for took in done + est:
        assert took > 3600
        rc, out = gate(SPEC, T0, T0 + took)
        assert rc == 1 and "FAILED" in out, (took, out)


def test_gate_is_plain_bash_with_no_tool_beyond_coreutils_and_awk():
    for tool in ("bash", "awk", "nproc"):
        assert shutil.which(tool), tool
