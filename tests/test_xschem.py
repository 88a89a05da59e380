"""The compiled xschem symbol in an xschem testbench, netlisted by xschem with the kit's
xschemrc and simulated by ngspice with the kit's .spiceinit, no edit in between.

Each test compiles a 16-tap ladder (`ladder compile --no-layout`) into pytest's tmp_path,
writes a testbench schematic there (the symbol, devices/vsource.sym sources on VREFN, VREFP,
VDD, VSS and every SEL pin, devices/gnd.sym, lab_pin.sym labels and two code_shown.sym blocks:
the kit's models as the kit's testbenches include them, and a .control block with `op`), runs

    PDK=ihp-sg13g2 HOME=<dir>/home PWD=<dir> \
        xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
        --tcl "set undo_type memory" -o <dir> tb.sch                    (in <dir>; writes tb.spice)
    PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b tb.spice
        (in <dir>, beside a copy of the kit's .spiceinit with `set num_threads=1` added)

and reads V(OUT0..OUT3). Address a on channel c drives SEL<c>_<b> = bit b of a (SEL<c>_0 the
least significant bit) and puts tap a on OUT<c>: V = VREFN + a*(VREFP-VREFN)/(N-1), within a few
uV with no load. The span is the spec's 0.2 V shifted up by 50 mV (VREFN 0.05 V, VREFP 0.25 V) so
that VREFN, VSS and a grounded pin are three different values.
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from ladder import design
from ladder.views import symbol

KIT = "ihp-sg13g2"
TAPS = 16
VDD, VREFN, VREFP = 1.2, 0.05, 0.25
LSB = (VREFP - VREFN) / (TAPS - 1)          # 13.3 mV
TOL = 1e-3                                  # V: a wrong tap is >= 13 times this away
ADDR = {0: 5, 1: 11, 2: 2, 3: 14}           # channel -> address; 5 = 0101: bit order reversed is 10
DONE = "XSCHEM_TB_DONE"


def kit_xschem():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    rc = os.path.join(root, KIT, "libs.tech", "xschem", "xschemrc")
    init = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    for p in (rc, init):
        assert os.path.isfile(p), f"kit file missing: {p}"
    return rc, init


def tool(name):
    p = shutil.which(name)
    assert p, f"{name} not found on PATH"
    return p


def compile16(out, arch="binary"):
    p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", str(TAPS), "--no-layout",
                        "--arch", arch, "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    cell = f"ladder{TAPS}"
    for f in (f"{cell}.sym", f"{cell}.sim.spice"):
        assert (out / f).is_file(), f"compile wrote no {f}"
    return cell


def pin_positions(sym_text):
    """{pin name: (x, y)} from the symbol's pin boxes, in file order."""
    pins = {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", sym_text, re.M):
        x1, y1, x2, y2 = (float(m.group(i)) for i in range(1, 5))
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def drives(ports, addr):
    """{net: volts} for every input pin of the ladder."""
    v = {"VREFN": VREFN, "VREFP": VREFP, "VDD": VDD, "VSS": 0.0}
    for p in ports:
        m = re.fullmatch(r"SEL(\d+)_(\d+)", p)
        if m:
            c, b = int(m.group(1)), int(m.group(2))
            v[p] = VDD if (addr[c] >> b) & 1 else 0.0
    return v


def bench_schematic(sym_name, sym_text, ports, addr):
    """Text of a testbench schematic: the symbol at the origin, a label with the port's name on
    each pin, a grounded vsource per driven net, the kit's models and an op."""
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         f"C {{{sym_name}}} 0 0 0 0 {{name=x1}}"]
    pos = pin_positions(sym_text)
    assert sorted(pos) == sorted(ports), (sorted(pos), sorted(ports))
    for i, p in enumerate(ports):
        x, y = pos[p]
        L.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {0 if x < 0 else 1} {{name=l{i} lab={p}}}")
    for i, (net, volts) in enumerate(drives(ports, addr).items()):
        x, y = -400 - 100 * (i % 8), 100 * (i // 8)
        L.append(f"C {{devices/vsource.sym}} {x} {y} 0 0 {{name=V{net} value={volts:g}}}")
        L.append(f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=s{i} lab={net}}}")
        L.append(f"C {{devices/gnd.sym}} {x} {y + 30} 0 0 {{name=g{i} lab=GND}}")
    L.append('C {devices/code_shown.sym} -400 400 0 0 {name=MODEL only_toplevel=true\n'
             'format="tcleval( @value )"\n'
             'value=".lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt\n'
             '.lib $::MODELS_NGSPICE/cornerRES.lib res_typ\n"}')
    outs = " ".join(f"v({p})" for p in ports if p.startswith("OUT"))
    L.append('C {devices/code_shown.sym} 0 400 0 0 {name=NGSPICE only_toplevel=true\n'
             'value=".control\nop\n'
             f'print {outs}\n'
             f'echo {DONE}\n'
             '.endc\n"}')
    return "\n".join(L) + "\n"


