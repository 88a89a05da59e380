"""The LEF view drops into OpenROAD unchanged.

The kit platform's tech LEF and the compiled ladder's LEF are read by `openroad` (batch), a die is
made around the macro, the platform's routing tracks are laid ($FLOW_HOME/platforms/ihp-sg13g2/
make_tracks.tcl, as ORFS's floorplan step does), the macro is placed at a legal location (its
origin x a multiple of the Metal2 pitch 0.42 um, y of the Metal1/Metal3 pitch 0.48 um: both hold
at multiples of 3.36 um in x, which are also multiples of the standard-cell site's 0.48 um), and
the detailed router's pin access runs on a design that connects every signal pin of the macro.
Reading the design the router checks that a track of each layer's direction passes through the
centre of each pin (DRT-0419 when none does, DRT-0418 when the pin is off the grid altogether);
with the LEF before this check existed it printed DRT-0419 for 20 Metal2 pins of the binary
ladder (SEL*, OUT*) and 19 pins of the tree2 one (15 SEL on Metal2, the 4 OUT on Metal3). Here:
none, and every pin accessed. A copy of the LEF with one pin moved by half a track, and the macro
placed half a track off, show the check fails where it should.

Also: the pins' DIRECTION / USE as OpenROAD reads them; every pin's centre (the supply pins too,
which OpenROAD leaves to special routing and does not check) on a track of its layer as
make_tracks.tcl lays them; and every cell under the top of the GDS named <top>__<name>.

Both archs at 16 taps, each compiled here into a tmp folder (a few seconds each). A check that
cannot run (no openroad, no FLOW_HOME, a crash or a timeout) fails.
"""
import os
import re
import shutil
import subprocess
import sys

import gdstk
import pytest

from conftest import ROOT
from ladder import design as D

CELL = "ladder16"
ARCHS = ("binary", "tree2")
TIMEOUT = 300
LEGAL = [(10.08, 10.08), (13.86, 7.68)]          # (x, y) um: x = k * 0.42, y = m * 0.48


def platform():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set: the ihp-sg13g2 OpenROAD platform cannot be found"
    p = os.path.join(home, "platforms", "ihp-sg13g2")
    for f in ("make_tracks.tcl", os.path.join("lef", "sg13g2_tech.lef"), os.path.join("lef", "sg13g2_stdcell.lef")):
        assert os.path.isfile(os.path.join(p, f)), f"platform file missing: {os.path.join(p, f)}"
    return p


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    """{arch: build folder} of a 16-tap compile of each arch (the command the flow runs)."""
    out = {}
    for arch in ARCHS:
        o = tmp_path_factory.mktemp(arch) / CELL
        p = subprocess.run([sys.executable, "-m", "ladder", "compile", "--taps", "16", "--arch", arch,
                            "--out", str(o)], cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert p.returncode == 0, p.stdout + p.stderr
        out[arch] = o
    return out


# ---- LEF text --------------------------------------------------------------------------------

def lef_pins(text):
    """{pin: dict(direction, use, rects=[(layer, x1, y1, x2, y2)])} of the macro's PIN blocks."""
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        body = m.group(2)
        d = re.search(r"DIRECTION (\w+) ;", body)
        u = re.search(r"USE (\w+) ;", body)
        rects, layer = [], None
        for line in body.splitlines():
            lm = re.match(r"\s*LAYER (\S+) ;", line)
            if lm:
                layer = lm.group(1)
            rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
            if rm:
                rects.append((layer,) + tuple(float(v) for v in rm.groups()))
        out[m.group(1)] = dict(direction=d and d.group(1), use=u and u.group(1), rects=rects)
    return out


def lef_size(text):
    m = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M)
    assert m, "LEF without SIZE"
    return float(m.group(1)), float(m.group(2))


