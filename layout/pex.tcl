# flat capacitance extraction of int_bank, and of one lone kit unit for the correction
set top int_bank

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

set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
load mim_unit
box values 0 0 0 0
getcell $unit child 0 0 parent 0 0
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o mim_unit.spice
quit -noprompt
