#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# system packages, where this machine lacks them and may install them
missing=()
python3 -c 'import ensurepip, venv' 2>/dev/null || missing+=(python3-venv python3-pip)
command -v make > /dev/null || missing+=(make)
if [ ${#missing[@]} -gt 0 ]; then
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: install ${missing[*]} (needs root)"; exit 1
  fi
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# tools the project cannot install itself
for tool in ngspice iverilog vvp signoff; do
  command -v "$tool" > /dev/null || { echo "setup: missing tool $tool"; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT"; exit 1; }

# python packages in a venv of the project's own
if [ ! -f build/venv/ready ]; then
  rm -rf build/venv
  python3 -m venv build/venv
  build/venv/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib gdstk
  touch build/venv/ready
fi