def shift_pin(text, pin, dx, dy):
    """The LEF text with every RECT of one PIN moved by (dx, dy) um."""
    m = re.search(rf"^\s*PIN {pin}\n.*?^\s*END {pin}\s*$", text, re.M | re.S)
    assert m, f"no PIN {pin}"

    def mv(r):
        x1, y1, x2, y2 = (float(v) for v in r.groups())
        return f"RECT {x1 + dx:.3f} {y1 + dy:.3f} {x2 + dx:.3f} {y2 + dy:.3f} ;"
    block = re.sub(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", mv, m.group(0))
    assert block != m.group(0)
    return text[:m.start()] + block + text[m.end():]


# ---- the platform's tracks and the tech LEF's directions -------------------------------------

def platform_tracks():
    """{layer: (x_offset, x_pitch, y_offset, y_pitch)} from make_tracks.tcl."""
    out = {}
    for line in open(os.path.join(platform(), "make_tracks.tcl")):
        m = re.match(r"\s*make_tracks (\S+) (.*)", line)
        if m:
            opts = dict(re.findall(r"-(\w+) ([\d.]+)", m.group(2)))
            out[m.group(1)] = tuple(float(opts[k]) for k in ("x_offset", "x_pitch", "y_offset", "y_pitch"))
    assert {"Metal1", "Metal2", "Metal3"} <= set(out), f"make_tracks.tcl: tracks of {sorted(out)}"
    return out


def layer_directions():
    """{layer: 'HORIZONTAL' | 'VERTICAL'} of the routing layers in the platform's tech LEF."""
    text = open(os.path.join(platform(), "lef", "sg13g2_tech.lef")).read()
    out = {}
    for m in re.finditer(r"^LAYER (\S+)\n(.*?)^END \1", text, re.M | re.S):
        d = re.search(r"^\s*DIRECTION\s+(\w+)", m.group(2), re.M)
        if d:
            out[m.group(1)] = d.group(1)
    return out


def off_track(pins, tracks, dirs):
    """[(pin, layer, centre)] of pin rectangles whose centre across the layer's preferred
    direction is not on a track (macro origin on a whole number of pitches)."""
    bad = []
    for name, p in pins.items():
        for layer, x1, y1, x2, y2 in p["rects"]:
            xo, xp, yo, yp = tracks[layer]
            c, o, pitch = ((x1 + x2) / 2, xo, xp) if dirs[layer] == "VERTICAL" else ((y1 + y2) / 2, yo, yp)
            k = (c - o) / pitch
            if abs(k - round(k)) * pitch > 1e-6:
                bad.append((name, layer, c))
    return bad


# ---- OpenROAD ---------------------------------------------------------------------------------

def openroad(lef, work, loc=LEGAL[0]):
    """Pin access of the macro in `lef` placed at loc; returns dict(log, w419, w418, no_ap, gen_ap,
    mterms={pin: (io type, sig type)})."""
    exe = shutil.which("openroad")
    assert exe, "openroad not found on PATH"
    plat = platform()
    text = open(lef).read()
    pins = lef_pins(text)
    sig = [p for p, v in pins.items() if v["use"] not in ("POWER", "GROUND")]
    w, h = lef_size(text)
    pitch = 3.36
    dw = round((int((loc[0] + w + 10) / pitch) + 1) * pitch, 2)
    dh = round((int((loc[1] + h + 10) / pitch) + 1) * pitch, 2)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "chip.v"), "w") as fh:
        fh.write("module chip();\n" + "".join(f"  wire n_{p};\n" for p in sig) +
                 f"  {CELL} u0 (" + ", ".join(f".{p}(n_{p})" for p in sig) + ");\nendmodule\n")
    tcl = f"""
read_lef {plat}/lef/sg13g2_tech.lef
read_lef {plat}/lef/sg13g2_stdcell.lef
read_lef {os.path.abspath(lef)}
read_verilog chip.v
link_design chip
initialize_floorplan -die_area {{0 0 {dw} {dh}}} -core_area {{0 0 {dw} {dh}}} -site CoreSite
source {plat}/make_tracks.tcl
place_inst -name u0 -location {{{loc[0]} {loc[1]}}} -status FIRM
foreach mt [[[ord::get_db] findMaster {CELL}] getMTerms] {{
  puts "MTERM [$mt getName] [$mt getIoType] [$mt getSigType]"
}}
pin_access -verbose 1
puts LEFTEST_DONE
"""
    with open(os.path.join(work, "pa.tcl"), "w") as fh:
        fh.write(tcl)
    try:
        p = subprocess.run([exe, "-no_init", "-exit", "pa.tcl"], cwd=work, capture_output=True, text=True,
                           timeout=TIMEOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"openroad timed out after {TIMEOUT} s")
    log = p.stdout + p.stderr
    with open(os.path.join(work, "openroad.log"), "w") as fh:
        fh.write(log)
    assert p.returncode == 0 and "LEFTEST_DONE" in log, f"openroad failed (exit {p.returncode}):\n{log[-3000:]}"
    assert "Complete pin access" in log, log[-3000:]
    errors = [ln for ln in log.splitlines() if "[ERROR" in ln]
    assert not errors, errors
    no_ap = re.search(r"#macroNoAp\s*=\s*(\d+)", log)
    gen_ap = re.search(r"#macroGenAp\s*=\s*(\d+)", log)
    assert no_ap and gen_ap, "no pin access statistics in the log"
    w419 = re.findall(r"\[WARNING DRT-0419\] No routing tracks pass through the center of Term u0/(\S+)", log)
    w418 = re.findall(r"\[WARNING DRT-0418\] Term u0/(\S+) has no pins on routing grid", log)
    mterms = {m.group(1): (m.group(2), m.group(3)) for m in re.finditer(r"^MTERM (\S+) (\S+) (\S+)$", log, re.M)}
    return dict(log=log, w419=w419, w418=w418, no_ap=int(no_ap.group(1)), gen_ap=int(gen_ap.group(1)),
                mterms=mterms, signal=sig)


# ---- the tests ----------------------------------------------------------------------------------

