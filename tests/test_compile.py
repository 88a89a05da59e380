"""The compiler: refusals, the tiler against an independent reference, views that agree."""
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, BUILD16, need
import netcompare as nc
from ladder import design, netlister
from ladder.views import lef

CASES = os.path.join(ROOT, "tests", "cases")


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ladder", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("taps", ["0", "17", "-4", "abc", "16.0", "", "1024"])
def test_refused_counts_write_nothing(tmp_path, taps):
    out = tmp_path / "o"
    p = run_cli("compile", f"--taps={taps}", "--out", str(out))
    assert p.returncode == 2
    assert "refused" in p.stderr
    assert not out.exists()


def test_wrong_kit_is_refused(tmp_path):
    out = tmp_path / "o"
    p = run_cli("compile", "--taps", "16", "--out", str(out), "--kit", "nokit")
    assert p.returncode == 2 and "nokit" in p.stderr and "not supported" in p.stderr
    assert not out.exists()


def test_missing_kit_root_is_refused(tmp_path, monkeypatch):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--out", str(tmp_path / "o")],
                       cwd=ROOT, capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "PDK_ROOT" in p.stderr


def test_tiler_matches_reference():
    ref = open(os.path.join(CASES, "ladder16_reference.spice")).read()
    assert nc.compare(netlister.lvs(design.build(16)), ref) == []


@pytest.mark.parametrize("old,new", [
    ("RS7 tap7 tap8 VSS rppd w=1u l=2u", "RS7 tap7 tap8 VSS rppd w=1u l=4u"),          # a size
    ("MN_c2_l1_3 c2L1n3 a2b1 c2L2n1", "MN_c2_l1_3 c2L1n3 abar2b1 c2L2n1"),           # a gate net
    ("MINVP31 abar3b1 a3b1 VDD VDD sg13_lv_pmos", "MINVP31 abar3b1 a3b1 VDD VDD sg13_lv_nmos"),  # a model
])
def test_tiler_comparison_fails_on_one_changed_device(old, new):
    ref = open(os.path.join(CASES, "ladder16_reference.spice")).read()
    assert old in ref
    assert nc.compare(netlister.lvs(design.build(16)), ref.replace(old, new, 1)) != []


def test_sim_and_lvs_forms_hold_the_same_devices():
    d = design.build(16)
    assert nc.compare(netlister.lvs(d), netlister.sim(d)) == []
    sim = netlister.sim(d)
    assert len(re.findall(r"^X.* mm_ok=1$", sim, re.M)) == len(d.devices)
    assert not re.search(r"^[RM]", sim, re.M)          # simulation form is X-calls only


def test_sizes_are_the_same_in_every_view():
    d = design.build(16)
    need(os.path.join(BUILD16, "results", "lvs.json"))
    import json
    lvs = json.load(open(os.path.join(BUILD16, "results", "lvs.json")))
    assert lvs["match"] is True        # layout W/L equal the netlist's (LVS compares sizes)
    for x in d.devices:
        assert x.w > 0 and x.l > 0


def test_xschem_symbol_pin_order_equals_subckt(tmp_path):
    d = design.build(16)
    need(os.path.join(BUILD16, "ladder16.sym"))
    sym = tmp_path / "ladder16.sym"
    sym.write_text(open(os.path.join(BUILD16, "ladder16.sym")).read())
    (tmp_path / "top.sch").write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                                      "C {ladder16.sym} 0 0 0 0 {name=x1}\n")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(tmp_path), "top.sch"],
                       cwd=tmp_path, capture_output=True, text=True, env=dict(os.environ, HOME=str(home)), timeout=120)
    assert p.returncode == 0, p.stderr
    net = (tmp_path / "top.spice").read_text()
    m = re.search(r"^\.subckt ladder16 (.*?)(?=^[^+])", net, re.M | re.S)
    assert m, net
    pins = m.group(1).replace("\n+", " ").split()
    assert pins == d.ports


def test_lef_size_equals_gds_bbox_and_area():
    import gdstk
    import json
    gds = need(os.path.join(BUILD16, "ladder16.gds"))
    w, h = lef.read_size(need(os.path.join(BUILD16, "ladder16.lef")))
    lib = gdstk.read_gds(gds)
    top = [c for c in lib.top_level() if c.name == "ladder16"][0]
    (x0, y0), (x1, y1) = top.bounding_box()
    assert abs(w - (x1 - x0)) < 0.0015 and abs(h - (y1 - y0)) < 0.0015
    area = json.load(open(need(os.path.join(BUILD16, "results", "area.json"))))["area_mm2"]
    assert area == pytest.approx(w * h * 1e-6, rel=1e-3)      # independent: LEF SIZE product


def test_lef_has_every_port_as_a_pin():
    txt = open(need(os.path.join(BUILD16, "ladder16.lef"))).read()
    pins = re.findall(r"^\s*PIN (\S+)", txt, re.M)
    assert pins == design.build(16).ports
    assert "CLASS BLOCK" in txt and re.search(r"^\s*OBS", txt, re.M)
