#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh : garpix_seq through the stock flow, timed at two corners
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
cores=${NUM_CORES:-2}
python=${PYTHON:-python3}

for tool in make yosys openroad klayout "$python"; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing flow: $flow_home/Makefile" >&2; exit 1; }

platform_lib=$flow_home/platforms/ihp-sg13g2/lib
results=$work/results/ihp-sg13g2/garpix_seq/base
reports=$work/reports/ihp-sg13g2/garpix_seq/base
logs=$work/logs/ihp-sg13g2/garpix_seq/base

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# The flow starts afresh each time, so a result left from an older RTL is never
# timed.

rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$flow_home" --no-print-directory \
       DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
       finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow time: $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || { echo "missing flow result: $results/$file" >&2; exit 1; }
done

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

"$python" "$root/scripts/read_figures.py" --route-log "$logs/5_2_route.log" \
  --drc-report "$reports/5_route_drc.rpt" > "$work/route_figures.txt"

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! FLOW_RESULTS="$results" TIMING_CORNER=$corner TIMING_LIBERTY="$liberty" \
       openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "timing at the $corner corner failed, see $work/timing_$corner.log" >&2
    exit 1
  fi
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

cat "$work/route_figures.txt"
"$python" "$root/scripts/read_figures.py" "$work/timing_slow.log" setup_slack_slow_ns hold_slack_slow_ns
"$python" "$root/scripts/read_figures.py" "$work/timing_fast.log" setup_slack_fast_ns hold_slack_fast_ns
