#!/usr/bin/env bash
# Every tool the flow calls must be there; a missing one fails here, by name.
set -u
fail=0
need() { command -v "$1" >/dev/null 2>&1 || { echo "missing tool: $1 ($2)" >&2; fail=1; }; }
need klayout "layout generation with the kit PCells"
need magic "R/C extraction"
need ngspice "benches"
need xschem "symbol check"
need openroad "LEF pin-access check"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl" ] || { echo "missing: \$FLOW_HOME/platforms/ihp-sg13g2 (the kit's OpenROAD platform: tech LEF and routing tracks)" >&2; fail=1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "missing kit: \$PDK_ROOT/ihp-sg13g2" >&2; fail=1; }
py="${PYTHON_EXE:-}"
[ -n "$py" ] && "$py" -c "import klayout.db" 2>/dev/null || { echo "missing: PYTHON_EXE with the klayout module (runs the kit's run_drc.py / run_lvs.py)" >&2; fail=1; }
exit $fail
