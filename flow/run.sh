#!/bin/sh
# Stock ORFS flow of grey_ring_logic on ihp-sg13g2, then its routed figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/grey_ring_logic/base

# Nothing is reused from an earlier run.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        GREY_RING_ROOT="$root" NUM_CORES=4 finish > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log"
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
fi

# Each corner in a session of its own
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    GREY_RING_LIBERTY=$liberty GREY_RING_RESULTS=$results \
        openroad -no_init -no_splash -threads 4 -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1
    GREY_RING_LIBERTY=$liberty GREY_RING_RESULTS=$results \
        openroad -no_init -no_splash -threads 4 -exit "$root/flow/lap_settling.tcl" > "$work/settling_$corner.log" 2>&1
done
echo "flow: ORFS and reports took $(( $(date +%s) - start )) s"

cd "$root"
python3 -m greyring.flow figures "$work"
