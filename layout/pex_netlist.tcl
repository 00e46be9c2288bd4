# Magic's sky130A extraction counts the metal4 of a MIM top plate contact over its
# own metal3 bottom plate as wiring, although the capm plate between them is that
# same node; the kit model already holds the whole unit. For each MIM device the
# coupling that Magic gives a lone kit unit of its size is taken off the capacitor
# between its two nets. Every other wiring capacitance stays.

proc farads {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {![regexp -nocase {^([-+0-9.eE]+)([afpnu]?)$} $text -> number suffix]} {
        error "not a capacitance: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

proc pair {a b} {
    lsort [list $a $b]
}

proc read_lines {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    split $text \n
}

proc mim {fields} {
    expr {[llength $fields] >= 4 && [string match -nocase x* [lindex $fields 0]]
          && [lindex $fields 3] eq "sky130_fd_pr__cap_mim_m3_1"}
}

proc size {fields} {
    lsort [lrange $fields 4 end]
}

proc unit_coupling {path} {
    set nodes {}
    set caps [dict create]
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[mim $fields]} {
            lappend nodes [pair [lindex $fields 1] [lindex $fields 2]]
            set size [size $fields]
        } elseif {[string match C* [lindex $fields 0]] && [llength $fields] >= 4} {
            dict set caps [pair [lindex $fields 1] [lindex $fields 2]] [farads [lindex $fields 3]]
        }
    }
    if {[llength $nodes] != 1} {
        error "$path holds [llength $nodes] MIM devices, expected one"
    }
    set key [lindex $nodes 0]
    if {![dict exists $caps $key]} {
        error "$path has no capacitance between the plates of its unit"
    }
    list $size [dict get $caps $key]
}

# plate coupling of a lone unit, by size
proc unit_couplings {paths} {
    set per_unit [dict create]
    foreach path $paths {
        lassign [unit_coupling $path] size coupling
        dict set per_unit $size $coupling
    }
    return $per_unit
}

# what makes two devices interchangeable: a MIM's model and plates, or a
# transistor's model, gate, body, length and its other two terminals in either order
proc device_key {fields} {
    if {[mim $fields]} {
        return [lrange $fields 1 3]
    }
    if {[llength $fields] < 6 || ![regexp {fet} [lindex $fields 5]]} {
        return ""
    }
    set length ""
    foreach field [lrange $fields 6 end] {
        regexp {^l=(\S+)$} $field -> length
    }
    list [lindex $fields 5] [lindex $fields 2] [lindex $fields 4] [expr {double($length)}] \
        [lsort [list [lindex $fields 1] [lindex $fields 3]]]
}

# schematic device names, in order, for each key
proc schematic_names {path cell} {
    set names [dict create]
    set inside 0
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set key [device_key $fields]
            if {$key ne ""} {
                dict lappend names $key [lindex $fields 0]
                dict set ::drain_of $key [lindex $fields 1]
            }
        }
    }
    return $names
}

proc swap_ends {fields} {
    set drain [lindex $fields 1]
    lset fields 1 [lindex $fields 3]
    lset fields 3 $drain
    set swapped [lrange $fields 0 5]
    foreach field [lrange $fields 6 end] {
        lappend swapped [string map {ad= as= as= ad= pd= ps= ps= pd=} $field]
    }
    return $swapped
}

# fingers of one transistor back into one instance, w and nf summed with their
# junction areas and perimeters, as the schematic writes a multi-finger device;
# only fingers of equal width, length and terminals are joined
proc merge_fingers {devices} {
    set order {}
    set merged [dict create]
    foreach line $devices {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![regexp {fet} [lindex $fields 5]]} {
            lappend order $line
            continue
        }
        set values [dict create nf 1]
        set others {}
        foreach field [lrange $fields 6 end] {
            if {[regexp {^(w|l|nf|ad|as|pd|ps)=(\S+)$} $field -> name value]} {
                measure_number $value $line
                dict set values $name $value
            } else {
                lappend others $field
            }
        }
        if {![dict exists $values w] || ![dict exists $values l] || [llength $others] > 0} {
            lappend order $line
            continue
        }
        set finger [expr {double([dict get $values w]) / [dict get $values nf]}]
        lassign $fields name drain gate source body model
        set key [list $model $gate $body [expr {double([dict get $values l])}] $finger \
            [lsort [list $drain $source]]]
        if {![dict exists $merged $key]} {
            lappend order $key
            dict set merged $key [dict create name $name ends [list $drain $source] values $values]
            continue
        }
        set total [dict get $merged $key values]
        # a finger turned the other way has its drain on the joined source
        if {$drain ne [lindex [dict get $merged $key ends] 0]} {
            set turned [dict create]
            dict for {name value} $values {
                dict set turned [string map {ad as as ad pd ps ps pd} $name] $value
            }
            set values $turned
        }
        foreach name {w nf ad as pd ps} {
            if {[dict exists $values $name]} {
                set sum [expr {[dict exists $total $name] ? [dict get $total $name] : 0}]
                dict set total $name [expr {$sum + [dict get $values $name]}]
            }
        }
        dict set merged $key values $total
    }
    set result {}
    foreach entry $order {
        if {![dict exists $merged $entry]} {
            lappend result $entry
            continue
        }
        set device [dict get $merged $entry]
        lassign [dict get $device ends] drain source
        lassign $entry model gate body
        set line [list [dict get $device name] $drain $gate $source $body $model]
        dict for {name value} [dict get $device values] {
            lappend line $name=[format %.6g $value]
        }
        lappend result [join $line " "]
    }
    return $result
}

