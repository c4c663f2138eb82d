#!/usr/bin/env bash
# ------------------------------------------------------------
# run.sh  test controller through the stock ORFS flow
# ------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------
# Tools
# ------------------------------------------------------------
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# ------------------------------------------------------------
# Flow
# ------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS stopped, see build/flow/flow.log"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s"

# ------------------------------------------------------------
# Report
# ------------------------------------------------------------
for name in CORNERS SLOW_LIB_FILES FAST_LIB_FILES RESULTS_DIR REPORTS_DIR LOG_DIR CONTROLLER_SDC; do
    value=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
    [ -n "$value" ] || fail "ORFS gives no $name"
    export "$name=$value"
done

if ! openroad -no_init -no_splash -threads 2 -exit flow/report.tcl > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    fail "report stopped, see build/flow/report.log"
fi
grep '^block: ' "$work/report.log" | sed 's/^/flow: /'

figures=$(sed -n 's/^FIGURE //p' "$work/report.log")
for name in setup_slack_ns hold_slack_ns route_violations; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" <<< "$figures" || fail "no figure $name in build/flow/report.log"
done
echo "$figures"
