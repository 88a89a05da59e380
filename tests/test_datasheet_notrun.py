"""The 256-tap datasheet's "What was not run, and why" (and the sentences that lean on it) against
the project's state and the specification (ladder/datasheet.py: string_drawn, independent_256,
ci_mc_words, extraction_words).

- The CI Monte Carlo set's size comes from spec monte_carlo.ci: 40 in the spec gives "40 samples",
  another count in a copy of the spec gives that count; a garbled count is bad input.
- The 256-tap extraction: the project's own (tests/cases/string_as_drawn.json, `make string-drawn`)
  gives the string's extracted / schematic current at every corner, computed here on its own from
  the record; without a 256-tap record the page says no extraction is recorded, and never quotes a
  ratio. An independent check's figures after extraction (tests/fixtures/extracted256_independent.json,
  taken from elsewhere) are judged against the spec's limits, both sides of each limit, a lower
  bound inside a max limit undecided; missing: not quoted; garbled: bad input.
- The committed page and the page regenerated from this checkout's records and the datasheet's own
  runs (as CI makes them) carry the same section; neither says the 256-tap layout has not been
  extracted or that extraction is built for 16 taps only, and each names the spec's sample count.
- Case c-datasheet (../shared/cases): the two false sentences it quotes are on neither page; its
  facts (the string's 0.713 / 0.725 / 0.700, the rows missed after extraction, the spec's 40) are."""
import copy
import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from conftest import ROOT, shared_case
from ladder import datasheet as DS
from test_datasheet import datasheet_build

ROOT = Path(ROOT)
MD256 = ROOT / "datasheet" / "ladder256.md"
SPEC = yaml.safe_load((ROOT / "spec" / "ladder.yaml").read_text())
SD_PATH = ROOT / DS.STRING_DRAWN
IND_PATH = ROOT / DS.INDEPENDENT
NOT_RUN = "## What was not run, and why"
FALSE_EXTRACTION = ("the 256-tap layout has not been extracted", "is built for the 16-tap ladder only",
                    "does not exist yet", "no Magic extraction of the 256-tap layout")
# lines of the section that depend on what this checkout has built (area, picture), not on records
CHECKOUT_LINES = ("- The area:", "- The layout picture:")


def section(text, title=NOT_RUN):
    assert title in text, f"the page has no section {title!r}"
    body = text.split(title, 1)[1]
    return body.split("\n## ", 1)[0].strip()


def record_lines(sec):
    return [x for x in sec.splitlines() if x.strip() and not x.startswith(CHECKOUT_LINES)]


def own_ratios():
    """extracted / schematic string current of the 256-tap record, read here on its own."""
    d = json.loads(SD_PATH.read_text())
    r = [x for x in d["records"] if x["taps"] == 256]
    assert len(r) == 1
    return {c: r[0]["corners"][c]["i_extracted_ua"] / r[0]["corners"][c]["i_schematic_ua"] for c in SPEC["corners"]}


# ---- the CI Monte Carlo set from the spec ----------------------------------------------------------

def r1():
    return json.loads((ROOT / "reports" / "ladder256_rows.json").read_text())


def r3():
    return json.loads((ROOT / "reports" / "tree2_256_mc40.json").read_text())


@pytest.mark.parametrize("n", [1, 4, 17, 40, 500])
def test_ci_set_size_is_the_specs(tmp_path, n):
    spec = copy.deepcopy(SPEC)
    spec["monte_carlo"]["ci"]["samples"] = n
    txt, got, k = DS.ci_mc_words(spec, r1(), tmp_path / "nobuild", r3())
    assert got == n and f"({n} samples, spec monte_carlo.ci" in txt
    assert "not run by CI" in txt                        # no build here: the unmet list's own check says so
    others = {m for m in (1, 4, 17, 40, 500) if m != n}
    assert not any(f"({m} samples" in txt for m in others)
    assert (f"R1 holds the CI set's lines for {k} sample" in txt) == (k != n)


def test_ci_set_of_this_spec():
    n = SPEC["monte_carlo"]["ci"]["samples"]
    assert n == 40                                           # the specification: CI runs 40 samples
    txt, got, k = DS.ci_mc_words(SPEC, r1(), ROOT / "nobuild", r3())
    assert got == 40 and "(40 samples" in txt and "(4 samples)" not in txt


