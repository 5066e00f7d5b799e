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

# Install the Python packages the project imports
python3 - <<'PY' || python3 -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
import numpy, pytest, matplotlib
PY
echo "setup: tools and Python packages present"
