#!/usr/bin/env bash
# =============================================================================
# run_logic.sh   Logic bench and reset test over the plant files
# =============================================================================

# Builds nothing. Exits non-zero, with no figure printed, when a part cannot
# run, so that a missing binary never reads as zero failures.

set -u -o pipefail
cd "$(dirname "$0")/../.."

bench=build/logic/grifo_bench
reset=build/logic/reset_tb.vvp
plants=(tests/cases/plant_nominal.txt tests/cases/plant_slow_cold.txt tests/cases/plant_fast_hot.txt)

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

for file in "$bench" "$reset" "${plants[@]}"; do
    [ -f "$file" ] || fail "$file is missing"
done

# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

reset_log="$(vvp -n "$reset")" || fail "the reset test exited with code $?"
unknown="$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' <<<"$reset_log")"
[ "$(wc -l <<<"$unknown")" -eq 1 ] && [ -n "$unknown" ] \
    || fail "the reset test printed no single unknown_outputs line"
reset_checks="$(sed -n 's/^note: \([0-9][0-9]*\) checks of \([0-9][0-9]*\) outputs$/\1 checks of \2 outputs/p' <<<"$reset_log")"
[ "$(wc -l <<<"$reset_checks")" -eq 1 ] && [ -n "$reset_checks" ] \
    || fail "the reset test printed no single count of its checks"

# -----------------------------------------------------------------------------
# Cases with each plant
# -----------------------------------------------------------------------------

total=0
notes=()
cases_run=0
per_plant=()
for plant in "${plants[@]}"; do
    name="$(basename "$plant" .txt)"
    log="$("$bench" --params "$plant")" || fail "$bench exited with code $? on $plant"

    failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' <<<"$log")"
    [ "$(wc -l <<<"$failures")" -eq 1 ] && [ -n "$failures" ] \
        || fail "no single failures line from $plant"
    cases="$(grep -c '^case [a-z0-9_]*: \(pass\|FAIL\)' <<<"$log")"
    failed="$(grep -c '^case [a-z0-9_]*: FAIL' <<<"$log")"
    [ "$cases" -gt 0 ] || fail "no case ran with $plant"
    [ "$failed" -eq "$failures" ] || fail "$failed failed cases but failures = $failures with $plant"

    total=$((total + failures))
    cases_run=$((cases_run + cases))
    per_plant+=("$cases")
    while IFS= read -r line; do
        notes+=("note: $name ${line#case }")
    done < <(grep '^case [a-z0-9_]*: FAIL' <<<"$log")
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# User and system time of the runs above. times must run in this shell,
# because a subshell has no children of its own yet.
account="$(mktemp)"
times > "$account"
cpu="$(awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$account")"
rm -f "$account"
[ -n "$cpu" ] || fail "no CPU time from times"

echo "failures = $total"
echo "unknown_outputs = $unknown"
echo "note: cpu $cpu s"
echo "note: count $cases_run cases over ${#per_plant[@]} plants (${per_plant[*]}), reset test with $reset_checks"
for note in "${notes[@]}"; do
    echo "$note"
done
