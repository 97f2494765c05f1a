# usage: tclsh scripts/datasheet_table.tcl VALUES_CSV ROW=SOURCE...
# Prints a Markdown table of each row's limit, least, typical (tt) and greatest
# figure over the corners of one run, from signoff's spec/values.csv, with the
# source given for it (extracted, schematic, model). Limits and descriptions
# come from the [[spec]] entries of the project's configurations.

set script_name datasheet_table.tcl
source [file join [file dirname [info script]] measure_common.tcl]

if {[llength $argv] < 2} {fail "usage: datasheet_table.tcl VALUES_CSV ROW=SOURCE..."}
set rows [lassign $argv values_path]

# SPEC ENTRIES
proc read_specs {path} {
    global spec
    set in [open $path]
    set name ""
    while {[gets $in line] >= 0} {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            set name ""
            continue
        }
        if {[string match {\[*} $line]} {
            set name "-"
            continue
        }
        if {$name eq "-"} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value {"}]
            if {$key eq "name"} {
                set name $value
            } elseif {$name ne ""} {
                set spec($name,$key) $value
            }
        }
    }
    close $in
}
foreach path {signoff/berg_tank.limits.toml signoff/berg_tank.toml} {
    if {![file readable $path]} {fail "cannot read $path"}
    read_specs $path
}

# FIGURES
if {![file readable $values_path]} {fail "cannot read $values_path"}
set in [open $values_path]
gets $in header
if {$header ne "row,where,value,unit,netlist"} {fail "unexpected header in $values_path: $header"}
while {[gets $in line] >= 0} {
    set fields [split $line ,]
    if {[llength $fields] != 5} {fail "unparsed line in $values_path: $line"}
    lassign $fields row where value unit netlist
    if {![finite_number $value]} {fail "not a number in $values_path: $line"}
    lappend figures($row) [list $where $value]
}
close $in

proc shown {value} {
    return [format %.5g $value]
}

puts "| Parameter | Limit | Least | Typical (tt) | Greatest | Unit | Runs | Source |"
puts "|---|---|---|---|---|---|---|---|"
foreach entry $rows {
    if {![regexp {^(\w+)=(.+)$} $entry -> row source]} {fail "expected ROW=SOURCE, got $entry"}
    if {![info exists spec($row,about)]} {fail "no \[\[spec\]\] entry named $row"}
    if {![info exists figures($row)]} {fail "no figure of $row in $values_path"}
    set limit {}
    if {[info exists spec($row,min)]} {lappend limit "at least $spec($row,min)"}
    if {[info exists spec($row,max)]} {lappend limit "at most $spec($row,max)"}
    set unit [expr {[info exists spec($row,unit)] ? $spec($row,unit) : ""}]
    set least {}
    set greatest {}
    set typical "-"
    foreach figure $figures($row) {
        lassign $figure where value
        if {$least eq "" || $value < $least} {set least $value; set least_at $where}
        if {$greatest eq "" || $value > $greatest} {set greatest $value; set greatest_at $where}
        if {$where eq "tt"} {set typical [shown $value]}
    }
    set count [llength $figures($row)]
    puts "| $spec($row,about) | [join $limit {, }] | [shown $least] ($least_at) | $typical | [shown $greatest] ($greatest_at) | $unit | $count | $source |"
}
