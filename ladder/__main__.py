"""Command line: `python3 -m ladder compile --taps 16 --out build/ladder16`;
`python3 -m ladder compile --taps 256 --arch tree2 --no-layout` (default out build/tree2/ladder256)."""
import argparse
import os
import sys

from . import design as D, kit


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
    try:
        d, times = compile_ladder(taps, out, layout=not a.no_layout, kit_name=a.kit, arch=arch)
    except (CompileError, kit.KitError) as e:
        print(f"ladder: error: {e}", file=sys.stderr)
        return 1
    tag = "" if arch == "binary" else f" ({arch})"
    print(f"ladder: {d.cell}{tag}: {len(d.devices)} devices, {len(d.ports)} ports -> {out} {times or ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
