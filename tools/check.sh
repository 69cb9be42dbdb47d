#!/usr/bin/env bash
set -uo pipefail

passed=0
failed=0
failures=()

step() {
    local name=$1 started=$SECONDS
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed in $((SECONDS - started)) s"
    else
        failed=$((failed + 1))
        failures+=("$name")
        echo "== $name: FAILED in $((SECONDS - started)) s"
    fi
}

# a signoff run passes only on PASS, or OPEN with every failure listed
signoff_run() {
    local config=$1 log
    log=$(mktemp)
    signoff run "$config" 2>&1 | tee "$log"
    local status=${PIPESTATUS[0]}
    local verdict
    verdict=$(tail -n 1 "$log")
    rm -f "$log"
    [ "$status" -eq 0 ] || return 1
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) return 0 ;;
        *) return 1 ;;
    esac
}

# accuracy gates never stand on the list of unmet figures
no_accuracy_rows() {
    local rows
    rows=$(grep -vE '^\s*(#|$)' signoff/pending | awk '{print $1}' | grep -E '^[^:]+:(reference|arcs)(:|$)')
    if [ -n "$rows" ]; then
        echo "accuracy gates listed as pending:"
        echo "$rows"
        return 1
    fi
}

# the committed global-spread report is the one that its libraries give now
spread_report_current() {
    local fresh=build/report/global_spread.md cells
    cells=$(make --no-print-directory -s print-cells) || return 1
    local args=()
    for cell in $cells; do args+=(--cell "$cell"); done
    target/release/ogsigma spread --folder liberty "${args[@]}" --out "$fresh" || return 1
    if ! cmp -s "$fresh" reports/global_spread.md; then
        echo "reports/global_spread.md differs from what the committed libraries give; run make report"
        diff "$fresh" reports/global_spread.md | head -20
        return 1
    fi
}

step "unit tests" cargo test --release --locked
step "slice build" make --no-print-directory slice
step "constraints off the grid on the slice" target/release/ogsigma off-grid --checks slice --cell cells/sky130_fd_sc_hd__dfrtp_2.toml --corner tt --library build/slice/ogsigma_hd__tt_025C_1v80.lib --out build/report/off_grid_tt.md ${JOBS:+--jobs "$JOBS"}
step "skew reading on the slice" target/release/ogsigma skew --folder build/slice
step "skew reading on the committed libraries" target/release/ogsigma skew --folder liberty
step "skew reading of sdfxtp_1 on the committed libraries" target/release/ogsigma skew --folder liberty --cell sky130_fd_sc_hd__sdfxtp_1
step "global-spread report matches the committed libraries" spread_report_current
step "same-seed sigma against the deck typed out by hand" make --no-print-directory same-seed
step "off-grid report of the committed tt library" target/release/ogsigma off-grid-report --library liberty/ogsigma_hd__tt_025C_1v80.lib
step "sigma-check report of the committed library" target/release/ogsigma sigma-report --library liberty/ogsigma_hd__tt_025C_1v80.lib
step "pending list holds no accuracy gate" no_accuracy_rows
step "signoff slice" signoff_run signoff/slice.toml
step "signoff committed libraries" signoff_run signoff/ogsigma.toml

echo "== signoff/pending"
cat signoff/pending

if [ "$failed" -gt 0 ]; then
    printf 'failed: %s\n' "${failures[@]}"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
