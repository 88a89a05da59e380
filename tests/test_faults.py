"""Planted faults: each patch in tests/patches is applied to a copy and must be caught by its gate.
Each result is written to build/faults/<id>.json, which the unmet list reads."""
import json
import os
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from conftest import ROOT, BUILD16, need
import gds_damage
from test_gate_kickback_speccheck import _c2c, _kick
from ladder import drc, lvs, sizing

P = os.path.join(ROOT, "tests", "patches")
FAULTS = os.path.join(ROOT, "build", "faults")


def record(fid, caught, **detail):
    os.makedirs(FAULTS, exist_ok=True)
    with open(os.path.join(FAULTS, fid + ".json"), "w") as fh:
        json.dump(dict(id=fid, caught=bool(caught), **detail), fh, indent=1)


def patch_text(name):
    text = open(os.path.join(P, name)).read()
    assert text.splitlines()[0].startswith("# DELIBERATE TEST BUG"), name
    return text


def patch(name):
    return yaml.safe_load(patch_text(name))


def test_every_patch_says_it_is_a_deliberate_test_bug():
    names = sorted(os.listdir(P))
    assert names
    for n in names:
        assert open(os.path.join(P, n)).readline().startswith("# DELIBERATE TEST BUG"), n


def set_param(netlist, dev, param, factor):
    pat = re.compile(rf"^({re.escape(dev)} .*\b{param}=)([0-9.]+)u", re.M)
    m = pat.search(netlist)
    assert m, f"{dev} {param} not found"
    new = float(m.group(2)) * factor
    return pat.sub(lambda mm: f"{mm.group(1)}{new:.9g}u", netlist, count=1), new


def test_lvs_fails_on_size_just_past_tolerance(tmp_path):
    p = patch("lvs_wl_past_tol.yaml")
    src = open(need(os.path.join(BUILD16, "ladder16.lvs.spice"))).read()
    gds = need(os.path.join(BUILD16, "ladder16.gds"))
    res = {}
    for tag, f in (("past", p["factor"]), ("inside", p["control_factor"])):
        text, new = set_param(src, p["device"], p["param"], f)
        assert text != src
        nl = tmp_path / f"{tag}.spice"
        nl.write_text(text)
        r = lvs.run(gds, str(nl), "ladder16", str(tmp_path / f"lvs_{tag}"))
        res[tag] = (new, r["match"])
    caught = res["past"][1] is False
    record("lvs_wl_past_tol", caught and res["inside"][1] is True,
           past=res["past"], inside=res["inside"])
    assert caught, f"LVS matched with {p['device']} {p['param']}={res['past'][0]}u"
    assert res["inside"][1] is True, "a change inside the deck's tolerance should still match"


def swap_subckt_ports(text, cell, a, b):
    lines = text.split("\n")
    for i, ln in enumerate(lines):
        if ln.startswith(f".subckt {cell} "):
            j = i
            while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                j += 1
            block = " ".join([lines[i]] + [x[1:] for x in lines[i + 1:j + 1]]).split()
            ia, ib = block.index(a), block.index(b)
            block[ia], block[ib] = block[ib], block[ia]
            return "\n".join(lines[:i] + [" ".join(block)] + lines[j + 1:])
    raise AssertionError(f"no .subckt {cell}")


def test_wrapper_lvs_fails_on_swapped_ports(tmp_path):
    p = patch("lvs_port_swap.yaml")
    src = open(need(os.path.join(BUILD16, "ladder16_wrap.lvs.spice"))).read()
    gds = need(os.path.join(BUILD16, "ladder16_wrap.gds"))
    out = {}
    for a, b in p["swaps"]:
        text = swap_subckt_ports(src, "ladder16", a, b)
        assert text != src
        nl = tmp_path / f"swap_{a}_{b}.spice"
        nl.write_text(text)
        out[f"{a}<->{b}"] = lvs.run(gds, str(nl), "ladder16_wrap", str(tmp_path / f"lvs_{a}_{b}"))["match"]
    caught = all(m is False for m in out.values())
    record("lvs_port_swap", caught, wrapper_match=out)
    assert caught, out


