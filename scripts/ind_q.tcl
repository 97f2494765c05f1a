set target_hz 2.44e9
set pi [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * $target_hz}]

set script_name ind_q
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

# SPICE value with scale suffix, trailing unit letters ignored
proc spice_value {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        return ""
    }
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {$suffix ne ""} {
        switch -- [string index $suffix 0] {
            f {set scale 1e-15}
            p {set scale 1e-12}
            n {set scale 1e-9}
            u {set scale 1e-6}
            m {set scale 1e-3}
            k {set scale 1e3}
            g {set scale 1e9}
            t {set scale 1e12}
        }
    }
    return [expr {$mantissa * $scale}]
}

# Linear interpolation of one column at x, the abscissa ascending
proc interpolate {xs ys x} {
    set last [expr {[llength $xs] - 1}]
    for {set i 0} {$i < $last} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {$x >= $x0 && $x <= $x1} {
            set y0 [lindex $ys $i]
            set y1 [lindex $ys $i+1]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return ""
}

# ARGUMENTS
if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh scripts/ind_q.tcl FILE \[NETLIST\]"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [pwd]
}
set data_path [file join $folder [lindex $argv 0]]
set netlist_path [expr {[llength $argv] == 2 ? [lindex $argv 1] : "circuits/bt_ind.spice"}]

# IMPEDANCE SWEEP
set frequencies {}
set resistances {}
set reactances {}
set data_lines 0
set line_number 0
foreach line [split [read_text $data_path] \n] {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    incr data_lines
    set numeric 1
    foreach field $fields {
        if {![finite_number $field]} {
            set numeric 0
        }
    }

    # wrdata writes a title line only with wr_vecnames set.
    if {!$numeric && $data_lines == 1} {
        continue
    }
    if {!$numeric} {
        fail "line $line_number: not numeric: \"[string trim $line]\""
    }
    if {[llength $fields] != 3} {
        fail "line $line_number: expected frequency, real and imaginary part, got [llength $fields] columns"
    }

    lassign $fields frequency resistance reactance
    if {$frequency <= 0} {
        fail "line $line_number: frequency $frequency is not positive"
    }
    if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
        fail "line $line_number: frequency $frequency does not ascend"
    }
    lappend frequencies [expr {double($frequency)}]
    lappend resistances [expr {double($resistance)}]
    lappend reactances [expr {double($reactance)}]
}
if {[llength $frequencies] < 2} {
    fail "$data_path holds fewer than two points"
}

# L AND Q AT THE CARRIER
set resistance [interpolate $frequencies $resistances $target_hz]
set reactance [interpolate $frequencies $reactances $target_hz]
if {$resistance eq ""} {
    fail "[expr {$target_hz / 1e9}] GHz lies outside the sweep [lindex $frequencies 0] to [lindex $frequencies end] Hz"
}
if {$resistance == 0} {
    fail "Re{Zin} is zero at [expr {$target_hz / 1e9}] GHz"
}
set l_nh [expr {$reactance / $omega * 1e9}]
set q [expr {$reactance / $resistance}]

# SELF-RESONANCE
# Exact zeros are stepped over, so the crossing is taken between the last
# positive and the next negative point.
set srf ""
set positive ""
foreach frequency $frequencies reactance $reactances {
    if {$reactance > 0} {
        set positive [list $frequency $reactance]
    } elseif {$reactance < 0 && $positive ne ""} {
        lassign $positive f0 x0
        set srf [expr {$f0 + ($frequency - $f0) * $x0 / ($x0 - $reactance)}]
        break
    }
}
if {$srf eq ""} {
    fail "Im{Zin} never crosses from positive to negative within the sweep"
}

# INDUCTOR ELEMENTS
set statements {}
set inside 0
foreach line [split [read_text $netlist_path] \n] {
    regsub {;.*$} $line "" line
    regsub {\s\$\s.*$} $line "" line
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "bt_ind"} {
        set inside 1
        continue
    }
    if {!$inside} {
        continue
    }
    if {[lindex $words 0] eq ".ends"} {
        break
    }
    if {[string index $line 0] eq "+"} {
        if {[llength $statements] > 0} {
            set more [regexp -all -inline {\S+} [string tolower [string range $line 1 end]]]
            lset statements end [concat [lindex $statements end] $more]
        }
        continue
    }
    lappend statements $words
}
if {!$inside} {
    fail "$netlist_path has no .subckt bt_ind"
}

set wanted {lseries rseries coverlap coxp rsip csip}
foreach words $statements {
    set element [lindex $words 0]
    if {$element ni $wanted} {
        continue
    }
    if {[info exists values($element)]} {
        fail "$element appears twice in $netlist_path"
    }
    set value [spice_value [lindex $words 3]]
    if {$value eq ""} {
        fail "$element value \"[lindex $words 3]\" is not a number"
    }
    set values($element) $value
}
foreach element $wanted {
    if {![info exists values($element)]} {
        fail "$element is missing from bt_ind in $netlist_path"
    }
}
foreach element {lseries rseries coxp rsip} {
    if {$values($element) <= 0} {
        fail "$element must be positive"
    }
}
foreach element {coverlap csip} {
    if {$values($element) < 0} {
        fail "$element must not be negative"
    }
}

# CLOSED-FORM Q
# "The Modeling of Si-Compatible On-Chip Inductors", sections II.C
# and III, with one end driven and the other end and the substrate grounded, so
# only the driven end's oxide and substrate branch load the port.
set inductance $values(lseries)
set series_resistance $values(rseries)
set overlap $values(coverlap)
set oxide $values(coxp)
set substrate_resistance $values(rsip)
set substrate_capacitance $values(csip)

set shunt_resistance [expr {1.0 / ($omega**2 * $oxide**2 * $substrate_resistance)
    + $substrate_resistance * ($oxide + $substrate_capacitance)**2 / $oxide**2}]
set shunt_capacitance [expr {$oxide
    * (1.0 + $omega**2 * ($oxide + $substrate_capacitance) * $substrate_capacitance * $substrate_resistance**2)
    / (1.0 + $omega**2 * ($oxide + $substrate_capacitance)**2 * $substrate_resistance**2)}]
set ratio [expr {$omega * $inductance / $series_resistance}]
set substrate_factor [expr {$shunt_resistance
    / ($shunt_resistance + ($ratio**2 + 1.0) * $series_resistance)}]
set resonance_factor [expr {1.0 - $series_resistance**2 * ($shunt_capacitance + $overlap) / $inductance
    - $omega**2 * $inductance * ($shunt_capacitance + $overlap)}]
set q_closed_form [expr {$ratio * $substrate_factor * $resonance_factor}]
if {$q_closed_form == 0} {
    fail "closed-form Q is zero"
}
set q_error_pct [expr {100.0 * abs($q - $q_closed_form) / abs($q_closed_form)}]

# FIGURES
foreach {figure value} [list \
        l_nh $l_nh q $q srf_ghz [expr {$srf / 1e9}] \
        q_closed_form $q_closed_form q_error_pct $q_error_pct] {
    puts [format "%s = %.10g" $figure $value]
}
