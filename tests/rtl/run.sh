#!/usr/bin/env bash
# RTL test runner
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$build"

rtl=(
  "$root/rtl/gen/bogle_predistortion_pkg.sv"
  "$root/rtl/bogle_calibration_pkg.sv"
  "$root/rtl/bogle_predistortion.sv"
  "$root/rtl/bogle_mash.sv"
  "$root/rtl/bogle_phase_decoder.sv"
  "$root/rtl/bogle_divider_count.sv"
  "$root/rtl/bogle_registers.sv"
  "$root/rtl/bogle_sequencer.sv"
  "$root/rtl/bogle_band_search.sv"
  "$root/rtl/bogle_lock_detect.sv"
)

# Logic top with the calibration beneath it
top=(
  "$root/rtl/gen/bogle_calibration_tables_pkg.sv"
  "$root/rtl/bogle_calibration_divider.sv"
  "$root/rtl/bogle_clock_gate.sv"
  "$root/rtl/bogle_calibration.sv"
  "$root/rtl/bogle_digital.sv"
)

jobs=${RTL_JOBS:-$(nproc)}
order=()

# Count the PASS and FAIL lines of one testbench as they are printed
tally() {
  local name=$1 log=$2 status=$3
  local p f
  p=$(grep -c '^PASS ' "$log")
  f=$(grep -c '^FAIL ' "$log")
  if [ "$status" -ne 0 ] || [ $((p + f)) -eq 0 ]; then
    echo "FAIL $name exited with status $status after $((p + f)) cases"
  fi
}

# Start one check in the background, its output kept apart until the end
start() {
  local name=$1
  shift
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
    wait -n || true
  done
  order+=("$name")
  "$@" > "$build/$name.out" 2>&1 &
}

# Lint one module with every warning on
lint() {
  local module=$1
  shift
  if verilator --lint-only -Wall -Wno-DECLFILENAME --top-module "$module" "$@" \
      > "$build/lint_$module.log" 2>&1; then
    echo "PASS lint_$module"
  else
    grep -E '^%(Warning|Error)' "$build/lint_$module.log" | head -n 10
    echo "FAIL lint_$module"
  fi
}

# Build and run one Verilator testbench
run_verilator() {
  local name=$1
  local dir="$build/$name"
  local status
  echo "== $name (Verilator)"
  rm -rf "$dir"
  if ! verilator --binary --timing --build-jobs 1 --timescale 1ps/1ps -Wno-fatal --top-module "$name" \
      -Mdir "$dir" "${rtl[@]}" "$here/$name.sv" > "$build/$name.build.log" 2>&1; then
    tail -n 20 "$build/$name.build.log"
    echo "FAIL $name did not build"
    return
  fi
  (cd "$build" && "$dir/V$name") > "$build/$name.log" 2>&1
  status=$?
  cat "$build/$name.log"
  tally "$name" "$build/$name.log" "$status"
}

# Build and run one Icarus testbench
run_icarus() {
  local name=$1
  shift
  local status
  echo "== $name (Icarus)"
  if ! iverilog -g2012 -o "$build/$name.vvp" "${rtl[@]}" "$@" "$here/$name.sv" \
      > "$build/$name.build.log" 2>&1; then
    tail -n 20 "$build/$name.build.log"
    echo "FAIL $name did not build"
    return
  fi
  (cd "$build" && vvp -n "$build/$name.vvp") > "$build/$name.log" 2>&1
  status=$?
  cat "$build/$name.log"
  tally "$name" "$build/$name.log" "$status"
}

# Regenerate a generated package and compare it with the committed one
current() {
  local name=$1 generator=$2 package=$3
  echo "== $name"
  if python3 "$root/rtl/gen/$generator" --output "$build/$package" \
      && cmp -s "$build/$package" "$root/rtl/gen/$package"; then
    echo "PASS ${name}_current"
  else
    echo "FAIL ${name}_current (rerun rtl/gen/$generator)"
  fi
}

