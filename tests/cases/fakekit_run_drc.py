# TEST STAND-IN for the kit's run_drc.py (ihp-sg13g2 KLayout DRC deck); never used by the product.
# tests/test_gate_cli_drc_lvs.py copies it to <tmp>/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
# and runs `python -m ladder.drc` with PDK_ROOT=<tmp>/pdk. It runs no DRC: it writes into --run_dir
# the files named in the JSON case file $FAKEKIT_CASE, prints that case's stdout and exits with its code.
# Case keys: "files" {name: text}, names may hold {gds} (the GDS file's stem) and {top} (--topcell);
# "stdout" text; "exit" int; "signal" int (the deck kills itself with it); "argv_out" path for argv;
# "before" [case, ...]: the deck's first calls take these cases in turn (each with the keys above
# but argv_out and before), later calls the case itself; "calls" path of the file that counts calls.
import argparse
import json
import os
import sys

ap = argparse.ArgumentParser()
ap.add_argument("--path", required=True)
ap.add_argument("--run_dir", required=True)
ap.add_argument("--topcell", required=True)
ap.add_argument("--table", action="append", default=[])
ap.add_argument("--mp")
ap.add_argument("--run_mode")
ap.add_argument("--disable_extra_rules", action="store_true")
ap.add_argument("--no_density", action="store_true")
ap.add_argument("--antenna", action="store_true")
ap.add_argument("--antenna_only", action="store_true")
ap.add_argument("--density_only", action="store_true")
ap.add_argument("--no_feol", action="store_true")
ap.add_argument("--no_beol", action="store_true")
ap.add_argument("--no_offgrid", action="store_true")
ap.add_argument("--no_angle", action="store_true")
ap.add_argument("--no_recommended", action="store_true")
a = ap.parse_args()

case = json.load(open(os.environ["FAKEKIT_CASE"]))
if case.get("argv_out"):
    json.dump(sys.argv[1:], open(case["argv_out"], "w"))
if case.get("calls"):
    n = int(open(case["calls"]).read()) if os.path.isfile(case["calls"]) else 0
    open(case["calls"], "w").write(str(n + 1))
    if n < len(case.get("before", [])):
        case = case["before"][n]
if not os.path.isfile(a.path):
    print(f"The input GDS file path '{a.path}' does not exist. Please recheck.")
    sys.exit(1)
os.makedirs(a.run_dir, exist_ok=True)
gds = os.path.splitext(os.path.basename(a.path))[0]
for name, text in case.get("files", {}).items():
    with open(os.path.join(a.run_dir, name.format(gds=gds, top=a.topcell)), "w") as fh:
        fh.write(text)
sys.stdout.write(case.get("stdout", ""))
sys.stdout.flush()
if case.get("signal"):
    os.kill(os.getpid(), case["signal"])
sys.exit(case.get("exit", 0))
