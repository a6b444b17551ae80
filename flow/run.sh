#!/usr/bin/env bash
# ==============================================================================
# run.sh : controller through the sky130hd flow and corner timing
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp

fail() { echo "controller flow: $*" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

for tool in make yosys openroad sta; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
done
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow under $FLOW_HOME"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
for lib in "$slow_lib" "$fast_lib"; do
  [ -f "$lib" ] || fail "missing $lib"
done

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The work folder is emptied first, so that a report left by an earlier run
# can never stand in for this one.

work=${SIGNOFF_DIR:-$root/build}/controller_flow
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "flow failed, log in $work/flow.log"; }

results=$work/results/sky130hd/startup_controller/base
drc_report=$work/reports/sky130hd/startup_controller/base/5_route_drc.rpt
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.def" "$drc_report"; do
  [ -f "$file" ] || fail "flow left no $file"
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
# The detailed router writes an empty report when it ends clean.

violations=$(grep -c "^violation type:" "$drc_report" || true)

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------
# One corner is loaded at a time, on the netlist and extraction of the flow.

corner_slack() {
  local log=$work/sta_$1.log
  CORNER_LIB=$2 ROUTED_NETLIST=$results/6_final.v ROUTED_SPEF=$results/6_final.spef \
    CONTROLLER_SDC=$root/flow/constraint.sdc \
    sta -no_splash -exit "$root/flow/corners.tcl" > "$log" 2>&1 \
    || { cat "$log" >&2; fail "timing at $1 failed"; }
  awk '$1 == "corner" && $2 == "slack" { print $3; found = 1 } END { exit !found }' "$log" \
    || fail "no slack in $log"
}

slack_slow=$(corner_slack slow "$slow_lib")
slack_fast=$(corner_slack fast "$fast_lib")

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cells=$(grep -c "^ *sky130_fd_sc_hd__" "$results/6_final.v" || true)
die=$(awk '/^UNITS DISTANCE MICRONS/ { unit = $4 }
  /^DIEAREA/ { printf "%.2f x %.2f um", ($7 - $3) / unit, ($8 - $4) / unit }' "$results/6_final.def")
echo "controller flow: $cells cells without fill and taps, die $die, $((SECONDS - start)) s"
echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
