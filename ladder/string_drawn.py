"""The string as drawn: its resistance in the extracted netlist of the drawn ladder against the
schematic's, and the sizing model's "as drawn" figures held to it.

  python -m ladder.string_drawn measure --dir build/string_drawn/ladder64 \
      --dir build/string_drawn/ladder256 --json tests/cases/string_as_drawn.json   (make string-drawn)
  python -m ladder.string_drawn check --dir build/tree2/ladder16 --sizing reports/sizing.json \
      --json build/tree2/ladder16/results/string_drawn.json                        (CI, make tree2-pex16)

Each --dir is a compiled ladder of the chosen design (arch tree2, laid out) with its extraction
by ladder.pex (<dir>/pex/<cell>.pex.spice: Magic with the kit's magicrc, flattened, extract all,
extresist, ext2spice with extresist on; rppd calls with postsim=1). In <dir>/string_drawn/ one
ngspice op per corner (tt/ss/ff: cornerMOSlv/cornerRES pairs from spec/ladder.yaml) and netlist
(the schematic <cell>.sim.spice and the extracted one) at 1.08 V, VREFN and VREFP at the spec's
span for 1.08 V, every select input at 0 V, VDD at 1.08 V: I(VREFP), and the string's resistance
R = (VREFP - VREFN) / I(VREFP) (the switches draw no DC current; the selects' and supplies' pA are
left out of it).

measure: the records of each size and corner and the fit of the drawn string's wiring, the part
of the drawn string the schematic does not hold (the contacts and vias of the folded segments'
shared heads, the Metal1/Metal2 straps, the turnarounds and the rails), as two resistances that
do not follow the rppd corners:
    R_extracted - R_schematic = (N - 1) * r_seg_wiring + r_ends        (least squares over every
                                                                        record given)
written to tests/cases/string_as_drawn.json with the command that made it; ladder.sizing_rules
reads it for its "as drawn" figures (string(..., wiring=...)).

check: the sizing report's "as drawn" string of that size (reports/sizing.json, as_drawn.<N>:
R per corner) against the extracted netlist's R at every corner: each within TOL (3 %; Magic's
resistance network moves about 1 % between runs). Exit 0 when every corner agrees, 1 when one
does not, 2 when an input is missing or garbled (no extraction, no report entry for the size, an
ngspice run that does not end or prints no value).
"""
import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from . import pex

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "ladder.yaml"
CORNERS = ("tt", "ss", "ff")
SUPPLY = 1.08
TOL = 0.03          # relative, extracted R against the sizing report's as-drawn R
TIMEOUT_S = 1800.0


class DrawnError(RuntimeError):
    pass


def load_spec(path=SPEC):
    d = yaml.safe_load(Path(path).read_text())
    if not isinstance(d, dict) or "corners" not in d or "reference" not in d:
        raise DrawnError(f"garbled: {path}")
    return d


def span(spec, supply=SUPPLY):
    hits = [r for r in spec["reference"] if abs(float(r["supply_v"]) - supply) < 1e-9]
    if len(hits) != 1:
        raise DrawnError(f"spec reference: no single entry for {supply} V")
    return float(hits[0]["vrefn_v"]), float(hits[0]["vrefp_v"])


def cell_of(folder):
    m = [p for p in Path(folder).glob("ladder*.sim.spice") if re.fullmatch(r"ladder\d+\.sim\.spice", p.name)]
    if len(m) != 1:
        raise DrawnError(f"{folder}: no single ladder<N>.sim.spice")
    return m[0].name[:-len(".sim.spice")]


def stimulus(ports, spec):
    """Every port driven: VREFN/VREFP at the span, VDD at the supply, VSS and every select at 0."""
    vn, vp = span(spec)
    drive = {}
    for p in ports:
        if p == "VREFN":
            drive[p] = vn
        elif p == "VREFP":
            drive[p] = vp
        elif p == "VDD":
            drive[p] = SUPPLY
        elif p == "VSS" or re.fullmatch(r"SEL\d+_\d+", p):
            drive[p] = 0.0
    return drive


def extracted_netlist(folder, top):
    """The extracted netlist ladder.pex wrote: pex/<top>.pex.spice, or, when its DC comparison
    with the schematic failed (it does on the drawn tree2 ladder, by the string's wiring; ladder.pex
    then takes the netlist away from the benches), the copy that comparison simulated,
    pex/compare/<top>.pex.spice. Either only when results/pex.json says Magic's run and the
    netlist checks (ports, devices, no kit subcircuit shadowed) passed."""
    folder = Path(folder)
    pj = folder / "results" / "pex.json"
    try:
        d = json.loads(pj.read_text())
    except (OSError, ValueError):
        raise DrawnError(f"no extraction result {pj} (run ladder.pex on {folder} first)") from None
    chk = d.get("checks") if isinstance(d, dict) else None
    if not isinstance(chk, dict) or chk.get("magic") is not True or chk.get("netlist") is not True:
        raise DrawnError(f"{pj}: Magic's run or the extracted netlist's checks did not pass ({chk!r})")
    for p in (folder / "pex" / f"{top}.pex.spice", folder / "pex" / "compare" / f"{top}.pex.spice"):
        if p.is_file():
            return p
    raise DrawnError(f"no extracted netlist under {folder / 'pex'}")


