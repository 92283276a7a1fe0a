#!/usr/bin/env bash
# ==============================================================================
# run.sh   OpenROAD flow and two-corner timing of the sequencer
# ==============================================================================
# violations counts the router's DRC report, check_antennas and the max
# slew, capacitance and fanout violators at both corners. Nothing is written
# in the repository or in $FLOW_HOME.

set -euo pipefail

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"

export TMPDIR=/tmp
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile in $FLOW_HOME"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

WORK=$ROOT/build/flow
VARIANT=base
RESULTS=$WORK/results/sky130hd/calibration/$VARIANT
REPORTS=$WORK/reports/sky130hd/calibration/$VARIANT
LOGS=$WORK/logs/sky130hd/calibration/$VARIANT
SDC=$ROOT/flow/constraint.sdc
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
for f in "$SDC" "$SLOW_LIB" "$FAST_LIB" "$ROOT/rtl/calibration.sv"; do
    [[ -f $f ]] || fail "missing $f"
done

rm -rf "$WORK"
mkdir -p "$WORK"

# ---------------------------------------------------------------- post-CTS step
# The tree is built: source the SDC again so port budgets follow it, then
# repair setup and hold at both corners and legalise (SKIP_CTS_REPAIR_TIMING).
cat >"$WORK/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
repair_timing_helper
detailed_placement
EOF

# ---------------------------------------------------------------- flow
# make runs in build/flow/, so any file a tool drops in its working folder
# lands there and not in $FLOW_HOME. finish = route, fill, final report, GDS.
echo "flow/run.sh: ORFS flow, log in $WORK/flow.log" >&2
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" FLOW_VARIANT=$VARIANT NUM_CORES=2 \
        finish) >"$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log" >&2
    fail "the ORFS flow failed"
fi

for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" \
         "$REPORTS/5_route_drc.rpt" "$LOGS/6_report.log"; do
    [[ -s $f || ( $f == *_drc.rpt && -f $f ) ]] || fail "missing $f"
done

# The router's final report lists one 'violation type:' line per violation.
drc=$(grep -c '^ *violation type:' "$REPORTS/5_route_drc.rpt" || true)
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable $REPORTS/5_route_drc.rpt"

# ---------------------------------------------------------------- timing
cat >"$WORK/sta.tcl" <<'EOF'
set sta_recovery_removal_checks_enabled 1
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# check_setup must be silent: an unclocked or unconstrained point is no pass.
sta::redirect_string_begin
check_setup -verbose
set unchecked [sta::redirect_string_end]
puts $unchecked
puts "FIGURE check_setup [string length [string trim $unchecked]]"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                      + [sta::max_fanout_violation_count]}]
puts "FIGURE setup [worst_slack -max]"
puts "FIGURE hold [worst_slack -min]"
puts "FIGURE electrical $electrical"
if {$::env(STA_ANTENNA)} {
    puts "FIGURE antenna [check_antennas]"
}
EOF

num='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
violations=$drc
setup=""
hold=""
antenna_done=0
for corner in slow fast; do
    lib=$SLOW_LIB
    [[ $corner == fast ]] && lib=$FAST_LIB
    log=$WORK/sta_$corner.log
    antenna=$([[ $corner == slow ]] && echo 1 || echo 0)
    if ! STA_LIB=$lib STA_ODB=$RESULTS/6_final.odb STA_SPEF=$RESULTS/6_final.spef \
         STA_SDC=$SDC STA_ANTENNA=$antenna \
         openroad -no_init -no_splash -threads 2 -exit "$WORK/sta.tcl" >"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "openroad timing failed at the $corner corner"
    fi
    grep -q '^\[ERROR' "$log" && fail "errors in $log"
    s=$(awk '$1 == "FIGURE" && $2 == "setup" {print $3}' "$log")
    h=$(awk '$1 == "FIGURE" && $2 == "hold" {print $3}' "$log")
    e=$(awk '$1 == "FIGURE" && $2 == "electrical" {print $3}' "$log")
    c=$(awk '$1 == "FIGURE" && $2 == "check_setup" {print $3}' "$log")
    [[ $c == 0 ]] || fail "check_setup is not clean at the $corner corner (see $log)"
    [[ $s =~ $num && $h =~ $num && $e =~ ^[0-9]+$ ]] \
        || fail "unparsed figures in $log: setup '$s' hold '$h' electrical '$e'"
    # An unconstrained design reports an infinite slack: that is no pass.
    awk -v s="$s" -v h="$h" 'BEGIN { exit !(s > -1e3 && s < 1e3 && h > -1e3 && h < 1e3) }' \
        || fail "no timed path at the $corner corner (setup $s, hold $h)"
    if [[ $antenna == 1 ]]; then
        a=$(awk '$1 == "FIGURE" && $2 == "antenna" {print $3}' "$log")
        [[ $a =~ ^[0-9]+$ ]] || fail "unparsed antenna count in $log: '$a'"
        violations=$((violations + a))
        antenna_done=1
    fi
    violations=$((violations + e))
    setup=$(awk -v a="$setup" -v b="$s" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
    hold=$(awk -v a="$hold" -v b="$h" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
done
[[ $antenna_done == 1 ]] || fail "antennas were not checked"

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
