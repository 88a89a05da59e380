# TEST STAND-IN for the kit's run_lvs.py (ihp-sg13g2 KLayout LVS deck); never used by the product.
# tests/test_gate_cli_drc_lvs.py copies it to <tmp>/pdk/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
# and runs `python -m ladder.lvs` with PDK_ROOT=<tmp>/pdk. It runs no LVS: it writes into --run_dir
# the files named in the JSON case file $FAKEKIT_CASE, prints that case's stdout and exits with its code.
# Case keys: "files" {name: text}, names may hold {gds} (the layout file's stem) and {top} (--topcell);
# "stdout" text; "exit" int; "signal" int (the deck kills itself with it); "argv_out" path for argv;
# "before" [case, ...]: the deck's first calls take these cases in turn (each with the keys above
# but argv_out and before), later calls the case itself; "calls" path of the file that counts calls.
import argparse
import json
import os
import sys

ap = argparse.ArgumentParser()
ap.add_argument("--layout", required=True)
ap.add_argument("--netlist", required=True)
ap.add_argument("--run_dir", required=True)
ap.add_argument("--topcell", required=True)
ap.add_argument("--run_mode")
ap.add_argument("--no_net_names", action="store_true")
ap.add_argument("--spice_comments", action="store_true")
ap.add_argument("--net_only", action="store_true")
ap.add_argument("--no_simplify", action="store_true")
ap.add_argument("--no_series_res", action="store_true")
ap.add_argument("--no_parallel_res", action="store_true")
ap.add_argument("--combine_devices", action="store_true")
ap.add_argument("--top_lvl_pins", action="store_true")
ap.add_argument("--purge", action="store_true")
ap.add_argument("--purge_nets", action="store_true")
ap.add_argument("--implicit_nets")
ap.add_argument("--ignore_top_ports_mismatch", action="store_true")
a = ap.parse_args()

case = json.load(open(os.environ["FAKEKIT_CASE"]))
if case.get("argv_out"):
    json.dump(sys.argv[1:], open(case["argv_out"], "w"))
if case.get("calls"):
    n = int(open(case["calls"]).read()) if os.path.isfile(case["calls"]) else 0
    open(case["calls"], "w").write(str(n + 1))
    if n < len(case.get("before", [])):
        case = case["before"][n]
for f in (a.layout, a.netlist):
    if not os.path.isfile(f):
        print(f"ERROR: input file not found: {f}")
        sys.exit(1)
os.makedirs(a.run_dir, exist_ok=True)
gds = os.path.basename(a.layout).split(".")[0]
for name, text in case.get("files", {}).items():
    with open(os.path.join(a.run_dir, name.format(gds=gds, top=a.topcell)), "w") as fh:
        fh.write(text)
sys.stdout.write(case.get("stdout", ""))
sys.stdout.flush()
if case.get("signal"):
    os.kill(os.getpid(), case["signal"])
sys.exit(case.get("exit", 0))
