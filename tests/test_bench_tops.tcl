package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts bench_tops.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_bench_tops_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

# HELPERS

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Generates from a copy of bt_vco.spice edited by a map, and returns the exit
# status with stderr, or the output's text.
proc generate {{edits {}}} {
    set source [file join $::scratch bt_vco.spice]
    set output [file join $::scratch tops.spice]
    file delete -force $output
    write_file $source [string map $edits [read_file [file join $::root circuits bt_vco.spice]]]
    lassign [run_script $::script "" [list $source $output]] status stdout error_text
    if {$status != 0} {
        return "status $status: $error_text"
    }
    return [read_file $output]
}

# The subcircuit's lines without comments and blank lines
proc body {text name} {
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match ".subckt $name *" $line]} {
            set inside 1
        } elseif {$line eq ".ends $name"} {
            set inside 0
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    return $lines
}

# CASES

test committed_is_current {the committed tops are what the generator writes from circuits/bt_vco.spice} -body {
    set fresh [file join $scratch fresh.spice]
    run_script $script "" [list [file join $root circuits bt_vco.spice] $fresh]
    # the first line names the source as given
    string equal [lrange [split [read_file $fresh] \n] 1 end] [lrange [split [read_file [file join $root benches bt_vco_analog.spice]] \n] 1 end]
} -result 1

test analog_top {the analog top swaps the divide-by-4 for its clock pin and keeps every other line} -body {
    set text [generate]
    set whole [body [read_file [file join $root circuits bt_vco.spice]] bt_vco]
    set analog [body $text bt_vco_analog]
    list [llength $whole] [llength $analog] \
        [lsearch -inline -all $whole "xdiv4 *"] [lsearch -inline -all $analog "cdiv4_clock *"] \
        [expr {[lsearch -exact -all -inline -not $whole "xdiv4 quarter en test div divg vdd vss bt_div4"] eq [lsearch -glob -all -inline -not $analog "cdiv4_clock *"]}]
} -result {19 19 {{xdiv4 quarter en test div divg vdd vss bt_div4}} {{cdiv4_clock quarter vss 3f}} 1}

test free_top {the free top is the analog top without the kick} -body {
    set text [generate]
    set analog [body $text bt_vco_analog]
    set free [body $text bt_vco_free]
    list [llength $free] [expr {[lsearch -exact -all -inline -not $analog "xkick en vdd vss tp tn bt_kick"] eq $free}]
} -result {18 1}

test ports {both tops drop the divide-by-4's ports} -body {
    set text [generate]
    regexp -all -inline -line {^\.subckt .*$} $text
} -result {{.subckt bt_vco_analog vdd vss iref en vctrl b2 b1 b0 lop lon ampp ampn} {.subckt bt_vco_free vdd vss iref en vctrl b2 b1 b0 lop lon ampp ampn}}

test missing_divider {a top without the divide-by-4 line fails} -body {
    generate {"xdiv4 quarter en test div divg vdd vss bt_div4" "xdiv4 quarter en test div divg vdd vss bt_div4_x"}
} -match glob -result {status 1: bench_tops: * holds "xdiv4 quarter en test div divg vdd vss bt_div4" 0 times, once is needed}

test port_used_elsewhere {a divide-by-4 port used by another block fails} -body {
    generate {"xrect tp tn ampp ampn irec vdd vss bt_rect" "xrect tp tn ampp ampn irec vdd vss bt_rect\nrtest_load test vss 1k"}
} -match glob -result {status 1: bench_tops: * uses a divide-by-4 port outside the divide-by-4: "rtest_load test vss 1k"}

test garbled_kick {a kick without its label fails} -body {
    generate {"* START-UP KICK" "* KICK"}
} -match glob -result {status 1: bench_tops: *: the kick must stand alone under "* START-UP KICK"}

test wrong_arguments {one argument is a usage error} -body {
    lassign [run_script $script "" {only_one}] status stdout error_text
    list $status $error_text
} -result {1 {bench_tops: usage: tclsh scripts/bench_tops.tcl [SOURCE OUTPUT]}}

file delete -force $scratch
cleanupTests
