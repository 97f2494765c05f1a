# FIXED VALUES
# L only scales every capacitance of the fit, so it is held at the inductor's
# 2 nH and the capacitances absorb any difference.
set l_tank 2e-9
set fitted_codes {0 7}
set fit_control 0.6
set least_controls 5
set control_tolerance 1e-6
set header_columns {code vctrl freq_mhz amp_v idd_ma start_ns}
set pi [expr {acos(-1.0)}]

set script_name model_fit
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

# ARGUMENTS
set usage "usage: tclsh scripts/model_fit.tcl TABLE PARAMS -off-current AMPS ?-run TEXT?"
if {[llength $argv] < 2 || [llength $argv] % 2 != 0} {
    fail $usage
}
lassign $argv table_path params_path
set options [dict create -run "" -off-current ""]
foreach {option value} [lrange $argv 2 end] {
    if {![dict exists $options $option]} {
        fail $usage
    }
    dict set options $option $value
}
set off_current [dict get $options -off-current]
if {$off_current eq ""} {
    fail $usage
}
if {![finite_number $off_current] || $off_current < 0} {
    fail "off current \"$off_current\" is not a finite current of 0 A or more"
}

# TABLE
if {![file readable $table_path]} {
    fail "cannot read $table_path"
}
set channel [open $table_path r]
set text [read $channel]
close $channel

