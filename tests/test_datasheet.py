"""The datasheet (ladder/datasheet.py, datasheet/ladder256.md): its pin table's bit order against the
design walked independently (the simulation netlist's text, a breadth-first walk of its conducting
transistors), the address-to-tap formula, the specification table against the committed records
read here on their own, margins and worst-of-samples on both sides and in both orders, missing and
garbled inputs, and that no line shows PASS where the record says FAIL or NOT RUN. No ngspice: the
committed files, tests/cases/datasheet_* and, for the area, the flow's build/tree2/ladder256."""
import json
import math
import os
import re
import shutil
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from conftest import ROOT, BUILD16, need
from ladder import datasheet as DS, design, netlister

ROOT = Path(ROOT)
MD256 = ROOT / "datasheet" / "ladder256.md"
R1P, R2P, R3P = (ROOT / "reports" / f for f in ("ladder256_rows.json", "tree2_256_rows.json", "tree2_256_mc40.json"))
CASES = ROOT / "tests" / "cases"
DCOP_CASE = CASES / "datasheet_ladder256_dcop.json"
AREA256 = ROOT / "build" / "tree2" / "ladder256" / "results" / "area.json"
TD = ROOT / "reports" / "tapdc256.json"
DS256 = ROOT / "build" / "datasheet" / "ladder256"
SPEC = yaml.safe_load((ROOT / "spec" / "ladder.yaml").read_text())
LIMIT = {r["id"]: (float(r["limit"]), r["sense"]) for r in SPEC["rows"]}


def jload(p):
    return json.loads(Path(p).read_text())


def md_rows(text, ncols):
    """Cells of the markdown table rows with ncols cells (header and rule lines left out)."""
    out = []
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            if len(cells) == ncols and cells[0] not in ("row", "#", "address a", "VDD (V)"):
                out.append(cells)
    return out


def num(cell):
    """The leading number of a cell ('2.680e-04 LSB', '+0.2497', '> 11.76 ns')."""
    m = re.search(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?", cell)
    assert m, cell
    return float(m.group(0))


# ---- an independent walk of the netlist text --------------------------------------------------

def netlist_mos(text):
    """(model, d, g, s) of every X-called MOS of the simulation netlist (netlister.sim)."""
    out = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0].startswith("XM"):
            assert w[5] in ("sg13_lv_nmos", "sg13_lv_pmos"), line
            out.append((w[5], w[1], w[2], w[3]))
    return out


def reached(mos, sel):
    """Levels by breadth-first reach from VDD and VSS over conducting devices until they settle;
    returns the function reach(net) -> set of nets joined to it."""
    level = {"VDD": 1, "VSS": 0, **sel}
    while True:
        adj = defaultdict(set)
        for model, d, g, s in mos:
            gl = level.get(g)
            if gl is not None and gl == (1 if model == "sg13_lv_nmos" else 0):
                adj[d].add(s)
                adj[s].add(d)

        def reach(start):
            seen, todo = {start}, [start]
            while todo:
                for m in adj[todo.pop()]:
                    if m not in seen:
                        seen.add(m)
                        todo.append(m)
            return seen
        hi, lo = reach("VDD"), reach("VSS")
        assert not (hi & lo), "VDD shorted to VSS"
        new = dict(level, **{n: 1 for n in hi}, **{n: 0 for n in lo})
        if new == level:
            return reach
        level = new


def tap_of(mos, taps, addr):
    """{channel: the one string tap OUT<c> reaches} with channel c's select bits set to addr[c]."""
    bits = taps.bit_length() - 1
    sel = {f"SEL{c}_{b}": (addr[c] >> b) & 1 for c in range(4) for b in range(bits)}
    reach = reached(mos, sel)
    name = {design.tap_net(k, taps): k for k in range(taps)}
    out = {}
    for c in range(4):
        got = [name[n] for n in reach(f"OUT{c}") if n in name]
        assert len(got) == 1, (c, addr[c], got)
        out[c] = got[0]
    return out


@pytest.mark.parametrize("taps,arch", [(16, "binary"), (16, "tree2"), (64, "tree2"), (256, "tree2")])
def test_each_select_bit_alone_moves_the_tap_by_its_weight_walking_the_netlist(taps, arch):
    d = design.build(taps, arch)
    mos = netlist_mos(netlister.sim(d))
    bits = d.bits
    for b in range(bits):
        # channel c takes bit (b + c) % bits alone: each channel on its own tap, every bit seen
        addr = {c: 1 << ((b + c) % bits) for c in range(4)}
        got = tap_of(mos, taps, addr)
        assert got == {c: addr[c] for c in range(4)}
    # the datasheet's own walk (the Design's devices, union-find) gives the same weights
    w = DS.bit_weights(DS.address_map(d), bits)
    assert all(w[c] == [1 << b for b in range(bits)] for c in range(4))


def test_pin_table_bit_order_of_the_committed_datasheet():
    text = MD256.read_text()
    d = design.build(256, "tree2")
    mos = netlist_mos(netlister.sim(d))
    rows = md_rows(text, 7)
    sel = {r[1]: r for r in rows if r[1].startswith("SEL")}
    assert len(sel) == 8
    for b in range(8):
        r = sel[", ".join(f"SEL{c}_{b}" for c in range(4))]
        # independent: bit b alone on each channel reaches tap 2^b
        assert tap_of(mos, 256, {c: 1 << b for c in range(4)}) == {c: 1 << b for c in range(4)}
        assert num(r[5]) == 2 ** b
        assert ("(LSB)" in r[5]) == (b == 0) and ("(MSB)" in r[5]) == (b == 7)
        assert r[2] == "input"
    assert "SEL<c>_0 is the LSB and SEL<c>_7 the MSB" in text
    kinds = {r[1]: r[2] for r in rows if not r[1].startswith("SEL")}
    assert kinds == {"VREFP": "input", "VREFN": "input", "OUT0": "output", "OUT1": "output", "OUT2": "output",
                     "OUT3": "output", "VDD": "supply", "VSS": "supply"}
    assert "VDD = 1.08..1.32 V" in text and "logic 0 = VSS (0 V), logic 1 = VDD" in text


