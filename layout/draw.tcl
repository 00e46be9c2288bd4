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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name center $layer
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