proc measure_number {value line} {
    if {![string is double -strict $value]} {
        error "not a number in $line: $value"
    }
}

proc ports {path cell} {
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "$path has no subcircuit $cell"
}

set drain_of [dict create]

proc correct {flat units schematic cell output} {
    set per_unit [unit_couplings $units]
    set ports [ports $schematic $cell]

    set names [schematic_names $schematic $cell]
    set used [dict create]
    set devices {}
    set caps {}
    set doubled [dict create]
    foreach line [read_lines $flat] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] in {* .}} continue
        switch -glob -- [lindex $fields 0] {
            X* {
                # devices take the schematic's names in turn, so probes reach them; the
                # fingers past the last name repeat it with a count
                set key [device_key $fields]
                if {$key ne "" && [dict exists $names $key]} {
                    set known [dict get $names $key]
                    dict incr used $key
                    set index [dict get $used $key]
                    set extra [expr {$index - [llength $known]}]
                    lset fields 0 [expr {$extra <= 0 ? [lindex $known [expr {$index - 1}]] : "[lindex $known end]_[expr {$extra + 1}]"}]
                    # drain and source as in the schematic, so vds keeps its sign
                    if {![mim $fields] && [lindex $fields 1] ne [dict get $::drain_of $key]} {
                        set fields [swap_ends $fields]
                    }
                }
                lappend devices [join $fields " "]
                if {[mim $fields] && ![dict exists $per_unit [size $fields]]} {
                    error "MIM of a size with no lone unit in $flat: $line"
                }
                if {[mim $fields] && [lindex $fields 1] ne [lindex $fields 2]} {
                    set key [pair [lindex $fields 1] [lindex $fields 2]]
                    if {![dict exists $doubled $key]} {
                        dict set doubled $key 0
                    }
                    dict set doubled $key [expr {[dict get $doubled $key] + [dict get $per_unit [size $fields]]}]
                }
            }
            C* {
                lappend caps [lrange $fields 0 3]
            }
            default {
                error "unexpected line in $flat: $line"
            }
        }
    }
    foreach port $ports {
        if {![string match "* $port *" " [join [concat $devices $caps] " "] "]} {
            error "port $port is on no device or capacitor in $flat"
        }
    }

    set result {}
    foreach cap $caps {
        lassign $cap name a b value
        set value [farads $value]
        set key [pair $a $b]
        if {[dict exists $doubled $key]} {
            set value [expr {$value - [dict get $doubled $key]}]
            if {$value < 0} {
                error "the correction leaves $a to $b negative in $flat"
            }
            dict unset doubled $key
        }
        lappend result [format "%s %s %s %.6gf" $name $a $b [expr {$value * 1e15}]]
    }
    if {[dict size $doubled] > 0} {
        error "no wiring capacitance between the plates of [dict keys $doubled] in $flat"
    }

    set handle [open $output w]
    puts $handle "* $cell, generated by layout/pex_netlist.tcl from Magic's flat extraction"
    dict for {size coupling} $per_unit {
        puts $handle [format "* less %.4g fF of plate coupling for each MIM of %s" [expr {$coupling * 1e15}] [join $size]]
    }
    puts $handle ".subckt $cell [join $ports]"
    puts $handle [join [merge_fingers $devices] \n]
    puts $handle [join $result \n]
    puts $handle ".ends"
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "pex_netlist.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh layout/pex_netlist.tcl FLAT SCHEMATIC CELL OUTPUT \[UNIT ...\]"
        exit 2
    }
    lassign $argv flat schematic cell output
    correct $flat [lrange $argv 4 end] $schematic $cell $output
}