def test_swapped_select_bits_are_seen_by_both_walks_and_refused():
    """A design whose channel 0 reads SEL0_0 and SEL0_1 crossed: both walks give weights 2, 1 and
    the datasheet refuses it (never prints a binary map it did not find)."""
    d = design.build(16, "tree2")
    swap = {"SEL0_0": "SEL0_1", "SEL0_1": "SEL0_0"}
    bad = replace(d, devices=[replace(x, terms=tuple(swap.get(t, t) for t in x.terms)) for x in d.devices])
    amap = DS.address_map(bad)
    assert DS.bit_weights(amap, 4)[0][:2] == [2, 1] and DS.bit_weights(amap, 4)[1][:2] == [1, 2]
    mos = netlist_mos(netlister.sim(bad))
    assert tap_of(mos, 16, {0: 1, 1: 1, 2: 2, 3: 3})[0] == 2
    with pytest.raises(DS.CheckFailed):
        DS.check_binary(amap, 4)
    # bits 2 and 3 crossed: the LSB is still SEL0_0, the map is not binary all the same
    swap = {"SEL0_2": "SEL0_3", "SEL0_3": "SEL0_2"}
    bad = replace(d, devices=[replace(x, terms=tuple(swap.get(t, t) for t in x.terms)) for x in d.devices])
    amap = DS.address_map(bad)
    assert DS.bit_weights(amap, 4)[0] == [1, 2, 8, 4]
    with pytest.raises(DS.CheckFailed, match="address 4 selects tap 8"):
        DS.check_binary(amap, 4)


# ---- address-to-tap formula ---------------------------------------------------------------------

