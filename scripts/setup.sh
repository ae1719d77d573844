#!/usr/bin/env bash
# Install what the build and the tests use on a fresh machine of this kind.
set -euo pipefail
cd "$(dirname "$0")/.."

missing=()
for tool in make patch; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  apt-get update -q
  apt-get install -y -q "${missing[@]}"
fi

python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# the EDA tools, signoff, the kit and the stock flow come with the machine image
for tool in ngspice xschem magic netgen klayout signoff iverilog vvp yosys openroad; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
[ -f "${FLOW_HOME:-/nonexistent}/platforms/sky130hd/config.mk" ] || { echo "setup: no sky130hd platform under FLOW_HOME" >&2; exit 1; }