def string_ohm(folder, spec, corners=CORNERS, timeout=TIMEOUT_S):
    """{corner: {schematic_ohm, extracted_ohm, i_schematic_ua, i_extracted_ua}} of one compiled
    and extracted ladder (see the module text)."""
    folder = Path(folder)
    top = cell_of(folder)
    taps = int(top[len("ladder"):])
    sch = folder / f"{top}.sim.spice"
    ext = extracted_netlist(folder, top)
    sch_text = sch.read_text()
    ports = pex.subckt_ports(sch_text, top)
    if not ports or "VREFP" not in ports or "VREFN" not in ports:
        raise DrawnError(f"{sch}: no .subckt {top} with VREFN and VREFP")
    ext_ports = pex.subckt_ports(ext.read_text(), top)
    if ext_ports != ports:
        raise DrawnError(f"{ext}: ports {ext_ports[:6]}... are not the schematic's")
    drive = stimulus(ports, spec)
    vn, vp = drive["VREFN"], drive["VREFP"]
    run = folder / "string_drawn"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    pdk = os.environ.get("PDK_ROOT")
    init = Path(pdk or "") / pex.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not pdk or not init.is_file():
        raise DrawnError(f"kit .spiceinit not found (PDK_ROOT {pdk!r})")
    if not shutil.which("ngspice"):
        raise DrawnError("ngspice not found on PATH")
    (run / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    shutil.copy(sch, run / "schematic.spice")
    shutil.copy(ext, run / "extracted.spice")
    out = {}
    for corner in corners:
        c = spec["corners"][corner]
        rec = {}
        for form, name in (("schematic", "schematic.spice"), ("extracted", "extracted.spice")):
            deck = f"op_{form}_{corner}.sp"
            (run / deck).write_text(pex.deck(name, top, ports, [drive], {}, corner=(c["mos"], c["res"])))
            try:
                vals, notes, _dt = pex.run_ngspice(run, deck, timeout)
            except pex.PexError as e:
                raise DrawnError(str(e)) from None
            i = vals.get(("I", "v0_vrefp"))
            if i is None or not math.isfinite(i) or i >= 0:
                raise DrawnError(f"{run / deck}: no I(VREFP) drawn from VREFP ({i!r})")
            rec[f"i_{form}_ua"] = -i * 1e6
            rec[f"{form}_ohm"] = (vp - vn) / -i
            rec[f"notes_{form}"] = notes[:5]
        rec["ratio"] = rec["extracted_ohm"] / rec["schematic_ohm"]
        out[corner] = rec
    return dict(taps=taps, cell=top, folder=str(folder), span_v=[vn, vp], supply_v=SUPPLY, corners=out)


def fit(records):
    """Least squares of R_extracted - R_schematic = (N - 1) * r_seg + r_ends over every size and
    corner given: (r_seg_wiring_ohm, r_ends_ohm, residuals [(taps, corner, relative error of the
    drawn R)])."""
    rows, rhs = [], []
    for r in records:
        for corner, x in r["corners"].items():
            rows.append([r["taps"] - 1, 1.0])
            rhs.append(x["extracted_ohm"] - x["schematic_ohm"])
    a = np.array(rows)
    if len({row[0] for row in rows}) < 2:
        raise DrawnError("the fit needs extractions of two sizes at least")
    (r_seg, r_ends), *_ = np.linalg.lstsq(a, np.array(rhs), rcond=None)
    res = []
    for r in records:
        for corner, x in r["corners"].items():
            pred = x["schematic_ohm"] + (r["taps"] - 1) * r_seg + r_ends
            res.append((r["taps"], corner, pred / x["extracted_ohm"] - 1.0))
    return float(r_seg), float(r_ends), res


def load_wiring(path):
    """The fit's two resistances from tests/cases/string_as_drawn.json; DrawnError when missing or
    garbled."""
    p = Path(path)
    if not p.is_file():
        raise DrawnError(f"missing: {p} (make string-drawn)")
    try:
        d = json.loads(p.read_text())
    except ValueError as e:
        raise DrawnError(f"garbled: {p}: {e}") from None
    try:
        w = d["fit"]
        r_seg, r_ends = float(w["r_seg_wiring_ohm"]), float(w["r_ends_ohm"])
        made_by = d["made_by"]
    except (KeyError, TypeError, ValueError) as e:
        raise DrawnError(f"garbled: {p}: {e}") from None
    if not (math.isfinite(r_seg) and math.isfinite(r_ends)) or r_seg < 0 or r_ends < 0 \
            or not isinstance(made_by, str) or not made_by.strip():
        raise DrawnError(f"garbled: {p}: fit {r_seg!r} / {r_ends!r}, made_by {made_by!r}")
    return dict(r_seg_wiring_ohm=r_seg, r_ends_ohm=r_ends, made_by=made_by)


def judge(measured, as_drawn, tol=TOL):
    """Every corner of the report's as-drawn R of the size within tol of the extracted R.
    measured: string_ohm()'s corners; as_drawn: {corner: {r_string_ohm, ...}}. Returns
    (ok, lines, reasons)."""
    lines, reasons = [], []
    for corner in CORNERS:
        if corner not in measured:
            raise DrawnError(f"no extracted figure at {corner}")
        if corner not in as_drawn or not isinstance(as_drawn[corner], dict):
            raise DrawnError(f"the sizing report holds no as-drawn figure at {corner}")
        try:
            model = float(as_drawn[corner]["r_string_ohm"])
        except (KeyError, TypeError, ValueError):
            raise DrawnError(f"the sizing report's as-drawn figure at {corner} is garbled") from None
        ext = float(measured[corner]["extracted_ohm"])
        if not (math.isfinite(model) and model > 0 and math.isfinite(ext) and ext > 0):
            raise DrawnError(f"{corner}: R not a positive number (report {model!r}, extracted {ext!r})")
        rel = model / ext - 1.0
        ok = abs(rel) <= tol
        lines.append(dict(corner=corner, report_ohm=model, extracted_ohm=ext,
                          schematic_ohm=measured[corner].get("schematic_ohm"), rel=rel, ok=ok))
        if not ok:
            reasons.append(f"{corner}: the report's as-drawn string {model:.2f} ohm is {rel:+.1%} off the "
                           f"extracted {ext:.2f} ohm (tolerance {tol:.0%})")
    return not reasons, lines, reasons


def report_entry(sizing_json, taps):
    p = Path(sizing_json)
    if not p.is_file():
        raise DrawnError(f"missing: {p}")
    try:
        d = json.loads(p.read_text())
        return d["as_drawn"][str(taps)]
    except (ValueError, KeyError, TypeError):
        raise DrawnError(f"{p}: no as_drawn entry for {taps} taps (make sizing)") from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ladder.string_drawn", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("measure", help="the extracted string of each size and the wiring fit")
    m.add_argument("--dir", action="append", required=True)
    m.add_argument("--json", required=True)
    m.add_argument("--made-by", required=True)
    c = sub.add_parser("check", help="the sizing report's as-drawn string against an extraction")
    c.add_argument("--dir", required=True)
    c.add_argument("--sizing", default=str(ROOT / "reports" / "sizing.json"))
    c.add_argument("--json", required=True)
    a = ap.parse_args(argv)
    t0 = time.time()
    if a.cmd == "measure":
        try:
            spec = load_spec()
            recs = [string_ohm(d, spec) for d in a.dir]
            r_seg, r_ends, res = fit(recs)
        except (DrawnError, OSError, KeyError) as e:
            print(f"string_drawn measure: input error: {e}", file=sys.stderr)
            return 2
        d = dict(made_by=a.made_by, what="R = (VREFP - VREFN) / I(VREFP) of the schematic and the extracted "
                 "netlist of the drawn ladder (arch tree2) at 1.08 V, the spec's span, every select at 0 V",
                 fit=dict(r_seg_wiring_ohm=r_seg, r_ends_ohm=r_ends,
                          model="R_extracted = R_schematic + (N - 1) * r_seg_wiring_ohm + r_ends_ohm"),
                 residuals=[dict(taps=t, corner=k, rel=x) for t, k, x in res],
                 records=[dict(r, folder=os.path.relpath(r["folder"], ROOT) if os.path.isabs(r["folder"]) else r["folder"])
                          for r in recs])
        Path(a.json).write_text(json.dumps(d, indent=1) + "\n")
        for r in recs:
            print(f"string_drawn ladder{r['taps']}: " + ", ".join(
                f"{k} {x['extracted_ohm']:.2f} / {x['schematic_ohm']:.2f} ohm ({x['ratio']:.3f})"
                for k, x in r["corners"].items()))
        print(f"string_drawn fit: {r_seg:.4f} ohm a segment + {r_ends:.3f} ohm; worst residual "
              f"{max(abs(x) for *_, x in res):.2%} ({time.time() - t0:.0f} s)")
        return 0
    out = Path(a.json)
    if out.exists():
        out.unlink()
    rec = dict(ok=False, dir=a.dir, sizing=a.sizing, tolerance=TOL)
    try:
        spec = load_spec()
        meas = string_ohm(a.dir, spec)
        rec.update(taps=meas["taps"], measured=meas)
        ok, lines, reasons = judge(meas["corners"], report_entry(a.sizing, meas["taps"]))
    except (DrawnError, OSError, KeyError) as e:
        rec.update(error=str(e))
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(rec, indent=1))
        print(f"string_drawn check {a.dir}: input error: {e}", file=sys.stderr)
        return 2
    rec.update(ok=ok, lines=lines, reasons=reasons, seconds=round(time.time() - t0, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(rec, indent=1))
    print(f"string as drawn, ladder{meas['taps']}: {'PASS' if ok else 'FAIL'} (report against extraction, "
          f"tolerance {TOL:.0%}): " + ", ".join(
              f"{x['corner']} {x['report_ohm']:.2f} / {x['extracted_ohm']:.2f} ohm ({x['rel']:+.2%})" for x in lines))
    for r in reasons:
        print(f"  {r}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