# Lint every module with every warning on
lint_all() {
  echo "== lint (Verilator -Wall)"
  lint bogle_mash "$root/rtl/bogle_mash.sv"
  lint bogle_predistortion "$root/rtl/gen/bogle_predistortion_pkg.sv" "$root/rtl/bogle_predistortion.sv"
  lint bogle_phase_decoder "$root/rtl/bogle_phase_decoder.sv"
  lint bogle_divider_count "$root/rtl/bogle_divider_count.sv"
  lint bogle_registers "$root/rtl/bogle_registers.sv"
  lint bogle_sequencer "$root/rtl/bogle_sequencer.sv"
  lint bogle_band_search "$root/rtl/bogle_band_search.sv"
  lint bogle_lock_detect "$root/rtl/bogle_lock_detect.sv"
  lint bogle_calibration "$root/rtl/gen/bogle_predistortion_pkg.sv" "$root/rtl/bogle_calibration_pkg.sv" \
    "$root/rtl/gen/bogle_calibration_tables_pkg.sv" "$root/rtl/bogle_calibration_divider.sv" \
    "$root/rtl/bogle_calibration.sv"
  lint bogle_digital "${rtl[@]}" "${top[@]}"
}

# Calibration against the sampled loop of each case in tests/cases/calibration, with an ideal divider
# and through the MASH
calibration() {
  echo "== tb_calibration (Verilator)"
  local dir="$build/tb_calibration"
  local status
  rm -rf "$dir"
  if verilator --binary --timing --build-jobs 1 --timescale 1ps/1ps -Wno-fatal --top-module tb_calibration \
      -Mdir "$dir" "${rtl[@]}" "$root/rtl/gen/bogle_calibration_tables_pkg.sv" \
      "$root/rtl/bogle_calibration_divider.sv" "$root/rtl/bogle_calibration.sv" "$here/tb_calibration.sv" \
      > "$build/tb_calibration.build.log" 2>&1; then
    "$dir/Vtb_calibration" +cases="$root/tests/cases/calibration/cases.txt" > "$build/tb_calibration.log" 2>&1
    status=$?
    cat "$build/tb_calibration.log"
    tally tb_calibration "$build/tb_calibration.log" "$status"

    # Again with the divider driven through the MASH
    "$dir/Vtb_calibration" +cases="$root/tests/cases/calibration/cases.txt" +mash \
      > "$build/tb_calibration_mash.log" 2>&1
    status=$?
    cat "$build/tb_calibration_mash.log"
    tally tb_calibration_mash "$build/tb_calibration_mash.log" "$status"
  else
    tail -n 20 "$build/tb_calibration.build.log"
    echo "FAIL tb_calibration did not build"
  fi
}

# Start the longest first
echo "Running the RTL checks, $jobs at a time"
start tb_calibration calibration
start coefficients current predistortion_coefficients predistortion_coefficients.py bogle_predistortion_pkg.sv
start tables current calibration_tables calibration_tables.py bogle_calibration_tables_pkg.sv
start lint lint_all
start tb_mash run_verilator tb_mash
start tb_predistortion run_verilator tb_predistortion
start tb_phase_decoder run_verilator tb_phase_decoder
start tb_divider_count run_verilator tb_divider_count
start tb_reset run_icarus tb_reset "$root/benches/loop/loop_logic.sv"
start tb_registers run_verilator tb_registers
start tb_sequencer run_verilator tb_sequencer
start tb_band_search run_verilator tb_band_search
start tb_lock_detect run_verilator tb_lock_detect
start tb_digital run_icarus tb_digital "${top[@]}"
wait

# Print each check's output in order and count its verdicts
# A failed check named in known_misses.txt is printed as a listed miss and does not fail the run.
misses="$here/known_misses.txt"
listed=$(grep -v '^#' "$misses" 2>/dev/null | awk 'NF {print $1}')
passed=0
failed=0
missed=0
for name in "${order[@]}"; do
  out="$build/$name.out"
  if [ ! -s "$out" ]; then
    echo "FAIL $name printed nothing"
    failed=$((failed + 1))
    continue
  fi
  cat "$out"
  passed=$((passed + $(grep -c '^PASS ' "$out")))
  while read -r check; do
    if grep -qxF "$check" <<< "$listed"; then
      echo "MISS $check is a listed miss: $(awk -v name="$check" '$1 == name {$1 = ""; print substr($0, 2); exit}' "$misses")"
      missed=$((missed + 1))
    else
      failed=$((failed + 1))
    fi
  done < <(awk '/^FAIL / {print $2}' "$out")
done

echo "$passed passed, $failed failed, $missed listed misses"
[ "$failed" -eq 0 ]