@pytest.mark.parametrize("taps", [16, 64, 256])
def test_tap_voltage_formula(taps):
    vn, vp = 0.0, 0.2
    for k in (0, 1, 2, taps // 2 - 1, taps // 2, taps - 1):
        assert DS.tap_voltage(k, taps, vn, vp) == pytest.approx(vn + k * (vp - vn) / (taps - 1), abs=1e-15)
    # N - 1 steps, not N: t(N-1) is VREFP exactly, t1 one LSB above VREFN
    assert DS.tap_voltage(taps - 1, taps, 0.1, 0.3) == pytest.approx(0.3)
    assert DS.tap_voltage(1, taps, 0.1, 0.3) == pytest.approx(0.1 + 0.2 / (taps - 1))
    assert DS.address_of({b: (5 >> b) & 1 for b in range(taps.bit_length() - 1)}, taps.bit_length() - 1) == 5


@pytest.mark.parametrize("taps,addrs", [(16, (0, 1, 5, 15)), (64, (1, 9, 32, 63)), (256, (1, 17, 128, 200))])
def test_address_selects_tap_of_its_binary_value(taps, addrs):
    mos = netlist_mos(netlister.sim(design.build(taps, "tree2")))
    for a in addrs:
        addr = {c: (a + c) % taps for c in range(4)}
        assert tap_of(mos, taps, addr) == addr


def test_committed_address_table():
    rows = md_rows(MD256.read_text(), 6)
    assert len(rows) >= 8
    for a, bits, g, i, k, mv in rows:
        a = int(a)
        assert bits == format(a, "08b") and int(k) == a and int(g) == a // 16 and int(i) == a % 16
        assert float(mv) == pytest.approx(a * 200.0 / 255, abs=6e-5)
    assert {int(r[0]) for r in rows} >= {0, 1, 15, 16, 127, 128, 255}


def test_span_and_lsb_table():
    rows = md_rows(MD256.read_text(), 5)
    want = {float(r["supply_v"]): (float(r["vrefn_v"]), float(r["vrefp_v"])) for r in SPEC["reference"]}
    assert {float(r[0]) for r in rows} == set(want)
    for s, vn, vp, span, lsb in rows:
        n, p = want[float(s)]
        assert (float(vn), float(vp), float(span)) == pytest.approx((n, p, p - n))
        assert float(lsb) == pytest.approx((p - n) / 255 * 1e3, rel=1e-4)
    assert tuple(jload(R2P)["sizes"]["SPAN_V"]) == tuple(want[1.08])


# ---- pure pieces: margin and worst --------------------------------------------------------------

def test_margin_sign_both_sides_of_the_limit_both_senses():
    assert DS.margin(0.30, 0.25, "max") == pytest.approx(-0.05)
    assert DS.margin(0.20, 0.25, "max") == pytest.approx(+0.05)
    assert DS.margin(0.30, 0.25, "min") == pytest.approx(+0.05)
    assert DS.margin(0.20, 0.25, "min") == pytest.approx(-0.05)
    assert DS.margin(None, 0.25, "max") is None
    assert DS.inside(0.25, 0.25, "max") and not DS.inside(0.2500001, 0.25, "max")
    assert DS.inside(8.0, 8.0, "min") and not DS.inside(7.99, 8.0, "min")
    with pytest.raises(ValueError):
        DS.margin(1, 2, "mx")
    assert DS.fmt_margin(-0.05).startswith("-") and DS.fmt_margin(0.05).startswith("+")


@pytest.mark.parametrize("vals", [[0.2, 0.7], [0.7, 0.2], [0.7, 0.2, 0.5], [0.5, 0.2, 0.7]])
def test_worst_both_orders(vals):
    assert DS.worst(vals, "max") == 0.7 and DS.worst(vals, "min") == 0.2
    assert vals[DS.worst_index(vals, "max")] == 0.7 and vals[DS.worst_index(vals, "min")] == 0.2
    with pytest.raises(ValueError):
        DS.worst([], "max")
    with pytest.raises(ValueError):
        DS.worst([0.1, float("nan")], "max")


@pytest.mark.parametrize("first", [3, 5])
def test_monte_carlo_line_takes_the_greatest_sample_either_order(first):
    """Two samples raised above all others, unequal, in both orders: the line shows the greater
    and names its sample and seed."""
    r1, r2, r3 = jload(R1P), jload(R2P), jload(R3P)
    other = 8 if first == 3 else 3
    r3["rows"][first]["inl_lsb"] = 0.41
    r3["rows"][other]["inl_lsb"] = 0.39
    r3["rows"][first]["recovery"] = dict(r3["rows"][first]["recovery"], recovery_ns=7.9)
    r3["rows"][other]["recovery"] = dict(r3["rows"][other]["recovery"], recovery_ns=7.7)
    lines = DS.lines_256(SPEC, r1, r2, r3, None, None)
    for rid, want in (("inl", 0.41), ("recovery", 7.9)):
        ln = next(x for x in lines if x["row"] == rid and "Monte Carlo" in x["netlist"])
        assert ln["value"] == want
        assert f"sample {first}, seed {20261217 + first}" in ln["seed"]
        assert ln["margin"] == pytest.approx(LIMIT[rid][0] - want)


def test_dc_op_worst_over_codes_both_orders():
    v = np.linspace(0.0, 0.2, 256)
    a, b = v.copy(), v.copy()
    a[50] += 0.3 * 0.2 / 255          # INL 0.3 at 50
    a[200] -= 0.1 * 0.2 / 255         # INL -0.1 at 200
    b[200] += 0.3 * 0.2 / 255         # the same, the other way round
    b[50] -= 0.1 * 0.2 / 255
    for x in (a, b):
        inl, dnl = DS.inl_dnl(x)
        assert DS.worst(np.abs(inl), "max") == pytest.approx(0.3)
        assert DS.worst(np.abs(dnl), "max") == pytest.approx(0.3)


# ---- the committed 256-tap page against the records ----------------------------------------------

SPEC_COLS = 11


def spec_lines():
    rows = md_rows(MD256.read_text(), SPEC_COLS)
    assert rows, "no specification table in datasheet/ladder256.md"
    return rows


def test_spec_table_values_against_the_records():
    r1, r2, r3 = jload(R1P), jload(R2P), jload(R3P)
    key = {"dnl": "dnl_lsb", "inl": "inl_lsb", "c2c": "c2c_lsb", "current": "current_ua"}
    seen = set()
    for row, corner, sup, netlist, value, limit, marg, verdict, run, seed, note in spec_lines():
        lim, sense = LIMIT[row]
        assert num(limit) == lim and limit.startswith("<=" if sense == "max" else ">=")
        v = num(value)
        if netlist == "schematic":
            e = [x for x in r1["entries"] if x["row"] == row and x["corner"] == corner
                 and x["netlist"] == "schematic" and x["supply"] == 1.08]
            assert len(e) == 1
            e = e[0]
            want = e["value"] if "value" in e else (
                r2["rows"][corner]["recovery"]["recovery_ns"] if row == "recovery" else r2["rows"][corner][key[row]])
            assert verdict.split(" (")[0] == e["verdict"]
            assert "not counted as met" in verdict
            assert seed.startswith("none")
            assert ("R1" in run) and (("R2" in run) == ("value" not in e))
            if row in DS.TAPDC_ROWS:
                if "value" in e:     # the levels the four channels deliver (tap DC staircase)
                    assert run == "R1" and note.startswith(DS.STAIR_NOTE), (row, corner, note)
                    assert r2["rows"][corner]["dnl_inl_source"].startswith("tapdc staircase")
                else:
                    assert "the kickback bench's DC op" in note and "tap DC staircase" not in note
        elif netlist.startswith("schematic, Monte Carlo"):
            vals = [(s["recovery"]["recovery_ns"] if row == "recovery" else s[key[row]], s["sample"], s["seed"])
                    for s in r3["rows"]]
            want, sample, sd = max(vals)
            assert f"sample {sample}, seed {sd}" in seed and seed.startswith("20261217 + i")
            assert run == "R3" and "not counted as met" in verdict
            assert verdict.startswith(f"inside the limit in {sum(x <= lim for x, _, _ in vals)} of 40")
        else:
            assert row == "area" and netlist.startswith("layout")
            want = jload(need(AREA256))["area_mm2"]
            assert verdict == "FAIL" and run == "R4"
        seen.add((row, netlist.split(",")[0] if "Monte" not in netlist else "mc", corner))
        assert v == pytest.approx(want, rel=6e-4), (row, corner, netlist)
        m = num(marg)
        assert m == pytest.approx(lim - want, rel=2e-3, abs=1e-4), (row, corner, netlist)
        assert (m >= 0) == (want <= lim)
    for row in ("dnl", "inl", "recovery", "c2c", "current"):
        assert {(row, "schematic", c) for c in ("tt", "ss", "ff")} | {(row, "mc", "tt")} <= seen
    assert ("area", "layout (GDS bounding box)", "-") in seen


def test_area_line_fails_the_row():
    a = jload(need(AREA256))["area_mm2"]
    assert a == pytest.approx(0.0754, abs=5e-5) and a > LIMIT["area"][0]
    line = next(r for r in spec_lines() if r[0] == "area")
    assert num(line[4]) == pytest.approx(a, rel=6e-4) and num(line[6]) < 0 and line[7] == "FAIL"
    assert "**FAIL** against the 0.05 mm2 row" in MD256.read_text()


def test_no_pass_where_the_record_says_fail_or_not_run():
    r1 = jload(R1P)
    text = MD256.read_text()
    table = spec_lines()
    bad = [e for e in r1["entries"] if e["verdict"] in ("FAIL", "NOT RUN")]
    assert bad
    for e in bad:
        for r in table:
            if r[0] == e["row"] and r[1] == e["corner"] and r[3] == e["netlist"] and e["supply"] == 1.08:
                assert "PASS" not in r[7], r
    # every line that says PASS is a line the record itself says PASS for
    for line in text.splitlines():
        if "PASS" in line:
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            assert len(cells) == SPEC_COLS, line
            e = [x for x in r1["entries"] if x["row"] == cells[0] and x["corner"] == cells[1]
                 and x["netlist"] == cells[3] and x["supply"] == 1.08]
            assert len(e) == 1 and e[0]["verdict"] == "PASS" and "not counted as met" in cells[7], line
    # the not-run list: NOT RUN or FAIL, never PASS
    bullets = [ln for ln in text.splitlines() if re.match(r"- (dnl|inl|recovery|c2c|current|area), ", ln)]
    # (an extracted line may carry the independent check's figure beside it: never a PASS)
    assert bullets and all(re.search(r": (NOT RUN|FAIL)( \(by this project; an independent check's figure at "
                                     r"\w+: [^()]+, (FAIL|undecided) \(R\d+\)\))?$", ln) for ln in bullets), bullets
    # the row status: no row shown met (none is met in R1, and the unmet list prints every one)
    status = md_rows(text, 4)
    assert {r[0] for r in status} == set(SPEC["binding"]["rows"])
    rv = {r["row"]: r["verdict"] for r in r1["rows"]}
    for row, r1v, st, _ in status:
        assert r1v == rv[row] and rv[row] != "PASS" and st == "**unmet**"


def test_function_level_never_pass_for_a_failing_record_line():
    r1, r2, r3 = jload(R1P), jload(R2P), jload(R3P)
    for e in r1["entries"]:
        if e["row"] == "recovery" and e["corner"] == "ss" and e["netlist"] == "schematic" and e["supply"] == 1.08:
            e.update(verdict="FAIL", value=9.0)
    lines = DS.lines_256(SPEC, r1, r2, r3, {"taps": 256, "area_mm2": 0.04, "source": "x"}, None)
    ln = next(x for x in lines if x["row"] == "recovery" and x["corner"] == "ss" and x["netlist"] == "schematic")
    assert "PASS" not in DS.verdict_text(ln, True) and ln["margin"] == pytest.approx(-1.0)
    area = next(x for x in lines if x["row"] == "area")
    # inside the limit but no clean sign-off: not a PASS
    assert area["margin"] == pytest.approx(0.01) and area["verdict"] != "PASS"


def test_dc_op_figures_against_the_record_and_the_page():
    dc = jload(DCOP_CASE)
    assert (dc["taps"], dc["netlist"], dc["corner"], dc["supply_v"], dc["seed"]) == (256, "schematic", "tt", 1.08, None)
    v = np.array(dc["taps_v"])
    q = (v[-1] - v[0]) / 255
    inl = (v - v[0]) / q - np.arange(256)
    dnl = np.diff(v) / q - 1
    wi, wd = float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))
    rec = jload(R2P)["rows"]["tt"]
    if not rec["dnl_inl_source"].startswith("tapdc staircase"):     # R2 holds the kickback bench's DC op
        assert wi == pytest.approx(rec["inl_lsb"], abs=1e-9) and wd == pytest.approx(rec["dnl_lsb"], abs=1e-9)
        assert dc["i_vrefp_a"] * 1e6 == pytest.approx(rec["current_ua"], rel=1e-9)
    else:                # the levels the channels deliver: within what the second reader allows of the op
        eps = jload(TD)["corners"]["tt"]["second_reader_worst_v"]
        allow = indep_allow(eps, q)
        assert abs(wi - rec["inl_lsb"]) <= allow and abs(wd - rec["dnl_lsb"]) <= allow
        assert dc["i_vrefp_a"] * 1e6 == pytest.approx(rec["current_ua"], rel=0.02)
    i2, d2 = DS.inl_dnl(v)
    assert DS.worst(np.abs(i2), "max") == pytest.approx(wi, rel=1e-12)
    m = re.search(r"Worst \|INL\| ([\d.e-]+) LSB, worst \|DNL\| ([\d.e-]+) LSB", MD256.read_text())
    assert m and float(m.group(1)) == pytest.approx(wi, rel=1e-5) and float(m.group(2)) == pytest.approx(wd, rel=1e-5)


