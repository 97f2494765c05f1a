package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_merge_fingers_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

# HELPERS

proc write_netlist {name lines} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join [list ".subckt cell tp tn vdd well vss" {*}$lines ".ends cell"] \n]
    close $channel
    return $path
}

# MOS lines of the merged netlist, or the reason the run is not clean
proc merged {source} {
    set target [file join $::scratch merged_[file rootname [file tail $source]].spice]
    lassign [run_script $::script "" [list $source $target]] status output error_text
    if {$status != 0 || $error_text ne ""} {
        return "status $status: $error_text"
    }
    set channel [open $target r]
    set devices {}
    foreach line [split [read $channel] \n] {
        if {[regexp {sg13_lv_[np]mos} $line]} {
            lappend devices $line
        }
    }
    close $channel
    return [list [string trim $output] $devices]
}

proc failure {arguments} {
    lassign [run_script $::script "" $arguments] status output error_text
    if {$status == 0 || $output ne "" || $error_text eq ""} {
        return "status $status, stdout \"$output\", stderr \"$error_text\""
    }
    return "failed: $error_text"
}

set finger_a "X1 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.15u pre_layout=0"
set finger_b "X9 vdd tn tp well sg13_lv_pmos ad=2p pd=8u as=1p ps=6u w=5u l=0.15u pre_layout=0"

# KNOWN ANSWERS

test merge-1.1 {four fingers, two written source first, become one device with summed areas} -body {
    merged [file join $cases fingers.spice]
} -result [list "fingers = 5\ndevices = 2" [list \
    "X1 tp tn vdd well sg13_lv_pmos w=2e-05 l=1.5e-07 ng=4 ad=3.8e-12 as=5.3e-12 pd=2.152e-05 ps=3.212e-05 pre_layout=0" \
    "X5 tn tp vss vss sg13_lv_nmos w=3e-06 l=2.5e-07 ng=1 ad=5.7e-13 as=5.7e-13 pd=3.38e-06 ps=3.38e-06 pre_layout=0"]]

test merge-1.2 {other lines pass unchanged} -body {
    set target [file join $scratch passed.spice]
    run_script $script "" [list [file join $cases fingers.spice] $target]
    set channel [open $target r]
    set text [read $channel]
    close $channel
    list [regexp -line {^X6 tp well cap_cmim l=12.8u w=12.8u$} $text] [regexp -line {^Cw0 tp tn 1.5e-15$} $text]
} -result {1 1}

# ORDER AND UNEQUAL FINGERS

test merge-2.1 {unequal fingers, drain first then source first} -body {
    lindex [merged [write_netlist ab [list $finger_a $finger_b]]] 1
} -result [list "X1 tp tn vdd well sg13_lv_pmos w=1e-05 l=1.5e-07 ng=2 ad=1.95e-12 as=3.7e-12 pd=1.138e-05 ps=1.868e-05 pre_layout=0"]

test merge-2.2 {unequal fingers, source first then drain first} -body {
    lindex [merged [write_netlist ba [list $finger_b $finger_a]]] 1
} -result [list "X9 tp tn vdd well sg13_lv_pmos w=1e-05 l=1.5e-07 ng=2 ad=1.95e-12 as=3.7e-12 pd=1.138e-05 ps=1.868e-05 pre_layout=0"]

test merge-2.3 {fingers of another width or gate stay apart} -body {
    lindex [merged [write_netlist apart [list $finger_a \
        "X2 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2.5u l=0.15u pre_layout=0" \
        "X3 tp vss vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.15u pre_layout=0"]]] 0
} -result "fingers = 3\ndevices = 3"

# BAD INPUT

test merge-3.1 {missing netlist fails} -body {
    failure [list [file join $scratch absent.spice] [file join $scratch out.spice]]
} -match glob -result {failed: merge_fingers: cannot read*}

test merge-3.2 {garbled parameter fails} -body {
    failure [list [write_netlist garbled [list "X1 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7x ps=10.68u w=5u l=0.15u"]] [file join $scratch out.spice]]
} -match glob -result {failed: merge_fingers: "1.7x" is not a number}

test merge-3.3 {finger without a width fails} -body {
    failure [list [write_netlist narrow [list "X1 tp tn vdd well sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u l=0.15u"]] [file join $scratch out.spice]]
} -match glob -result {failed: merge_fingers: line 2: X1 has no w}

test merge-3.4 {continuation lines fail} -body {
    failure [list [write_netlist continued [list $finger_a "+ m=1"]] [file join $scratch out.spice]]
} -match glob -result {failed: merge_fingers: * continuation lines*}

test merge-3.5 {netlist without a MOS fails} -body {
    failure [list [write_netlist empty [list "X6 tp well cap_cmim l=12.8u w=12.8u"]] [file join $scratch out.spice]]
} -match glob -result {failed: merge_fingers: * no MOS finger}

test merge-3.6 {wrong argument count fails} -body {
    failure [list [file join $cases fingers.spice]]
} -match glob -result {failed: merge_fingers: usage:*}

file delete -force $scratch
cleanupTests
