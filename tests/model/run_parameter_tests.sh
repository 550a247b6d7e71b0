#!/usr/bin/env bash
# parameter file cases of the model bench; every failure is listed and the script exits non-zero
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
bench="$root/build/model/model_bench"
work="$root/build/model/parameter_tests"
mkdir -p "$work"
passed=0
failed=0

[ -x "$bench" ] || { echo "missing $bench, run make -C model first" >&2; exit 1; }

# name, expected status (ok or fail), text the log must hold, file contents ("" for no file)
run_case() {
  local name="$1" expect="$2" pattern="$3" contents="$4"
  local file="$work/$name.params" log="$work/$name.log" status
  if [ -n "$contents" ]; then
    printf '%b' "$contents" > "$file"
  else
    rm -f "$file"
  fi
  "$bench" +test=phase_step +cycles=40 +params="$file" > "$log" 2>&1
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

run_case missing_file fail "cannot open parameter file" ""
run_case garbled_value fail "is not a number" "vreg_v 0.80x\n"
run_case missing_value fail "expected 'name value'" "# rail\nvreg_v\n"
run_case extra_field fail "expected 'name value'" "vreg_v 0.803 V\n"
run_case unknown_name fail "unknown parameter 'vreg_volts'" "vreg_volts 0.803\n"
run_case partial_table fail "ring point 1 missing" "ring_points 2\nring_current_a_0 1e-4\nring_frequency_hz_0 1.6e8\nring_current_a_1 9e-4\n"
run_case falling_table fail "frequencies must rise" "ring_points 2\nring_current_a_0 1e-4\nring_frequency_hz_0 5e8\nring_current_a_1 9e-4\nring_frequency_hz_1 4e8\n"
run_case rail_mismatch fail "equation 5 gives" "vreg_v 0.70\n"
run_case comments_only ok "cycle 39:" "# nothing but comments\n\n   # indented\n"
run_case weaker_injection ok "cycle 1: phase_error_ps = 8" "inj_beta 0.5  # half of the error a pulse\n"
run_case overcorrecting_injection ok "result = ok" "inj_beta 1.011\n"
run_case no_injection fail "inj_beta must lie between 0 and 2" "inj_beta 0\n"
run_case unstable_injection fail "inj_beta must lie between 0 and 2" "inj_beta 2.0\n"

# the defaults written out and read back give the same run
if "$bench" +test=parameters +write="$work/defaults.params" > "$work/write.log" 2>&1 \
   && "$bench" +test=phase_step +cycles=40 > "$work/built_in.log" 2>&1 \
   && "$bench" +test=phase_step +cycles=40 +params="$work/defaults.params" > "$work/read_back.log" 2>&1 \
   && diff <(grep '^cycle\|^target' "$work/built_in.log") <(grep '^cycle\|^target' "$work/read_back.log") > /dev/null \
   && [ "$(grep -c '^cycle' "$work/read_back.log")" -eq 40 ]; then
  passed=$((passed + 1))
  echo "pass defaults_read_back"
else
  failed=$((failed + 1))
  echo "FAIL defaults_read_back"
fi

echo "passed = $passed, failed = $failed"
[ $failed -eq 0 ]
