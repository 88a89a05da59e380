"""Fast tests of ladder.pex's post-processing and checks on small written netlists and logs
(tests/cases/pex_*): no Magic, no ngspice."""
from pathlib import Path

import pytest

from ladder import pex

CASES = Path(__file__).parent / "cases"
TOP = "probe"
SCH_PORTS = ["A", "B", "Y", "G", "GB", "VDD", "VSS"]


def case(name):
    return (CASES / name).read_text()


@pytest.fixture(scope="module")
def sch():
    return case("pex_schematic.spice")


@pytest.fixture(scope="module")
def ok(sch):
    return pex.postprocess(case("pex_magic_ok.spice"), TOP, pex.subckt_ports(sch, TOP))


def test_schematic_ports_read_across_continuation(sch):
    assert pex.subckt_ports(sch, TOP) == SCH_PORTS


def test_header_rewritten_in_schematic_order(ok):
    text, _ = ok
    assert pex.subckt_ports(case("pex_magic_ok.spice"), TOP) == ["VSS", "GB", "A", "B", "Y", "G", "VDD"]
    assert pex.subckt_ports(text, TOP) == SCH_PORTS
    assert pex.subckt_names(text) == [TOP]
    assert text.rstrip().endswith(f".ends {TOP}")


def test_device_counts_and_sizes_match_schematic(ok, sch):
    text, st = ok
    want = {"rppd": 2, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert pex.count_devices(sch, TOP) == want
    assert pex.count_devices(text, TOP) == want
    assert st["devices"] == want
    assert pex.size_hist(text, TOP) == pex.size_hist(sch, TOP)
    assert pex.check_netlist(text, TOP, sch) == []


def test_continued_device_line_is_joined(ok):
    text, _ = ok
    nmos = [l for l in text.splitlines() if "sg13_lv_nmos" in l]
    assert len(nmos) == 1 and "as=0.34p" in nmos[0] and "l=0.13u" in nmos[0]


def test_rppd_gets_b0_and_postsim(ok, sch):
    text, _ = ok
    rppd = [l for l in text.splitlines() if " rppd " in l + " "]
    assert len(rppd) == 2
    for l in rppd:
        assert " b=0" in l and " postsim=1" in l
    plain, _ = pex.postprocess(case("pex_magic_ok.spice"), TOP, SCH_PORTS, rppd_postsim=0)
    assert all("postsim" not in l for l in plain.splitlines() if " rppd " in l + " ")
    assert pex.check_netlist(plain, TOP, sch) == []


def test_floating_and_zero_capacitors_dropped_and_counted(ok):
    text, st = ok
    assert st["floating_nodes"] == ["a_0_0#", "a_0_660#"]
    # C1 (also zero) C3 C5 C9 C10 touch a body node; C6 is zero; C0 C2 C4 C7 C8 C11 C12 stay
    assert st["c_dropped_floating"] == 5
    assert st["c_dropped_floating_f"] == pytest.approx((0.03256 + 0.03256 + 0.3535 + 0.34986) * 1e-15)
    assert st["c_dropped_zero"] == 1
    assert st["n_c"] == 7
    assert st["c_total_f"] == pytest.approx((0.05432 + 0.00369 + 0.0092 + 0.198 + 0.8103
                                             + 0.06229 + 0.18925) * 1e-15)
    assert st["n_r"] == 12
    assert "a_0_0#" not in text and "a_0_660#" not in text and "FLOATING" not in text


def test_floating_nodes_checked_against_ext_types():
    ext = ('node "A" 0 178.462 0 -86 p 0 0\nnode "a_0_0#" 520 347.667 0 0 pres 0 0\n'
           'node "m1_5_5#" 0 1.0 5 5 m1 0 0\n')
    assert pex.floating_not_bodies(["a_0_0#", "m1_5_5#"], ext) == ["m1_5_5#"]


def test_missing_port_fails():
    with pytest.raises(pex.PexError, match=r"missing .*\['G'\]"):
        pex.postprocess(case("pex_magic_missing_port.spice"), TOP, SCH_PORTS)


def test_extra_port_fails():
    with pytest.raises(pex.PexError, match=r"lacks: \['T3'\]"):
        pex.postprocess(case("pex_magic_extra_port.spice"), TOP, SCH_PORTS)


def test_port_order_check_catches_a_swap(ok, sch):
    text, _ = ok
    swapped = text.replace(".subckt probe A B Y", ".subckt probe B A Y", 1)
    bad = pex.check_netlist(swapped, TOP, sch)
    assert any("ports" in b and "differ" in b for b in bad)


def test_lost_device_fails(sch):
    text, st = pex.postprocess(case("pex_magic_lost_device.spice"), TOP, SCH_PORTS)
    assert st["devices"]["rppd"] == 1
    bad = pex.check_netlist(text, TOP, sch)
    assert "device count rppd: extracted 1, schematic 2" in bad


def test_added_device_fails(sch):
    text, _ = pex.postprocess(case("pex_magic_added_device.spice"), TOP, SCH_PORTS)
    bad = pex.check_netlist(text, TOP, sch)
    assert "device count sg13_lv_nmos: extracted 2, schematic 1" in bad


def test_wrong_device_size_fails(sch):
    text, _ = pex.postprocess(case("pex_magic_wrong_size.spice"), TOP, SCH_PORTS)
    bad = pex.check_netlist(text, TOP, sch)
    assert any(b.startswith("device sizes differ") and "2500" in b for b in bad)


def test_shadowing_subckt_fails():
    with pytest.raises(pex.PexError, match=r"\.subckt rppd.*shadow"):
        pex.postprocess(case("pex_magic_shadow.spice"), TOP, SCH_PORTS)


def test_shadowing_caught_by_netlist_check_too(sch):
    bad = pex.check_netlist(case("pex_magic_shadow.spice"), TOP, sch)
    assert any("shadow" in b for b in bad)


def test_no_parasitics_fails(sch):
    text, st = pex.postprocess(case("pex_magic_no_rc.spice"), TOP, SCH_PORTS)
    assert st["n_r"] == 0 and st["n_c"] == 0
    bad = pex.check_netlist(text, TOP, sch)
    assert "no parasitic resistor in the extracted netlist" in bad
    assert "no parasitic capacitor in the extracted netlist" in bad


def test_shorted_port_log_fails():
    bad = pex.check_log(case("pex_magic_shorted_log.txt"), 2)
    assert any("status 2" in b for b in bad)
    assert any("shorted" in b and '"A" and "A2"' in b for b in bad)
    assert any("PEX_TCL_ERROR" in b or b.startswith("pex.tcl:") for b in bad)


def test_shorted_warning_alone_fails_even_with_status_0():
    bad = pex.check_log(case("pex_magic_warn_only_log.txt"), 0)
    assert len(bad) == 1 and "shorted" in bad[0]


def test_clean_log_passes_but_not_a_crash_or_an_unfinished_run():
    log = case("pex_magic_clean_log.txt")
    assert pex.check_log(log, 0) == []
    assert any("crashed" in b for b in pex.check_log(log, 139))
    unfinished = log.replace("PEX_TCL_DONE", "")
    assert any("PEX_TCL_DONE" in b for b in pex.check_log(unfinished, 0))


def test_spice_values():
    assert pex.spice_value("0.05432f") == pytest.approx(5.432e-17)
    assert pex.spice_value("2u") == pytest.approx(2e-6)
    assert pex.spice_value("3meg") == pytest.approx(3e6)
    assert pex.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert pex.spice_value("100k") == pytest.approx(1e5)
    with pytest.raises(pex.PexError):
        pex.spice_value("abc")


def test_ladder_stimulus_covers_every_code_of_16_taps():
    from ladder import design
    d = design.build(16)
    insts = pex.ladder_stimulus(d.ports, 1.08)
    codes = set()
    for v in insts:
        assert v["VREFP"] == 1.08 and v["VREFN"] == 0.0
        for c in range(4):
            codes.add(sum(1 << b for b in range(4) if v[f"SEL{c}_{b}"] > 0))
    assert codes == set(range(16))


def test_step_fails_clearly_without_a_gds(tmp_path, capsys):
    import json
    rc = pex.main(["--out", str(tmp_path), "--top", "ladder16"])
    assert rc == 1
    summ = json.loads((tmp_path / "pex" / "summary.json").read_text())
    assert summ["ok"] is False and summ["netlist"] is None
    assert any("GDS not found" in f for f in summ["failures"])
    assert json.loads((tmp_path / "results" / "pex.json").read_text())["ok"] is False
    assert "FAIL: GDS not found" in capsys.readouterr().err
