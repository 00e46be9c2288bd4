# flat capacitance extraction of the cell named in CELL, and of one lone kit unit
# of each MIM size in it for the correction in pex_netlist.tcl
set top $env(CELL)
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

set handle [open ${top}_flat.spice r]
set sizes {}
foreach line [split [read $handle] \n] {
    if {[regexp {sky130_fd_pr__cap_mim_m3_1\s+l=(\S+)\s+w=(\S+)} $line -> length width]} {
        lappend sizes [list $width $length]
    }
}
close $handle

# a cell name with a dot is taken for a shared library by load
foreach size [lsort -unique $sizes] {
    lassign $size width length
    set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    set name ${top}_unit_[string map {. p} ${width}x${length}]
    load $name
    box values 0 0 0 0
    getcell $unit child 0 0 parent 0 0
    extract all
    ext2spice -o $name.spice
}
quit -noprompt