@pytest.mark.parametrize("loc", LEGAL)
@pytest.mark.parametrize("arch", ARCHS)
def test_pins_on_tracks_in_openroad(builds, tmp_path, arch, loc):
    r = openroad(builds[arch] / f"{CELL}.lef", tmp_path, loc)
    assert r["w419"] == [] and r["w418"] == []
    assert r["no_ap"] == 0 and r["gen_ap"] >= len(r["signal"])
    assert len(r["signal"]) == 22


@pytest.mark.parametrize("arch,pin,dx,dy", [
    ("binary", "SEL0_1", 0.21, 0.0),      # Metal2: half a 0.42 um track across
    ("tree2", "SEL2_1", -0.21, 0.0),
    ("tree2", "OUT0", 0.0, 0.24),         # Metal3: half a 0.48 um track (away from OUT1)
])
def test_a_pin_half_a_track_off_is_caught(builds, tmp_path, arch, pin, dx, dy):
    text = (builds[arch] / f"{CELL}.lef").read_text()
    lef = tmp_path / f"{CELL}.lef"
    lef.write_text(shift_pin(text, pin, dx, dy))
    r = openroad(lef, tmp_path / "or")
    assert r["w419"] == [pin]


@pytest.mark.parametrize("arch", ARCHS)
def test_macro_half_a_track_off_is_caught(builds, tmp_path, arch):
    """Placed half a Metal2 track right of a legal x, every narrow Metal2 signal pin is off."""
    lef = builds[arch] / f"{CELL}.lef"
    pins = lef_pins(lef.read_text())
    narrow = sorted(p for p in pins if pins[p]["use"] not in ("POWER", "GROUND") and
                    all(r[0] == "Metal2" and r[3] - r[1] < 0.2 + 1e-6 for r in pins[p]["rects"]))
    r = openroad(lef, tmp_path, (LEGAL[0][0] + 0.21, LEGAL[0][1]))
    assert sorted(r["w419"]) == narrow and len(narrow) >= 16


EXPECT = {"SEL": ("INPUT", "SIGNAL"), "OUT": ("OUTPUT", "ANALOG"), "VREF": ("INPUT", "ANALOG"),
          "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def expected_role(port):
    for k, v in EXPECT.items():
        if port.startswith(k):
            return v
    raise AssertionError(f"port {port}: no expected role")


@pytest.mark.parametrize("arch", ARCHS)
def test_pin_directions(builds, tmp_path, arch):
    """DIRECTION / USE in the LEF text and as OpenROAD reads them, for every port of the design."""
    ports = D.build(16, arch).ports
    pins = lef_pins((builds[arch] / f"{CELL}.lef").read_text())
    assert list(pins) == ports
    for p in ports:
        assert (pins[p]["direction"], pins[p]["use"]) == expected_role(p), p
    r = openroad(builds[arch] / f"{CELL}.lef", tmp_path)
    assert set(r["mterms"]) == set(ports)
    for p, (io, sig) in r["mterms"].items():
        assert (io, sig) == expected_role(p), p


def test_lef_refuses_a_port_of_no_known_role():
    from ladder.views import lef
    with pytest.raises(lef.LefError, match="FOO"):
        lef.role("FOO")


def test_tiler_tracks_are_the_platforms():
    """ladder.tiler.TRACKS against make_tracks.tcl and the tech LEF's layer directions."""
    from ladder import tiler
    tracks, dirs = platform_tracks(), layer_directions()
    names = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3"}
    for m, (axis, pitch) in tiler.TRACKS.items():
        xo, xp, yo, yp = tracks[names[m]]
        assert axis == ("x" if dirs[names[m]] == "VERTICAL" else "y")
        assert (pitch, 0.0) == ((xp, xo) if axis == "x" else (yp, yo))


@pytest.mark.parametrize("arch", ARCHS)
def test_every_pin_centre_on_a_platform_track(builds, arch):
    """All pins, the supply pins too, against the tracks as make_tracks.tcl lays them."""
    pins = lef_pins((builds[arch] / f"{CELL}.lef").read_text())
    assert off_track(pins, platform_tracks(), layer_directions()) == []
    # the check itself: every pin moved by 0.21 um (half a Metal2 track, off any 0.48 um track)
    moved = {p: dict(v, rects=[(r[0], r[1] + 0.21, r[2] + 0.21, r[3] + 0.21, r[4] + 0.21) for r in v["rects"]])
             for p, v in pins.items()}
    assert {b[0] for b in off_track(moved, platform_tracks(), layer_directions())} == set(pins)


@pytest.mark.parametrize("arch", ARCHS)
def test_subcells_carry_the_top_name(builds, arch):
    for gds, tops in ((f"{CELL}.gds", {CELL}), (f"{CELL}_wrap.gds", {CELL, f"{CELL}_wrap"})):
        lib = gdstk.read_gds(str(builds[arch] / gds))
        names = [c.name for c in lib.cells]
        assert tops <= set(names)
        others = [n for n in names if n not in tops]
        assert others and all(n.startswith(f"{CELL}__") for n in others), others
        assert any(n.startswith(f"{CELL}__rppd") for n in others)
