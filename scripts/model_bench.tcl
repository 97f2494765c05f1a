# RUNS
# Codes 0 and 7 at five controls feed the fit. The rest are predicted.
set fit_runs {}
foreach code {0 7} {
    foreach control {0.2 0.4 0.6 0.8 1.0} {
        lappend fit_runs [list $code $control]
    }
}
set check_runs {{1 0.6} {2 0.6} {3 0.6} {4 0.6} {5 0.6} {6 0.6} {3 0.4}}
set compared {{0 0.6} {1 0.6} {2 0.6} {3 0.6} {4 0.6} {5 0.6} {6 0.6} {7 0.6} {0 0.4} {3 0.4} {7 0.4}}
set dead_amplitude 0.02

set script_name model_bench
source [file join [file dirname [file normalize [info script]]] measure_common.tcl]

# ENVIRONMENT
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set: run this through signoff"
    }
}
set root [pwd]
set folder [file normalize $env(SIGNOFF_DIR)]
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set corner $env(SIGNOFF_CORNER)
foreach path [list $header $netlist [file join $root circuits bt_vco.spice]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECK
# The circuit, loads and measurements are those of the band bench, so the
# model is fitted to what that bench reads.
set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @VCO@ [file join $root circuits bt_vco.spice]] {Berg-Tank model bench: codes 0 and 7 over the control range, the other codes at 0.6 V
.include "@HEADER@"
.include "@NETLIST@"
.include "@VCO@"
.param code=0 vc=0.6 icm=0.6 en_on=1 en_start=1

* SUPPLY AND REFERENCE
* vsense carries the VDD pin current alone, IREF is drawn beside it
vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vdd_pin 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* en_start = 0 holds EN low until 1 ns, as in the startup bench
ven en_drive 0 pwl(0 {vdd*en_on*en_start} 1n {vdd*en_on*en_start} 1.1n {vdd*en_on})
ren en_drive en 50
vtest test_drive 0 0
rtest test_drive test 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* DEVICE AND ITS LOADS
xdut vdd_pin vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

* 1 mV differential start about the operating point
.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.control
set wr_singlescale
shell rm -f model_runs.txt model_off.txt
echo "# code vctrl freq_mhz amp_v idd_ma start_ns" > model_runs.txt
}]

set run_block {
* CODE @CODE@ AT @CONTROL@ V
alterparam code = @CODE@
alterparam vc = @CONTROL@
@SETTLE@
save v(xdut.tp) v(xdut.tn) i(vsense)
tran 5p 40n 0 5p
let vd = v(xdut.tp)-v(xdut.tn)
meas tran vd_max max vd from=28n to=40n
meas tran vd_min min vd from=28n to=40n
let amp = (vd_max-vd_min)/2
let fmhz = 0
let idd_ma = 0
let start_ns = 0
if amp > @DEAD@
  meas tran t_first when vd=0 rise=1 from=28n
  meas tran t_last when vd=0 rise=21 from=28n
  let fmhz = 20/(t_last-t_first)/1e6
  meas tran idd avg i(vsense) from=28n to=40n
  let idd_ma = idd*1e3
  let threshold = 0.9*amp
  set threshold_text = "$&threshold"
else
  let amp = 0
  set threshold_text = "0"
end
set row_text = "@CODE@ @CONTROL@ $&fmhz $&amp $&idd_ma"
destroy all
@START@
echo "$row_text $start_text" >> model_runs.txt
}

# Start-up from EN, only where the fit reads it: EN rises at 1 ns from an
# operating point with EN low, and the 1 mV start grows to 90% of the settled
# amplitude of the run above.
set start_block {
alterparam en_start = 0
@SETTLE@
save v(xdut.tp) v(xdut.tn)
tran 5p 70n 0 5p
let vd = v(xdut.tp)-v(xdut.tn)
meas tran t_up when vd=$threshold_text rise=1
meas tran t_down when vd=-$threshold_text fall=1
if t_down lt t_up
  let start_ns = (t_down-1n)*1e9
else
  let start_ns = (t_up-1n)*1e9
end
set start_text = "$&start_ns"
destroy all
alterparam en_start = 1
}

foreach run [concat $fit_runs $check_runs] {
    lassign $run code control
    if {$code in {0 7} && $control == 0.6} {
        set start $start_block
    } else {
        set start {set start_text = "-"}
    }
    append deck [string map [list @START@ $start] \
        [string map [list @CODE@ $code @CONTROL@ $control @DEAD@ $dead_amplitude] $run_block]]
}

# EN low: the current of the disabled block, from a short transient
append deck {
* DISABLED
alterparam en_on = 0
alterparam code = 0
alterparam vc = 0.6
@SETTLE@
save i(vsense)
tran 10p 5n 0 10p
meas tran idd_off avg i(vsense) from=2n to=5n
echo "off $&idd_off" > model_off.txt
destroy all
.endc
.end
}
# Every run starts 1 mV off the common mode of its own operating point.
set settle {reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset}
write_file [file join $folder model_bench.sp] [string map [list @SETTLE@ $settle] $deck]

# TRANSISTOR RUNS
cd $folder
set log [file join $folder model_bench.log]
if {[catch {exec stdbuf -oL ngspice -b model_bench.sp > $log 2>@1} message]} {
    fail "ngspice failed: [string range $message 0 300]; see $log"
}
cd $root
set log_text [read_text $log]
foreach line [split $log_text \n] {
    if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|failed!|no such (command|vector)|unable to open|undefined parameter|^warning(?: from checkvalid|: (?:upper|lower) limit| : ic on non-existent)} $line]} {
        fail "ngspice: [string trim $line]; see $log"
    }
}

