proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# metal pads around via1 and via2 for their one-direction enclosure rules
proc via {type x y dx dy} {
    switch $type {
        via1 { set pads {metal1 0 0.04 metal2 0 0.04} }
        via2 { set pads {metal2 0 0.05 metal3 0.03 0.05} }
        default { set pads {} }
    }
    foreach {layer grow_x grow_y} $pads {
        rect $layer [expr {$x - $dx - $grow_x}] [expr {$y - $dy - $grow_y}] \
            [expr {$x + $dx + $grow_x}] [expr {$y + $dy + $grow_y}]
    }
    rect $type [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# metal2 from a contact to its line, via2 on the line; reach keeps the
# farthest drop onto each line
set reach [dict create]
proc drop {x y_from y_to} {
    global reach
    rect metal2 [expr {$x - 0.1}] $y_from [expr {$x + 0.1}] $y_to
    via via2 $x $y_to 0.15 0.2
    if {![dict exists $reach $y_to] || $x > [dict get $reach $y_to]} {
        dict set reach $y_to $x
    }
}

# lowest and highest line of each trunk or bus
set spans [dict create]
proc span {net y} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set spans $net [list $y $y]
    }
}

# device cells, made before units change
proc cell_box {name} {
    load $name
    set ring [property FIXED_BBOX]
    list ring_x [expr {[lindex $ring 2] * 0.005}] ring_y [expr {[lindex $ring 3] * 0.005}]
}

# generator w is per finger; every device has its own guard ring, contacted on
# the left. A short device has contacts at the centre and no metal1 strips
proc mos {type w l nf {short 0}} {
    set options {}
    if {$short} {
        set options {diffcov 25 viasrc 0 viadrn 0}
    }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf viagl 100 {*}$options]
    dict create cell $name type $type w $w l $l nf $nf short $short {*}[cell_box $name]
}

# gate pads lie this far beyond the channel
proc pad_offset {device} {
    expr {[string match pfet* [dict get $device type]] ? 0.205 : 0.16}
}

# gate pads above and below the fingers from left, joined right of the guard ring;
# returns the gate via
proc gate_pads {device x y left} {
    set rx [dict get $device ring_x]
    set pad [expr {[dict get $device w] / 2.0 + [pad_offset $device]}]
    set right [expr {$x + $rx + 0.76}]
    foreach side {1 -1} {
        set y1 [expr {$y + $side * $pad}]
        set y2 [expr {$y + $side * ($pad + 0.23)}]
        rect metal1 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
    }
    rect metal1 [expr {$x + $rx + 0.44}] [expr {$y - $pad - 0.23}] $right [expr {$y + $pad + 0.23}]
    set gx [expr {$x + $rx + 0.6}]
    set gy [expr {$y + $pad + 0.115}]
    via via1 $gx $gy 0.13 0.13
    list $gx $gy
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name center $layer
}

# a new cell, in microns
proc begin {top} {
    load $top
    units microns
    box values 0 0 0 0
}

# drc with the rules that signoff uses, then the cell, its devices and gds
proc finish {top} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "drc errors: $errors"
    foreach {why boxes} [drc listall why] {
        puts "$why: [llength $boxes] at [lindex $boxes 0]"
    }
    save $top
    writeall force
    gds write $top
}

# centre of unit i j of a MIM array at pitch_x by pitch_y, rows going down
proc centre {i j} {
    global pitch_x pitch_y
    return [list [expr {$i * $pitch_x}] [expr {-$j * $pitch_y}]]
}

# units of a MIM array; those for which the proc named by turned is true are
# turned half round
proc place_array {unit columns rows {turned {}}} {
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            lassign [centre $i $j] x y
            if {$turned ne "" && [$turned $i $j]} {
                box values 0 0 0 0
                getcell $unit 180 child 0 0 parent ${x}um ${y}um
            } else {
                place $unit $x $y
            }
        }
    }
}

# dummies around a MIM array: top plate tied to its own bottom plate, bottom
# plates joined into a ring on VSS, except for the link named by gap,
# {across i j} or {down i j} from unit i j
proc dummy_ring {columns rows gap} {
    global pitch_x pitch_y
    set last_i [expr {$columns - 1}]
    set last_j [expr {$rows - 1}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {$i > 0 && $i < $last_i && $j > 0 && $j < $last_j} continue
            lassign [centre $i $j] x y
            rect metal4 [expr {$x + 4.4}] [expr {$y - 4.0}] [expr {$x + 6.2}] [expr {$y + 4.0}]
        }
    }
    foreach j [list 0 $last_j] {
        for {set i 0} {$i < $last_i} {incr i} {
            if {$gap eq [list across $i $j]} continue
            lassign [centre $i $j] x y
            rect metal3 [expr {$x + 6.445}] [expr {$y - 2}] [expr {$x + $pitch_x - 6.445}] [expr {$y + 2}]
        }
    }
    foreach i [list 0 $last_i] {
        for {set j 0} {$j < $last_j} {incr j} {
            if {$gap eq [list down $i $j]} continue
            lassign [centre $i $j] x y
            rect metal3 [expr {$x - 2}] [expr {$y - $pitch_y + 5.715}] [expr {$x + 2}] [expr {$y - 5.715}]
        }
    }
}
