package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts run_times.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_run_times_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

# HELPERS

# A run folder whose files were written at the given seconds after a fixed start
proc make_run {folder seconds} {
    file mkdir $folder
    set index 0
    foreach offset $seconds {
        set path [file join $folder file$index.txt]
        set channel [open $path w]
        close $channel
        file mtime $path [expr {1700000000 + $offset}]
        incr index
    }
}

proc table {arguments} {
    lassign [run_script $::script "" $arguments] status output error_text
    if {$status != 0} {
        return "status $status: $error_text"
    }
    return [string trim $output]
}

# Two benches, three corners of one and a fault with a nested run. The longer
# bench comes first whatever the order of the folders.
set tree [file join $scratch signoff]
make_run [file join $tree spec band tt] {0 300}
make_run [file join $tree spec band ss_cold] {10 490}
make_run [file join $tree spec main tt] {0 60 90}
make_run [file join $tree spec main ff_hot] {5 35}
make_run [file join $tree faults slip run spec power tt] {120 240}
make_run [file join $tree faults slip] {0}

# KNOWN ANSWERS

test run_times-1.1 {sums, counts and longest runs, longest sum first} -body {
    table [list $tree]
} -result {| Configuration and bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| signoff band | 2 | 13.0 | 8.0 (ss_cold) |
| signoff fault slip | 1 | 4.0 | 4.0 |
| signoff main | 2 | 2.0 | 1.5 (tt) |
| all | 5 | 19.0 | |}

# BAD INPUT

test run_times-2.1 {no folder given} -body {
    table {}
} -match glob -result {status 1: *usage*}

test run_times-2.2 {missing folder} -body {
    table [list [file join $scratch nowhere]]
} -match glob -result {status 1: *no folder*}

test run_times-2.3 {run folder with one file} -body {
    set lone [file join $scratch lone]
    make_run [file join $lone spec band tt] {0}
    table [list $lone]
} -match glob -result {status 1: *fewer than two files*}

test run_times-2.4 {folder with no run} -body {
    file mkdir [file join $scratch empty spec]
    table [list [file join $scratch empty]]
} -match glob -result {status 1: *no bench or fault run*}

file delete -force $scratch
cleanupTests
