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
  "$root/rtl/bogle_calibration.sv"
  "$root/rtl/bogle_digital.sv"
)

passed=0
failed=0

# Count the PASS and FAIL lines of one testbench as they are printed
tally() {
  local name=$1 log=$2 status=$3
  local p f
  p=$(grep -c '^PASS ' "$log")
  f=$(grep -c '^FAIL ' "$log")
  passed=$((passed + p))
  failed=$((failed + f))
  if [ "$status" -ne 0 ] || [ $((p + f)) -eq 0 ]; then
    echo "FAIL $name exited with status $status after $((p + f)) cases"
    failed=$((failed + 1))
  fi
}

# Lint one module with every warning on
lint() {
  local module=$1
  shift
  if verilator --lint-only -Wall -Wno-DECLFILENAME --top-module "$module" "$@" \
      > "$build/lint_$module.log" 2>&1; then
    echo "PASS lint_$module"
    passed=$((passed + 1))
  else
    grep -E '^%(Warning|Error)' "$build/lint_$module.log" | head -n 10
    echo "FAIL lint_$module"
    failed=$((failed + 1))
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
    failed=$((failed + 1))
    return
  fi
  (cd "$build" && "$dir/V$name") 2>&1 | tee "$build/$name.log"
  status=${PIPESTATUS[0]}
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
    failed=$((failed + 1))
    return
  fi
  (cd "$build" && vvp -n "$build/$name.vvp") 2>&1 | tee "$build/$name.log"
  status=${PIPESTATUS[0]}
  tally "$name" "$build/$name.log" "$status"
}

# Regenerate the coefficients and compare with the committed package
echo "== predistortion coefficients"
if python3 "$root/rtl/gen/predistortion_coefficients.py" --output "$build/bogle_predistortion_pkg.sv" \
    && cmp -s "$build/bogle_predistortion_pkg.sv" "$root/rtl/gen/bogle_predistortion_pkg.sv"; then
  echo "PASS predistortion_coefficients_current"
  passed=$((passed + 1))
else
  echo "FAIL predistortion_coefficients_current (rerun rtl/gen/predistortion_coefficients.py)"
  failed=$((failed + 1))
fi

# Regenerate the calibration tables and compare with the committed package
echo "== calibration tables"
if python3 "$root/rtl/gen/calibration_tables.py" --output "$build/bogle_calibration_tables_pkg.sv" \
    && cmp -s "$build/bogle_calibration_tables_pkg.sv" "$root/rtl/gen/bogle_calibration_tables_pkg.sv"; then
  echo "PASS calibration_tables_current"
  passed=$((passed + 1))
else
  echo "FAIL calibration_tables_current (rerun rtl/gen/calibration_tables.py)"
  failed=$((failed + 1))
fi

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

run_verilator tb_mash
run_verilator tb_predistortion
run_verilator tb_phase_decoder
run_verilator tb_divider_count
run_icarus tb_reset "$root/benches/loop/loop_logic.sv"
run_verilator tb_registers
run_verilator tb_sequencer
run_verilator tb_band_search
run_verilator tb_lock_detect
run_icarus tb_digital "${top[@]}"

# Calibration against the sampled loop of each case in tests/cases/calibration
echo "== tb_calibration (Verilator)"
calibration_dir="$build/tb_calibration"
rm -rf "$calibration_dir"
if verilator --binary --timing --build-jobs 1 --timescale 1ps/1ps -Wno-fatal --top-module tb_calibration \
    -Mdir "$calibration_dir" "${rtl[@]}" "$root/rtl/gen/bogle_calibration_tables_pkg.sv" \
    "$root/rtl/bogle_calibration_divider.sv" "$root/rtl/bogle_calibration.sv" "$here/tb_calibration.sv" \
    > "$build/tb_calibration.build.log" 2>&1; then
  "$calibration_dir/Vtb_calibration" +cases="$root/tests/cases/calibration/cases.txt" 2>&1 \
    | tee "$build/tb_calibration.log"
  tally tb_calibration "$build/tb_calibration.log" "${PIPESTATUS[0]}"
else
  tail -n 20 "$build/tb_calibration.build.log"
  echo "FAIL tb_calibration did not build"
  failed=$((failed + 1))
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
