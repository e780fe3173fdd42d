#!/usr/bin/env bash
# mixer_control through the stock flow on ihp-sg13g2: worst slack at the slow and fast corners and layout violations
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${SIGNOFF_DIR:-$root/build/flow}

# Environment
# abc can hang where TERM is unset and TMPDIR is long, so TMPDIR stays short.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
[[ -f $FLOW_HOME/Makefile ]] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

mkdir -p "$build"
cd "$build"
rm -rf logs objects reports results home flow.log final_report.log final_drc.rpt

# KLayout and the flow write under HOME, which may be empty.
if [[ -z ${HOME:-} || ! -d ${HOME:-} || ! -w ${HOME:-} ]]; then
    export HOME=$build/home
    mkdir -p "$HOME"
fi

flow=(make -f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$root/flow/config.mk" "WORK_HOME=$build")
reports=$build/reports/ihp-sg13g2/mixer_control/base

# Flow
start=$(date +%s)
if ! "${flow[@]}" finish drc > flow.log 2>&1; then
    tail -40 flow.log
    echo "flow: the stock flow failed, see $build/flow.log" >&2
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s on $NUM_CORES cores"

# Final checks
# The run target pipes OpenROAD through tee, so its exit code is lost and the parser judges the log.
FINAL_DRC_REPORT=$build/final_drc.rpt "${flow[@]}" run RUN_SCRIPT="$root/flow/final_report.tcl" \
    RUN_LOG_NAME_STEM=final_report > final_report.log 2>&1 || true

python3 "$root/scripts/flow_figures.py" \
    --sta final_report.log \
    --router "$reports/5_route_drc.rpt" "$build/final_drc.rpt" \
    --klayout "$reports/6_drc.lyrdb"