def test_other_figures_of_the_page():
    """The figures printed in the text: the DC op's current, measured LSB and the string-only INL/DNL
    (recomputed here from the op's fixture), their agreement with the record, the Monte Carlo worsts
    and the area's excess."""
    text = MD256.read_text()
    dc = jload(DCOP_CASE)
    v, sv = np.array(dc["taps_v"]), np.array(dc["string_v"])
    m = re.search(r"LSB measured ([\d.]+) mV\), ladder current ([\d.]+) uA", text)
    assert float(m.group(1)) == pytest.approx((v[-1] - v[0]) / 255 * 1e3, rel=1e-5)
    assert float(m.group(2)) == pytest.approx(dc["i_vrefp_a"] * 1e6, rel=1e-6)
    q = (sv[-1] - sv[0]) / 255
    m = re.search(r"own nodes alone \(the ends at the VREFN/VREFP ports\): worst \|INL\| ([\d.e-]+) LSB, worst "
                  r"\|DNL\| ([\d.e-]+) LSB", text)
    assert float(m.group(1)) == pytest.approx(np.max(np.abs((sv - sv[0]) / q - np.arange(256))), rel=1e-4)
    assert float(m.group(2)) == pytest.approx(np.max(np.abs(np.diff(sv) / q - 1)), rel=1e-4)
    rec = jload(R2P)["rows"]["tt"]
    q = (v[-1] - v[0]) / 255
    di = abs(np.max(np.abs((v - v[0]) / q - np.arange(256))) - rec["inl_lsb"])
    dd = abs(np.max(np.abs(np.diff(v) / q - 1)) - rec["dnl_lsb"])
    if not rec["dnl_inl_source"].startswith("tapdc staircase"):
        m = re.search(r"they agree within ([\d.e-]+) LSB \(asked: ([\d.e-]+) LSB\)", text)
        assert float(m.group(1)) <= float(m.group(2)) == 1e-9
        assert float(m.group(1)) == pytest.approx(max(di, dd), rel=0.1, abs=1e-13)
    else:
        m = re.search(r"differ by ([\d.e-]+) and ([\d.e-]+) LSB, inside the ([\d.e-]+) / ([\d.e-]+) LSB", text)
        assert m, "no agreement sentence of the delivered levels and the op"
        assert float(m.group(1)) == pytest.approx(di, rel=0.05, abs=1e-12)
        assert float(m.group(2)) == pytest.approx(dd, rel=0.05, abs=1e-12)
        allow = indep_allow(jload(TD)["corners"]["tt"]["second_reader_worst_v"], q)
        assert di <= float(m.group(3)) <= allow * 1.01 and dd <= float(m.group(4)) <= allow * 1.01
    r3 = jload(R3P)["rows"]
    m = re.search(r"Worst over the samples: INL ([\d.]+) LSB \(limit ([\d.]+)\), DNL ([\d.]+) LSB \(limit ([\d.]+)\)", text)
    assert float(m.group(1)) == pytest.approx(max(s["inl_lsb"] for s in r3), rel=6e-4)
    assert float(m.group(3)) == pytest.approx(max(s["dnl_lsb"] for s in r3), rel=6e-4)
    assert (float(m.group(2)), float(m.group(4))) == (LIMIT["inl"][0], LIMIT["dnl"][0])
    a = jload(need(AREA256))["area_mm2"]
    assert f"over by {a / LIMIT['area'][0] - 1:.0%}" in text


def test_kickback_figure_against_the_record():
    text = MD256.read_text()
    rec = next(e for e in jload(R1P)["entries"] if e["row"] == "recovery" and e["corner"] == "ss"
               and e["netlist"] == "schematic" and e["supply"] == 1.08)
    m = re.search(r"\*\*([\d.]+) ns\*\* \(term out\)", text)
    assert m and float(m.group(1)) == pytest.approx(rec["value"], abs=1e-3)
    assert float(m.group(1)) < LIMIT["recovery"][0]
    m = re.search(r"the record's at ss \(R1\): ([\d.]+) ns", text)
    assert m and float(m.group(1)) == pytest.approx(rec["value"], abs=1e-4)


def test_runs_and_seeds_named():
    text = MD256.read_text()
    for k in ("R1", "R2", "R3", "R4", "R5", "R6"):
        assert re.search(rf"^- \*\*{k}\*\*: .*(Seed|seed)", text, re.M), k
    assert "20261217 + i" in text
    for r in spec_lines():
        assert r[8] and r[9], r


def test_committed_pictures_small_and_linked():
    text = MD256.read_text()
    pngs = sorted((ROOT / "datasheet").rglob("*.png"))
    assert pngs
    for p in pngs:
        assert p.stat().st_size < 300 * 1024, p
        assert p.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for p in (ROOT / "datasheet" / "ladder256").glob("*.png"):
        assert f"(ladder256/{p.name})" in text
    assert not [p for p in (ROOT / "datasheet").rglob("*") if p.suffix.lower() in (".gds", ".txt", ".raw", ".spice")]


