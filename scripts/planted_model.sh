#!/usr/bin/env bash
# Planted model bugs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/planted_model}
verilated=$root/build/model/verilated
mkdir -p "$out"
if [ ! -f "$verilated/libVhaisnap_loop.a" ]; then
  echo "planted_model: error: $verilated is not built; run make model first" >&2
  exit 1
fi

# Build the model's tests from one copy and print their failure count
run() {
  local copy=$1 log=$2
  if ! make --no-print-directory -C "$copy" -f model/model.mk BUILD=build build/model/test_model \
      build/model/haisnap_model > "$log.build" 2>&1; then
    echo "planted_model: error: the model does not build in $copy, see $log.build" >&2
    return 1
  fi
  mkdir -p "$copy/build/model/scratch"
  "$copy/build/model/test_model" "$root/tests/cases" "$copy/build/model/haisnap_model" \
    "$copy/build/model/scratch" > "$log" 2>&1 || true
  local result
  result=$(grep -E "^[0-9]+ passed, [0-9]+ failed$" "$log" | tail -n 1)
  if [ -z "$result" ]; then
    echo "planted_model: error: the model tests printed no result, see $log" >&2
    return 1
  fi
  echo "$result" | awk '{print $3}'
}

# Copy the sources with their times, so that the Verilated logic is not rebuilt
copy_of() {
  local copy=$1
  rm -rf "$copy"
  mkdir -p "$copy/build/model"
  cp -a "$root/model" "$root/rtl" "$copy/"
  cp -a "$verilated" "$copy/build/model/verilated"
}

echo "planted_model: unpatched model"
copy_of "$out/unpatched"
listed=$(run "$out/unpatched" "$out/unpatched/test.log")

caught=0
missed=0
for patch in "$root"/tests/cases/model/*.patch; do
  name=$(basename "$patch" .patch)
  copy="$out/$name"
  echo "planted_model: $name"
  copy_of "$copy"
  if ! patch -s -p1 -d "$copy" < "$patch"; then
    echo "planted_model: error: $name does not apply" >&2
    missed=$((missed + 1))
    continue
  fi
  if ! count=$(run "$copy" "$copy/test.log"); then
    missed=$((missed + 1))
    continue
  fi
  if [ "$count" -gt "$listed" ]; then
    grep -E "^FAIL" "$copy/test.log" | sed "s/^FAIL  */planted_model: $name fails /" | head -n 3
    echo "planted_model: $name fails $count check(s) against $listed unpatched"
    caught=$((caught + 1))
  else
    echo "planted_model: $name passes every model test"
    missed=$((missed + 1))
  fi
done
echo "$caught passed, $missed failed"
