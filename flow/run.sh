#!/bin/bash
# Stock ORFS flow (sky130hd) on the trim search, then its figures from the routed database.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export TMPDIR=/tmp

# ORFS skips steps whose results look current, so start from nothing
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

begin=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - begin )) s"

results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# final timing per corner, and the sampler's own numbers
cat > "$work/corners.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set table [open $work/corners.txt w]
foreach corner {slow fast} {
    puts \$table "\$corner setup_slack [sta::worst_slack -corner \$corner -max]"
    puts \$table "\$corner hold_slack [sta::worst_slack -corner \$corner -min]"
}

# The sampler's numbers are physical delays for the logic testbench, so they are
# taken without the 5 % derate.
unset_timing_derate
set sampler [get_pins sampler*/D]
if {[llength \$sampler] != 1} { error "expected one sampler D pin, found [llength \$sampler]" }

# benches/trim_loop.sp simulates the sampler as these kit cells at transistor level
set flop [get_property [get_cells -of_objects \$sampler] ref_name]
set clock_net [get_nets -of_objects [get_pins sampler*/CLK]]
set clock_driver [get_property [get_cells -of_objects [get_pins -of_objects \$clock_net -filter "direction == output"]] ref_name]
puts "sampler \$flop, clocked by \$clock_driver"
if {\$flop ne "sky130_fd_sc_hd__dfrtp_1" || \$clock_driver ne "sky130_fd_sc_hd__clkbuf_8"} {
    error "the sampler maps to \$flop behind \$clock_driver, not the cells of benches/trim_loop.sp"
}
set period [expr {[get_property [get_clocks clk] period] * 1e-9}]
foreach corner {slow fast} {
    set ends [find_timing_paths -rise_from [get_ports out] -rise_to \$sampler -corner \$corner -path_delay max]
    if {[llength \$ends] != 1} { error "no setup path from out to the sampler at \$corner" }
    set end [lindex \$ends 0]
    set setup [\$end margin]
    set clock [\$end target_clk_delay]
    set data [\$end data_arrival_time]

    # out has no input delay, so the arrival at D is the port-to-pin delay
    if {abs([\$end data_required_time] - (\$period + \$clock - \$setup)) > 1e-13} {
        error "sampler check at \$corner has terms beyond setup and insertion delay"
    }
    puts \$table "\$corner sampler_setup [expr {\$setup * 1e9}]"
    puts \$table "\$corner sampler_clock [expr {\$clock * 1e9}]"
    puts \$table "\$corner sampler_data [expr {\$data * 1e9}]"
}
close \$table
EOF
if ! openroad -no_init -exit "$work/corners.tcl" > "$work/corners.log" 2>&1; then
    tail -n 20 "$work/corners.log" >&2
    exit 1
fi

cd "$root"
python3 -m benches.flow_report "$logs" "$work/corners.txt"
