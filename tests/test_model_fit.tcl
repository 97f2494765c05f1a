package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts model_fit.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_model_fit_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

set pi [expr {acos(-1.0)}]

# HELPERS

proc case_rows {name} {
    set channel [open [file join $::cases $name] r]
    set rows {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

proc write_table {name rows {header "# code vctrl freq_mhz amp_v idd_ma start_ns"}} {
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    if {$header ne ""} {
        puts $channel $header
    }
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

proc fit {table {name fit} {extra {}}} {
    set params [file join $::scratch $name.params]
    file delete $params
    set result [run_script $::script "" [list $table $params -off-current 2e-7 {*}$extra]]
    return [list {*}$result $params]
}

# Parameters as a dict, or the reason the run is not clean
proc parameters {table {name fit}} {
    lassign [fit $table $name] status output error_text params
    if {$status != 0 || $error_text ne ""} {
        return "status $status: $error_text"
    }
    set channel [open $params r]
    set result {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+) +(\S+)$} $line -> name value]} {
            return "bad line: $line"
        }
        dict set result $name $value
    }
    close $channel
    return $result
}

# "failed: reason" when the run fails cleanly with no figure and no file
proc failure {table {extra {}}} {
    lassign [fit $table failure $extra] status output error_text params
    if {$status == 0 || $output ne "" || $error_text eq "" || [file exists $params]} {
        return "status $status, stdout \"$output\", stderr \"$error_text\""
    }
    return "failed: $error_text"
}

proc frequency {p code control} {
    set c [expr {[dict get $p c_fixed] + $code * [dict get $p c_unit]
        + [dict get $p c_var] * tanh(($control - [dict get $p v_centre]) / [dict get $p v_width])}]
    return [expr {1.0 / (2.0 * $::pi * sqrt([dict get $p l_tank] * $c))}]
}

# Kvco in MHz/V from the fitted parameters
proc kvco {p code control} {
    set step 1e-5
    return [expr {([frequency $p $code [expr {$control + $step}]]
        - [frequency $p $code [expr {$control - $step}]]) / (2.0 * $step) / 1e6}]
}

# One word per parameter, "ok" or what was found
proc compare {result checks} {
    if {[llength $result] % 2 != 0} {
        return $result
    }
    set verdicts {}
    foreach {name expected tolerance} $checks {
        if {![dict exists $result $name]} {
            lappend verdicts "$name missing"
        } elseif {abs([dict get $result $name] - $expected) <= $tolerance * abs($expected)} {
            lappend verdicts "$name ok"
        } else {
            lappend verdicts "$name [dict get $result $name], expected $expected"
        }
    }
    return $verdicts
}

# KNOWN CURVES
# Both curves share c_fixed 1.75 pF, c_unit 0.111 pF and v_centre 0.6 V, and
# pass through the same points at 0.2, 0.6 and 1.0 V. The steep one (c_var
# 0.12 pF, v_width 0.15 V) has twice the Kvco of the broad one at 0.6 V, so
# only the rows at 0.4 and 0.8 V tell them apart.
set steep_checks {
    l_tank 2e-9 0 c_fixed 1.75e-12 1e-6 c_unit 0.111e-12 1e-6 c_var 0.12e-12 1e-5
    v_centre 0.6 1e-6 v_width 0.15 1e-5
    amp_base 0.64 1e-9 amp_step 0.01 1e-9 t_start_base 13.5 1e-9 t_start_step 0.5 1e-9
    i_base 6.09e-3 1e-9 i_step 0.2e-3 1e-9 i_off 2e-7 1e-9
}
set steep_ok [lmap {name expected tolerance} $steep_checks {string cat $name " ok"}]

