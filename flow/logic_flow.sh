#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export WORK_HOME=$work

# Yosys's abc hangs when TMPDIR is a long path such as a sign-off run folder
export TMPDIR=/tmp

orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$@"
}

flow_variable() {
    local line
    line=$(orfs "print-$1") || return 1
    [[ $line == "$1: "?* ]] || return 1
    echo "${line#"$1: "}"
}

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "logic_flow: flow took $((SECONDS - start)) s" >&2

results=$(flow_variable RESULTS_DIR) || fail "no RESULTS_DIR"
reports=$(flow_variable REPORTS_DIR) || fail "no REPORTS_DIR"
logs=$(flow_variable LOG_DIR) || fail "no LOG_DIR"

# SIGN-OFF TIMING
# Each corner is timed in an openroad run of its own, with the constraints and derates as written.
for corner in slow fast; do
    lib_files=$(flow_variable "${corner^^}_LIB_FILES") || fail "no Liberty for corner $corner"
    if ! CORNER=$corner LIB_FILES=$lib_files ODB_FILE=$results/6_final.odb SPEF_FILE=$results/6_final.spef \
        SDC_FILE=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/logic_timing.tcl" \
        > "$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        fail "timing at corner $corner failed, see $work/timing_$corner.log"
    fi
done

# FIGURES
python3 "$root/flow/logic_figures.py" "$work" "$reports" "$logs"
echo "logic_flow: done in $((SECONDS - start)) s" >&2
