package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts band.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_band_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

# HELPERS

# Runs band.tcl from the project root, or from another folder if one is given.
proc run {folder arguments {directory ""}} {
    return [run_script $::script $folder $arguments $directory]
}

# Figures rounded to 1e-6, or the reason the run is not clean
proc figures {folder {arguments {}} {directory ""}} {
    lassign [run $folder $arguments $directory] status output error_text
    if {$status != 0 || $error_text ne ""} {
        return "status $status: $error_text"
    }
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "bad line: $line"
        }
        lappend result $name [format %.6f $value]
    }
    return $result
}

# "failed: reason" when the run fails cleanly with no figure printed
proc failure {folder {arguments {}}} {
    lassign [run $folder $arguments] status output error_text
    if {$status == 0 || $output ne "" || $error_text eq ""} {
        return "status $status, stdout \"$output\", stderr \"$error_text\""
    }
    return "failed: $error_text"
}

proc write_case {name rows} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder band.txt] w]
    puts $channel "# code vctrl freq_mhz amp_v gate_offset_mv"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $folder
}

proc gap_rows {} {
    set channel [open [file join $::cases band_gap.txt] r]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

proc replace_row {rows code control row} {
    set index [lsearch -glob $rows "$code $control *"]
    if {$row eq ""} {
        return [lreplace $rows $index $index]
    }
    return [lreplace $rows $index $index $row]
}

# Codes reach 2371.25 to 2515 MHz in unequal, overlapping ranges, leaving
# 11.25 MHz uncovered at the bottom of the band and 8.5 MHz at the top. Code 2
# lies inside code 3, so a nested range must not pull the covered edge back.
set unequal_ranges {
    0 {2515.0 2490.0} {0.61 0.64} {4.0 9.0}
    1 {2492.0 2458.0} {0.58 0.60} {3.0 7.0}
    2 {2450.0 2430.0} {0.55 0.56} {-12.25 8.0}
    3 {2460.0 2420.0} {0.50 0.53} {1.0 3.0}
    4 {2421.0 2410.0} {0.4625 0.48} {0.5 2.5}
    5 {2412.0 2395.0} {0.7375 0.72} {27.75 9.0}
    6 {2399.0 2380.0} {0.66 0.68} {-2.0 0.0}
    7 {2385.0 2371.25} {0.63 0.65} {10.0 12.0}
}
set unequal_figures {f_low_mhz 2371.250000 f_high_mhz 2515.000000 uncovered_mhz 19.750000 amp_min_v 0.462500 amp_max_v 0.737500 gate_offset_min_mv -12.250000 gate_offset_max_mv 27.750000}

proc unequal_rows {{reverse_codes 0} {reverse_controls 0}} {
    set rows {}
    foreach {code frequencies amplitudes gate_offsets} $::unequal_ranges {
        if {$reverse_codes} {
            set code [expr {7 - $code}]
        }
        if {$reverse_controls} {
            set frequencies [lreverse $frequencies]
            set amplitudes [lreverse $amplitudes]
            set gate_offsets [lreverse $gate_offsets]
        }
        foreach control {0.2 1.0} frequency $frequencies amplitude $amplitudes gate_offset $gate_offsets {
            lappend rows "$code $control $frequency $amplitude $gate_offset"
        }
    }
    return $rows
}

# KNOWN ANSWERS

test band-1.1 {hand-made table with a 20.5 MHz gap} -body {
    figures $cases band_gap.txt
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 20.500000 amp_min_v 0.387500 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

test band-1.2 {closing the gap gives exactly zero uncovered} -body {
    figures [write_case closed [replace_row [gap_rows] 4 1.0 "4 1.0 2380.0 0.69 13.0"]]
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 0.000000 amp_min_v 0.387500 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

test band-1.3 {uncovered exactly zero, printed as 0} -body {
    lassign [run [write_case zero [replace_row [gap_rows] 4 1.0 "4 1.0 2380.0 0.69 13.0"]] {}] status output
    regexp -line -inline {^uncovered_mhz = .*$} $output
} -result {{uncovered_mhz = 0}}

test band-1.4 {default file band.txt in SIGNOFF_DIR} -body {
    figures [write_case default [gap_rows]]
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 20.500000 amp_min_v 0.387500 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

test band-1.5 {current folder when SIGNOFF_DIR is unset} -body {
    figures "" {} [write_case current [gap_rows]]
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 20.500000 amp_min_v 0.387500 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

# ORDER INDEPENDENCE

test band-2.1 {unequal ranges, both band edges short} -body {
    figures [write_case unequal [unequal_rows]]
} -result $unequal_figures

test band-2.2 {unequal ranges, rows in reverse order} -body {
    figures [write_case reversed [lreverse [unequal_rows]]]
} -result $unequal_figures

test band-2.3 {unequal ranges, rows shuffled} -body {
    expr {srand(7)}
    set rows [unequal_rows]
    set shuffled {}
    while {[llength $rows] > 0} {
        set index [expr {int(rand() * [llength $rows])}]
        lappend shuffled [lindex $rows $index]
        set rows [lreplace $rows $index $index]
    }
    figures [write_case shuffled $shuffled]
} -result $unequal_figures

test band-2.4 {unequal ranges, codes and controls reversed} -body {
    figures [write_case mirrored [unequal_rows 1 1]]
} -result $unequal_figures

# DEAD ROWS

test band-3.1 {a dead row drops its whole code from coverage} -body {
    figures [write_case dead_coverage [replace_row [gap_rows] 5 1.0 "5 1.0 0 0 15.0"]]
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 35.000000 amp_min_v 0.000000 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

test band-3.2 {a dead row never sets the lowest frequency} -body {
    figures [write_case dead_low [replace_row [gap_rows] 7 1.0 "7 1.0 0 0 19.0"]]
} -result {f_low_mhz 2330.000000 f_high_mhz 2545.000000 uncovered_mhz 20.500000 amp_min_v 0.000000 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

test band-3.3 {no row oscillates} -body {
    set rows {}
    foreach code {0 1 2 3 4 5 6 7} {
        foreach control {0.2 1.0} {
            lappend rows "$code $control 0 0 0"
        }
    }
    failure [write_case all_dead $rows]
} -match glob -result {failed: *no row oscillates*}

# BAD INPUT

test band-4.1 {missing file} -body {
    failure [file join $scratch nowhere]
} -match glob -result {failed: *cannot read*}

test band-4.2 {garbled number} -body {
    failure [write_case garbled [replace_row [gap_rows] 3 0.2 "3 0.2 24x6.5 0.41 3.0"]]
} -match glob -result {failed: *24x6.5*not a number*}

test band-4.3 {line with a column missing} -body {
    failure [write_case short_line [replace_row [gap_rows] 3 0.2 "3 0.2 2465.0 0.41"]]
} -match glob -result {failed: *expected code, vctrl*}

test band-4.4 {15 rows} -body {
    failure [write_case missing_row [replace_row [gap_rows] 6 1.0 {}]]
} -match glob -result {failed: *15 rows, 16 are needed*}

test band-4.5 {duplicated row} -body {
    failure [write_case duplicate [linsert [gap_rows] 10 "2 0.2 2490.0 0.45 1.0"]]
} -match glob -result {failed: *code 2 at vctrl 0.2 appears twice*}

test band-4.6 {duplicate standing in for a missing row} -body {
    failure [write_case swapped [replace_row [gap_rows] 6 1.0 "6 0.2 2370.0 0.8125 48.25"]]
} -match glob -result {failed: *code 6 at vctrl 0.2 appears twice*}

test band-4.7 {control outside the sweep} -body {
    failure [write_case control [replace_row [gap_rows] 2 0.2 "2 0.6 2490.0 0.45 1.0"]]
} -match glob -result {failed: *vctrl 0.6 is not one of*}

test band-4.8 {code outside the bank} -body {
    failure [write_case code [replace_row [gap_rows] 2 0.2 "8 0.2 2490.0 0.45 1.0"]]
} -match glob -result {failed: *code 8 is outside*}

test band-4.9 {frequency without amplitude} -body {
    failure [write_case half_dead [replace_row [gap_rows] 2 0.2 "2 0.2 2490.0 0 1.0"]]
} -match glob -result {failed: *disagree on oscillation*}

test band-4.10 {garbled gate offset} -body {
    failure [write_case garbled_gate [replace_row [gap_rows] 3 0.2 "3 0.2 2465.0 0.41 nan"]]
} -match glob -result {failed: *nan*not a number*}

test band-4.11 {control within tolerance is accepted} -body {
    figures [write_case tolerance [replace_row [gap_rows] 2 0.2 "2 0.2000004 2490.0 0.45 1.0"]]
} -result {f_low_mhz 2300.000000 f_high_mhz 2545.000000 uncovered_mhz 20.500000 amp_min_v 0.387500 amp_max_v 0.812500 gate_offset_min_mv -31.500000 gate_offset_max_mv 48.250000}

file delete -force $scratch
cleanupTests