# ---- missing and garbled inputs ---------------------------------------------------------------------

def _root(tmp_path):
    r = tmp_path / "root"
    shutil.copytree(ROOT / "spec", r / "spec")
    shutil.copytree(ROOT / "reports", r / "reports")
    return r


def _run(capsys, *args):
    rc = DS.main(list(args))
    err = capsys.readouterr().err.strip()
    return rc, err


@pytest.mark.parametrize("name", ["ladder256_rows.json", "tree2_256_rows.json", "tree2_256_mc40.json"])
def test_missing_record_exit_2(tmp_path, capsys, name):
    r = _root(tmp_path)
    (r / "reports" / name).unlink()
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
    assert rc == 2 and "missing input" in err and name in err and len(err.splitlines()) == 1
    assert not (tmp_path / "o" / "ladder256.md").exists()


@pytest.mark.parametrize("name,garble", [
    ("ladder256_rows.json", lambda s: s[: len(s) // 2]),
    ("tree2_256_rows.json", lambda s: re.sub(r'"dnl_lsb": (\d)', r'"dnl_lsb": "x\1', s, count=1)),
    ("tree2_256_mc40.json", lambda s: s.replace('"inl_lsb": 0.0745', '"inl_lsb": "abc', 1)),
    ("ladder256_rows.json", lambda s: re.sub(r'"verdict": "[A-Z ]+"', '"verdict": "MAYBE"', s, count=1)),
])
def test_garbled_record_exit_2(tmp_path, capsys, name, garble):
    r = _root(tmp_path)
    p = r / "reports" / name
    s = p.read_text()
    g = garble(s)
    assert g != s
    p.write_text(g)
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
    assert rc == 2 and "garbled input" in err and len(err.splitlines()) == 1
    assert not (tmp_path / "o" / "ladder256.md").exists()


def test_missing_dc_op_exit_2(tmp_path, capsys):
    r = _root(tmp_path)
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
    assert rc == 2 and "missing input" in err and "datasheet_dcop.json" in err


def test_garbled_dc_op_exit_2(tmp_path, capsys):
    r = _root(tmp_path)
    res = r / "build" / "datasheet" / "ladder256" / "results"
    res.mkdir(parents=True)
    dc = jload(DCOP_CASE)
    dc["taps_v"] = dc["taps_v"][:100]
    (res / "datasheet_dcop.json").write_text(json.dumps(dc))
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
    assert rc == 2 and "garbled input" in err and "256 finite tap voltages" in err


# ---- the flow's sizes (16 taps: the flow's own build, copied) -----------------------------------

KICK_SS = Path("runs") / "kickback_schematic_ss_1.08" / "kickback.wave.txt"


def _flow(tmp_path):
    """A copy of what the datasheet reads of the flow's 16-tap build (`make check` makes it): the
    design, the result files and the ss 1.08 V schematic kickback run's waveform (never committed:
    waveforms stay in build/)."""
    src = Path(need(BUILD16))
    b = tmp_path / "build" / "ladder16"
    (b / "results").mkdir(parents=True)
    shutil.copy(src / "design.json", b / "design.json")
    for f in ("speccheck", "bench", "kickback", "c2c", "area"):
        if (src / "results" / f"{f}.json").is_file():
            shutil.copy(src / "results" / f"{f}.json", b / "results" / f"{f}.json")
    (b / KICK_SS).parent.mkdir(parents=True)
    shutil.copy(need(str(src / KICK_SS)), b / KICK_SS)
    return tmp_path / "build"


def test_flow_16_page_against_its_speccheck(tmp_path, capsys):
    b = _flow(tmp_path)
    rc, err = _run(capsys, "--taps", "16", "--build", str(b), "--out", str(tmp_path / "o"))
    assert rc == 0, err
    text = (tmp_path / "o" / "ladder16.md").read_text()
    sc = jload(b / "ladder16" / "results" / "speccheck.json")
    rows = md_rows(text, 12)
    assert len(rows) == len(sc["lines"])
    for cells, x in zip(rows, sc["lines"]):
        assert (cells[0], cells[1], cells[3], cells[7]) == (x["row"], x["corner"], x["netlist"], x["verdict"])
        if x.get("value") is None:
            assert cells[4] == "-" and cells[6] == "-" and "PASS" not in cells[7]
        else:
            assert num(cells[4]) == pytest.approx(x["value"], rel=6e-4)
            assert num(cells[6]) == pytest.approx(x["limit"] - x["value"], rel=2e-3, abs=1e-4)
        assert cells[10] == ("none" if x.get("seed") is None else str(x["seed"]))
    # INL / DNL against code: recomputed here from the tap DC sweep's taps
    tr = jload(b / "ladder16" / "results" / "bench.json")["runs"][0]
    w = []
    for c in range(4):
        v = np.array(tr["taps_v"][f"OUT{c}"])
        q = (v[-1] - v[0]) / 15
        w.append((np.max(np.abs((v - v[0]) / q - np.arange(16))), np.max(np.abs(np.diff(v) / q - 1))))
    m = re.search(r"Worst \|INL\| ([\d.e-]+) LSB, worst \|DNL\| ([\d.e-]+) LSB", text)
    assert float(m.group(1)) == pytest.approx(max(x for x, _ in w), rel=1e-3)
    assert float(m.group(2)) == pytest.approx(max(y for _, y in w), rel=1e-3)
    for png in ("mc_inl_dnl.png", "kickback_ss.png", "inl_dnl_code.png"):
        assert (tmp_path / "o" / "ladder16" / png).stat().st_size > 1000
    assert "SEL<c>_0 is the LSB and SEL<c>_3 the MSB" in text


@pytest.mark.parametrize("what", ["missing speccheck", "garbled kickback", "short wave", "bad design"])
def test_flow_16_bad_inputs_exit_2(tmp_path, capsys, what):
    b = _flow(tmp_path)
    res = b / "ladder16" / "results"
    if what == "missing speccheck":
        (res / "speccheck.json").unlink()
    elif what == "garbled kickback":
        (res / "kickback.json").write_text("{\"runs\": [")
    elif what == "short wave":
        w = b / "ladder16" / KICK_SS
        lines = w.read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-1])
        w.write_text("\n".join(lines) + "\n")
    else:
        (b / "ladder16" / "design.json").write_text(json.dumps({"taps": 16, "arch": "binary"}))
    rc, err = _run(capsys, "--taps", "16", "--build", str(b), "--out", str(tmp_path / "o"))
    assert rc == 2 and len(err.splitlines()) == 1 and ("missing input" in err or "garbled input" in err), err
    assert not (tmp_path / "o" / "ladder16.md").exists()


