package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases pex]
set scratch [makeDirectory layout_scratch]
source [file join $root layout pex_netlist.tcl]

proc corrected {{flat flat.spice} {units unit.spice}} {
    set output [file join $::scratch out.spice]
    correct [file join $::cases $flat] [lmap unit $units {file join $::cases $unit}] [file join $::cases bank.spice] bank $output
    set handle [open $output r]
    set text [read $handle]
    close $handle
    return $text
}

# copy of a case with one line replaced
proc variant {case pattern replacement} {
    set handle [open [file join $::cases $case] r]
    set text [read $handle]
    close $handle
    regsub -line $pattern $text $replacement text
    set path [file join $::scratch $case]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test pex-1 {two units and the fixed unit lose the lone unit's coupling} {
    set text [corrected]
    list [lindex [regexp -inline -line {^C0 .*$} $text] 0] [lindex [regexp -inline -line {^C1 .*$} $text] 0] \
        [lindex [regexp -inline -line {^C2 .*$} $text] 0]
} {{C0 OUT top1 2f} {C1 IN OUT 1f} {C2 OUT VSS 60.5f}}

test pex-2 {ports in the schematic's order, devices kept} {
    set text [corrected]
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] [llength [regexp -all -inline -line {^[Xx]} $text]]
} {{.subckt bank VSS IN OUT SEL} 5}

test pex-3 {a coupling smaller than its units fails} -body {
    variant flat.spice {^C1 IN OUT 12.5f$} {C1 IN OUT 9f}
    corrected [file join $::scratch flat.spice]
} -returnCodes error -match glob -result {*negative*}

test pex-4 {units with no coupling between their plates fail} -body {
    variant flat.spice {^C0 OUT top1 25f$} {}
    corrected [file join $::scratch flat.spice]
} -returnCodes error -match glob -result {*no wiring capacitance*}

test pex-5 {a garbled value fails} -body {
    variant flat.spice {^C3 IN VSS 3.2f} {C3 IN VSS 3.2q}
    corrected [file join $::scratch flat.spice]
} -returnCodes error -match glob -result {not a capacitance*}

test pex-6 {a unit file with no unit fails} -body {
    variant unit.spice {^X0 .*$} {}
    corrected flat.spice [file join $::scratch unit.spice]
} -returnCodes error -match glob -result {*0 MIM devices*}

test pex-7 {a port on nothing fails} -body {
    variant flat.spice {^X4 IN SEL} {X4 IN GATE}
    corrected [file join $::scratch flat.spice]
} -returnCodes error -match glob -result {port SEL*}

test pex-8 {a MIM of a size with no lone unit fails} -body {
    variant flat.spice {^X2 top1 OUT (\S+) l=11.03 w=11.03$} {X2 top1 OUT \1 l=22.1 w=22.1}
    corrected [file join $::scratch flat.spice]
} -returnCodes error -match glob -result {MIM of a size with no lone unit*}

test pex-8a {each size loses its own lone unit's coupling, in either order of the units} {
    variant flat.spice {^X2 top1 OUT (\S+) l=11.03 w=11.03$} {X2 top1 OUT \1 l=22.1 w=22.1}
    lmap units {{unit.spice unit_22.spice} {unit_22.spice unit.spice}} {
        lindex [regexp -inline -line {^C0 .*$} [corrected [file join $::scratch flat.spice] $units]] 0
    }
} {{C0 OUT top1 8.5f} {C0 OUT top1 8.5f}}

test pex-8b {a cell with no MIM needs no unit} {
    set handle [open [file join $::cases flat.spice] r]
    set text [read $handle]
    close $handle
    regsub -all -line {^X[0-3] .*\n} $text {} text
    set path [file join $::scratch flat.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    regexp -all -line {^[Xx]} [corrected $path {}]
} 1

test pex-9 {devices take the schematic's names, extra fingers counted} {
    variant bank.spice {^\.ends$} "xsel IN SEL top1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5\n.ends"
    set output [file join $::scratch out.spice]
    correct [file join $::cases flat.spice] [list [file join $::cases unit.spice]] [file join $::scratch bank.spice] bank $output
    set handle [open $output r]
    set text [read $handle]
    close $handle
    lsort [lmap line [regexp -all -inline -line {^x\S+} $text] {set line}]
} {xsel xunit0}

test merge-1 {fingers of one transistor join, widths and areas summed} {
    merge_fingers {
        {xm1 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=2}
        {xm1_2 s g d b sky130_fd_pr__nfet_01v8 as=0.58 ps=4.29 ad=0.58 pd=4.29 w=4 l=2}
        {xm1_3 d g s b sky130_fd_pr__nfet_01v8 nf=2 ad=1.16 pd=8 as=1.16 ps=8 w=8 l=2}
    }
} {{xm1 d g s b sky130_fd_pr__nfet_01v8 nf=4 ad=2.32 pd=16.58 as=2.9 ps=20.87 w=16 l=2}}

test merge-1a {a finger turned the other way adds its drain area to the source} {
    merge_fingers {
        {xm1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=2}
        {xm1_2 s g d b sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=4 l=2}
    }
} {{xm1 d g s b sky130_fd_pr__nfet_01v8 nf=2 ad=9 pd=90 as=6 ps=60 w=8 l=2}}

test merge-1b {the same two fingers in the other order} {
    merge_fingers {
        {xm1_2 s g d b sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=4 l=2}
        {xm1 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=4 l=2}
    }
} {{xm1_2 s g d b sky130_fd_pr__nfet_01v8 nf=2 ad=6 pd=60 as=9 ps=90 w=8 l=2}}

test merge-2 {fingers on another gate, length or width stay apart} {
    llength [merge_fingers {
        {xa d g s b sky130_fd_pr__nfet_01v8 w=4 l=2}
        {xb d h s b sky130_fd_pr__nfet_01v8 w=4 l=2}
        {xc d g s b sky130_fd_pr__nfet_01v8 w=4 l=1}
        {xd d g s b sky130_fd_pr__nfet_01v8 w=2 l=2}
        {xe d g s b sky130_fd_pr__pfet_01v8 w=4 l=2}
    }]
} 5

test merge-3 {capacitors and resistors pass unchanged} {
    merge_fingers {
        {X0 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03}
        {X1 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03}
        {X2 a b VSS sky130_fd_pr__res_high_po_2p85 l=1.4}
    }
} {{X0 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03} {X1 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03} {X2 a b VSS sky130_fd_pr__res_high_po_2p85 l=1.4}}

test merge-4 {a garbled width fails} -body {
    merge_fingers {{xm1 d g s b sky130_fd_pr__nfet_01v8 w=4x l=2}}
} -returnCodes error -match glob -result {not a number*}

test farads-1 {suffixes} {
    lmap value {2.5f 1p 300a 0} { format %.3g [farads $value] }
} {2.5e-15 1e-12 3e-16 0}

removeDirectory layout_scratch
set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
