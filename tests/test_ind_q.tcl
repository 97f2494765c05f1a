package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts ind_q.tcl]
set thin_netlist [file join $root tests cases ind_thin_substrate.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_ind_q_[pid]]
file delete -force $scratch
file mkdir $scratch
source [file join $root tests run_script.tcl]

set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 2.44e9}]

# HELPERS

proc run {arguments} {
    return [run_script $::script $::scratch $arguments]
}

# Figures as a dict, or an error if the run is not clean
proc figures {arguments} {
    lassign [run $arguments] status output error_text
    if {$status != 0 || $error_text ne ""} {
        error "status $status: $error_text"
    }
    set result {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "bad line: $line"
        }
        dict set result $name $value
    }
    return $result
}

# "failed: reason" when the run fails cleanly with no figure printed
proc failure {arguments} {
    lassign [run $arguments] status output error_text
    if {$status == 0 || $output ne "" || $error_text eq ""} {
        return "status $status, stdout \"$output\", stderr \"$error_text\""
    }
    return "failed: $error_text"
}

# One word per figure, "ok" or what was found
proc compare {result checks} {
    set verdicts {}
    foreach {name expected tolerance} $checks {
        if {![dict exists $result $name]} {
            lappend verdicts "$name missing"
        } elseif {abs([dict get $result $name] - $expected) <= $tolerance} {
            lappend verdicts "$name ok"
        } else {
            lappend verdicts "$name [dict get $result $name], expected $expected"
        }
    }
    return $verdicts
}

