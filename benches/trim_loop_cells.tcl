# The trim loop's sampler cells, extracted from the kit's own layouts into the current folder.
# The kit's SPICE netlists carry no junction areas, so we extract them as we do the macro
# (capacitance only).
foreach cell {sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__clkbuf_8} {
    load $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
    select top cell
    extract path .
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
