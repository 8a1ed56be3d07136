#!/usr/bin/env bash
# Planted logic bugs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/planted}
mkdir -p "$out"

# Fastest testbenches first; a patch stops at the first one that it fails
tests=(tb_reset tb_phase_detector tb_dtc_hold tb_watchdog tb_acquire_ripple tb_dither tb_lock tb_slip tb_gear tb_closed_loop)

# Run one testbench on one copy of the logic and print its failure count
run() {
  local rtl=$1 test=$2 log=$3
  local bench=("$root/tb/haisnap_phase_model.sv")
  [ "$test" = tb_reset ] || bench+=("$root/tb/haisnap_bench.sv")
  if ! iverilog -g2012 -o "$log.vvp" "$rtl"/*.sv "${bench[@]}" "$root/tb/$test.sv" > "$log" 2>&1; then
    echo "planted: error: $test does not build from $rtl, see $log" >&2
    return 1
  fi
  vvp -n "$log.vvp" > "$log" 2>&1 || true
  local result
  result=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$log" | tail -n 1)
  if [ -z "$result" ]; then
    echo "planted: error: $test printed no result, see $log" >&2
    return 1
  fi
  echo "$result" | awk '{print $3}'
}

# The unpatched logic sets each testbench's own count of listed misses
echo "planted: unpatched logic"
mkdir -p "$out/unpatched"
declare -A listed
for test in "${tests[@]}"; do
  listed[$test]=$(run "$root/rtl" "$test" "$out/unpatched/$test.log")
done

caught=0
missed=0
for patch in "$root"/tests/cases/*.patch; do
  name=$(basename "$patch" .patch)
  copy="$out/$name"
  echo "planted: $name"
  rm -rf "$copy"
  mkdir -p "$copy"
  cp -r "$root/rtl" "$copy/rtl"
  if ! patch -s -p1 -d "$copy" < "$patch"; then
    echo "planted: error: $name does not apply" >&2
    missed=$((missed + 1))
    continue
  fi

  # Run until a testbench fails more checks than on the unpatched logic
  failing=""
  for test in "${tests[@]}"; do
    if ! count=$(run "$copy/rtl" "$test" "$copy/$test.log"); then
      failing=""
      break
    fi
    if [ "$count" -gt "${listed[$test]}" ]; then
      failing=$test
      grep -vxF -f <(grep "^FAIL" "$out/unpatched/$test.log" || true) "$copy/$test.log" \
        | grep "^FAIL" | head -n 3 | sed -E "s/^FAIL  +/planted: $name fails $test: /; s/ {3,}/  /g" || true
      echo "planted: $name fails $count check(s) of $test against ${listed[$test]} unpatched"
      break
    fi
  done

  if [ -z "$failing" ]; then
    echo "planted: error: $name fails no named check" >&2
    missed=$((missed + 1))
  else
    caught=$((caught + 1))
  fi
done

echo "$caught passed, $missed failed"
[ "$missed" -eq 0 ]
