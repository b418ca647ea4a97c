#!/usr/bin/env bash
# Clock qualifier through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
here=$root/flow/qual
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow/qual}
platform=ihp-sg13g2

fail() {
  echo "qual_flow: $*" >&2
  exit 1
}

# check the tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Start from an empty folder, so that no stale result is reported.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run synthesis to routing. Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
echo "qual_flow: synthesis to detailed routing in $work"
start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" route \
    > flow.log 2>&1; then
  tail -30 flow.log >&2
  fail "the flow stopped (log $work/flow.log)"
fi
ticks=$(getconf CLK_TCK)
used=$(awk -v start="$start" -v ticks="$ticks" '{ printf "%.0f", ($14 + $15 + $16 + $17 - start) / ticks }' /proc/$$/stat)
echo "qual_flow: the flow used $used CPU seconds"

results=$work/results/$platform/derlo_qual/base
reports=$work/reports/$platform/derlo_qual/base
logs=$work/logs/$platform/derlo_qual/base
[ -f "$results/5_route.odb" ] || fail "no routed design in $results"
awk '$3 ~ /^sg13g2_/ { print "qual_flow: synthesised", $1, $3 }' "$reports/synth_stat.txt"

# count the detailed router's violations in its report and in its last iteration
[ -f "$reports/5_route_drc.rpt" ] || fail "no DRC report from the detailed router"
drc_report=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
echo "qual_flow: detailed routing ends with $drc_log violations, its report lists $drc_report"
drc=$(( drc_report > drc_log ? drc_report : drc_log ))

# report slack and the routed design's faults
echo "qual_flow: timing at the slow and the fast corner with a 5% derate"
if ! QUAL_RESULTS=$results QUAL_REPORTS=$reports PLATFORM_DIR="$FLOW_HOME/platforms/$platform" \
    openroad -no_init -exit "$here/report.tcl" > report.log 2>&1; then
  tail -30 report.log >&2
  fail "the report stopped (log $work/report.log)"
fi
grep '^qual_report' report.log || true

# print the figures, each parsed or the bench fails
echo "flow_drc_violations = $drc"
for name in flow_antenna_violations flow_unrouted_nets setup_slack_slow_ns hold_slack_slow_ns \
    setup_slack_fast_ns hold_slack_fast_ns; do
  value=$(sed -nE "s/^figure $name (-?[0-9]+(\.[0-9]+)?)$/\1/p" report.log)
  [ "$(echo "$value" | wc -w)" -eq 1 ] || fail "no single value of $name in $work/report.log"
  echo "$name = $value"
done
