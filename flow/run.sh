#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make openroad yosys; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for file in "$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    "$rules/rules.openrcx.sky130A.max.calibre" "$rules/rules.openrcx.sky130A.min.calibre"; do
    [ -r "$file" ] || fail "cannot read $file"
done

# abc hangs where TMPDIR is long or TERM is dumb
export TMPDIR=/tmp TERM=xterm

rm -rf "$work"
mkdir -p "$work"

# stock flow, run from inside build/ so that nothing lands in the repository or in FLOW_HOME
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" ARIEL_ROOT="$root" NUM_CORES="$cores") > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    fail "the OpenROAD flow stopped, see build/flow/flow.log"
fi

results=$work/results/sky130hd/ariel_ctrl/base
reports=$work/reports/sky130hd/ariel_ctrl/base
logs=$work/logs/sky130hd/ariel_ctrl/base
[ -r "$results/6_final.odb" ] || fail "no routed database 6_final.odb"

# detailed-route violations, from the router's report and its log
drc_report=$reports/5_route_drc.rpt
[ -r "$drc_report" ] || fail "no detailed-route report 5_route_drc.rpt"
report_count=$(grep -c '^ *violation type:' "$drc_report" || true)
if [ -s "$drc_report" ] && [ "$report_count" = 0 ]; then
    fail "5_route_drc.rpt holds no violation entry that can be read"
fi
log_count=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log" 2>/dev/null | tail -n 1)
[ -n "$log_count" ] || fail "no violation count in 5_2_route.log"
[ "$log_count" = "$report_count" ] || fail "the router's log counts $log_count violations and its report $report_count"

# worst slack, one Liberty corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib=sky130_fd_sc_hd__ss_n40C_1v60.lib rc=max ;;
        fast) lib=sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
    esac
    if ! ODB=$results/6_final.odb SDC=$root/flow/ariel_ctrl.sdc LIBERTY=$liberty/$lib \
        RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre CORNER=$corner SPEF=$work/final_$corner.spef \
        openroad -no_init -no_splash -exit -threads "$cores" "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log"
        fail "timing at the $corner corner stopped, see build/flow/sta_$corner.log"
    fi
done

figure() {
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

setup_slow=$(figure setup_slack_slow_ns "$work/sta_slow.log")
hold_slow=$(figure hold_slack_slow_ns "$work/sta_slow.log")
setup_fast=$(figure setup_slack_fast_ns "$work/sta_fast.log")
hold_fast=$(figure hold_slack_fast_ns "$work/sta_fast.log")
unrouted=$(figure unrouted_nets "$work/sta_slow.log")

echo "detailed-route violations $report_count, unrouted nets $unrouted"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $((report_count + unrouted))"
