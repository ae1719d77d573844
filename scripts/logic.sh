#!/bin/bash
# Icarus benches of the trim search: scripts/logic.sh bench [TABLES] | reset
set -euo pipefail

cd "$(dirname "$0")/.."

case "${1:-}" in
    bench)
        top=logic_bench
        sources=(rtl/trim_sampler.sv rtl/trim_search.sv rtl/tb/macro_model.sv rtl/tb/logic_bench.sv)
        arguments=(+tables=${2:-rtl/tb/delay_tables.csv})
        last=cases
        ;;
    reset)
        top=reset_test
        sources=(rtl/trim_sampler.sv rtl/trim_search.sv rtl/tb/reset_test.sv)
        arguments=()
        last=checks
        ;;
    *)
        echo "usage: scripts/logic.sh bench [TABLES] | reset" >&2
        exit 2
        ;;
esac

work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" "${sources[@]}" > "$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log" >&2
    echo "logic.sh: $top does not compile" >&2
    exit 1
fi

status=0
vvp -n "$work/$top.vvp" "${arguments[@]}" > "$work/$top.log" 2>&1 || status=$?
grep -v ': \$finish called at ' "$work/$top.log" || true
if [ "$status" -ne 0 ]; then
    echo "logic.sh: vvp stopped $top with exit code $status" >&2
    exit 1
fi

# A crash or an early stop leaves no closing figure, so that is a failure too.
if ! grep -E "^[a-z_]+ = " "$work/$top.log" | tail -n 1 | grep -Eq "^$last = [0-9]+$"; then
    echo "logic.sh: $top printed no closing '$last = N' line" >&2
    exit 1
fi
