#!/usr/bin/env bash
# ------------------------------------------------------------------
# flow.sh    sam_ctrl through the stock flow, timed per corner
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow: $*" >&2; exit 1; }

# ------------------------------------------------------------------
# Tools and inputs
# ------------------------------------------------------------------
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"

for file in "$FLOW_HOME/Makefile" flow/config.mk flow/sam_ctrl.sdc rtl/sam_ctrl.sv; do
    test -f "$file" || fail "missing file: $file"
done

export WORK_HOME=build/flow
export FLOW_VARIANT=base
export NUM_CORES=2
export TMPDIR=/tmp
FLOW=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk)

# Libraries and LEFs as the flow reads them
flow_variable() {
    "${FLOW[@]}" -s "print-$1" | sed -n "s|^$1: *||p"
}
SLOW_LIB=$(flow_variable SLOW_LIB_FILES)
FAST_LIB=$(flow_variable FAST_LIB_FILES)
TECH_LEF=$(flow_variable TECH_LEF)
SC_LEF=$(flow_variable SC_LEF)
for file in $SLOW_LIB $FAST_LIB $TECH_LEF $SC_LEF; do
    test -f "$file" || fail "missing library or LEF: $file"
done
[ -n "$SLOW_LIB" ] && [ -n "$FAST_LIB" ] || fail "the flow names no slow or fast library"

# ------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------
# Every run starts from synthesis, because the flow's own make rules
# do not follow changes to config.mk.
rm -rf "$WORK_HOME"/{logs,objects,reports,results}
mkdir -p "$WORK_HOME"
"${FLOW[@]}" > "$WORK_HOME/flow.log" 2>&1 || {
    tail -n 20 "$WORK_HOME/flow.log" >&2
    fail "stock flow failed, see $WORK_HOME/flow.log"
}

RESULTS=$WORK_HOME/results/sky130hd/sam_ctrl/base
LOGS=$WORK_HOME/logs/sky130hd/sam_ctrl/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.gds" "$LOGS/5_2_route.json"; do
    test -s "$file" || fail "missing flow output: $file"
done

# ------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$LOGS/5_2_route.json")
[[ $violations =~ ^[0-9]+$ ]] || fail "no DRC count in $LOGS/5_2_route.json"

# ------------------------------------------------------------------
# Timing, one library at a time
# ------------------------------------------------------------------
cat > "$WORK_HOME/timing.tcl" << TCL
read_lef $TECH_LEF
read_lef $SC_LEF
foreach lib \$::env(TIMING_LIB) { read_liberty \$lib }
read_db $RESULTS/6_final.odb
read_sdc flow/sam_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $RESULTS/6_final.spef
report_checks -path_delay min_max -group_path_count 5
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

setup=""
hold=""
for corner in slow fast; do
    lib=$SLOW_LIB
    [ "$corner" = fast ] && lib=$FAST_LIB
    log=$WORK_HOME/timing_$corner.log
    TIMING_LIB=$lib openroad -no_init -threads "$NUM_CORES" -exit "$WORK_HOME/timing.tcl" > "$log" 2>&1 \
        || fail "timing at the $corner corner failed, see $log"
    ! grep -q '^\[ERROR' "$log" || fail "timing at the $corner corner reported an error, see $log"

    corner_setup=$(awk '/^worst slack max/ { print $4 }' "$log")
    corner_hold=$(awk '/^worst slack min/ { print $4 }' "$log")
    for value in "$corner_setup" "$corner_hold"; do
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no slack read at the $corner corner, see $log"
    done

    setup=$(awk -v a="$corner_setup" -v b="$setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="$hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
