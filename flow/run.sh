#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------------------
# run.sh: stock ORFS flow of numir_ctrl, with route and slack figures
# ----------------------------------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp NUM_CORES=2 OMP_NUM_THREADS=1
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "flow: $*" >&2; exit 1; }
command -v openroad >/dev/null || fail "openroad is not installed"
command -v yosys >/dev/null || fail "yosys is not installed"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"

# Flow, from a clean work folder. A parent make's -j reaches ORFS through MAKEFLAGS and races its SDC steps
# (no rule to make 2_1_floorplan.sdc), so the flow gets a make of its own.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    fail "the ORFS flow failed (log $work/flow.log)"
fi
results=$work/results/ihp-sg13g2/numir_ctrl/base
logs=$work/logs/ihp-sg13g2/numir_ctrl/base
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$f" ] || fail "missing $f"
done

# Route violations
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"

# Slack, one session a corner
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
setup=""; hold=""
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || { tail -n 20 "sta_$corner.log" >&2; fail "STA failed at the $corner corner"; }
    s=$(sed -n 's/^setup = //p' "sta_$corner.log")
    h=$(sed -n 's/^hold = //p' "sta_$corner.log")
    [[ $s =~ $number && $h =~ $number ]] || fail "no finite slack at the $corner corner (setup '$s', hold '$h')"
    echo "$corner: setup $s ns, hold $h ns" >&2
    setup="$setup $s"; hold="$hold $h"
done
worst() { printf '%.4f' "$(printf '%s\n' $1 | sort -g | head -n 1)"; }

echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "$setup")"
echo "hold_slack_ns = $(worst "$hold")"
