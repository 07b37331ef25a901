#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME is not set}
export TMPDIR=/tmp

rm -rf "$work" && mkdir -p "$work"
settings=(
  DESIGN_CONFIG="$root/flow/config.mk"
  WORK_HOME="$work"
  CELXO_ROOT="$root"
  NUM_CORES=2
  OR_SEED=1
)
make -C "$flow_home" "${settings[@]}" finish > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log"; exit 1; }

results=$work/results/ihp-sg13g2/celxo_ready/base
reports=$work/reports/ihp-sg13g2/celxo_ready/base
for corner in slow fast hot; do
  CORNER=$corner RESULTS_DIR=$results REPORTS_DIR=$reports \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
    || { tail -30 "$work/report_$corner.log"; exit 1; }
done