def test_refused_tap_count_exit_2(capsys):
    rc, err = _run(capsys, "--taps", "32")
    assert rc == 2 and "refused" in err


# ---- DNL, INL and current at 256 taps: the staircase's values (R1) or the DC op's (R2) ------------

STAIR_SRC = "tapdc staircase (OUT0..3 at every address, the levels the channels deliver)"
DCOP_SRC = "kickback bench's DC op (the string's taps; the tap DC sweep did not end)"
CORNERS = ("tt", "ss", "ff")


def indep_allow(eps, q, n=256):
    """Here, on its own: levels each within eps of the op's taps move the worst |INL| and |DNL| by
    at most 2 eps over the smallest LSB the levels can have, times (1 + 2/(N-1)) for the LSB's own
    move (|INL|, |DNL| below 1), plus the two ops' 1e-9 LSB."""
    return 2 * eps / (q - 2 * eps / (n - 1)) * (1 + 2 / (n - 1)) + 2e-9


def fig_of(vc, i_ua):
    q = (vc[:, -1] - vc[:, 0]) / (vc.shape[1] - 1)
    inl = (vc - vc[:, :1]) / q[:, None] - np.arange(vc.shape[1])
    dnl = np.diff(vc, axis=1) / q[:, None] - 1
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))), "current_ua": i_ua}


def _binding(e):
    return e["netlist"] == "schematic" and e["supply"] == 1.08 and e["row"] in ("dnl", "inl", "current")


def staircase_records(eps=2e-6, seed=1, bad_corner=None):
    """(R1, R2, tapdc256) as make tree2-256 writes them when the staircase ran at every corner:
    the levels are the DC op fixture's taps moved by at most eps on each of the four channels
    (the same levels at ss and ff: their own numbers matter not here)."""
    r1, r2 = jload(R1P), jload(R2P)
    dc = jload(DCOP_CASE)
    v = np.array(dc["taps_v"])
    vc = v + np.random.default_rng(seed).uniform(-eps, eps, (4, 256))
    fig = fig_of(vc, dc["i_vrefp_a"] * 1e6 * (1 + 1e-4))
    q = (v[-1] - v[0]) / 255
    for e in r1["entries"]:
        if _binding(e):
            val = fig[{"dnl": "dnl_lsb", "inl": "inl_lsb", "current": "current_ua"}[e["row"]]]
            e.update(value=val, verdict="PASS" if val <= e["limit"] else "FAIL", note="", seed=None)
    td = {"taps": 256, "cell": "ladder256", "arch": "tree2", "supply_v": 1.08, "ok": True,
          "made_by": "make tree2-256 (test records)", "corners": {}}
    for c in CORNERS:
        r2["rows"][c].update(dnl_lsb=fig["dnl_lsb"], inl_lsb=fig["inl_lsb"], current_ua=fig["current_ua"],
                             dnl_inl_source=STAIR_SRC)
        td["corners"][c] = {"ok": True, "status": "ok", "reason": None, "seconds": 1000.0 + len(c), "hold_s": 7e-9,
                            "second_reader_worst_v": float(np.max(np.abs(vc - v))),
                            "second_reader_tolerance_v": 0.01 * q, "figures": dict(fig, c2c_lsb=0.001)}
    return r1, r2, td


def fallback_records():
    """(R1, R2) as make tree2-256 wrote them when the tap DC runs failed: no DNL/INL/current value
    in R1, R2 from the kickback bench's DC op (at tt the DC op fixture's figures)."""
    r1, r2 = jload(R1P), jload(R2P)
    for e in r1["entries"]:
        if _binding(e):
            e.pop("value", None)
            e.update(verdict="FAIL", note="run failed: ngspice exit code -15: Note: test")
    dc = jload(DCOP_CASE)
    v = np.array(dc["taps_v"])
    f = fig_of(v[None, :], dc["i_vrefp_a"] * 1e6)
    for c in CORNERS:
        r2["rows"][c]["dnl_inl_source"] = DCOP_SRC
    r2["rows"]["tt"].update(f)
    return r1, r2


def test_tapdc_sources_both_cases():
    r1, r2, td = staircase_records()
    assert DS.tapdc_sources(SPEC, r1, r2, td) == {c: "staircase" for c in CORNERS}
    f1, f2 = fallback_records()
    assert DS.tapdc_sources(SPEC, f1, f2, None) == {c: "dcop" for c in CORNERS}
    # a staircase record that is there but not ok does not matter where R1 holds no value
    td_bad = json.loads(json.dumps(td))
    td_bad["ok"] = False
    td_bad["corners"]["ss"] = {"ok": False, "why": "1 runs", "reason": "x"}
    assert DS.tapdc_sources(SPEC, f1, f2, td_bad) == {c: "dcop" for c in CORNERS}
    # mixed: ss without a value, the others from the staircase
    for e in r1["entries"]:
        if _binding(e) and e["corner"] == "ss":
            e.pop("value")
            e.update(verdict="FAIL", note="run failed: timeout")
    r2["rows"]["ss"]["dnl_inl_source"] = DCOP_SRC
    assert DS.tapdc_sources(SPEC, r1, r2, td_bad) == {"tt": "staircase", "ss": "dcop", "ff": "staircase"}


@pytest.mark.parametrize("what", ["r2 from the dc op", "r2 staircase, r1 no value", "td corner not ok",
                                  "td figure differs", "r2 figure differs"])
def test_tapdc_sources_refuses_records_of_different_runs(what):
    r1, r2, td = staircase_records()
    if what == "r2 from the dc op":
        r2["rows"]["ff"]["dnl_inl_source"] = DCOP_SRC
    elif what == "r2 staircase, r1 no value":
        r1, _ = fallback_records()
    elif what == "td corner not ok":
        td["corners"]["tt"]["ok"] = False
    elif what == "td figure differs":
        td["corners"]["ss"]["figures"]["inl_lsb"] *= 1.001
    else:
        r2["rows"]["tt"]["current_ua"] += 0.01
    with pytest.raises(DS.CheckFailed, match="different runs"):
        DS.tapdc_sources(SPEC, r1, r2, td)


def test_tapdc_sources_missing_or_partial():
    r1, r2, td = staircase_records()
    with pytest.raises(DS.DatasheetError, match="missing input.*tapdc256"):
        DS.tapdc_sources(SPEC, r1, r2, None)
    for e in r1["entries"]:
        if _binding(e) and e["corner"] == "tt" and e["row"] == "current":
            e.pop("value")
    with pytest.raises(DS.DatasheetError, match="garbled input.*a value for dnl, inl only"):
        DS.tapdc_sources(SPEC, r1, r2, td)