def netlist(folder, sch):
    """xschem batch netlist of folder/sch with the kit's xschemrc; returns the netlist text."""
    rc, _ = kit_xschem()
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK=KIT, HOME=str(home), PWD=str(folder))
    cmd = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", rc, "--tcl", "set undo_type memory",
           "-o", str(folder), sch]
    p = subprocess.run(cmd, cwd=folder, env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    net = folder / (os.path.splitext(sch)[0] + ".spice")
    assert net.is_file(), f"xschem wrote no {net.name}:\n{p.stdout}{p.stderr}"
    return net.read_text()


def ngspice(folder, deck):
    """ngspice -b deck in folder with the kit's .spiceinit; (exit code, log)."""
    _, init = kit_xschem()
    with open(init) as fh:
        (folder / ".spiceinit").write_text(fh.read().rstrip("\n") + "\n\nset num_threads=1\n")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    p = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, env=env, capture_output=True, text=True,
                       timeout=120, stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout + p.stderr


def outputs(log):
    """{'OUT0': volts, ...} from ngspice's `print` lines."""
    return {m.group(1).upper(): float(m.group(2))
            for m in re.finditer(r"^v\((out\d+)\)\s*=\s*(\S+)", log, re.M | re.I)}


def run_bench(folder, sym_name, sym_text, ports, addr):
    (folder / "tb.sch").write_text(bench_schematic(sym_name, sym_text, ports, addr))
    net = netlist(folder, "tb.sch")
    rc, log = ngspice(folder, "tb.spice")
    return net, rc, log


def expected(addr):
    return {f"OUT{c}": VREFN + a * LSB for c, a in addr.items()}


def check_outputs(rc, log, addr):
    """Why the run does not show tap addr[c] on every OUT<c> ('' when it does)."""
    if rc != 0:
        return f"ngspice exit code {rc}"
    if DONE not in log:
        return f"ngspice never reached {DONE}"
    got, want = outputs(log), expected(addr)
    if set(got) != set(want):
        return f"outputs printed {sorted(got)}, expected {sorted(want)}"
    off = {k: got[k] - want[k] for k in want if abs(got[k] - want[k]) > TOL}
    return f"off by more than {TOL} V: {off}" if off else ""


def devices_of(text):
    """Device lines (continuations joined, whitespace normalised) of a SPICE text, upper case."""
    text = re.sub(r"\n\+", " ", text)
    return sorted(" ".join(ln.split()).upper() for ln in text.splitlines()
                  if ln[:1].upper() in ("X", "R", "M") and not ln.startswith("x1 "))


def test_spice_sym_def_check_is_not_vacuous():
    assert LSB > 10 * TOL
    want = expected(ADDR)
    for c, a in ADDR.items():
        rev = int(format(a, "04b")[::-1], 2)       # LSB and MSB swapped: another tap
        assert rev != a and abs(VREFN + rev * LSB - want[f"OUT{c}"]) > 10 * TOL


@pytest.mark.parametrize("arch", ["binary", "tree2"])
def test_testbench_netlisted_by_xschem_simulates_the_tap(tmp_path, arch):
    out = tmp_path / "out"
    cell = compile16(out, arch)
    d = design.build(TAPS, arch)
    sym = out / f"{cell}.sym"
    assert list(pin_positions(sym.read_text())) == d.ports      # pin boxes in .SUBCKT order
    tb = tmp_path / "tb"
    tb.mkdir()
    net, rc, log = run_bench(tb, str(sym), sym.read_text(), d.ports, ADDR)
    # the kit's xschemrc was read: the model lines carry its MODELS_NGSPICE folder
    models = os.path.join(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice", "models")
    assert f".lib {models}/cornerMOSlv.lib mos_tt" in net, net[:2000]
    assert f".lib {models}/cornerRES.lib res_typ" in net, net[:2000]
    # the instance names its nets in the .subckt's port order, and the .subckt is the compiler's
    inst = re.search(rf"^x1 (.*?) {cell}$", re.sub(r"\n\+", " ", net), re.M)
    assert inst, net[:2000]
    assert inst.group(1).split() == d.ports
    m = re.search(rf"^\.subckt {cell} (.*?)$", re.sub(r"\n\+", " ", net), re.M)
    assert m and m.group(1).split() == d.ports, net[:2000]
    assert devices_of(net) == devices_of((out / f"{cell}.sim.spice").read_text())
    why = check_outputs(rc, log, ADDR)
    assert not why, f"{why}\n{log[-3000:]}"
    got = outputs(log)
    print({k: (round(got[k], 7), round(v, 7)) for k, v in expected(ADDR).items()})


def test_without_spice_sym_def_the_simulation_fails(tmp_path):
    """The same bench with the attribute removed from a copy of the symbol: xschem has no
    definition for the ladder and netlists an empty .subckt; the check fails."""
    out = tmp_path / "out"
    cell = compile16(out)
    d = design.build(TAPS)
    text = (out / f"{cell}.sym").read_text()
    stripped = re.sub(r"^spice_sym_def=.*\n", "", text, flags=re.M)
    assert stripped != text and "spice_sym_def" not in stripped
    tb = tmp_path / "tb"
    tb.mkdir()
    (tb / f"{cell}.sym").write_text(stripped)
    net, rc, log = run_bench(tb, f"{cell}.sym", stripped, d.ports, ADDR)
    # xschem finds no ladder16.sch either and writes the .subckt from the pins alone: no device
    m = re.search(rf"^\.subckt {cell} (.*?)$", re.sub(r"\n\+", " ", net), re.M)
    assert m and m.group(1).split() == d.ports, net[-2000:]     # the pin boxes, in .SUBCKT order
    assert re.search(rf"^\.subckt {cell} .*?^\.ends\s*$", net, re.M | re.S), net[-2000:]
    assert devices_of(net) == [], "the ladder's devices are in the netlist without spice_sym_def"
    # ngspice still exits 0: the OUT nets touch nothing, so there is no OUT0 to print
    why = check_outputs(rc, log, ADDR)
    assert why, log[-3000:]
    assert "OUT0" not in outputs(log) and re.search(r"vector out0 is not available", log, re.I), log[-3000:]
    print("without spice_sym_def:", why)


def test_moved_output_folder_fails_naming_the_old_path(tmp_path):
    """The symbol names the netlist by its absolute path: moved, the include is reported missing."""
    out = tmp_path / "out"
    cell = compile16(out)
    d = design.build(TAPS)
    moved = tmp_path / "moved"
    out.rename(moved)
    tb = tmp_path / "tb"
    tb.mkdir()
    sym = moved / f"{cell}.sym"
    net, rc, log = run_bench(tb, str(sym), sym.read_text(), d.ports, ADDR)
    old = str(out / f"{cell}.sim.spice")
    assert f".include {old}" in net, net[:2000]
    assert check_outputs(rc, log, ADDR)
    assert old in log and re.search(r"could not find include file", log, re.I), log[-3000:]


def test_symbol_refuses_a_path_it_cannot_carry(tmp_path):
    d = design.build(TAPS)
    bad = tmp_path / "a b"
    bad.mkdir()
    with pytest.raises(OSError, match="spice_sym_def"):
        symbol.write(d, str(bad / f"{d.cell}.sym"))
    assert not (bad / f"{d.cell}.sym").exists()
