# BAND LIMITS
set band_low_mhz 2360.0
set band_high_mhz 2523.5

# SWEEP WRITTEN BY THE BENCH
set codes {0 1 2 3 4 5 6 7}
set controls {0.2 1.0}
set control_tolerance 1e-6

set script_name band
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

# INPUT FILE
if {[llength $argv] > 1} {
    fail "usage: tclsh scripts/band.tcl \[FILE\]"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [pwd]
}
set name [expr {[llength $argv] == 1 ? [lindex $argv 0] : "band.txt"}]
set path [file join $folder $name]
if {![file readable $path]} {
    fail "cannot read $path"
}
set channel [open $path r]
set text [read $channel]
close $channel

# ROWS
set line_number 0
foreach line [split $text \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 5} {
        fail "line $line_number: expected code, vctrl, freq_mhz, amp_v and gate_offset_mv, got \"$line\""
    }
    foreach field $fields {
        if {![finite_number $field]} {
            fail "line $line_number: \"$field\" is not a number"
        }
    }
    lassign $fields code control frequency amplitude gate_offset

    if {![string is integer -strict $code] || $code ni $codes} {
        fail "line $line_number: code $code is outside 0 to 7"
    }
    set slot ""
    foreach nominal $controls {
        if {abs($control - $nominal) <= $control_tolerance} {
            set slot $nominal
        }
    }
    if {$slot eq ""} {
        fail "line $line_number: vctrl $control is not one of $controls"
    }
    set key [list [expr {int($code)}] $slot]
    if {[info exists rows($key)]} {
        fail "line $line_number: code $code at vctrl $slot appears twice"
    }

    # A dead tank is written as 0 0, so one zero alone means a corrupt row.
    if {$frequency < 0 || $amplitude < 0} {
        fail "line $line_number: negative frequency or amplitude"
    }
    if {($frequency == 0) != ($amplitude == 0)} {
        fail "line $line_number: frequency $frequency and amplitude $amplitude disagree on oscillation"
    }
    set rows($key) [list [expr {double($frequency)}] [expr {double($amplitude)}] [expr {double($gate_offset)}]]
}

set expected [expr {[llength $codes] * [llength $controls]}]
if {[array size rows] != $expected} {
    fail "$path holds [array size rows] rows, $expected are needed"
}

# FREQUENCY AND AMPLITUDE EXTREMES
set live_frequencies {}
set amplitudes {}
set gate_offsets {}
foreach key [array names rows] {
    lassign $rows($key) frequency amplitude gate_offset
    lappend amplitudes $amplitude
    lappend gate_offsets $gate_offset
    if {$frequency > 0} {
        lappend live_frequencies $frequency
    }
}
if {[llength $live_frequencies] == 0} {
    fail "no row oscillates"
}
set f_low [tcl::mathfunc::min {*}$live_frequencies]
set f_high [tcl::mathfunc::max {*}$live_frequencies]
set amp_min [tcl::mathfunc::min {*}$amplitudes]
set amp_max [tcl::mathfunc::max {*}$amplitudes]
set gate_offset_min [tcl::mathfunc::min {*}$gate_offsets]
set gate_offset_max [tcl::mathfunc::max {*}$gate_offsets]

# REACH OF EACH CODE
# A code with a dead row is left out whole, because its remaining rows do not
# show that the control sweeps between them.
set ranges {}
foreach code $codes {
    set frequencies {}
    foreach control $controls {
        lappend frequencies [lindex $rows([list $code $control]) 0]
    }
    if {[tcl::mathfunc::min {*}$frequencies] > 0} {
        lappend ranges [list [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]]
    }
}

# UNCOVERED PART OF THE BAND
# Gaps are summed directly rather than subtracted from the band width, so that
# full coverage prints an exact zero.
set uncovered 0.0
set cursor $band_low_mhz
foreach range [lsort -real -index 0 $ranges] {
    lassign $range low high
    if {$cursor >= $band_high_mhz} {
        break
    }
    if {$low > $cursor} {
        set uncovered [expr {$uncovered + min($low, $band_high_mhz) - $cursor}]
    }
    set cursor [expr {max($cursor, $high)}]
}
if {$cursor < $band_high_mhz} {
    set uncovered [expr {$uncovered + $band_high_mhz - $cursor}]
}

# FIGURES
foreach {figure value} [list \
        f_low_mhz $f_low f_high_mhz $f_high uncovered_mhz $uncovered \
        amp_min_v $amp_min amp_max_v $amp_max \
        gate_offset_min_mv $gate_offset_min gate_offset_max_mv $gate_offset_max] {
    puts [format "%s = %.10g" $figure $value]
}