set line_number 0
set header_seen 0
foreach line [split $text \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {!$header_seen} {
        if {[regexp -all -inline {[^\s#]+} $line] ne $header_columns} {
            fail "line $line_number: expected the header \"# $header_columns\", got \"$line\""
        }
        set header_seen 1
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $header_columns]} {
        fail "line $line_number: expected [join $header_columns {, }], got \"$line\""
    }
    # A start-up time of "-" was not measured in that run.
    foreach field [lrange $fields 0 end-1] {
        if {![finite_number $field]} {
            fail "line $line_number: \"$field\" is not a finite number"
        }
    }
    if {[lindex $fields end] ne "-" && ![finite_number [lindex $fields end]]} {
        fail "line $line_number: \"[lindex $fields end]\" is not a finite number"
    }
    lassign $fields code control frequency amplitude current start
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        fail "line $line_number: code $code is outside 0 to 7"
    }
    foreach {name value} [list frequency $frequency amplitude $amplitude current $current start-up $start] {
        if {$value ne "-" && $value <= 0} {
            fail "line $line_number: $name $value is not positive, so the tank did not run"
        }
    }

    # Codes 1 to 6 are read and checked but never fitted, because the model
    # predicts them.
    set code [expr {int($code)}]
    if {$code ni $fitted_codes} {
        continue
    }
    foreach key [array names rows "$code *"] {
        if {abs([lindex $key 1] - $control) <= $control_tolerance} {
            fail "line $line_number: code $code at vctrl $control appears twice"
        }
    }
    set rows([list $code [expr {double($control)}]]) \
        [lmap value [list $frequency $amplitude $current $start] {expr {$value eq "-" ? "-" : double($value)}}]
}
if {!$header_seen} {
    fail "$table_path holds no header and no rows"
}

# COVERAGE
foreach code $fitted_codes {
    set count [llength [array names rows "$code *"]]
    if {$count == 0} {
        fail "$table_path has no row of code $code, and the fit needs codes [join $fitted_codes { and }]"
    }
    if {$count < $least_controls} {
        fail "code $code has $count controls, and the three tanh parameters need at least $least_controls"
    }
    set found ""
    foreach key [array names rows "$code *"] {
        if {abs([lindex $key 1] - $fit_control) <= $control_tolerance} {
            set found $key
        }
    }
    if {$found eq ""} {
        fail "code $code has no row at vctrl $fit_control"
    }
    set at_fit_control($code) $rows($found)
}

# POINTS
# Sorted, so the result does not depend on the order of the table.
set points {}
foreach key [lsort -index 1 -real [lsort -index 0 -integer [array names rows]]] {
    lassign $key code control
    set frequency [expr {[lindex $rows($key) 0] * 1e6}]
    set capacitance [expr {1e12 / ((2.0 * $pi * $frequency) ** 2 * $l_tank)}]
    lappend points [list $code $control $capacitance]
}
set controls [lmap point $points {lindex $point 1}]
set v_low [tcl::mathfunc::min {*}$controls]
set v_high [tcl::mathfunc::max {*}$controls]

# LINEAR ALGEBRA
proc solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            return {}
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i [expr {$column + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# Normal equations of rows of a weighted least-squares problem
proc normal_equations {design targets} {
    set n [llength [lindex $design 0]]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set vector [lrepeat $n 0.0]
    foreach row $design target $targets {
        for {set i 0} {$i < $n} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $target}]
            for {set j 0} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    return [list $matrix $vector]
}

# MODEL
# p = {c_fixed c_unit c_var v_centre v_width}, capacitances in pF. Residuals
# are relative, so every point weighs as its frequency error does.
proc capacitance {p code control} {
    lassign $p c_fixed c_unit c_var v_centre v_width
    return [expr {$c_fixed + $code * $c_unit + $c_var * tanh(($control - $v_centre) / $v_width)}]
}

proc residuals {p} {
    return [lmap point $::points {
        lassign $point code control measured
        expr {([capacitance $p $code $control] - $measured) / $measured}
    }]
}

proc sum_of_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

proc jacobian {p} {
    lassign $p c_fixed c_unit c_var v_centre v_width
    return [lmap point $::points {
        lassign $point code control measured
        set u [expr {($control - $v_centre) / $v_width}]
        set slope [expr {$c_var / cosh($u) ** 2}]
        list [expr {1.0 / $measured}] [expr {$code / $measured}] [expr {tanh($u) / $measured}] \
            [expr {-$slope / $v_width / $measured}] [expr {-$slope * $u / $v_width / $measured}]
    }]
}

# Best linear part for a fixed centre and width
proc linear_fit {v_centre v_width} {
    set design {}
    foreach point $::points {
        lassign $point code control measured
        lappend design [list [expr {1.0 / $measured}] [expr {$code / $measured}] \
            [expr {tanh(($control - $v_centre) / $v_width) / $measured}]]
    }
    lassign [normal_equations $design [lrepeat [llength $::points] 1.0]] matrix vector
    set linear [solve $matrix $vector]
    if {$linear eq ""} {
        return {}
    }
    return [concat $linear $v_centre $v_width]
}

# START FROM A GRID
set best {}
set best_sum Inf
for {set i 0} {$i <= 40} {incr i} {
    set v_centre [expr {$v_low - 0.5 + $i * ($v_high - $v_low + 1.0) / 40.0}]
    for {set k 0} {$k <= 30} {incr k} {
        set v_width [expr {0.03 * (100.0 ** ($k / 30.0))}]
        set p [linear_fit $v_centre $v_width]
        if {$p eq ""} {
            continue
        }
        set sum [sum_of_squares [residuals $p]]
        if {$sum < $best_sum} {
            set best $p
            set best_sum $sum
        }
    }
}
if {$best eq ""} {
    fail "no starting point: the table does not determine the five capacitance parameters"
}

# LEVENBERG-MARQUARDT
set p $best
set sum $best_sum
set damping 1e-3
set converged 0
set iterations 0
set scales [list 1.0 0.1 0.1 [expr {$v_high - $v_low}] [expr {$v_high - $v_low}]]
while {$iterations < 500 && !$converged} {
    incr iterations
    lassign [normal_equations [jacobian $p] [lmap value [residuals $p] {expr {-$value}}]] matrix gradient
    set accepted 0
    while {!$accepted} {
        set damped $matrix
        for {set i 0} {$i < 5} {incr i} {
            lset damped $i $i [expr {[lindex $matrix $i $i] * (1.0 + $damping) + 1e-30}]
        }
        set step [solve $damped $gradient]
        if {$step eq ""} {
            fail "the fit has a singular system at iteration $iterations"
        }
        set trial [lmap value $p delta $step {expr {$value + $delta}}]
        if {[lindex $trial 4] > 0} {
            set trial_sum [sum_of_squares [residuals $trial]]
            if {$trial_sum <= $sum} {
                set accepted 1
                break
            }
        }
        set damping [expr {$damping * 10.0}]
        # No step lowers the sum at this precision, so the minimum is reached.
        if {$damping > 1e12} {
            set converged 1
            break
        }
    }
    if {!$accepted} {
        break
    }
    set largest 0.0
    foreach delta $step scale $scales {
        set largest [expr {max($largest, abs($delta) / $scale)}]
    }
    set p $trial
    set sum $trial_sum
    set damping [expr {max($damping / 10.0, 1e-12)}]
    if {$largest < 1e-10 || $sum < 1e-28} {
        set converged 1
    }
}
lassign $p c_fixed c_unit c_var v_centre v_width
if {!$converged} {
    fail "the capacitance fit does not converge in $iterations iterations"
}
foreach value $p {
    if {![string is double -strict $value] || abs($value) >= 1e300 || $value != $value} {
        fail "the capacitance fit does not converge: parameter $value"
    }
}
# A centre far outside the controls or a width far above their span means a
# tanh that the data do not pin down.
if {$v_width > 10.0 * ($v_high - $v_low) || abs($v_centre - ($v_low + $v_high) / 2.0) > 2.0 * ($v_high - $v_low)} {
    fail "the capacitance fit does not converge: centre $v_centre V, width $v_width V"
}

# FIT ERROR IN FREQUENCY
set worst 0.0
foreach point $points {
    lassign $point code control measured
    set error [expr {100.0 * (sqrt($measured / [capacitance $p $code $control]) - 1.0)}]
    set worst [expr {max($worst, abs($error))}]
}

# BASE AND STEP PER CODE
lassign $at_fit_control(0) f0 amp0 current0 start0
lassign $at_fit_control(7) f7 amp7 current7 start7
if {$start0 eq "-" || $start7 eq "-"} {
    fail "no start-up time at codes 0 and 7 at the fit control"
}

# PARAMETER FILE
set run [dict get $options -run]
set lines [list "# Generated by scripts/model_fit.tcl from [file tail $table_path]"]
if {$run ne ""} {
    lappend lines "# Run: $run"
}
lappend lines "# L is held at 2 nH and not fitted, because it only scales the capacitances"
foreach {name value} [list \
        l_tank $l_tank \
        c_fixed [expr {$c_fixed * 1e-12}] \
        c_unit [expr {$c_unit * 1e-12}] \
        c_var [expr {$c_var * 1e-12}] \
        v_centre $v_centre \
        v_width $v_width \
        amp_base $amp0 \
        amp_step [expr {($amp7 - $amp0) / 7.0}] \
        t_start_base $start0 \
        t_start_step [expr {($start7 - $start0) / 7.0}] \
        i_base [expr {$current0 * 1e-3}] \
        i_step [expr {($current7 - $current0) * 1e-3 / 7.0}] \
        i_off [expr {double($off_current)}]] {
    lappend lines [format "%-12s %.10g" $name $value]
}
if {[catch {
    set channel [open $params_path w]
    puts $channel [join $lines \n]
    close $channel
} message]} {
    fail "cannot write $params_path: $message"
}

puts [format "fit_error_max_pct = %.6g" $worst]
puts "fit_iterations = $iterations"
