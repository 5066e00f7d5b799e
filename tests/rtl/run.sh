#!/usr/bin/env bash
# RTL test runner
set -uo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$build"

rtl=(
  "$root/rtl/gen/bogle_predistortion_pkg.sv"
  "$root/rtl/bogle_predistortion.sv"
  "$root/rtl/bogle_mash.sv"
  "$root/rtl/bogle_phase_decoder.sv"
  "$root/rtl/bogle_divider_count.sv"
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

echo "== lint (Verilator -Wall)"
lint bogle_mash "$root/rtl/bogle_mash.sv"
lint bogle_predistortion "$root/rtl/gen/bogle_predistortion_pkg.sv" "$root/rtl/bogle_predistortion.sv"
lint bogle_phase_decoder "$root/rtl/bogle_phase_decoder.sv"
lint bogle_divider_count "$root/rtl/bogle_divider_count.sv"

run_verilator tb_mash
run_verilator tb_predistortion
run_verilator tb_phase_decoder
run_verilator tb_divider_count
run_icarus tb_reset "$root/benches/loop/loop_logic.sv"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
