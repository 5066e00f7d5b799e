#!/usr/bin/env bash
# Tool set-up for a fresh machine
set -euo pipefail

# Check the EDA tools of the machine image
missing=0
for tool in ngspice xschem verilator iverilog yosys signoff patch; do
  if ! command -v "$tool" >/dev/null; then
    echo "setup: $tool is not installed" >&2
    missing=1
  fi
done
[ -f "${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" ] || { echo "setup: ASAP7 models not found under PDK_ROOT" >&2; missing=1; }
[ "$missing" = 0 ] || exit 1

# Check the Python packages the project imports
# An externally managed Python refuses pip, so the packages come from the distribution there
# (python3-numpy, python3-pytest, python3-matplotlib), and pip is tried only where it is allowed.
if ! python3 -c 'import numpy, pytest, matplotlib' 2>/dev/null; then
  python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib || {
    echo "setup: $(command -v python3) lacks numpy, pytest or matplotlib; install python3-numpy, python3-pytest and python3-matplotlib" >&2
    exit 1
  }
fi
echo "setup: tools and Python packages present"
