#!/usr/bin/env bash
# Stock OpenROAD flow on drive, then static timing at the slow and fast corners.
# usage: flow/run.sh OUTDIR
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(dirname "$flow_dir")
mkdir -p "$1"
out=$(cd "$1" && pwd)
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$out/results/ihp-sg13g2/drive/base

# fresh work folders
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/sta"
mkdir -p "$out/sta"

# synthesis to the routed design, its parasitics and the kit DRC deck
# The flow runs from OUTDIR because extraction writes a scratch file in the working folder.
(cd "$out" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$out" NUM_CORES=2 finish drc) \
    > "$out/flow.log" 2>&1 || {
    tail -n 40 "$out/flow.log" >&2
    echo "flow failed, log in $out/flow.log" >&2
    exit 1
}

# one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS_DIR=$results STA_LIB=$lib STA_CORNER=$corner \
        STA_REPORT=$out/sta/$corner.rpt SDC_FILE=$flow_dir/constraint.sdc \
        openroad -exit -no_init -threads 1 "$flow_dir/sta.tcl" \
        > "$out/sta/$corner.log" 2>&1 || {
        tail -n 20 "$out/sta/$corner.log" >&2
        echo "timing at the $corner corner failed" >&2
        exit 1
    }
done

# netlist with every placed cell, fill included, for the SPICE writer
RESULTS_DIR=$results NETLIST=$out/drive_cells.v \
    openroad -exit -no_init -threads 1 "$flow_dir/netlist.tcl" > "$out/netlist.log" 2>&1 || {
    tail -n 20 "$out/netlist.log" >&2
    exit 1
}

cd "$project_dir"
python3 -m meas.flowreport "$out"
