"""Command line: `python3 -m ladder compile --taps 16 --out build/ladder16`;
`python3 -m ladder compile --taps 256 --arch tree2 --no-layout` (default out build/tree2/ladder256)."""
import argparse
import os
import sys
import tempfile

from . import design as D, kit


def out_problem(out):
    """Why the output folder cannot be used (None when it can): a file, a path under a file, or a
    folder this process cannot create or write into (tried: the folder made and a probe file
    written and removed; a folder made by the try is removed again when it fails, so a refused
    --out leaves nothing behind). Checked before anything is written."""
    p = os.path.abspath(out)
    if os.path.exists(p) and not os.path.isdir(p):
        return "is a file, not a folder"
    q = p
    while not os.path.exists(q):
        parent = os.path.dirname(q)
        if parent == q:
            break
        q = parent
    if not os.path.isdir(q):
        return f"lies under a file ({q})"
    from .views.symbol import PATH_OK
    if not PATH_OK.fullmatch(p):
        return ("the xschem symbol names its netlist by absolute path, which may hold only letters, "
                "digits and _ . / + , : ~ -")
    made = []
    try:
        d = p
        while not os.path.exists(d):
            made.append(d)
            d = os.path.dirname(d)
        os.makedirs(p, exist_ok=True)
        with tempfile.TemporaryFile(dir=p):
            pass
    except OSError as e:
        for d in made:                          # deepest first
            try:
                os.rmdir(d)
            except OSError:
                pass
        return f"not writable ({e.strerror or e})"
    return None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="ladder")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("compile", help="write SPICE (sim and LVS), GDS, LEF and xschem symbol")
    c.add_argument("--taps", required=True, help="16, 64 or 256")
    c.add_argument("--out", help="output folder (default build/ladder<taps>; build/<arch>/ladder<taps> for another arch)")
    c.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT (only ihp-sg13g2)")
    c.add_argument("--no-layout", action="store_true", help="netlists and symbol only")
    c.add_argument("--arch", default="binary", help=f"architecture, one of {D.ARCHS} (default binary; "
                   "tree2: the chosen design, laid out by ladder/tiles/tree2_tile.py)")
    a = ap.parse_args(argv)
    try:
        taps = D.check_taps(a.taps)
        arch = D.check_arch(a.arch)
        from .compile import check_layout_arch
        check_layout_arch(arch, not a.no_layout)
        kit.kit_dir(a.kit)
    except (D.DesignError, kit.KitError) as e:
        print(f"ladder: error: {e}", file=sys.stderr)
        return 2
    from .compile import compile_ladder, CompileError
    default = os.path.join("build", f"ladder{taps}") if arch == "binary" else os.path.join("build", arch, f"ladder{taps}")
    out = a.out or default
    why = out_problem(out)
    if why:
        print(f"ladder: error: --out {out}: {why}", file=sys.stderr)
        return 2
    try:
        d, times = compile_ladder(taps, out, layout=not a.no_layout, kit_name=a.kit, arch=arch)
    except (CompileError, kit.KitError) as e:
        print(f"ladder: error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"ladder: error: writing {out}: {e}", file=sys.stderr)
        return 1
    tag = "" if arch == "binary" else f" ({arch})"
    print(f"ladder: {d.cell}{tag}: {len(d.devices)} devices, {len(d.ports)} ports -> {out} {times or ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
