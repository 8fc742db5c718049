#!/usr/bin/env bash
# Decoder flow
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=${1:-build/flow}
cores=${NUM_CORES:-2}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}

# Time on the kit's own Liberty, a later revision than the flow's copy
liberty=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
TIMEFORMAT="flow: %R s wall, %U s user, %S s system"

# Check the tools
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "error: no flow in $flow_home" >&2; exit 1; }
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    [ -f "$liberty/sg13g2_stdcell_$corner.lib" ] || { echo "error: no Liberty for $corner in $liberty" >&2; exit 1; }
done

# Start from an empty folder, so that no result of an earlier run is timed
case $work in
    build/?*) ;;
    *) echo "error: the work folder must lie under build/, not $work" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/ihp-sg13g2/mode_decoder/base
logs=$work/logs/ihp-sg13g2/mode_decoder/base

# Run the stock flow to a routed design
echo "flow: synthesis to routing on $cores cores in $work"
status=0
time (
    cd "$work"
    FLOW_HOME=$flow_home PROJECT_ROOT=$root NUM_CORES=$cores TMPDIR=/tmp WORK_HOME=$work \
        make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >flow.log 2>&1
) || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow stopped with status $status (log: $work/flow.log)" >&2
    exit 1
fi
for file in "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "error: the flow wrote no $file" >&2; exit 1; }
done

# Time each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing the $corner corner"
    TIMING_CORNER=$corner TIMING_LIBERTY=$lib TIMING_NETLIST=$results/6_final.v \
        TIMING_SPEF=$results/6_final.spef TIMING_SDC=$root/flow/constraint.sdc \
        sta -no_init -exit "$root/flow/timing.tcl" >"$work/timing_$corner.rpt" 2>&1 || {
        tail -n 20 "$work/timing_$corner.rpt" >&2
        echo "error: timing at the $corner corner failed" >&2
        exit 1
    }
done

# Print the figures
python3 "$root/scripts/decoder_flow_figures.py" --route-log "$logs/5_2_route.log" \
    --timing "slow=$work/timing_slow.rpt" --timing "fast=$work/timing_fast.rpt"
