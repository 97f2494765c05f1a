# Run times of a signoff run, bench by bench, from the files each run folder holds.
# Every simulator run is one thread, so on a machine whose cores outnumber the
# runs at any moment a run's time from its first file to its last is its CPU time.

set script_name run_times
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

if {[llength $argv] == 0} {
    fail "usage: tclsh scripts/run_times.tcl SIGNOFF_FOLDER ..."
}

# first and last modification time of the files below a folder
proc span {folder} {
    set times {}
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        foreach path [glob -nocomplain -directory $current *] {
            if {[file type $path] eq "directory"} {
                lappend pending $path
            } elseif {[file type $path] eq "file"} {
                lappend times [file mtime $path]
            }
        }
    }
    if {[llength $times] < 2} {
        fail "$folder holds fewer than two files, so its run time can't be read"
    }
    return [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
}

# RUNS
set rows {}
foreach top $argv {
    if {![file isdirectory $top]} {
        fail "no folder $top"
    }
    set config [file tail [file normalize $top]]
    set found 0
    foreach bench_folder [lsort [glob -nocomplain -type d -directory [file join $top spec] *]] {
        set bench [file tail $bench_folder]
        foreach run_folder [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
            lappend rows [list "$config $bench" [file tail $run_folder] [span $run_folder]]
            incr found
        }
    }
    foreach fault_folder [lsort [glob -nocomplain -type d -directory [file join $top faults] *]] {
        lappend rows [list "$config fault [file tail $fault_folder]" "" [span $fault_folder]]
        incr found
    }
    if {$found == 0} {
        fail "$top holds no bench or fault run"
    }
}

# TABLE
# seconds summed and the longest run of each bench, longest sum first
set count {}
set total {}
set longest {}
foreach row $rows {
    lassign $row name run seconds
    dict incr count $name
    dict incr total $name $seconds
    if {![dict exists $longest $name] || $seconds > [lindex [dict get $longest $name] 0]} {
        dict set longest $name [list $seconds $run]
    }
}
set order [lsort -integer -decreasing -index 1 [lmap name [dict keys $total] {list $name [dict get $total $name]}]]
set sum 0
puts "| Configuration and bench | Runs | Minutes | Longest run (min) |"
puts "|---|---|---|---|"
foreach entry $order {
    set name [lindex $entry 0]
    lassign [dict get $longest $name] seconds run
    set sum [expr {$sum + [dict get $total $name]}]
    set where [expr {$run eq "" ? "" : " ($run)"}]
    puts [format "| %s | %d | %.1f | %.1f%s |" $name [dict get $count $name] \
        [expr {[dict get $total $name] / 60.0}] [expr {$seconds / 60.0}] $where]
}
puts [format "| all | %d | %.1f | |" [llength $rows] [expr {$sum / 60.0}]]
