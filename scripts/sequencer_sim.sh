#!/usr/bin/env bash
# ==============================================================================
# sequencer_sim.sh : one sequencer testbench in Icarus, with its figure
# ==============================================================================
set -euo pipefail

if [ $# -ne 2 ]; then
  echo "usage: $0 TESTBENCH FIGURE" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
bench=$1
figure=$2
name=$(basename "$bench" .sv)
work=${SIGNOFF_DIR:-$root/build/sequencer/$name}
python=${PYTHON:-python3}
iverilog=${IVERILOG:-iverilog}

for tool in "$iverilog" vvp timeout "$python"; do
  command -v "$tool" >/dev/null 2>&1 || { echo "missing tool: $tool" >&2; exit 1; }
done
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
# vvp -n turns a $stop into an exit, so a bench that stops can never hang the
# run, and the time-out catches one that never ends.

if ! "$iverilog" -g2012 -o "$work/$name.vvp" "$root/$bench" "$root/rtl/garpix_seq.sv" \
     > "$work/$name.compile.log" 2>&1; then
  cat "$work/$name.compile.log" >&2
  echo "$name did not compile" >&2
  exit 1
fi

status=0
timeout 600 vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  tail -n 20 "$work/$name.log" >&2
  echo "$name failed to run (exit $status)" >&2
  exit 1
fi

# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

grep -v -E "^[[:space:]]*$figure[[:space:]]*=" "$work/$name.log" || true
"$python" "$root/scripts/read_figures.py" "$work/$name.log" "$figure"
