#!/usr/bin/env bash
# Set up a machine for puffer-quantizer
set -euo pipefail

# Check the tools that the machine image provides
echo "setup: checking the simulation and sign-off tools"
missing=0
for tool in ngspice xschem iverilog vvp verilator openroad yosys magic netgen klayout signoff python3; do
  if command -v "$tool" >/dev/null; then
    echo "setup:   $tool $(command -v "$tool")"
  else
    echo "setup:   $tool is missing"
    missing=1
  fi
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT"; missing=1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice has no ivlng.so for d_cosim"; missing=1; }
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "setup: no OpenROAD flow scripts under FLOW_HOME"; missing=1; }
[ "$missing" = 0 ] || exit 1

# Install Debian packages
echo "setup: installing Debian packages"
if ! command -v make >/dev/null || ! command -v git >/dev/null; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make git
fi

# Install Python packages
echo "setup: installing Python packages"
python3 -m pip install -q -r requirements.txt
python3 -c "import numpy, scipy, matplotlib, pytest; print('setup: python packages ready')"
