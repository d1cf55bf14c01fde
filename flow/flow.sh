#!/bin/bash
# Stock OpenROAD flow of the conversion control, with its figures on stdout
set -euo pipefail

root=$(pwd)
flow=$root/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
libs=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base

rm -rf "$work"
mkdir -p "$work"

# flow
start=$SECONDS
if ! make -C "$flow_home" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( SECONDS - start )) s" >&2

# routing violations
python3 - "$logs/5_2_route.json" > "$work/figures.txt" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PY

# timing, power and area, one Liberty corner a session
for corner in slow fast typ; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
        typ)  lib=$libs/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    esac
    if ! FLOW_CORNER=$corner LIBERTY=$lib RESULTS=$results SDC=$flow/constraint.sdc \
        openroad -no_init -exit "$flow/report.tcl" > "$work/report_$corner.log" 2>&1; then
        tail -n 20 "$work/report_$corner.log" >&2
        echo "report at $corner failed, see $work/report_$corner.log" >&2
        exit 1
    fi
    grep -E '^[a-z0-9_]+ = -?[0-9.]+$' "$work/report_$corner.log" >> "$work/figures.txt" || true
done

# every figure once
for name in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns \
    hold_slack_fast_ns logic_power_uw core_area_um2; do
    if [ "$(grep -c "^$name = " "$work/figures.txt")" != 1 ]; then
        echo "figure $name missing" >&2
        exit 1
    fi
done
cat "$work/figures.txt"