@pytest.mark.parametrize("seed", [0, 1, 2, 3])
def test_stair_bound_holds_for_levels_within_eps(seed):
    """Levels moved by up to eps (random, and the worst kinds: the two ends pulled apart, every
    other tap alternately) never move the worst |INL| / |DNL| by more than the bound, and the
    bound is not loose by more than a factor 2 for the alternating case."""
    v = np.array(jload(DCOP_CASE)["taps_v"])
    q = (v[-1] - v[0]) / 255
    eps = 0.01 * q
    inl0, dnl0 = DS.inl_dnl(v)
    wi, wd = float(np.max(np.abs(inl0))), float(np.max(np.abs(dnl0)))
    bi, bd = DS.stair_bound(eps, q, 256, wi, wd)
    rng = np.random.default_rng(seed)
    sign = np.where(np.arange(256) % 2 == 0, 1.0, -1.0) * (1 if seed % 2 else -1)
    ends = np.zeros(256)
    ends[0], ends[-1] = -eps, eps
    for d in (rng.uniform(-eps, eps, 256), eps * sign, ends, -ends, eps * np.sign(rng.standard_normal(256))):
        inl, dnl = DS.inl_dnl(v + d)
        assert abs(float(np.max(np.abs(inl))) - wi) <= bi
        assert abs(float(np.max(np.abs(dnl))) - wd) <= bd
    inl, dnl = DS.inl_dnl(v + eps * sign)
    assert abs(float(np.max(np.abs(dnl))) - wd) > bd / 2
    assert indep_allow(eps, q) >= max(bi, bd)
    with pytest.raises(DS.CheckFailed):
        DS.stair_bound(200 * q, q, 256, wi, wd)


def test_dc_op_against_record_both_cases():
    v = np.array(jload(DCOP_CASE)["taps_v"])
    f1, f2 = fallback_records()
    src = DS.tapdc_sources(SPEC, f1, f2, None)
    c = DS.dcop_against_record(v, SPEC, f1, f2, None, src)
    assert c["kind"] == "dcop" and max(c["di"], c["dd"]) <= DS.DCOP_TOL_LSB == c["tol_inl"] == c["tol_dnl"]
    f2["rows"]["tt"]["dnl_lsb"] += 1e-8          # the old check: an op 1e-8 LSB away is refused
    with pytest.raises(DS.CheckFailed, match="dcop"):
        DS.dcop_against_record(v, SPEC, f1, f2, None, src)
    r1, r2, td = staircase_records()
    src = DS.tapdc_sources(SPEC, r1, r2, td)
    c = DS.dcop_against_record(v, SPEC, r1, r2, td, src)
    q = (v[-1] - v[0]) / 255
    assert c["kind"] == "staircase" and c["eps_v"] == td["corners"]["tt"]["second_reader_worst_v"]
    assert c["di"] <= c["tol_inl"] <= indep_allow(c["eps_v"], q) and c["dd"] <= c["tol_dnl"] <= indep_allow(c["eps_v"], q)
    assert c["rec_dnl"] == next(e["value"] for e in r1["entries"] if _binding(e) and e["row"] == "dnl"
                                and e["corner"] == "tt")
    # the record's tt DNL further from the op than the second reader allows: refused
    for e in r1["entries"]:
        if _binding(e) and e["row"] == "dnl" and e["corner"] == "tt":
            e["value"] = c["dnl"] + c["tol_dnl"] * 1.01
    with pytest.raises(DS.CheckFailed, match="staircase"):
        DS.dcop_against_record(v, SPEC, r1, r2, td, src)
    # a second reader that saw nothing cannot excuse a difference either
    r1, r2, td = staircase_records(eps=1e-6)
    for x in td["corners"].values():
        x["second_reader_worst_v"] = 0.0
    with pytest.raises(DS.CheckFailed):
        DS.dcop_against_record(v, SPEC, r1, r2, td, src)


def test_lines_and_words_both_cases():
    r3 = jload(R3P)
    r1, r2, td = staircase_records()
    src = DS.tapdc_sources(SPEC, r1, r2, td)
    for ln in DS.lines_256(SPEC, r1, r2, r3, None, None):
        if ln["row"] in DS.TAPDC_ROWS and ln["netlist"] == "schematic":
            assert ln["run"] == "R1" and ln["value_note"] == DS.STAIR_NOTE
    w = DS.tapdc_words(SPEC, r1, td, src)
    assert w["stair"] == list(CORNERS) and not w["dcop"]
    assert "did not end" not in w["table"] + " ".join(w["not_run"]) and "no value" not in w["table"]
    assert "7 ns hold" in w["table"] and "R7" in w["table"] and DS.STAIR_NOTE in w["table"]
    eps = td["corners"]["tt"]["second_reader_worst_v"]
    assert f"worst difference {eps * 1e6:.3g} uV" in w["table"]
    f1, f2 = fallback_records()
    src = DS.tapdc_sources(SPEC, f1, f2, None)
    for ln in DS.lines_256(SPEC, f1, f2, r3, None, None):
        if ln["row"] in DS.TAPDC_ROWS and ln["netlist"] == "schematic":
            assert ln["run"] == "R2 (value), R1 (verdict)" and "kickback bench's DC op" in ln["value_note"]
            assert "run failed: ngspice exit code -15" in ln["value_note"]
    w = DS.tapdc_words(SPEC, f1, None, src)
    assert w["dcop"] == list(CORNERS) and "no value in R1 at tt, ss and ff" in w["table"]
    assert "run failed: ngspice exit code -15" in w["table"] and "staircase" not in w["table"]
    assert len(w["not_run"]) == 1 and "R7" not in w["not_run"][0]
    # lines_256 alone refuses a fallback where R2 holds the staircase's figure
    f2["rows"]["ss"]["dnl_inl_source"] = STAIR_SRC
    with pytest.raises(DS.CheckFailed, match="different runs"):
        DS.lines_256(SPEC, f1, f2, r3, None, None)


def _root_with(tmp_path, r1, r2, td):
    r = _root(tmp_path)
    (r / "reports" / "ladder256_rows.json").write_text(json.dumps(r1, indent=1))
    (r / "reports" / "tree2_256_rows.json").write_text(json.dumps(r2, indent=1))
    if td is None:
        (r / "reports" / "tapdc256.json").unlink(missing_ok=True)
    else:
        (r / "reports" / "tapdc256.json").write_text(json.dumps(td, indent=1))
    return r