@pytest.mark.parametrize("bad", [0, -1, "forty", None, 40.0, True])
def test_garbled_ci_set_is_bad_input(bad):
    spec = copy.deepcopy(SPEC)
    spec["monte_carlo"]["ci"]["samples"] = bad
    with pytest.raises(DS.DatasheetError, match="garbled input"):
        DS.ci_mc_set(spec)
    spec = copy.deepcopy(SPEC)
    del spec["monte_carlo"]["ci"]
    with pytest.raises(DS.DatasheetError, match="garbled input"):
        DS.ci_mc_set(spec)


# ---- the project's extraction (string_as_drawn.json) -----------------------------------------------

def test_string_drawn_ratios_against_the_record_read_here():
    sd = DS.string_drawn(ROOT, SPEC)
    assert sd is not None
    for c, x in own_ratios().items():
        assert sd["ratio"][c] == pytest.approx(x, rel=1e-12)
        assert 0.6 < x < 0.8                     # the drawn string carries the wiring: less current
    assert sd["ratio"]["ff"] < sd["ratio"]["tt"] < sd["ratio"]["ss"]      # the record's order, not the model's


def _root(tmp_path, sd=None, ind=None, spec=None):
    r = tmp_path / "root"
    shutil.copytree(ROOT / "spec", r / "spec")
    shutil.copytree(ROOT / "reports", r / "reports")
    if spec is not None:
        (r / "spec" / "ladder.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))
    for rel, d in ((DS.STRING_DRAWN, sd), (DS.INDEPENDENT, ind)):
        if d is not None:
            (r / rel).parent.mkdir(parents=True, exist_ok=True)
            (r / rel).write_text(d if isinstance(d, str) else json.dumps(d, indent=1))
    return r


def test_no_record_no_extraction_claimed(tmp_path):
    r = _root(tmp_path)
    assert DS.string_drawn(r, SPEC) is None and DS.independent_256(r, SPEC) is None
    w = DS.extraction_words(SPEC, None, None, r1(), None, None)
    text = " ".join(w["not_run"]) + w["dc"] + w["status"]
    assert "no extraction of the 256-tap layout is recorded" in text
    assert "of the schematic's" not in text and "independent" not in text and w["status"] == ""
    # a record of other sizes only is no 256-tap extraction either
    d = json.loads(SD_PATH.read_text())
    d["records"] = [x for x in d["records"] if x["taps"] != 256]
    assert DS.string_drawn(_root(tmp_path / "b", sd=d), SPEC) is None


def test_extraction_claimed_with_the_records_figures():
    sd, ind = DS.string_drawn(ROOT, SPEC), DS.independent_256(ROOT, SPEC)
    w = DS.extraction_words(SPEC, sd, ind, r1(), "R8", "R9")
    text = " ".join(w["not_run"])
    ratios = own_ratios()
    assert " / ".join(f"{ratios[c]:.3f}" for c in SPEC["corners"]) + " of the schematic's" in text
    for bad in FALSE_EXTRACTION:
        assert bad not in text and bad not in w["dc"]
    assert "> 11.76 ns" in text and "2.75 LSB" in text and text.count(": FAIL") == 2
    assert "does not meet the recovery and c2c rows after extraction" in text
    assert "recovery and c2c rows" in w["status"] and "R9" in w["status"]
    assert set(w["line_note"]) == {"recovery", "c2c"}


@pytest.mark.parametrize("garble", ["a corner missing", "a current negative", "a current a string",
                                    "two 256-tap records", "no made_by", "records not a list", "half a file"])
def test_garbled_string_record_is_bad_input(tmp_path, garble):
    s = SD_PATH.read_text()
    d = json.loads(s)
    rec = next(x for x in d["records"] if x["taps"] == 256)
    if garble == "a corner missing":
        del rec["corners"]["ss"]
    elif garble == "a current negative":
        rec["corners"]["ff"]["i_extracted_ua"] = -1.0
    elif garble == "a current a string":
        rec["corners"]["tt"]["i_schematic_ua"] = "172"
    elif garble == "two 256-tap records":
        d["records"].append(copy.deepcopy(rec))
    elif garble == "no made_by":
        del d["made_by"]
    elif garble == "records not a list":
        d["records"] = {"256": rec}
    r = _root(tmp_path, sd=(s[: len(s) // 2] if garble == "half a file" else d))
    with pytest.raises(DS.DatasheetError, match="garbled input"):
        DS.string_drawn(r, SPEC)


# ---- the independent check's figures, judged ---------------------------------------------------------

def ind_with(**rows):
    d = json.loads(IND_PATH.read_text())
    d["rows"] = rows
    return d


@pytest.mark.parametrize("value,bound,verdict", [
    (7.99, "equal", "PASS"), (8.0, "equal", "PASS"), (8.01, "equal", "FAIL"),
    (7.99, "greater", "undecided"), (8.0, "greater", "undecided"), (8.01, "greater", "FAIL"),
    (11.76, "greater", "FAIL"), (11.76, "equal", "FAIL")])
def test_recovery_judged_both_sides(tmp_path, value, bound, verdict):
    r = _root(tmp_path, ind=ind_with(recovery={"value_ns": value, "bound": bound}))
    got = DS.independent_256(r, SPEC)["rows"]["recovery"]
    assert got["verdict"] == verdict and got["limit"] == 8.0


@pytest.mark.parametrize("value,verdict", [(0.099, "PASS"), (0.1, "PASS"), (0.101, "FAIL"), (2.75, "FAIL")])
def test_c2c_judged_both_sides(tmp_path, value, verdict):
    r = _root(tmp_path, ind=ind_with(c2c={"value_lsb": value}))
    assert DS.independent_256(r, SPEC)["rows"]["c2c"]["verdict"] == verdict


def test_one_row_failing_the_other_passing_each_way_round(tmp_path):
    """Only the failing row is said missed, whichever of the two it is."""
    for fail, ok in (("recovery", "c2c"), ("c2c", "recovery")):
        rows = {"recovery": {"value_ns": 9.0 if fail == "recovery" else 7.0},
                "c2c": {"value_lsb": 0.2 if fail == "c2c" else 0.05}}
        r = _root(tmp_path / fail, ind=ind_with(**rows))
        ind = DS.independent_256(r, SPEC)
        w = DS.extraction_words(SPEC, None, ind, r1(), None, "R8")
        assert f"misses the {fail} row at" in w["status"] and ok not in w["status"]
        assert f"does not meet the {fail} row after extraction" in " ".join(w["not_run"])
    rows = {"recovery": {"value_ns": 7.0}, "c2c": {"value_lsb": 0.05}}
    w = DS.extraction_words(SPEC, None, DS.independent_256(_root(tmp_path / "none", ind=ind_with(**rows)), SPEC),
                            r1(), None, "R8")
    assert w["status"] == "" and "does not meet" not in " ".join(w["not_run"])


@pytest.mark.parametrize("garble", ["unknown row", "value not a number", "value under another unit", "bound",
                                    "corner", "no source", "half a file"])
def test_garbled_independent_record_is_bad_input(tmp_path, garble):
    s = IND_PATH.read_text()
    d = json.loads(s)
    if garble == "unknown row":
        d["rows"]["speed"] = {"value_ns": 1.0}
    elif garble == "value not a number":
        d["rows"]["c2c"]["value_lsb"] = "2.75"
    elif garble == "value under another unit":
        d["rows"]["recovery"] = {"value_lsb": 11.76, "bound": "greater"}
    elif garble == "bound":
        d["rows"]["recovery"]["bound"] = "about"
    elif garble == "corner":
        d["corner"] = "sf"
    elif garble == "no source":
        del d["source"]
    r = _root(tmp_path, ind=(s[: len(s) // 2] if garble == "half a file" else d))
    with pytest.raises(DS.DatasheetError, match="garbled input"):
        DS.independent_256(r, SPEC)


def test_independent_record_matches_its_case():
    """The fixture holds the figures of case c-asdrawn's last section, as that case gives them."""
    text = open(shared_case("c-asdrawn", "CASE.md")).read()
    d = json.loads(IND_PATH.read_text())
    assert "1.79 LSB from tap 127" in text and "1.79 LSB from tap 127" in d["rows"]["recovery"]["detail"]
    assert re.search(r"recovery\s+> 11\.76 ns", text) and d["rows"]["recovery"]["value_ns"] == 11.76
    assert re.search(r"c2c at tap 128: 2\.75 LSB", text) and d["rows"]["c2c"]["value_lsb"] == 2.75
    assert "1837 ohm (schematic 1395 ohm)" in text
    assert (d["path_ohm"]["extracted"], d["path_ohm"]["schematic"]) == (1837, 1395)
    assert d["corner"] == "ss" and d["supply_v"] == 1.08


# ---- the pages --------------------------------------------------------------------------------------

def check_section(text, spec=SPEC, sd=True, ind=True):
    """What the section must say, from the spec and the records (read here on their own)."""
    sec = section(text)
    n = spec["monte_carlo"]["ci"]["samples"]
    assert f"- The CI Monte Carlo set at 256 taps ({n} samples, spec monte_carlo.ci" in sec
    assert not re.search(r"\((?!%d )\d+ samples, spec monte_carlo\.ci" % n, sec)
    assert "The CI Monte Carlo set (4 samples)" not in text
    for bad in FALSE_EXTRACTION:
        assert bad not in text, bad
    if sd:
        ratios = own_ratios()
        assert " / ".join(f"{ratios[c]:.3f}" for c in spec["corners"]) + " of the schematic's at tt / ss / ff" in sec
        assert "The 256-tap layout was extracted (" in sec
    else:
        assert "no extraction of the 256-tap layout is recorded" in sec and "of the schematic's at" not in sec
    if ind:
        assert "recovery > 11.76 ns" in sec and "c2c 2.75 LSB" in sec
        assert "So the chosen design as drawn does not meet the recovery and c2c rows after extraction" in sec
        assert re.search(r"- recovery, extracted, 1\.08 V \(tt, ss, ff\): NOT RUN \(by this project; an independent "
                         r"check's figure at ss: > 11\.76 ns, FAIL \(R\d+\)\)", text)
        assert "After extraction the layout misses the recovery and c2c rows at ss, 1.08 V" in text
    else:
        assert "independent check" not in text
    return sec


def test_committed_page_section_holds_to_the_spec_and_records():
    check_section(MD256.read_text())


def _regen(tmp_path, capsys, root):
    """The 256-tap page from `root`'s records and the datasheet's own runs as the flow made them in
    build/datasheet/ladder256 (`make test` makes the kickback run; the DC op is the test case's)."""
    dcb = datasheet_build(tmp_path)
    rc = DS.main(["--taps", "256", "--root", str(root), "--build", str(dcb), "--out", str(tmp_path / "o")])
    err = capsys.readouterr().err
    assert rc == 0, err
    return (tmp_path / "o" / "ladder256.md").read_text()


def test_regenerated_page_says_what_the_committed_one_says(tmp_path, capsys):
    r = _root(tmp_path, sd=SD_PATH.read_text(), ind=IND_PATH.read_text())
    text = _regen(tmp_path, capsys, r)
    check_section(text)
    assert record_lines(section(text)) == record_lines(section(MD256.read_text()))


def test_regenerated_page_follows_another_spec_and_no_records(tmp_path, capsys):
    spec = copy.deepcopy(SPEC)
    spec["monte_carlo"]["ci"]["samples"] = 17
    r = _root(tmp_path, spec=spec)                     # no string record, no independent figures
    text = _regen(tmp_path, capsys, r)
    check_section(text, spec, sd=False, ind=False)
    assert "(17 samples, spec monte_carlo.ci" in text and "(40 samples, spec monte_carlo.ci" not in text


def test_case_c_datasheet(tmp_path, capsys):
    """Case c-datasheet: the sentences it quotes are on neither page; its facts are on both."""
    case = open(shared_case("c-datasheet", "CASE.md")).read()
    joined = [re.sub(r"\s+", " ", q) for q in re.findall(r'\d\. "(.*?)"', re.sub(r"\n\s+", " ", case))]
    assert len(joined) >= 2, "c-datasheet: the two quoted sentences were not read"
    assert any("has not been extracted" in q for q in joined) and any("(4 samples)" in q for q in joined)
    table = dict(re.findall(r"\| 256 \| (tt|ss|ff) \|[^|]+\|[^|]+\| ([\d.]+) \|", open(shared_case(
        "c-asdrawn", "CASE.md")).read()))
    assert set(table) == {"tt", "ss", "ff"}
    r = _root(tmp_path, sd=SD_PATH.read_text(), ind=IND_PATH.read_text())
    for text in (MD256.read_text(), _regen(tmp_path, capsys, r)):
        flat = re.sub(r"\s+", " ", text)
        for q in joined:
            stem = q.rstrip(". ").split(";")[0].replace("...", "").strip()
            assert stem not in flat, stem
        sec = section(text)
        m = re.search(r"current at 1\.08 V is ([\d.]+) / ([\d.]+) / ([\d.]+) of the schematic's at tt / ss / ff", sec)
        assert m, "the page gives no extracted / schematic string current"
        for c, v in zip(("tt", "ss", "ff"), m.groups()):
            assert abs(float(v) - float(table[c])) <= 0.005, (c, v, table[c])
        assert "1.79 LSB from tap 127" in sec and "> 11.76 ns" in sec and "2.75 LSB" in sec
        assert f"({SPEC['monte_carlo']['ci']['samples']} samples, spec monte_carlo.ci" in sec