# TRANSISTOR TABLE
set runs_path [file join $folder model_runs.txt]
set lines [split [string trim [read_text $runs_path]] \n]
if {[lindex $lines 0] ne "# code vctrl freq_mhz amp_v idd_ma start_ns"} {
    fail "$runs_path: unexpected header \"[lindex $lines 0]\""
}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 6} {
        fail "$runs_path: cannot parse \"$line\""
    }
    foreach field [lrange $fields 0 4] {
        if {![finite_number $field]} {
            fail "$runs_path: \"$field\" is not a finite number in \"$line\""
        }
    }
    lassign $fields code control frequency amplitude current start
    set enable_run [expr {$code in {0 7} && $control == 0.6}]
    if {$enable_run ? ![finite_number $start] || $start <= 0 : $start ne "-"} {
        fail "$runs_path: start-up \"$start\" in \"$line\""
    }
    set key [list $code [format %.1f $control]]
    if {[info exists transistor($key)]} {
        fail "$runs_path: code $code at $control V appears twice"
    }
    if {$frequency <= 0 || $amplitude <= 0} {
        fail "the tank did not oscillate at code $code, vctrl $control V (amplitude $amplitude V)"
    }
    set transistor($key) $frequency
    if {$enable_run} {
        set start_time($code) $start
    }
}
foreach run [concat $fit_runs $check_runs] {
    lassign $run code control
    if {![info exists transistor([list $code [format %.1f $control]])]} {
        fail "$runs_path has no run of code $code at $control V"
    }
}
if {[array size transistor] != [llength [concat $fit_runs $check_runs]]} {
    fail "$runs_path holds [array size transistor] runs"
}

set off_text [string trim [read_text [file join $folder model_off.txt]]]
if {![regexp {^off (\S+)$} $off_text -> off_current] || ![finite_number $off_current]} {
    fail "cannot parse the disabled current \"$off_text\""
}
# A disabled block may read a few pA below zero from solver noise alone.
if {$off_current < -1e-9} {
    fail "the disabled block returns [expr {-$off_current}] A into VDD"
}
set off_current [expr {max(0.0, $off_current)}]

# FIT
if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} commit]} {
    set commit "outside a git checkout"
} elseif {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
    append commit " with local changes"
}
set params [file join $folder bt_vco.params]
set fit_command [list [info nameofexecutable] [file join $root scripts model_fit.tcl] $runs_path $params \
    -off-current $off_current -run "model bench, corner $corner, commit $commit"]
if {[catch {exec {*}$fit_command 2>@1} fit_output]} {
    fail "fit failed: $fit_output"
}
foreach line [split [string trim $fit_output] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![finite_number $value]} {
        fail "cannot parse the fit's line \"$line\""
    }
    set fit($name) $value
}
if {![info exists fit(fit_error_max_pct)]} {
    fail "the fit printed no fit_error_max_pct"
}

# MODEL IN ICARUS
set binary [file join $folder model_tb.vvp]
if {[catch {exec iverilog -g2012 -o $binary [file join $root benches model_tb.sv] [file join $root model bt_vco.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $binary +bt_vco_params=$params 2>@1} model_output]} {
    fail "vvp failed: $model_output"
}
set point_count ""
foreach line [split [string trim $model_output] \n] {
    if {[regexp {^point (\d) (\S+) (\S+) (\S+) (\S+)$} $line -> code control period amplitude current]} {
        if {![finite_number $period] || $period <= 0} {
            fail "model period \"$period\" at code $code, $control V"
        }
        set key [list $code [format %.1f $control]]
        if {[info exists model($key)]} {
            fail "the model bench gave code $code at $control V twice"
        }
        set model($key) [expr {16e3 / $period}]
    } elseif {[regexp {^points (\d+)$} $line -> point_count]} {
    } elseif {![regexp {: \$finish called at \d+ \(1fs\)$} $line]} {
        fail "cannot parse the model's line \"$line\""
    }
}
if {$point_count ne [llength $compared] || [array size model] != [llength $compared]} {
    fail "the model bench gave [array size model] points, [llength $compared] are needed"
}

# AGREEMENT
set worst(0.6) 0.0
set worst(0.4) 0.0
set records {}
foreach point $compared {
    lassign $point code control
    set key [list $code [format %.1f $control]]
    if {![info exists model($key)]} {
        fail "the model bench gave no point for code $code at $control V"
    }
    set error [expr {100.0 * ($model($key) - $transistor($key)) / $transistor($key)}]
    set worst($control) [expr {max($worst($control), abs($error))}]
    set tag "code${code}_v[string map {. {}} [format %.1f $control]]"
    lappend records f_transistor_${tag}_mhz $transistor($key) f_model_${tag}_mhz $model($key) error_${tag}_pct $error
}

# FIGURES
puts [format "freq_error_pct = %.6g" $worst(0.6)]
puts [format "freq_error_04_pct = %.6g" $worst(0.4)]
puts [format "fit_error_max_pct = %.6g" $fit(fit_error_max_pct)]
puts [format "start_code0_ns = %.6g" $start_time(0)]
puts [format "start_code7_ns = %.6g" $start_time(7)]
foreach {name value} $records {
    puts [format "%s = %.8g" $name $value]
}