test model-fit-1.0 {case files hold the two curves, with equal rows at 0.2, 0.6 and 1.0 V} -body {
    set verdicts {}
    foreach {name c_var v_width} {model_tanh_steep.txt 0.12e-12 0.15 model_tanh_broad.txt 0.15162005964e-12 0.379050149099} {
        set curve [dict create l_tank 2e-9 c_fixed 1.75e-12 c_unit 0.111e-12 c_var $c_var v_centre 0.6 v_width $v_width]
        set worst 0.0
        foreach row [case_rows $name] {
            lassign $row code control frequency
            set worst [expr {max($worst, abs([frequency $curve $code $control] / ($frequency * 1e6) - 1.0))}]
        }
        lappend verdicts [expr {$worst < 1e-9}]
    }
    set shared [lmap row [lsearch -all -inline -regexp [case_rows model_tanh_steep.txt] {^\d (0\.2|0\.6|1\.0) }] {lrange $row 0 2}]
    lappend verdicts [expr {$shared eq [lmap row [lsearch -all -inline -regexp [case_rows model_tanh_broad.txt] {^\d (0\.2|0\.6|1\.0) }] {lrange $row 0 2}]}]
} -result {1 1 1}

test model-fit-1.1 {steep tanh recovered, base and step from the 0.6 V rows} -body {
    compare [parameters [file join $cases model_tanh_steep.txt]] $steep_checks
} -result $steep_ok

test model-fit-1.2 {broad tanh through the same three points recovered} -body {
    compare [parameters [file join $cases model_tanh_broad.txt]] {
        c_fixed 1.75e-12 1e-6 c_unit 0.111e-12 1e-6 c_var 0.15162005964e-12 1e-5
        v_centre 0.6 1e-6 v_width 0.379050149099 1e-5
    }
} -result {{c_fixed ok} {c_unit ok} {c_var ok} {v_centre ok} {v_width ok}}

test model-fit-1.3 {Kvco at 0.6 V of both curves within 0.5%, a factor of 2 apart} -body {
    set steep [parameters [file join $cases model_tanh_steep.txt] steep]
    set broad [parameters [file join $cases model_tanh_broad.txt] broad]
    set verdicts {}
    foreach code {0 3 7} {
        set ratio [expr {[kvco $steep $code 0.6] / [kvco $broad $code 0.6]}]
        lappend verdicts [expr {abs($ratio - 2.0) < 0.01}]
    }
    lappend verdicts [expr {abs([kvco $steep 0 0.6] / -614.905 - 1.0) < 0.005}]
    lappend verdicts [expr {abs([kvco $broad 0 0.6] / -307.4525 - 1.0) < 0.005}]
} -result {1 1 1 1 1}

test model-fit-1.4 {figures printed} -body {
    lassign [fit [file join $cases model_tanh_steep.txt]] status output
    regexp -all -inline -line {^\w+ = } $output
} -result {{fit_error_max_pct = } {fit_iterations = }}

