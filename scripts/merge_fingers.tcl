# PARALLEL FINGERS
# Magic writes every finger of a MOS as a device of its own. Fingers with the
# same model, length, finger width, gate, bulk and channel nets are one device
# with ng fingers, which simulates several times faster and alike. pre_layout
# is carried over, because the kit's models add overlap and fringe capacitance
# when it is left at its default of 1.

set script_name merge_fingers
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

set mos_models {sg13_lv_nmos sg13_lv_pmos}
set geometry_keys {w l ad as pd ps}
set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

proc spice_number {text} {
    set value [string tolower $text]
    if {[finite_number $value]} {
        return [expr {double($value)}]
    }
    foreach {suffix scale} $::suffixes {
        set length [string length $suffix]
        if {[string range $value end-[expr {$length - 1}] end] eq $suffix} {
            set mantissa [string range $value 0 end-$length]
            if {[finite_number $mantissa]} {
                return [expr {$mantissa * $scale}]
            }
        }
    }
    fail "\"$text\" is not a number"
}

# INPUT AND OUTPUT
if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl MAGIC_NETLIST MERGED_NETLIST"
}
lassign $argv source_path target_path
if {![file readable $source_path]} {
    fail "cannot read $source_path"
}
set channel [open $source_path r]
set text [read $channel]
close $channel
if {[regexp -line {^\+} $text]} {
    fail "$source_path has continuation lines, which this reader does not join"
}
if {![regexp -line {^\.subckt\s} $text] || ![regexp -line {^\.ends} $text]} {
    fail "$source_path holds no subcircuit"
}

# GROUPS OF FINGERS
set lines {}
set groups {}
set fingers 0
set line_number 0
foreach line [split $text \n] {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] < 6 || [lindex $fields 5] ni $mos_models} {
        lappend lines [list text $line]
        continue
    }
    lassign $fields name drain gate source bulk model
    set values [dict create]
    set layout_flag ""
    foreach field [lrange $fields 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            fail "line $line_number: cannot read \"$field\""
        }
        set key [string tolower $key]
        if {$key in $geometry_keys} {
            dict set values $key [spice_number $value]
        } elseif {$key eq "pre_layout"} {
            set layout_flag " pre_layout=$value"
        } elseif {$key ni {m ng}} {
            fail "line $line_number: unknown parameter $key"
        } elseif {$key in {m ng} && [spice_number $value] != 1} {
            fail "line $line_number: $key=$value on a single finger"
        }
    }
    foreach key $geometry_keys {
        if {![dict exists $values $key]} {
            fail "line $line_number: $name has no $key"
        }
    }

    # the channel is symmetric, so drain and source are put in a fixed order
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad]] drain_area source_area
        lassign [list [dict get $values ps] [dict get $values pd]] drain_perimeter source_perimeter
    } else {
        lassign [list [dict get $values ad] [dict get $values as]] drain_area source_area
        lassign [list [dict get $values pd] [dict get $values ps]] drain_perimeter source_perimeter
    }
    set width [format %.6g [dict get $values w]]
    set length [format %.6g [dict get $values l]]
    set key [list $model $drain $gate $source $bulk $width $length $layout_flag]
    if {![dict exists $groups $key]} {
        dict set groups $key [list $name 0 0.0 0.0 0.0 0.0]
        lappend lines [list device $key]
    }
    lassign [dict get $groups $key] first count ad as pd ps
    dict set groups $key [list $first [incr count] \
        [expr {$ad + $drain_area}] [expr {$as + $source_area}] \
        [expr {$pd + $drain_perimeter}] [expr {$ps + $source_perimeter}]]
    incr fingers
}
if {$fingers == 0} {
    fail "$source_path holds no MOS finger"
}

# MERGED NETLIST
set output {}
foreach entry $lines {
    lassign $entry kind content
    if {$kind eq "text"} {
        lappend output $content
        continue
    }
    lassign $content model drain gate source bulk width length layout_flag
    lassign [dict get $groups $content] name count ad as pd ps
    lappend output [format "%s %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g%s" \
        $name $drain $gate $source $bulk $model [expr {$width * $count}] $length $count $ad $as $pd $ps $layout_flag]
}
set channel [open $target_path w]
puts -nonewline $channel [join $output \n]
close $channel
puts "fingers = $fingers"
puts "devices = [dict size $groups]"
