#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh   Sequencer through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
cell_lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
start=$(date +%s)

# Tools
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "FLOW_HOME does not hold the OpenROAD flow"; exit 1; }
for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || { echo "$tool is not installed"; exit 1; }
done

# Yosys's abc hangs where TERM is dumb or unset and TMPDIR is long
case ${TERM:-dumb} in dumb) export TERM=xterm ;; esac
TMPDIR=$(mktemp -d /tmp/flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results}
cd "$root"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    echo "the flow failed, see $work/flow.log"
    exit 1
fi

results=$work/results/sky130hd/bba_sequencer/base
reports=$work/reports/sky130hd/bba_sequencer/base
logs=$work/logs/sky130hd/bba_sequencer/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "the flow wrote no $results/$file"; exit 1; }
done

# ------------------------------------------------------------------------------
# Final design at each library
# ------------------------------------------------------------------------------

final() {
    local log=$1 script=$2
    if ! openroad -exit -no_init -no_splash -threads 2 "$script" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "openroad failed on $script, see $log"
        exit 1
    fi
}

export FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc
LIBERTY=$cell_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib final "$work/sta_slow.log" flow/final_sta.tcl
LIBERTY=$cell_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib final "$work/sta_fast.log" flow/final_sta.tcl
ANTENNA_REPORT=$work/antenna.rpt final "$work/checks.log" flow/final_checks.tcl

python3 scripts/flow_report.py --sta "slow=$work/sta_slow.log" --sta "fast=$work/sta_fast.log" \
    --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" --checks "$work/checks.log"
echo "flow_seconds = $(( $(date +%s) - start ))"