test model-fit-1.5 {run named in the comment lines} -body {
    lassign [fit [file join $cases model_tanh_steep.txt] named {-run "model bench, corner tt, commit 0123abc"}] \
        status output error_text params
    set channel [open $params r]
    set head [lrange [split [read $channel] \n] 0 1]
    close $channel
    set head
} -result {{# Generated by scripts/model_fit.tcl from model_tanh_steep.txt} {# Run: model bench, corner tt, commit 0123abc}}

# ORDER AND IGNORED CODES

test model-fit-2.1 {code 7 rows before code 0} -body {
    set rows [case_rows model_tanh_steep.txt]
    compare [parameters [write_table seven_first [concat [lrange $rows 5 9] [lrange $rows 0 4]]]] $steep_checks
} -result $steep_ok

test model-fit-2.2 {rows reversed} -body {
    compare [parameters [write_table reversed [lreverse [case_rows model_tanh_steep.txt]]]] $steep_checks
} -result $steep_ok

test model-fit-2.3 {same parameter file whatever the order} -body {
    set rows [case_rows model_tanh_steep.txt]
    set first [parameters [write_table order_a $rows] order_a]
    set second [parameters [write_table order_b [concat [lrange $rows 5 9] [lrange $rows 0 4]]] order_b]
    expr {$first eq $second}
} -result 1

test model-fit-2.4 {codes 1 to 6 are ignored, however far off} -body {
    set rows [case_rows model_tanh_steep.txt]
    lappend rows "3 0.6 1000.0 0.1 1.0 99.0" "1 0.4 4000.0 0.9 9.0 1.0" "6 0.6 2400.0 0.5 7.0 20.0"
    compare [parameters [write_table ignored $rows]] $steep_checks
} -result $steep_ok

# BAD INPUT

test model-fit-3.1 {missing file} -body {
    failure [file join $scratch nowhere.txt]
} -match glob -result {failed: *cannot read*}

test model-fit-3.2 {three controls leave the tanh underdetermined} -body {
    set rows [lsearch -all -inline -regexp [case_rows model_tanh_steep.txt] {^\d (0\.2|0\.6|1\.0) }]
    failure [write_table three_controls $rows]
} -match glob -result {failed: *code 0 has 3 controls*at least 5*}

test model-fit-3.3 {four controls at code 7} -body {
    failure [write_table four_controls [lrange [case_rows model_tanh_steep.txt] 0 8]]
} -match glob -result {failed: *code 7 has 4 controls*}

test model-fit-3.4 {code 7 missing} -body {
    failure [write_table one_code [lrange [case_rows model_tanh_steep.txt] 0 4]]
} -match glob -result {failed: *no row of code 7*}

test model-fit-3.5 {garbled number} -body {
    failure [write_table garbled [lreplace [case_rows model_tanh_steep.txt] 2 2 "0 0.6 26x0.209546 0.64 6.09 13.5"]]
} -match glob -result {failed: *26x0.209546*not a finite number*}

test model-fit-3.6 {line with a column missing} -body {
    failure [write_table short_line [lreplace [case_rows model_tanh_steep.txt] 2 2 "0 0.6 2690.209546 0.64 6.09"]]
} -match glob -result {failed: *line 4: expected code*}

test model-fit-3.7 {non-finite value} -body {
    failure [write_table nan [lreplace [case_rows model_tanh_steep.txt] 6 6 "7 0.4 nan 0.7 7.47 16.5"]]
} -match glob -result {failed: *"nan" is not a finite number*}

test model-fit-3.8 {infinite value} -body {
    failure [write_table inf [lreplace [case_rows model_tanh_steep.txt] 6 6 "7 0.4 2286.467015 0.7 7.47 1e999"]]
} -match glob -result {failed: *"1e999" is not a finite number*}

test model-fit-3.9 {header missing} -body {
    failure [write_table no_header [case_rows model_tanh_steep.txt] ""]
} -match glob -result {failed: *line 1: expected the header*}

test model-fit-3.10 {dead tank row} -body {
    failure [write_table dead [lreplace [case_rows model_tanh_steep.txt] 1 1 "0 0.4 0 0 6.07 13"]]
} -match glob -result {failed: *line 3: frequency 0 is not positive*}

test model-fit-3.11 {duplicated control} -body {
    failure [write_table duplicate [linsert [case_rows model_tanh_steep.txt] 3 "0 0.6000001 2690.2 0.64 6.09 13.5"]]
} -match glob -result {failed: *code 0 at vctrl 0.6000001 appears twice*}

test model-fit-3.12 {no row at 0.6 V} -body {
    set rows [case_rows model_tanh_steep.txt]
    lappend rows "0 0.3 2780.0 0.62 6.05 12.5"
    failure [write_table no_fit_control [lreplace $rows 2 2]]
} -match glob -result {failed: *code 0 has no row at vctrl 0.6*}

test model-fit-3.13 {off current missing} -body {
    lassign [run_script $script "" [list [file join $cases model_tanh_steep.txt] [file join $scratch x.params]]] \
        status output error_text
    list $status $output [string match *usage* $error_text]
} -result {1 {} 1}

test model-fit-3.14 {a straight C-V line leaves the tanh without a width} -body {
    set rows {}
    foreach code {0 7} {
        foreach control {0.2 0.4 0.6 0.8 1.0} {
            set c [expr {(1.75 + $code * 0.111 + 0.2 * $control) * 1e-12}]
            set f [expr {1e-6 / (2.0 * $pi * sqrt(2e-9 * $c))}]
            lappend rows [format "%d %.1f %.10g 0.6 6.0 14.0" $code $control $f]
        }
    }
    failure [write_table straight $rows]
} -match glob -result {failed: *does not converge*}

file delete -force $scratch
cleanupTests