def test_missing_tapdc_record_exit_2(tmp_path, capsys):
    r1, r2, _ = staircase_records()
    r = _root_with(tmp_path, r1, r2, None)
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
    assert rc == 2 and "missing input" in err and "tapdc256.json" in err and len(err.splitlines()) == 1
    assert not (tmp_path / "o" / "ladder256.md").exists()


@pytest.mark.parametrize("garble", ["half", "corner without ok", "ok corner without hold", "figures not numbers",
                                    "other taps"])
def test_garbled_tapdc_record_exit_2(tmp_path, capsys, garble):
    """Garbled, it is refused whichever case the other records hold (it is read whenever there)."""
    r1, r2, td = staircase_records()
    if garble == "corner without ok":
        del td["corners"]["ss"]["ok"]
    elif garble == "ok corner without hold":
        del td["corners"]["tt"]["hold_s"]
    elif garble == "figures not numbers":
        td["corners"]["ff"]["figures"]["dnl_lsb"] = "0.1"
    elif garble == "other taps":
        td["taps"] = 64
    for i, recs in enumerate(((r1, r2), fallback_records())):
        r = _root_with(tmp_path / f"case{i}", *recs, td)
        p = r / "reports" / "tapdc256.json"
        if garble == "half":
            p.write_text(p.read_text()[:200])
        rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--out", str(tmp_path / "o"))
        assert rc == 2 and "garbled input" in err and "tapdc256.json" in err and len(err.splitlines()) == 1, err
    assert not (tmp_path / "o" / "ladder256.md").exists()


def datasheet_build(tmp_path):
    """A build folder for the 256-tap page: the datasheet's runs as the flow made them in
    build/datasheet/ladder256 (read only; `make test` makes the kickback run), the DC op the test
    case's, and the laid-out 256-tap ladder's results when the flow signed it off."""
    need(str(DS256 / "results" / "kickback.json"))
    dcb = tmp_path / "build"
    ds = dcb / "datasheet" / "ladder256"
    shutil.copytree(DS256 / "results", ds / "results")
    (ds / "runs").symlink_to(DS256 / "runs")
    shutil.copy(DCOP_CASE, ds / "results" / "datasheet_dcop.json")
    if (ROOT / "build" / "tree2" / "ladder256").is_dir():
        (dcb / "tree2").mkdir()
        (dcb / "tree2" / "ladder256").symlink_to(ROOT / "build" / "tree2" / "ladder256")
    return dcb


@pytest.mark.parametrize("case", ["staircase", "fallback", "fallback, staircase record not ok"])
def test_page_follows_the_record_end_to_end(tmp_path, capsys, case):
    """The whole 256-tap page from the datasheet's own runs in build/datasheet/ladder256 (the
    flow's, `make datasheet TAPS=256`) and records of either kind: the DNL, INL and current lines
    and every sentence about them say what the records hold."""
    need(str(DS256 / "results" / "kickback.json"))       # `make test` makes it (the datasheet's ss kickback run)
    if case == "staircase":
        r1, r2, td = staircase_records()
    else:
        (r1, r2), td = fallback_records(), None
        if case != "fallback":
            td = staircase_records()[2]
            td["ok"] = False
            for x in td["corners"].values():
                x.update(ok=False, status="fail", reason="ngspice timeout")
    dcb = datasheet_build(tmp_path)
    r = _root_with(tmp_path, r1, r2, td)
    rc, err = _run(capsys, "--taps", "256", "--root", str(r), "--build", str(dcb), "--out", str(tmp_path / "o"))
    assert rc == 0, err
    text = (tmp_path / "o" / "ladder256.md").read_text()
    assert "did not end" not in text.replace(DCOP_SRC, "")
    lines = [x for x in md_rows(text, SPEC_COLS) if x[0] in DS.TAPDC_ROWS and x[3] == "schematic"]
    assert len(lines) == 9
    for row, corner, sup, netlist, value, limit, marg, verdict, run, seed, note in lines:
        e = next(x for x in r1["entries"] if _binding(x) and x["row"] == row and x["corner"] == corner)
        if case == "staircase":
            assert run == "R1" and note == DS.STAIR_NOTE and num(value) == pytest.approx(e["value"], rel=6e-4)
            assert verdict.startswith(e["verdict"])
        else:
            assert run.startswith("R2") and "kickback bench's DC op" in note and verdict.startswith("FAIL")
            assert num(value) == pytest.approx(r2["rows"][corner][DS.R2_KEY[row]], rel=6e-4)
    if case == "staircase":
        assert "DNL, INL and current at tt, ss and ff are R1's values, " + DS.STAIR_NOTE in text
        assert "no value in R1" not in text and "holds no value" not in text
        assert re.search(r"^- \*\*R7\*\*: reports/tapdc256.json .*tt ok, 1002 s, hold 7 ns.*Seed: none", text, re.M)
        assert "The delivered levels and this op agree" in text and "they agree within" not in text
        assert "(`ladder.benchrun --setting reference`) at 256 taps: not part of `make tree2-256`" in text
        assert "Runs (R1..R7)" in text and "R1..R3 and R7 come from runs made outside CI" in text
    else:
        assert "DNL, INL and current have no value in R1 at tt, ss and ff" in text
        assert "holds no value at tt in R1 (run failed: ngspice exit code -15)" in text
        assert re.search(r"they agree within [\d.e-]+ LSB \(asked: 1e-09 LSB\)", text)
        body = text.split("## Runs")[0]             # the Runs quote the records' own words
        assert "tap DC staircase" not in body and "delivered levels" not in body
        assert ("**R7**" in text) == (td is not None) and ("Runs (R1..R7)" in text) == (td is not None)
        if td is not None:
            assert "reports/tapdc256.json (R7) records tt: not ok; ss: not ok; ff: not ok." in text
            assert "record NOT ok: tt not ok (ngspice timeout)" in text


def test_committed_page_follows_the_committed_record():
    """datasheet/ladder256.md says what reports/ladder256_rows.json holds: the staircase's values
    and no sentence that the tap DC bench did not end, or the DC op's figures and why."""
    text = MD256.read_text()
    r1 = jload(R1P)
    have = {e["corner"] for e in r1["entries"] if _binding(e) and "value" in e}
    if have:
        td = jload(TD)
        assert "did not end" not in text and "a minute" not in text
        assert f"DNL, INL and current at {DS.corner_list([c for c in CORNERS if c in have])} are R1's values" in text
        assert "**R7**" in text
        for c in have:
            x = td["corners"][c]
            assert x["ok"] is True and f"{c} ok" in text
            assert f"hold {x['hold_s'] * 1e9:g} ns" in text
    if set(CORNERS) - have:
        assert "have no value in R1 at" in text
