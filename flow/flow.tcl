set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/flow
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    puts "flow: $args"
    if {[catch {exec {*}$args >& $log} result]} {
        catch {puts [exec tail -30 $log]}
        fail "[lindex $args 0] failed, see $log"
    }
}

proc read_text {path} {
    if {![file exists $path]} {fail "missing $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# read the one number after a label in a log, or fail
proc figure {text label path} {
    if {![regexp -line "^$label (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $label in $path"
    }
    return $value
}

set start [clock seconds]

# INPUTS
file delete -force $work
file mkdir $work
file copy $root/flow/config.mk $root/flow/bt_counter.sdc $root/rtl/bt_counter.sv $work

# The platform's tracks miss the cells' 0.48 x 0.42 um grid, so they are laid on
# it here, and the global router derates each layer by 0.3.
set tracks ""
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_text $work/make_tracks.tcl $tracks
write_text $work/fastroute.tcl [join {
    {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3}
    {set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)}
} \n]\n

# CORES
set cores [exec nproc]
if {[info exists env(NUM_CORES)] && [string is integer -strict $env(NUM_CORES)]} {
    set cores [expr {min($cores, $env(NUM_CORES))}]
}
set cores [expr {min($cores, 4)}]

# FLOW
cd $work
run $work/flow.log make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$work/config.mk NUM_CORES=$cores
set results $work/results/ihp-sg13g2/bt_counter/base
foreach name {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    if {![file exists $results/$name]} {fail "the flow left no $name"}
}

# SIGNOFF TIMING
# One corner a session, so that no latency of one corner mixes into the other.
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set clocks {REFCLK DIVG}

# A clock on a port that does not exist becomes a virtual clock and times
# nothing, yet the worst slack still comes out as a number. Each session
# therefore prints, for each clock, whether it exists, its source pins and the
# setup and hold endpoints it captures, and the corner is refused unless all of
# them are there.
set binding "set names [list $clocks]\n"
append binding {
    set captures {max {} min {}}
    foreach delay {max min} {
        foreach end [find_timing_paths -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
            if {![catch {get_name [get_property $end endpoint_clock]} name]} {
                dict lappend captures $delay $name
            }
        }
    }
    foreach name $names {
        set found [get_clocks -quiet $name]
        set sources {}
        if {[llength $found] == 1} {
            set sources [lmap pin [get_property [lindex $found 0] sources] {get_full_name $pin}]
        }
        set counts {}
        foreach delay {max min} {
            lappend counts [llength [lsearch -all -exact [dict get $captures $delay] $name]]
        }
        puts "clock $name [llength $found] [llength $sources] [join $counts] [join $sources ,]"
    }
}

set setup {}
set hold {}
dict for {corner library} $libraries {
    write_text $work/sta_$corner.tcl [subst -nocommands {
        read_db $results/6_final.odb
        read_liberty $library
        read_sdc $results/6_final.sdc
        read_spef $results/6_final.spef
        set_propagated_clock [all_clocks]
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        $binding
        report_checks -path_delay max -format full_clock_expanded -digits 3
        report_checks -path_delay min -format full_clock_expanded -digits 3
        puts "setup [format %.4f [worst_slack -max]]"
        puts "hold [format %.4f [worst_slack -min]]"
        puts "antennas [check_antennas]"
    }]
    run $work/sta_$corner.log openroad -no_init -exit $work/sta_$corner.tcl
    set text [read_text $work/sta_$corner.log]

    # refuse unbound clocks
    set problems {}
    foreach name $clocks {
        if {![regexp -line "^clock $name (\\d+) (\\d+) (\\d+) (\\d+) ?(.*)\$" $text -> found sources setup_ends hold_ends pins]} {
            fail "no binding line for clock $name in $work/sta_$corner.log"
        }
        if {$found != 1} {
            lappend problems "no clock $name"
            continue
        }
        set before [llength $problems]
        if {$sources == 0} {lappend problems "clock $name is bound to no port or pin"}
        if {$setup_ends == 0} {lappend problems "no setup endpoint is clocked by $name"}
        if {$hold_ends == 0} {lappend problems "no hold endpoint is clocked by $name"}
        if {[llength $problems] == $before} {
            puts "flow: $corner clock $name on $pins, $setup_ends setup and $hold_ends hold endpoints"
        }
    }
    if {[llength $problems] > 0} {
        fail "$corner corner: [join $problems {, }], so no slack is reported (see $work/sta_$corner.log)"
    }

    lappend setup [figure $text setup $work/sta_$corner.log]
    lappend hold [figure $text hold $work/sta_$corner.log]
    set antennas [figure $text antennas $work/sta_$corner.log]
    puts "flow: $corner setup [lindex $setup end] ns, hold [lindex $hold end] ns"
}

# ROUTING DRC
set route_log $work/logs/ihp-sg13g2/bt_counter/base/5_2_route.log
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read_text $route_log]]
if {[llength $counts] == 0} {fail "no violation count in $route_log"}
set routing [lindex $counts end]

# KLAYOUT DRC
# The deck exits non-zero on any violation, so the run is judged by its log and
# result database. Density is left out: its rules are global and are met on the
# assembled die with its fill, not on a 140 um block.
set drc $work/drc
file mkdir $drc
catch {exec $env(PYTHON_EXE) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
    --path=$results/6_final.gds --topcell=bt_counter --run_dir=$drc --mp=$cores --no_density \
    >& $work/drc.log}
if {![regexp {Total DRC Run time} [read_text $work/drc.log]]} {fail "KLayout DRC did not finish, see $work/drc.log"}
set layout [regexp -all {<item>} [read_text $drc/6_final_bt_counter_full.lyrdb]]

# RESULTS
set violations [expr {$routing + $antennas + $layout}]
puts "flow: routing $routing, antenna $antennas, KLayout $layout violations"
puts "flow: [expr {[clock seconds] - $start}] s"
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"
puts "violations = $violations"
