#!/usr/bin/env bash
# Build the loop logic for d_cosim
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
top=loop_logic

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"
outdir=$(cd "$1" && pwd)

sources=(
  "$root/rtl/gen/bogle_predistortion_pkg.sv"
  "$root/rtl/bogle_predistortion.sv"
  "$root/rtl/bogle_mash.sv"
  "$root/rtl/bogle_phase_decoder.sv"
  "$root/rtl/bogle_divider_count.sv"
  "$root/benches/loop/loop_logic.sv"
)

# Start from a clean folder
# vlnggen names its output after the first .v file, and these are .sv, so it writes
# _obj_dir and .so; both are cleared first and the library is renamed afterwards.
cd "$outdir"
rm -rf _obj_dir .so "$top.so" shim
echo "building $top in $outdir" >&2

# Patch the d_cosim shim
# The installed shim frees its VerilatedContext on return from Cosim_setup, and the
# model then crashes in $fopen and writes freed memory when it sets the time. A copy
# that keeps the context is placed first on the ngspice source path.
installed=$(dirname "$(command -v ngspice)")/../share/ngspice/scripts/src
if [ ! -f "$installed/verilator_shim.cpp" ]; then
  echo "build_logic: verilator_shim.cpp not found in $installed" >&2
  exit 1
fi
mkdir -p shim
cp "$installed/verilator_main.cpp" shim/
ln -s "$(cd "$installed" && pwd)/ngspice" shim/ngspice
sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
    -e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
    "$installed/verilator_shim.cpp" > shim/verilator_shim.cpp
if grep -q 'unique_ptr<VerilatedContext>' shim/verilator_shim.cpp ||
   ! grep -q 'new Vlng{contextp}' shim/verilator_shim.cpp; then
  echo "build_logic: the installed verilator_shim.cpp has changed, patch not applied" >&2
  exit 1
fi
printf 'set num_threads=1\nset sourcepath = ( %s $sourcepath )\n' "$outdir/shim" > .spiceinit

# Run Verilator through ngspice
# The -- keeps ngspice from reading Verilator's options as its own. --x-initial-edge
# makes a reset pin that starts low act as a falling edge at time zero, so mod holds
# its reset value before fdiv runs.
if ! ngspice -- vlnggen --build-jobs 1 --timing --x-initial-edge --timescale 1ps/1ps --top-module "$top" \
    "${sources[@]}" > build.log 2>&1; then
  tail -n 40 build.log >&2
  echo "build_logic: ngspice vlnggen failed, see $outdir/build.log" >&2
  exit 1
fi

# Check the library, because vlnggen exits 0 on a failed build
if [ ! -s .so ]; then
  grep -E '%Error|error' build.log >&2 || tail -n 40 build.log >&2
  echo "build_logic: no library was built, see $outdir/build.log" >&2
  exit 1
fi

mv .so "$top.so"
echo "$outdir/$top.so"
