"""`ladder compile`: one Design in memory, every view out.

Writes into OUT: <cell>.sim.spice (simulation form), <cell>.lvs.spice (LVS form),
<cell>_wrap.lvs.spice (wrapper by position), <cell>.gds and <cell>_wrap.gds (klayout -zz with
the kit's PCells), <cell>.lef, <cell>.sym (xschem), design.json and results/area.json.
A refused tap count writes nothing.
arch "tree2" (the chosen design): its layout is drawn by ladder/tiles/tree2_tile.py; an arch with
no layout (none today, LAYOUT_ARCHS) is refused before anything is written when a layout is asked.
"""
import json
import os
import shutil
import subprocess
import time

from . import design as D, netlister, kit
from .views import lef, symbol

HERE = os.path.dirname(os.path.abspath(__file__))


class CompileError(RuntimeError):
    pass


LAYOUT_ARCHS = ("binary", "tree2")       # the archs whose layout is built


def check_layout_arch(arch, layout):
    """Refuse a layout of an arch whose layout is not built (DesignError, as for a refused arch)."""
    D.check_arch(arch)
    if layout and arch not in LAYOUT_ARCHS:
        raise D.DesignError(f"arch {arch}: the {arch} layout is not built yet; compile it with --no-layout")


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


def draw_gds(taps, out, kit_name=kit.KIT, timeout=1800, arch="binary"):
    env = kit.klayout_env(os.path.join(out, "tmp"), kit_name)
    cmd = [kit.tool("klayout"), "-zz", "-r", os.path.join(HERE, "layout_main.py"),
           "-rd", f"taps={taps}", "-rd", f"out={os.path.abspath(out)}", "-rd", f"arch={arch}"]
    p = subprocess.run(cmd, env=env, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0 or "ERROR" in p.stdout + p.stderr:
        raise CompileError(f"layout failed (klayout exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}")
    shutil.rmtree(os.path.join(out, "tmp"), ignore_errors=True)


def check_span(d, spec_path=None):
    """A design sized for a span (arch tree2: SPAN_V) must be sized for the span the benches apply
    (spec/ladder.yaml reference:, at every supply); else `make sizing` has not been rerun."""
    if "SPAN_V" not in d.sizes:
        return
    import yaml
    path = spec_path or os.path.join(os.path.dirname(HERE), "spec", "ladder.yaml")
    with open(path) as fh:
        spec = yaml.safe_load(fh)
    want = tuple(float(x) for x in d.sizes["SPAN_V"])
    for r in spec.get("reference") or []:
        got = (float(r["vrefn_v"]), float(r["vrefp_v"]))
        if any(abs(a - b) > 1e-9 for a, b in zip(got, want)):
            raise CompileError(f"{d.arch} sizes are for the span {want[0]:g}..{want[1]:g} V; spec/ladder.yaml "
                               f"applies {got[0]:g}..{got[1]:g} V at {r['supply_v']} V: rerun `make sizing`")


def compile_ladder(taps, out, layout=True, kit_name=kit.KIT, arch="binary"):
    taps = D.check_taps(taps)            # refuse before anything is written
    check_layout_arch(arch, layout)
    kit.kit_dir(kit_name)
    d = D.build(taps, arch)
    check_span(d)
    os.makedirs(os.path.join(out, "results"), exist_ok=True)
    c = d.cell
    write(os.path.join(out, f"{c}.sim.spice"), netlister.sim(d))
    write(os.path.join(out, f"{c}.lvs.spice"), netlister.lvs(d))
    write(os.path.join(out, f"{c}_wrap.lvs.spice"), netlister.lvs_wrapper(d))
    write(os.path.join(out, "design.json"), json.dumps(d.to_dict(), indent=0))
    symbol.write(d, os.path.join(out, f"{c}.sym"))
    times = {}
    if layout:
        t0 = time.time()
        draw_gds(taps, out, kit_name, arch=arch)
        times["layout_s"] = round(time.time() - t0, 1)
        gds = os.path.join(out, f"{c}.gds")
        for g in (gds, os.path.join(out, f"{c}_wrap.gds")):
            if not os.path.isfile(g):
                raise CompileError(f"layout step wrote no {g}")
        area_um2 = lef.write(gds, c, d.ports, os.path.join(out, f"{c}.lef"))
        write(os.path.join(out, "results", "area.json"),
              json.dumps({"taps": taps, "area_mm2": area_um2 * 1e-6, "source": f"{c}.gds bounding box"}, indent=1))
    return d, times
