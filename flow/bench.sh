#!/usr/bin/env bash
# =============================================================================
# bench.sh   Flow figures of grifo_ctrl for sign-off
# =============================================================================

set -u -o pipefail
cd "$(dirname "$0")/.."

reports=build/flow/reports/sky130hd/grifo_ctrl/base

fail() {
    echo "flow bench: $*" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Flow from an empty folder
# -----------------------------------------------------------------------------

start=$(date +%s)
tclsh flow/run_flow.tcl >&2 || fail "the flow failed, see build/flow/flow.log"
wall=$(( $(date +%s) - start ))

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

figures="$(python3 flow/flow_figures.py build/flow/grifo_report.txt "$reports/5_route_drc.rpt")" \
    || fail "the flow reports could not be read"

# User and system time of the flow and its tools. times must run in this
# shell, because a subshell has no children of its own yet.
account="$(mktemp)"
times > "$account"
cpu="$(awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$account")"
rm -f "$account"
[ -n "$cpu" ] || fail "no CPU time from times"

echo "$figures"
echo "note: wall $wall s on $(nproc) cores"
echo "note: cpu $cpu s"
