# flat capacitance extraction of each drawn cell, and of one lone kit unit of
# its MIM size for the correction in pex_netlist.tcl
foreach {top size} {int_bank 11.03 ctia_ota 22.1} {
    load $top
    select top cell
    expand
    flatten ${top}_flat
    load ${top}_flat
    extract no resistance
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${top}_flat.spice

    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    load ${top}_unit
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    extract all
    ext2spice -o ${top}_unit.spice
}
quit -noprompt