proc log_sweep {start stop per_decade} {
    set frequencies {}
    set count [expr {int(round($per_decade * log10($stop / $start)))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $frequencies
}

# Frequencies on a 10 MHz grid, so 2.44 GHz is a point of the sweep
proc linear_sweep {start_ghz stop_ghz} {
    set frequencies {}
    for {set step [expr {round($start_ghz * 100)}]} {$step <= round($stop_ghz * 100)} {incr step} {
        lappend frequencies [expr {$step * 1e7}]
    }
    return $frequencies
}

proc series_rl {resistance inductance capacitance frequency} {
    set w [expr {2.0 * $::pi * $frequency}]
    set real_denominator [expr {1.0 - $w * $w * $inductance * $capacitance}]
    set imaginary_denominator [expr {$w * $resistance * $capacitance}]
    set magnitude [expr {$real_denominator ** 2 + $imaginary_denominator ** 2}]
    set w_l [expr {$w * $inductance}]
    return [list \
        [expr {($resistance * $real_denominator + $w_l * $imaginary_denominator) / $magnitude}] \
        [expr {($w_l * $real_denominator - $resistance * $imaginary_denominator) / $magnitude}]]
}

proc parallel_rlc {resistance inductance capacitance frequency} {
    set w [expr {2.0 * $::pi * $frequency}]
    set conductance [expr {1.0 / $resistance}]
    set susceptance [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    return [list [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]]
}

# Complex numbers as {real imaginary}
proc complex_inverse {value} {
    lassign $value real imaginary
    set magnitude [expr {$real ** 2 + $imaginary ** 2}]
    return [list [expr {$real / $magnitude}] [expr {-$imaginary / $magnitude}]]
}

proc complex_add {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        set real [expr {$real + [lindex $value 0]}]
        set imaginary [expr {$imaginary + [lindex $value 1]}]
    }
    return [list $real $imaginary]
}

# Inductor model driven at p, with n and sub grounded, so only the p-side
# oxide and substrate branch and the overlap capacitance load the port
proc inductor_port {inductance resistance overlap oxide substrate_resistance substrate_capacitance frequency} {
    set w [expr {2.0 * $::pi * $frequency}]
    set substrate [complex_inverse [list [expr {1.0 / $substrate_resistance}] [expr {$w * $substrate_capacitance}]]]
    set branch [complex_add [list 0.0 [expr {-1.0 / ($w * $oxide)}]] $substrate]
    set admittance [complex_add \
        [complex_inverse [list $resistance [expr {$w * $inductance}]]] \
        [list 0.0 [expr {$w * $overlap}]] \
        [complex_inverse $branch]]
    return [complex_inverse $admittance]
}

proc write_sweep {name frequencies impedance {header ""}} {
    set channel [open [file join $::scratch $name] w]
    if {$header ne ""} {
        puts $channel $header
    }
    foreach frequency $frequencies {
        lassign [{*}$impedance $frequency] real imaginary
        puts $channel [format " %.12e  %.12e  %.12e " $frequency $real $imaginary]
    }
    close $channel
    return $name
}

proc write_table {name rows} {
    set channel [open [file join $::scratch $name] w]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $name
}

# SERIES RL
# 0.1 fF across 2 nH puts the self-resonance near 356 GHz, which moves L and Q
# at 2.44 GHz by 5e-5 only, so both must match the ideal series RL to 1e-4.
# That resonance has a Q near 1500, so the sweep is dense enough to bracket it.
set far_rl [list series_rl 3.0 2e-9 0.1e-15]
set far_srf_ghz [expr {sqrt(1.0 / (2e-9 * 0.1e-15) - 9.0 / 4e-18) / (2.0 * $pi) / 1e9}]
set series_q [expr {$omega * 2e-9 / 3.0}]

test ind_q-1.1 {series RL, Q equals wL/R and L is recovered} -body {
    set name [write_sweep far_rl.txt [log_sweep 1e9 1e12 2000] $far_rl]
    compare [figures [list $name $thin_netlist]] \
        [list l_nh 2.0 2e-4 q $series_q [expr {1e-4 * $series_q}] srf_ghz $far_srf_ghz [expr {0.005 * $far_srf_ghz}]]
} -result {{l_nh ok} {q ok} {srf_ghz ok}}

test ind_q-1.2 {wrdata title line is accepted} -body {
    set name [write_sweep far_rl_title.txt [log_sweep 1e9 1e12 2000] $far_rl " frequency       z               z"]
    compare [figures [list $name $thin_netlist]] \
        [list l_nh 2.0 2e-4 q $series_q [expr {1e-4 * $series_q}] srf_ghz $far_srf_ghz [expr {0.005 * $far_srf_ghz}]]
} -result {{l_nh ok} {q ok} {srf_ghz ok}}

test ind_q-1.3 {ideal series RL between grid points, self-resonance missing} -body {
    set frequencies {}
    for {set step 1} {$step <= 40} {incr step} {
        lappend frequencies [expr {$step * 0.3e9}]
    }
    failure [list [write_sweep ideal_rl.txt $frequencies [list series_rl 3.0 2e-9 0.0]] $thin_netlist]
} -match glob -result {failed: *never crosses from positive to negative*}

# PARALLEL RLC
proc tank_checks {resonance_ghz} {
    set inductance 2e-9
    set capacitance [expr {1.0 / ((2.0 * $::pi * $resonance_ghz * 1e9) ** 2 * $inductance)}]
    set tank [list parallel_rlc 500.0 $inductance $capacitance]
    set name [write_sweep tank_$resonance_ghz.txt [linear_sweep 1.0 5.0] $tank]
    lassign [{*}$tank 2.44e9] real imaginary
    set q [expr {$imaginary / $real}]
    set l_nh [expr {$imaginary / $::omega * 1e9}]
    return [compare [figures [list $name $::thin_netlist]] [list \
        q $q [expr {1e-6 * abs($q) + 1e-9}] \
        l_nh $l_nh [expr {1e-6 * abs($l_nh) + 1e-9}] \
        srf_ghz $resonance_ghz [expr {0.001 * $resonance_ghz}]]]
}

test ind_q-2.1 {parallel RLC resonant at 2.44 GHz, Q is zero} -body {
    tank_checks 2.44
} -result {{q ok} {l_nh ok} {srf_ghz ok}}

test ind_q-2.2 {parallel RLC resonant at 2.0 GHz, Q negative above resonance} -body {
    tank_checks 2.0
} -result {{q ok} {l_nh ok} {srf_ghz ok}}

test ind_q-2.3 {parallel RLC resonant at 3.0 GHz, Q positive below resonance} -body {
    tank_checks 3.0
} -result {{q ok} {l_nh ok} {srf_ghz ok}}

test ind_q-2.4 {sign of Q follows the resonance} -body {
    set signs {}
    foreach resonance_ghz {2.0 3.0} {
        set inductance 2e-9
        set capacitance [expr {1.0 / ((2.0 * $pi * $resonance_ghz * 1e9) ** 2 * $inductance)}]
        set name [write_sweep sign_$resonance_ghz.txt [linear_sweep 1.0 5.0] [list parallel_rlc 500.0 $inductance $capacitance]]
        lappend signs [expr {[dict get [figures [list $name $thin_netlist]] q] < 0 ? "negative" : "positive"}]
    }
    set signs
} -result {negative positive}

# FIRST CROSSING
# Two crossings of unequal slope in both orders, with a rising crossing
# between them, must all give the first falling one.
test ind_q-3.1 {steep crossing first} -body {
    set name [write_table steep_first.txt {
        "1e9 1 4" "2e9 1 -4" "3e9 1 2" "4e9 1 6" "5e9 1 -6"}]
    dict get [figures [list $name $thin_netlist]] srf_ghz
} -result 1.5

test ind_q-3.2 {shallow crossing first} -body {
    set name [write_table shallow_first.txt {
        "1e9 1 6" "2e9 1 -6" "3e9 1 2" "4e9 1 4" "5e9 1 -4"}]
    dict get [figures [list $name $thin_netlist]] srf_ghz
} -result 1.5

test ind_q-3.3 {rising crossing ahead of the falling one} -body {
    set name [write_table rising_first.txt {
        "1e9 1 -4" "2e9 1 4" "3e9 1 -4" "4e9 1 -5" "5e9 1 -6"}]
    dict get [figures [list $name $thin_netlist]] srf_ghz
} -result 2.5

# CLOSED FORM
# With a negligible oxide capacitance the closed form reduces to
# wL/Rs (1 - Rs^2 Co / L - w^2 L Co), and RL with Co across it has exactly that Q.
test ind_q-4.1 {closed form against series RL with overlap capacitance} -body {
    set hand_q [expr {$omega * 2e-9 / 4.0 * (1.0 - 16.0 * 50e-15 / 2e-9 - $omega ** 2 * 2e-9 * 50e-15)}]
    set name [write_sweep overlap_rl.txt [linear_sweep 1.0 30.0] [list series_rl 4.0 2e-9 50e-15]]
    compare [figures [list $name $thin_netlist]] \
        [list q_closed_form $hand_q [expr {1e-5 * $hand_q}] q $hand_q [expr {1e-5 * $hand_q}] q_error_pct 0.0 1e-3]
} -result {{q_closed_form ok} {q ok} {q_error_pct ok}}

test ind_q-4.2 {closed form of the project inductor, stated Q of 10} -body {
    set result [figures [list [write_sweep default_netlist.txt [log_sweep 1e9 1e12 2000] $far_rl]]]
    compare $result {q_closed_form 10.0 0.2}
} -result {{q_closed_form ok}}

test ind_q-4.3 {q_error_pct against a Q twice the closed form} -body {
    set hand_q [expr {$omega * 2e-9 / 4.0 * (1.0 - 16.0 * 50e-15 / 2e-9 - $omega ** 2 * 2e-9 * 50e-15)}]
    set name [write_sweep half_loss.txt [linear_sweep 1.0 30.0] [list series_rl 2.0 2e-9 50e-15]]
    set q [expr {$omega * 2e-9 / 2.0 * (1.0 - 4.0 * 50e-15 / 2e-9 - $omega ** 2 * 2e-9 * 50e-15)}]
    compare [figures [list $name $thin_netlist]] [list q_error_pct [expr {100.0 * ($q - $hand_q) / $hand_q}] 1e-3]
} -result {{q_error_pct ok}}

# The closed form is exact for this network at one frequency, so Q taken from
# its port impedance must agree with it to interpolation accuracy.
set lossy_netlist [file join $root tests cases ind_lossy_substrate.spice]
set lossy_port [list inductor_port 2e-9 3.0 10e-15 100e-15 200.0 50e-15]

test ind_q-4.4 {closed form with a lossy substrate against the port impedance} -body {
    lassign [{*}$lossy_port 2.44e9] real imaginary
    set exact_q [expr {$imaginary / $real}]
    set name [write_sweep lossy.txt [linear_sweep 1.0 30.0] $lossy_port]
    compare [figures [list $name $lossy_netlist]] \
        [list q_closed_form $exact_q [expr {1e-6 * $exact_q}] q $exact_q [expr {1e-6 * $exact_q}] q_error_pct 0.0 1e-4]
} -result {{q_closed_form ok} {q ok} {q_error_pct ok}}

test ind_q-4.5 {the substrate branch moves the closed form} -body {
    set name [write_sweep lossy_shift.txt [linear_sweep 1.0 30.0] $lossy_port]
    set lossy [dict get [figures [list $name $lossy_netlist]] q_closed_form]
    set ideal [expr {$omega * 2e-9 / 3.0 * (1.0 - 9.0 * 10e-15 / 2e-9 - $omega ** 2 * 2e-9 * 10e-15)}]
    expr {$lossy < 0.9 * $ideal}
} -result 1

test ind_q-4.6 {other SPICE spellings of the same values} -body {
    set channel [open $lossy_netlist r]
    set text [read $channel]
    close $channel
    foreach {element spelling} {
        lseries 0.002u rseries 3ohm coverlap 0.01p coxp 1e-13 rsip 0.0002meg csip "\n+ 50e-3p"
    } {
        regsub -line "^($element \\S+ \\S+) \\S+" $text "\\1 $spelling" text
    }
    set channel [open [file join $scratch respelled.spice] w]
    puts -nonewline $channel $text
    close $channel
    set name [write_sweep respelled.txt [linear_sweep 1.0 30.0] $lossy_port]
    set original [dict get [figures [list $name $lossy_netlist]] q_closed_form]
    set respelled [dict get [figures [list $name [file join $scratch respelled.spice]]] q_closed_form]
    list [expr {abs($respelled - $original) <= 1e-9 * $original}] [regexp -all {0\.0002meg|3ohm|0\.002u|\n\+ 50e-3p} $text]
} -result {1 4}

# BAD INPUT
test ind_q-5.1 {imaginary column missing} -body {
    set channel [open [file join $scratch no_imaginary.txt] w]
    foreach frequency [linear_sweep 1.0 5.0] {
        puts $channel [format "%.12e %.12e" $frequency 3.0]
    }
    close $channel
    failure [list no_imaginary.txt $thin_netlist]
} -match glob -result {failed: *got 2 columns*}

test ind_q-5.2 {missing file} -body {
    failure [list nowhere.txt $thin_netlist]
} -match glob -result {failed: *cannot read*nowhere.txt*}

test ind_q-5.3 {garbled line inside the sweep} -body {
    set name [write_table garbled.txt {
        "1e9 1 4" "2e9 1 -4" "3e9 1 2x" "4e9 1 6" "5e9 1 -6"}]
    failure [list $name $thin_netlist]
} -match glob -result {failed: *line 3: not numeric*}

test ind_q-5.4 {second title line} -body {
    set name [write_table two_titles.txt {
        "frequency z z" "frequency z z" "1e9 1 4" "2e9 1 -4" "3e9 1 2" "4e9 1 6"}]
    failure [list $name $thin_netlist]
} -match glob -result {failed: *line 2: not numeric*}

test ind_q-5.5 {2.44 GHz outside the sweep} -body {
    set name [write_table above.txt {"3e9 1 4" "4e9 1 -4" "5e9 1 -6"}]
    failure [list $name $thin_netlist]
} -match glob -result {failed: *outside the sweep*}

test ind_q-5.6 {frequency not ascending} -body {
    set name [write_table descending.txt {"1e9 1 4" "3e9 1 -4" "2e9 1 2" "5e9 1 -6"}]
    failure [list $name $thin_netlist]
} -match glob -result {failed: *does not ascend*}

test ind_q-5.7 {netlist element missing} -body {
    set channel [open $thin_netlist r]
    set text [read $channel]
    close $channel
    regsub -line {^csip .*$} $text "" text
    set channel [open [file join $scratch no_csip.spice] w]
    puts -nonewline $channel $text
    close $channel
    set name [write_table crossing.txt {"1e9 1 4" "2e9 1 -4" "3e9 1 -6"}]
    failure [list $name [file join $scratch no_csip.spice]]
} -match glob -result {failed: *csip is missing*}

test ind_q-5.8 {netlist value not a number} -body {
    set channel [open $thin_netlist r]
    set text [read $channel]
    close $channel
    regsub -line {^(lseries p mid) .*$} $text {\1 {lval}} text
    set channel [open [file join $scratch brace.spice] w]
    puts -nonewline $channel $text
    close $channel
    set name [write_table crossing.txt {"1e9 1 4" "2e9 1 -4" "3e9 1 -6"}]
    failure [list $name [file join $scratch brace.spice]]
} -match glob -result {failed: *lseries value*not a number*}

file delete -force $scratch
cleanupTests