def damaged(tmp_path, name, **over):
    p = dict(patch(name), **over)
    pp = tmp_path / ("p_" + name)
    pp.write_text("# DELIBERATE TEST BUG (copy with overrides)\n" + yaml.safe_dump(p))
    dst = tmp_path / (name.split(".")[0] + ".gds")
    gds_damage.apply(str(pp), need(os.path.join(BUILD16, "ladder16.gds")), str(dst), "ladder16")
    return str(dst)


@pytest.mark.parametrize("fid,name", [("lvs_tap_short", "lvs_tap_short.yaml"), ("lvs_net_open", "lvs_net_open.yaml")])
def test_lvs_fails_on_gds_fault(tmp_path, fid, name):
    g = damaged(tmp_path, name)
    nl = need(os.path.join(BUILD16, "ladder16.lvs.spice"))
    r = lvs.run(g, nl, "ladder16", str(tmp_path / "lvs"))
    record(fid, r["match"] is False, reasons=r["reasons"][:3])
    assert r["match"] is False


def test_flattened_copy_still_matches(tmp_path):
    """The damage tool flattens: the undamaged flat copy must still match (else faults prove nothing)."""
    ly, c = gds_damage._flat(need(os.path.join(BUILD16, "ladder16.gds")), "ladder16")
    dst = str(tmp_path / "flat.gds")
    ly.write(dst)
    r = lvs.run(dst, need(os.path.join(BUILD16, "ladder16.lvs.spice")), "ladder16", str(tmp_path / "lvs"))
    assert r["match"], r["reasons"]


def test_drc_fails_on_spacing_just_past_rule(tmp_path):
    p = patch("drc_spacing_cut.yaml")
    bad = drc.run(damaged(tmp_path, "drc_spacing_cut.yaml"), "ladder16", str(tmp_path / "drc_bad"))
    ok = drc.run(damaged(tmp_path, "drc_spacing_cut.yaml", distance_um=p["control_distance_um"]),
                 "ladder16", str(tmp_path / "drc_ok"))
    caught = bad["by_rule"].get(p["rule"], 0) > 0
    record("drc_spacing_cut", caught and ok["violations"] == 0, past=bad["by_rule"], at_rule=ok["by_rule"])
    assert caught, bad["by_rule"]
    assert ok["violations"] == 0, ok["by_rule"]


def source_copy(tmp_path, patch_name):
    """A copy of the tracked source tree with one planted patch applied (`patch -p1`)."""
    dst = tmp_path / "src"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert files, "git ls-files gave nothing"
    for f in files:
        if f.startswith(("ladder/", "benches/", "spec/", "signoff/")):
            os.makedirs(os.path.dirname(dst / f), exist_ok=True)
            shutil.copy2(os.path.join(ROOT, f), dst / f)
    patch_text(patch_name)
    p = subprocess.run(["patch", "-p1", "-d", str(dst), "-i", os.path.join(P, patch_name)], capture_output=True, text=True)
    assert p.returncode == 0, f"patch {patch_name} did not apply: {p.stdout}{p.stderr}"
    return dst


def test_lvs_fails_on_key_device_mis_sized_in_layout(tmp_path):
    src = source_copy(tmp_path, "key_device_size.patch")
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--out", str(out)],
                       cwd=src, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = lvs.run(str(out / "ladder16.gds"), need(os.path.join(BUILD16, "ladder16.lvs.spice")), "ladder16",
                str(tmp_path / "lvs"))
    record("key_device_size", r["match"] is False, reasons=r["reasons"][:3])
    assert r["match"] is False


