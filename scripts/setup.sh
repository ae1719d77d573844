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

# ngspice, xschem, Magic, netgen, KLayout, signoff and the kit come with the machine image
for tool in ngspice xschem magic netgen klayout signoff; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-/nonexistent}/sky130A" ] || { echo "setup: no sky130A under PDK_ROOT" >&2; exit 1; }
