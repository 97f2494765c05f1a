set usage "usage: tclsh scripts/counter_bench.tcl ?-params FILE?"
set params model/bt_vco_tt.params

proc fail {message} {
    puts stderr "counter_bench: $message"
    exit 1
}

# OPTIONS
if {[llength $argv] % 2 != 0} { fail $usage }
foreach {option value} $argv {
    switch -- $option {
        -params { set params $value }
        default { fail $usage }
    }
}
set params [file normalize $params]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set overflow_params tests/cases/bt_vco_overflow.params
# signoff gives each run a folder of its own
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) counter]
} else {
    set work build/counter_bench
}

foreach file [list $params $overflow_params] {
    if {![file readable $file]} { fail "cannot read parameter file $file" }
}
file delete -force $work
file mkdir $work

# A non-zero exit of any tool ends the bench, with that tool's output.
proc run {label args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        fail "$label failed"
    }
    return $output
}

proc output_lines {label output} {
    set lines [split [string trimright $output "\n"] "\n"]
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} { fail "$label printed nothing" }
    return $lines
}

# Every line must be a check or the summary, the summary must come last,
# and it must agree with the checks above it.
proc check_run {label output} {
    set checks 0
    set failed 0
    set summary ""
    foreach line [output_lines $label $output] {
        if {$summary ne ""} { fail "$label: line after the summary: $line" }
        if {[regexp {^check (\S+) (ok|FAIL)( .*)?$} $line -> name verdict detail]} {
            incr checks
            if {$verdict eq "FAIL"} { incr failed }
            puts $line
        } elseif {[regexp {^failed_checks = (\d+)$} $line -> summary]} {
        } else {
            fail "$label: unparsed line: $line"
        }
    }
    if {$summary eq ""} { fail "$label: no summary line" }
    if {$checks == 0} { fail "$label: no checks" }
    if {$summary != $failed} { fail "$label: summary $summary against $failed failed checks" }
    return $failed
}

proc reset_run {label output} {
    set outputs {}
    set unknown 0
    set summary ""
    foreach line [output_lines $label $output] {
        if {$summary ne ""} { fail "$label: line after the summary: $line" }
        if {[regexp {^output (\S+) (known|unknown)$} $line -> name state]} {
            if {$name in $outputs} { fail "$label: output $name listed twice" }
            lappend outputs $name
            if {$state eq "unknown"} { incr unknown }
            puts $line
        } elseif {[regexp {^unknown_outputs = (\d+)$} $line -> summary]} {
        } else {
            fail "$label: unparsed line: $line"
        }
    }
    if {$summary eq ""} { fail "$label: no summary line" }
    if {[lsort $outputs] ne {sout svalid}} { fail "$label: outputs listed are [lsort $outputs]" }
    if {$summary != $unknown} { fail "$label: summary $summary against $unknown unknown outputs" }
    return $unknown
}

set start [clock milliseconds]

# COMPILE
run "counter bench compile" iverilog -g2012 -o $work/counter_tb.vvp \
    benches/counter_tb.sv model/bt_vco.sv rtl/bt_counter.sv
run "reset test compile" iverilog -g2012 -o $work/counter_reset_tb.vvp \
    benches/counter_reset_tb.sv rtl/bt_counter.sv

# RUNS
# The overflow case needs a tank fast enough for more than 255 counts, and the
# model reads one parameter file for every instance, so it runs on its own.
set failures [check_run "counter bench" \
    [run "counter bench" vvp -n $work/counter_tb.vvp +bt_vco_params=$params]]
incr failures [check_run "overflow run" \
    [run "overflow run" vvp -n $work/counter_tb.vvp +bt_vco_params=$overflow_params +overflow]]
set unknown [reset_run "reset test" [run "reset test" vvp -n $work/counter_reset_tb.vvp]]

puts "counter bench and reset test ran in [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
