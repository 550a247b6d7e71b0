#!/usr/bin/env bash
# each case breaks one rule of the model's checks, and the run must stop with its message
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
bench="$root/build/model/checks/model_checks_tb"
work="$root/build/model/check_tests"
mkdir -p "$work"
passed=0
failed=0

unchecked="$root/build/model/checks_off/model_checks_tb"
[ -x "$bench" ] || { echo "missing $bench, run make -C model test" >&2; exit 1; }
[ -x "$unchecked" ] || { echo "missing $unchecked, run make -C model test" >&2; exit 1; }

# a table that stops below the dac's full scale
printf 'ring_points 2\nring_current_a_0 1e-4\nring_frequency_hz_0 1.67e8\nring_current_a_1 7e-4\nring_frequency_hz_1 4.8e8\n' \
  > "$work/short_table.params"

run_case() {
  local name="$1" expect="$2" pattern="$3" extra="${4:-}" executable="${5:-$bench}"
  local log="$work/$name.log" status
  "$executable" +case="$name" $extra > "$log" 2>&1
  status=$?
  if { [ "$expect" = ok ] && [ $status -eq 0 ] && ! grep -q '%Error\|%Fatal' "$log"; } \
     || { [ "$expect" = fail ] && [ $status -ne 0 ] && grep -q '%Fatal' "$log"; }; then
    if grep -q -- "$pattern" "$log"; then
      passed=$((passed + 1))
      echo "pass $name"
      return
    fi
  fi
  failed=$((failed + 1))
  echo "FAIL $name (status $status, expected $expect with '$pattern')"
  tail -3 "$log"
}

run_case clean ok "result = ok"
run_case dac_before_ready fail "dac lines changed before reg_ready"
run_case load_before_ready fail "divider reloaded before reg_ready"
run_case ratio_range fail "ratio 4 outside 5 to 9"
run_case bad_thermometer fail "not a thermometer code"
run_case code_range fail "dac code 4096 out of range"
run_case search_with_injection fail "injection on during the search"
run_case current_range fail "outside the characterised" "+params=$work/short_table.params"
run_case assertions_off fail "model checks built without assertions" "" "$unchecked"

echo "passed = $passed, failed = $failed"
[ $failed -eq 0 ]
