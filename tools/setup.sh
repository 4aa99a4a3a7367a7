#!/usr/bin/env bash
# OVERT set-up
set -euo pipefail
cd "$(dirname "$0")/.."

# Install system packages
export DEBIAN_FRONTEND=noninteractive
sudo=""
[ "$(id -u)" -eq 0 ] || sudo=sudo
echo "installing system packages"
$sudo apt-get update -q
$sudo apt-get install -y -q make coreutils

# Check the machine's own tools
for tool in ngspice signoff python3; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
models="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$models" ] || { echo "missing sky130A models: $models"; exit 1; }

# Install Python packages
echo "installing Python packages"
python3 -m pip install -q -r requirements.txt
