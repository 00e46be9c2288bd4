set top drv_net
# load reads back an old top cell and paints over it
file delete $top.mag

source [file join [file dirname [info script]] draw.tcl]

# device cells, made before units change
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
# the reset switch lies across the feedback, so its source and drain get short
# contacts at the centre and no metal1 strips, which would couple SUM to OUT
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 \
    viagl 100 diffcov 25 viasrc 0 viadrn 0]
load $switch
set ring_x [expr {[lindex [property FIXED_BBOX] 2] * 0.005}]

begin $top

# capacitor array
# 4 x 6 grid, column pitch 16 um and row pitch 15 um; the outer ring is dummies
set pitch_x 16.0
set pitch_y 15.0
place_array $unit 4 6

# rows of the inner units, input and feedback about one centroid
set rows {VIN OUT OUT VIN}

# dummy ring; the gap beside the middle rows carries OUT out of the array
dummy_ring 4 6 {down 0 2}

# bottom plates: each row joined across its column gap, the two OUT rows down
# their column centres
foreach net $rows j {1 2 3 4} {
    lassign [centre 1 $j] x y
    rect metal3 [expr {$x + 6.445}] [expr {$y - 0.5}] [expr {$x + $pitch_x - 6.445}] [expr {$y + 0.5}]
}
foreach i {1 2} {
    lassign [centre $i 2] x y
    rect metal3 [expr {$x - 0.5}] [expr {$y - 5.715}] [expr {$x + 0.5}] [expr {$y - $pitch_y + 5.715}]
}

# the VIN rows meet beside the right column and leave under the bottom dummies
# in metal2, so the ring stays whole
lassign [centre 2 1] x2 y1
lassign [centre 2 4] x2 y4
set vin_x [expr {$x2 + 7.4}]
set vin_via [expr {$y4 - $pitch_y / 2}]
foreach y [list $y1 $y4] {
    rect metal3 [expr {$x2 + 6.0}] [expr {$y - 1.0}] [expr {$vin_x + 0.4}] [expr {$y + 1.0}]
}
rect metal3 [expr {$vin_x - 0.4}] [expr {$vin_via - 0.4}] [expr {$vin_x + 0.4}] [expr {$y1 + 1.0}]
via via2 $vin_x $vin_via 0.15 0.2
set vin_end [expr {5 * -$pitch_y - 8.0}]
rect metal2 [expr {$vin_x - 0.3}] $vin_end [expr {$vin_x + 0.3}] [expr {$vin_via + 0.25}]

# top plates: SUM joins every unit through metal4 in the row gaps, off the
# column centres where the OUT links run. Its bar lies in the gap between the
# first VIN row and the OUT rows, where no bottom plate link runs, and leaves
# over the dummy ring
set sum_y [expr {-1.5 * $pitch_y}]
foreach i {1 2} {
    lassign [centre $i 1] x y
    set bx [expr {$x + 3.0}]
    rect metal4 [expr {$bx - 0.2}] [expr {$y - 5.0}] [expr {$bx + 0.2}] [expr {$y - $pitch_y + 5.0}]
    foreach j {2 3} {
        lassign [centre $i $j] x y
        rect metal4 [expr {$bx - 0.2}] [expr {$y - 5.0}] [expr {$bx + 0.2}] [expr {$y - $pitch_y + 5.0}]
    }
}

# reset switch left of the array, between SUM above and OUT below
set switch_x -14.0
set switch_y -28.0
set out_y [expr {-2.5 * $pitch_y}]
set rst_y -33.0
set vss_y -34.5
set edge_x -20.0
place $switch $switch_x $switch_y

# gate pads joined on the right, past the ring
set pad [expr {0.5 + 0.16}]
set right [expr {$switch_x + $ring_x + 0.76}]
foreach side {1 -1} {
    set y1 [expr {$switch_y + $side * $pad}]
    set y2 [expr {$switch_y + $side * ($pad + 0.23)}]
    rect metal1 [expr {$switch_x - 0.145}] [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
}
rect metal1 [expr {$right - 0.32}] [expr {$switch_y - $pad - 0.23}] $right [expr {$switch_y + $pad + 0.23}]
set gate_x [expr {$right - 0.16}]
set gate_y [expr {$switch_y + $pad + 0.115}]
via via1 $gate_x $gate_y 0.13 0.13
drop $gate_x $gate_y $rst_y

# guard ring
set ring_left [expr {$switch_x - $ring_x}]
via via1 $ring_left $switch_y 0.13 0.13
drop $ring_left $switch_y $vss_y

# short contacts: SUM up from the left strip, OUT down from the right one
foreach sx [list [expr {$switch_x - 0.22}] [expr {$switch_x + 0.22}]] target [list $sum_y $out_y] {
    rect viali [expr {$sx - 0.085}] [expr {$switch_y - 0.085}] [expr {$sx + 0.085}] [expr {$switch_y + 0.085}]
    via via1 $sx $switch_y 0.13 0.13
    drop $sx $switch_y $target
}

# lines
proc line {y x1 x2 {half 0.25}} {
    rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
set sum_via -10.0
line $sum_y [expr {$switch_x - 0.5}] [expr {$sum_via + 0.6}]
via via3 $sum_via $sum_y 0.4 0.25
lassign [centre 2 1] x2
rect metal4 [expr {$sum_via - 0.6}] [expr {$sum_y - 0.6}] [expr {$x2 + 3.2}] [expr {$sum_y + 0.6}]
lassign [centre 1 2] x1
line $out_y [expr {$switch_x - 0.5}] [expr {$x1 + 0.5}] 0.5
line $rst_y $edge_x [expr {$gate_x + 0.3}]
# the ring takes VSS through the dummy beside the switch
line $vss_y $edge_x [expr {-6.445 + 0.5}]
set vdd_y -20.0
line $vdd_y $edge_x [expr {$edge_x + 2.0}]

# ports
pin VDD metal3 [expr {$edge_x + 0.2}] $vdd_y
pin VSS metal3 [expr {$edge_x + 0.2}] $vss_y
pin RST metal3 [expr {$edge_x + 0.2}] $rst_y
pin OUT metal3 [expr {$switch_x - 0.2}] $out_y
pin SUM metal4 [expr {$sum_via - 0.2}] $sum_y
pin VIN metal2 $vin_x [expr {$vin_end + 0.2}]

finish $top
quit -noprompt
