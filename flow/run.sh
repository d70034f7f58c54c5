#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh
# OpenROAD flow and routed sign-off of crudac_logic
# ------------------------------------------------------------------------------
set -euo pipefail
shopt -s inherit_errexit

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Folders
work=${SIGNOFF_DIR:-${1:-}}
[ -n "$work" ] || fail "set SIGNOFF_DIR or give a work folder"
mkdir -p "$work"
work=$(cd "$work" && pwd)
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

# Tools and kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# Flow
# abc hangs where TMPDIR is long and the terminal is dumb, so TMPDIR is /tmp.
# The flow's pictures start a Qt session, which wants a private runtime folder.
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p -m 700 "$work/runtime"
export TMPDIR=/tmp
export XDG_RUNTIME_DIR=$work/runtime
# Up to four threads: the flow is the longest single job of the sign-off run,
# and routing takes most of its time. signoff sets OMP_NUM_THREADS to 1 for
# its simulations, which nproc would obey, so the machine's count is taken.
threads=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
[ "$threads" -le 4 ] || threads=4
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" NUM_CORES="$threads" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$orfs/results/sky130hd/crudac_logic/base
logs=$orfs/logs/sky130hd/crudac_logic/base
reports=$orfs/reports/sky130hd/crudac_logic/base
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb"

# Routing and antenna violations
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed-route log"
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
grep -q 'Complete detail routing' "$route_log" || fail "detailed routing did not complete"
route_count=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
antenna_count=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$route_count" ] || fail "no violation count in $route_log"
[ -n "$antenna_count" ] || fail "no antenna count in $route_log"
report_count=$(grep -c '^violation type' "$drc_report" || true)
[ "$report_count" -eq "$route_count" ] \
    || fail "DRC report lists $report_count violations, the log $route_count"

# Timing and power, one corner a session
rm -f "$work"/sta_*.txt
for corner in slow fast typical; do
    STA_CORNER=$corner STA_ODB=$results/6_final.odb STA_SDC=$root/flow/constraint.sdc \
    STA_RESULT=$work/sta_$corner.txt STA_SPEF=$work/$corner.spef \
        openroad -no_init -no_splash -threads "$threads" -exit flow/signoff_sta.tcl \
        > "$work/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
done

number='^-?[0-9]+(\.[0-9]+)?$'
value() {
    local found
    found=$(awk -v key="$2" '$1 == key { print $2 }' "$work/sta_$1.txt")
    [[ $found =~ $number ]] || fail "no $2 at $1 in sta_$1.txt"
    echo "$found"
}
smaller() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

slow_setup=$(value slow setup_ns)
fast_setup=$(value fast setup_ns)
slow_hold=$(value slow hold_ns)
fast_hold=$(value fast hold_ns)
slow_period=$(value slow period_ns)
fast_period=$(value fast period_ns)
power=$(value typical power_uw)
power_combinational=$(value typical power_combinational_uw)
power_sequential=$(value typical power_sequential_uw)
power_clock=$(value typical power_clock_uw)
slow_gate_setup=$(value slow gate_setup_ns)
fast_gate_setup=$(value fast gate_setup_ns)
slow_gate_hold=$(value slow gate_hold_ns)
fast_gate_hold=$(value fast gate_hold_ns)
activities=$(awk '$1 == "activity" { printf "power activity %-10s %-5s duty %s\n", $2, $3, $4 }' \
    "$work/sta_typical.txt")
[ -n "$activities" ] || fail "no input activities in sta_typical.txt"
[ "$slow_period" = "$fast_period" ] || fail "the corners see different periods"

# Figures
echo "routing DRC $route_count, antenna $antenna_count"
echo "violations = $((route_count + antenna_count))"
echo "setup_slack_ns = $(smaller "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(smaller "$slow_hold" "$fast_hold")"
echo "period_ns = $(awk -v p="$slow_period" 'BEGIN { print p + 0 }')"
echo "gate_setup_slack_ns = $(smaller "$slow_gate_setup" "$fast_gate_setup")"
echo "gate_hold_slack_ns = $(smaller "$slow_gate_hold" "$fast_gate_hold")"
echo "$activities"
echo "power_uw = $power"
echo "power_combinational_uw = $power_combinational"
echo "power_sequential_uw = $power_sequential"
echo "power_clock_uw = $power_clock"
