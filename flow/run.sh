#!/usr/bin/env bash
# Counter through the stock OpenROAD flow on sky130hd, then its slack and routing figures
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Every run starts clean, so no stage is taken from an older RTL or SDC.
rm -rf "$work"
mkdir -p "$work"

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=xterm
flow=(make -f "$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$root/flow/config.mk"
      PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 OR_SEED=1)

"${flow[@]}" > "$work/make.log" 2>&1 || { tail -40 "$work/make.log" >&2; exit 1; }

# The flow's own run target pipes through tee and loses openroad's status,
# so report.py judges the output and fails on anything missing.
"${flow[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" COUNTER_SDC="$root/flow/counter.sdc" \
    RUN_LOG_NAME_STEM=slack > "$work/slack.log" 2>&1 || { tail -40 "$work/slack.log" >&2; exit 1; }

python3 flow/report.py "$work/slack.log" "$work/logs/sky130hd/counter/base/5_2_route.json"