def test_dnl_row_fails_on_a_doubled_segment(tmp_path):
    src = source_copy(tmp_path, "dnl_segment_2x.patch")
    out = src / "build" / "ladder16"
    run = lambda *a: subprocess.run([sys.executable, "-m", *a], cwd=src, capture_output=True, text=True, timeout=1200)
    p = run("ladder", "compile", "--taps", "16", "--out", str(out), "--no-layout")
    assert p.returncode == 0, p.stderr
    assert "l=4u" in (out / "ladder16.sim.spice").read_text()
    p = run("ladder.benchrun", "--out", str(out), "--netlist", "schematic", "--bench", "tapdc",
            "--jobs", str(len(os.sched_getaffinity(0))))
    # the extracted form is not planned for the copy; the schematic runs themselves must be ok
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    b = json.load(open(out / "results" / "bench.json"))
    assert b["ok"] is True and b["failed"] == [] and b["not_run"] == []
    ran = [r for r in b["runs"] if r["status"] == "ok"]
    assert len(ran) >= 6 + 4, [r["name"] for r in b["runs"]]
    # speccheck needs kickback.json and c2c.json too (missing: exit 2). The DNL row reads bench.json
    # alone, so these two are passing files made by test_gate_kickback_speccheck's builders, not
    # simulated from this copy
    (out / "results" / "kickback.json").write_text(json.dumps(_kick(16)))
    (out / "results" / "c2c.json").write_text(json.dumps(_c2c(16)))
    p = run("ladder.speccheck", "--out", str(out))
    # 16 taps: every row is stretch, so a failing DNL row prints FAIL and gates nothing (exit 0);
    # an input error would exit 2
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    assert "No binding row at 16 taps" in p.stdout
    assert any(ln.split()[:3] == ["dnl", "stretch", "FAIL"] for ln in p.stdout.splitlines()), p.stdout[-1500:]
    sc = json.load(open(out / "results" / "speccheck.json"))
    assert sc["exit_code"] == 0 and sc["input_errors"] == []
    dnl = [e for e in sc["entries"] if e["row"] == "dnl" and e.get("value") is not None]
    assert dnl
    fails = [e for e in dnl if e["verdict"] == "FAIL"]
    worst = max(e["value"] for e in dnl)
    caught = len(fails) == len(dnl)
    record("dnl_segment_2x", caught, worst_dnl_lsb=worst, entries=len(dnl), failing=len(fails))
    assert caught, (worst, len(fails), len(dnl))
    # one segment of 15 at twice the body length: the heads (70 ohm) do not double, so
    # DNL = R(4u)/mean(R) - 1 = 0.776 (res_typ) .. 0.784 (res_wcs) LSB by the kit formula
    assert 0.7 < worst < 0.9


def test_recovery_row_fails_with_the_tap_switch_halved(tmp_path):
    """The chosen design (arch tree2) with both tree levels' switches at half width: its 256-tap
    kickback bench at ss, 1.08 V (schematic, short events) must fail the recovery row. Listed
    as a miss with its figure, never made to fail by weakening the design."""
    src = source_copy(tmp_path, "recovery_tap_switch_half.patch")
    out = src / "build" / "tree2" / "ladder256"
    run = lambda *a: subprocess.run([sys.executable, "-m", *a], cwd=src, capture_output=True, text=True, timeout=3000)
    p = run("ladder", "compile", "--taps", "256", "--arch", "tree2", "--no-layout", "--out", str(out))
    assert p.returncode == 0, p.stderr
    sp = (out / "ladder256.sim.spice").read_text()
    half = sizing.TREE2_CHOSEN["SW1_W"] / 2
    assert f"XMMTN1_0_5 T5 DL0_5 B0_0 VSS sg13_lv_nmos w={half:g}u" in sp
    p = run("ladder.benchrun", "--out", str(out), "--netlist", "schematic", "--bench", "kickback",
            "--corners", "ss", "--supplies", "1.08", "--no-mc", "--jobs", "1", "--timeout", "2400")
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    k = json.load(open(out / "results" / "kickback.json"))
    runs = [r for r in k["runs"] if r["corner"] == "ss"]
    assert len(runs) == 1 and runs[0]["status"] == "ok", runs
    fig = runs[0]["figures"]
    limit = [r for r in yaml.safe_load(open(os.path.join(ROOT, "spec", "ladder.yaml")))["rows"] if r["id"] == "recovery"][0]["limit"]
    caught = (not fig["recovered"]) or fig["recovery_ns"] > limit
    record("recovery_tap_switch_half", caught, recovery_ns=fig["recovery_ns"], recovered=fig["recovered"],
           left_lsb=fig["left_lsb"], limit_ns=limit, taps=256, corner="ss", supply_v=1.08)
    if not caught:
        pytest.xfail(f"listed miss: the half-width switch recovers in {fig['recovery_ns']:.2f} ns <= {limit} ns "
                     "(build/faults/recovery_tap_switch_half.json; the unmet list shows it)")
