#!/usr/bin/env bash
# Closes the behavioural loop around the tracking logic on both crossings of
# stage 0 and exits non-zero unless it locks.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/tests/cases/loop_behavioural.sp
run=${1:-$root/build/loop_behavioural}

make -s -C "$root/rtl" all
mkdir -p "$run"
cd "$run"
ln -sf "$root/build/rtl/loop_logic.so" loop_logic.so

target=$(sed -n 's/^\.param .*target=\([0-9]*\).*/\1/p' "$deck")
preset=$(sed -n 's/^\.param .*preset=\([0-9]*\).*/\1/p' "$deck")
start=$(sed -n 's/^\.param .*ring_start=\([0-9.]*\)n.*/\1/p' "$deck")

# starting the ring half a period later puts the other crossing on the injection
later=$(awk -v start="$start" 'BEGIN { printf "%.3f", start + 1.25 }')
sed -e "s/ring_start=${start}n/ring_start=${later}n/" \
    -e "s|^\.include \.\./\.\./|.include $root/|" "$deck" > other_crossing.sp

status=0
for case in nominal other_crossing; do
  source=$deck
  [ "$case" = other_crossing ] && source=$run/other_crossing.sp
  if ! ngspice -b "$source" > "$case.log" 2>&1; then
    echo "$case: ngspice failed, see $run/$case.log"
    status=1
    continue
  fi
  grep -h '^cycle \|^loop\.' "$case.log" | sed "s/^/$case: /"

  if ! awk -v target="$target" -v preset="$preset" -v name="$case" '
    /d_cosim failed|^Error/ { errors++ }
    $1 == "cycle" {
      count++
      code[count] = $4; fast[count] = $6; offset[count] = $10
    }
    /^loop\.phase_error_ps/ { phase = $3 }
    /^loop\.end_frequency_mhz/ { frequency = $3 }
    function fail(why) { print name ": FAIL " why; failed = 1 }
    END {
      if (errors) fail("ngspice reported errors or did not load the logic")
      if (count != 49) fail("expected 49 cycles, got " count)
      if (phase < 180 || phase > 220) fail("initial phase error " phase " ps, not 200 ps")
      first = 0
      for (k = 1; k <= count && !first; k++)
        if (code[k] != preset) first = code[k]
      if (!first || (first - preset) * (target - preset) <= 0)
        fail("first code change " preset " to " first " is not towards " target)
      late_fast = 0; late_slow = 0
      for (k = count - 14; k <= count; k++) {
        if (fast[k] == 1) late_fast++
        if (fast[k] == 0) late_slow++
      }
      if (!late_fast || !late_slow) fail("decisions one-sided over the last 15 cycles")
      final = code[count] - target
      if (final < -2 || final > 2) fail("final code " code[count] " not within 2 of " target)
      for (k = count - 9; k <= count; k++)
        if (offset[k] < -50 || offset[k] > 50) fail("sampled phase error " offset[k] " ps in cycle " k)
      if (frequency < 399.8 || frequency > 400.2) fail("end frequency " frequency " MHz")
      if (!failed) print name ": locked"
      exit failed
    }' "$case.log"; then
    status=1
  fi
done

exit $status
