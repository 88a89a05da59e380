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


def _um(tok):
    """'1u', '0.13u', '1e-06' -> um (float)."""
    t = tok.strip().lower()
    return float(t[:-1]) if t.endswith("u") else float(t) * 1e6


def _params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def _netlist_devices(text, letter_ok):
    """{name: (model, terms, w, l)} of the device lines of a SPICE text (continuations joined)."""
    out = {}
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        w = ln.split()
        if not w or w[0][0].upper() not in letter_ok:
            continue
        pos = [x for x in w[1:] if "=" not in x]
        kv = _params(w)
        out[w[0]] = (pos[-1], tuple(pos[:-1]), _um(kv["w"]), _um(kv["l"]))
    return out


def _conn_key(model, terms):
    """Connectivity of a device, independent of instance names and of the source/drain and
    resistor-end order the extractor picks: (model, {a, b}, gate, bulk)."""
    if model == "rppd":
        return (model, tuple(sorted(terms[:2])), "", terms[2])
    d, g, s_, b = terms
    return (model, tuple(sorted((d, s_))), g, b)


def _by_conn(devs):
    out = {}
    for model, terms, w, l in devs:
        out.setdefault(_conn_key(model, terms), []).append((round(w, 6), round(l, 6)))
    return {k: sorted(v) for k, v in out.items()}


def test_sizes_are_the_same_in_every_view():
    """Every device's W and L, device by device, in design.json, the simulation netlist, the LVS
    netlist and the GDS as the kit's LVS deck extracted it (paired by connectivity: the layout's
    internal nets carry text labels, so the extracted nets have the schematic's names)."""
    import json
    dj = json.load(open(need(os.path.join(BUILD16, "design.json"))))
    ref = {x["name"]: (x["model"], tuple(x["terms"]), float(x["w"]), float(x["l"])) for x in dj["devices"]}
    d = design.build(16)
    assert ref == {x.name: (x.model, tuple(x.terms), x.w, x.l) for x in d.devices}
    assert len(ref) == 289
    sim = _netlist_devices(open(need(os.path.join(BUILD16, "ladder16.sim.spice"))).read(), "X")
    lvsn = _netlist_devices(open(need(os.path.join(BUILD16, "ladder16.lvs.spice"))).read(), "RM")
    assert {k[2:]: v for k, v in sim.items()} == ref            # XR<name> / XM<name>
    assert {k[1:]: v for k, v in lvsn.items()} == ref           # R<name> / M<name>
    ext = _netlist_devices(open(need(os.path.join(BUILD16, "lvs", "ladder16_extracted.cir"))).read(), "RM")
    assert len(ext) == len(ref)
    want, got = _by_conn(ref.values()), _by_conn(ext.values())
    missing = sorted(set(want) - set(got), key=str)[:5]
    assert not missing, f"devices of the schematic with no extracted device on the same nets: {missing}"
    diff = [(k, want[k], got.get(k)) for k in want if want[k] != got.get(k)]
    assert not diff, f"W/L differ between the schematic and the GDS as extracted: {diff[:5]}"


def test_sizes_comparison_catches_one_device_changed():
    """The comparison above fails on one device's W changed in the extracted view (past the
    rounding it uses) and on one device's nets changed."""
    d = design.build(16)
    ref = [(x.model, tuple(x.terms), x.w, x.l) for x in d.devices]
    assert _by_conn(ref) == _by_conn(list(reversed(ref)))
    m, t, w, l = ref[40]
    bad = ref[:40] + [(m, t, w + 1e-5, l)] + ref[41:]
    assert _by_conn(bad) != _by_conn(ref)
    bad = ref[:40] + [(m, (t[2], t[1], t[0], t[3]) if m != "rppd" else (t[1], t[0], t[2]), w, l)] + ref[41:]
    assert _by_conn(bad) == _by_conn(ref)                      # source/drain order is not a change
    bad = ref[:40] + [(m, (t[0], t[0]) + tuple(t[2:]), w, l)] + ref[41:]
    assert _by_conn(bad) != _by_conn(ref)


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


def test_readme_device_counts_are_the_compilers():
    """The device counts the README states, against design.build (a recount, not a copy)."""
    text = " ".join(open(os.path.join(ROOT, "README.md")).read().split())
    for taps in (16, 256):
        d = design.build(taps)
        mos = [x for x in d.devices if x.model != "rppd"]
        rppd = sum(x.model == "rppd" for x in d.devices)
        tg = sum(x.leaf == "tap_switch" for x in mos) // 2
        inv = sum(x.leaf == "inverter" for x in mos) // 2
        nmos = sum(x.model == "sg13_lv_nmos" for x in mos)
        assert 2 * tg + 2 * inv == len(mos) and nmos * 2 == len(mos)
        if taps == 256:
            assert (f"writes {len(mos):,} MOS, i.e. {tg:,} transmission gates and {inv} inverters, "
                    f"plus {rppd} rppd") in text
        else:
            assert f"({rppd} rppd, {nmos} + {nmos} MOS)" in text


def test_readme_tree2_device_counts_are_the_compilers():
    """The chosen design's counts the README states, recounted from design.build."""
    text = " ".join(open(os.path.join(ROOT, "README.md")).read().split())
    d = design.build(256, arch="tree2")
    mos = [x for x in d.devices if x.model != "rppd"]
    rppd = sum(x.model == "rppd" for x in d.devices)
    tg = sum(x.leaf == "tap_switch" for x in mos) // 2
    inv = sum(x.leaf == "inverter" for x in mos) // 2
    lines = sum(1 for x in mos if x.leaf != "tap_switch" and x.leaf != "inverter" and x.name.startswith("MDIN"))
    assert (f"writes {len(mos):,} MOS ({tg:,} transmission gates, {lines} decode lines of a NAND4 and an "
            f"inverter, {inv} address inverters) plus {rppd} rppd") in text



def test_each_klayout_process_has_its_own_tmpdir(tmp_path):
    """The kit's PCell library writes fixed-name files (via_stack_code_pre.py) to the temporary
    directory and removes them; KLayout processes run side by side (make -j) must not share it."""
    from ladder import kit
    a, b = (kit.klayout_env(str(tmp_path / n)) for n in ("a", "b"))
    assert a["TMPDIR"] != b["TMPDIR"]
    assert all(os.path.isdir(e["TMPDIR"]) for e in (a, b))
    assert a["TMPDIR"] != os.environ.get("TMPDIR", "/tmp")


def test_two_layouts_drawn_side_by_side(tmp_path):
    """Two compiles at once (as make -j8 runs them) both draw their GDS: the race on the kit's
    temporary module file failed CI once (the SG13_dev library not found in one of them)."""
    import concurrent.futures as cf
    from ladder import compile as C
    outs = [tmp_path / f"c{i}" for i in range(4)]
    for o in outs:
        o.mkdir()
    with cf.ThreadPoolExecutor(4) as ex:
        list(ex.map(lambda o: C.draw_gds(16, str(o), arch="tree2"), outs))
    for o in outs:
        assert (o / "ladder16.gds").stat().st_size > 0
        assert not (o / "tmp").exists()
