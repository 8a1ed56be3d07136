#!/usr/bin/env bash
# Loop logic testbenches in Icarus
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$out"
rtl=("$root"/rtl/*.sv)

# Run one testbench and print its failure count under a figure name
run() {
  local test=$1 figure=$2
  local bench=("$root/tb/haisnap_phase_model.sv")
  [ "$test" = tb_reset ] || bench+=("$root/tb/haisnap_bench.sv")
  echo "logic_bench: $test"
  iverilog -g2012 -o "$out/$test.vvp" "${rtl[@]}" "${bench[@]}" "$root/tb/$test.sv"
  vvp -n "$out/$test.vvp" > "$out/$test.log" || true
  local result
  result=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$out/$test.log" | tail -n 1)
  if [ -z "$result" ]; then
    echo "logic_bench: error: $test printed no result" >&2
    exit 1
  fi
  echo "$figure = $(echo "$result" | awk '{print $3}')"
}

run tb_phase_detector phase_detector_failures
run tb_dtc_hold dtc_hold_failures
run tb_watchdog watchdog_failures
run tb_closed_loop closed_loop_failures
run tb_loop_response loop_response_failures
run tb_reset reset_failures
run tb_dither dither_applied_failures
run tb_lock lock_validity_failures
run tb_gear gear_handover_failures
run tb_acquire_ripple ripple_acquisition_failures
run tb_slip slip_recovery_failures

# Apply each planted bug to a copy and count those that no check catches
echo "logic_bench: planted bugs"
"$root/scripts/planted_logic.sh" "$out/planted" > "$out/planted.log" 2>&1 || true
result=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$out/planted.log" | tail -n 1)
if [ -z "$result" ]; then
  echo "logic_bench: error: the planted bugs gave no result" >&2
  exit 1
fi
grep -E "fails [0-9]+ check|error" "$out/planted.log" || true
echo "planted_missed = $(echo "$result" | awk '{print $3}')"

# Print the bandwidth and peaking at each loop gain
for gain in 0.6 1.0 1.4; do
  line=$(grep -E "^loop gain $gain: bandwidth [0-9.]+ kHz, peaking -?[0-9.]+ dB$" "$out/tb_loop_response.log" || true)
  if [ -z "$line" ]; then
    echo "logic_bench: error: no response figures at loop gain $gain" >&2
    exit 1
  fi
  tag=g${gain/./}
  echo "response_bandwidth_khz_$tag = $(echo "$line" | awk '{print $5}')"
  echo "response_peaking_db_$tag = $(echo "$line" | awk '{print $8}')"
done

# Print the unknown outputs after reset
unknowns=$(grep -E "^reset_unknowns = [0-9]+$" "$out/tb_reset.log" | awk '{print $3}')
if [ -z "$unknowns" ]; then
  echo "logic_bench: error: the reset test printed no unknown count" >&2
  exit 1
fi
echo "reset_unknowns = $unknowns"

# The reset test's own count of failed checks must agree with its result line
failures=$(grep -E "^reset_failures = [0-9]+$" "$out/tb_reset.log" | awk '{print $3}')
if [ -z "$failures" ]; then
  echo "logic_bench: error: the reset test printed no failure count" >&2
  exit 1
fi
