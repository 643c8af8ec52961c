#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  correction logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp

# Yosys keeps its command history under XDG_STATE_HOME, in the home folder by
# default, so it is pointed into the run folder.
export XDG_STATE_HOME=$work/state

# flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# routed timing, one corner at a time
results=$work/results/sky130hd/clockpipe_correction/base
logs=$work/logs/sky130hd/clockpipe_correction/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
reports=()
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    report=$work/timing_$name.rpt
    REPORT_LIB=$library/sky130_fd_sc_hd__${corner#*:}.lib REPORT_ODB=$results/6_final.odb \
    REPORT_SPEF=$results/6_final.spef REPORT_SDC=$root/flow/clockpipe_correction.sdc \
        openroad -no_init -no_splash -exit "$root/flow/report_slack.tcl" > "$report" 2>&1 || {
        tail -n 20 "$report" >&2
        echo "flow.sh: timing at the $name corner failed" >&2
        exit 1
    }
    reports+=("$report")
done

# figures
cd "$root"
python3 scripts/flow_report.py --route "$logs/5_2_route.log" --timing "${reports[@]}"
