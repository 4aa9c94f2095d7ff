#!/usr/bin/env bash
# =============================================================================
# bench.sh   Flow figures of grifo_ctrl for sign-off
# =============================================================================

set -u -o pipefail
cd "$(dirname "$0")/.."

reports=build/flow/reports/sky130hd/grifo_ctrl/base
logs=build/flow/logs/sky130hd/grifo_ctrl/base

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

# -----------------------------------------------------------------------------
# Work done
# -----------------------------------------------------------------------------

# Each flow step leaves one log named after its stage and step (2_1_floorplan)
steps="$(find "$logs" -maxdepth 1 -name '[0-9]_*.log' ! -name '*.tmp.log' | wc -l)"
stages="$(find "$logs" -maxdepth 1 -name '[0-9]_*.log' ! -name '*.tmp.log' -printf '%f\n' | cut -c1 | sort -u | wc -l)"
timed=($(sed -n 's/^period \([a-z]*\) clk_div .*$/\1/p' build/flow/grifo_report.txt))
powered=($(sed -n 's/^power \([a-z]*\) .*$/\1/p' build/flow/grifo_report.txt))
[ "$steps" -gt 0 ] || fail "no step log in $logs"
[ "${#timed[@]}" -gt 0 ] && [ "${#powered[@]}" -gt 0 ] || fail "no timed or power corner in the report"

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
echo "note: count $steps flow steps in $stages stages, slack at ${#timed[@]} corners (${timed[*]}), power at ${#powered[@]} (${powered[*]})"
