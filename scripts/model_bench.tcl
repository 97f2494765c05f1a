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
foreach path [list $header $netlist [file join $root circuits bt_vco.spice] [file join $root benches bt_vco_analog.spice]] {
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
# model is fitted to what that bench reads. The two runs that read the supply
# current, and the disabled one, take the whole circuit with its divide-by-4.
set deck_head [string map [list @HEADER@ $header @NETLIST@ $netlist] {Berg-Tank model bench: codes 0 and 7 over the control range, the other codes at 0.6 V
.include "@HEADER@"
.include "@NETLIST@"
.include "@TOP@"
.param code=0 vc=0.6 icm=0.6 en_on=1 en_start=1

* SUPPLY AND REFERENCE
* vsense carries the VDD pin current alone, IREF is drawn beside it
vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vdd_pin 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* en_start = 0 holds EN low until 1 ns, as the product starts
ven en_drive 0 pwl(0 {vdd*en_on*en_start} 1n {vdd*en_on*en_start} 1.1n {vdd*en_on})
ren en_drive en 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* DEVICE AND ITS LOADS
@DEVICE@
clop lop 0 50f
clon lon 0 50f
campp ampp 0 1p
campn ampn 0 1p

* 1 mV differential start about the operating point
.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

* Newton tolerance as in the band bench
.options reltol=1e-3

.control
set wr_singlescale
}]
set analog_device {xdut vdd_pin vss iref en vctrl b2 b1 b0 lop lon ampp ampn bt_vco_analog}
set whole_device {vtest test_drive 0 0
rtest test_drive test 50
xdut vdd_pin vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
cdiv div 0 20f
cdivg divg 0 5f}
set deck(analog) [string map [list @TOP@ [file join $root benches bt_vco_analog.spice] @DEVICE@ $analog_device] $deck_head]
append deck(analog) {shell rm -f model_runs.txt model_gates.txt model_off.txt model_current.txt
echo "# code vctrl freq_mhz amp_v idd_ma start_ns" > model_runs.txt
echo "# code vctrl gate_offset_mv" > model_gates.txt
}
set deck(whole) [string map [list @TOP@ [file join $root circuits bt_vco.spice] @DEVICE@ $whole_device] $deck_head]

set run_block {
* CODE @CODE@ AT @CONTROL@ V
alterparam code = @CODE@
alterparam vc = @CONTROL@
@SETTLE@
save v(xdut.tp) v(xdut.tn) i(vsense) v(xdut.clamp) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
@START@
let vd = v(xdut.tp)-v(xdut.tn)
let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2
meas tran vd_max max vd from=$t_read_text to=$t_end_text
meas tran vd_min min vd from=$t_read_text to=$t_end_text
meas tran gate_avg avg gate_mean from=$t_read_text to=$t_end_text
meas tran vb_raw_avg avg v(xdut.xbias.vb_raw) from=$t_read_text to=$t_end_text
let gate_offset_mv = 1e3*(gate_avg-vb_raw_avg-$vb_offset_text)
let amp = (vd_max-vd_min)/2
let fmhz = 0
let idd_ma = 0
set start_text = "-"
if amp > @DEAD@
  meas tran t_first when vd=0 rise=1 from=$t_read_text
  meas tran t_last when vd=0 rise=11 from=$t_read_text
  let fmhz = 10/(t_last-t_first)/1e6
  meas tran idd avg i(vsense) from=$t_read_text to=$t_end_text
  let idd_ma = idd*1e3
  @AMPLITUDE@
else
  let amp = 0
end
echo "@CODE@ @CONTROL@ $&fmhz $&amp $&idd_ma $start_text" >> model_runs.txt
echo "@CODE@ @CONTROL@ $&gate_offset_mv" >> model_gates.txt
destroy all
}

# AMPLITUDE WHERE SETTLED
# As in the band bench, where the read's two halves differ by more than 0.15%
# the run goes on in 10 ns steps, up to six, until two reads 10 ns apart agree
# within 0.3%.
set settle_block {let t_half = t_read+2.75n
  set t_half_text = "$&t_half"
  meas tran first_max max vd from=$t_read_text to=$t_half_text
  meas tran first_min min vd from=$t_read_text to=$t_half_text
  meas tran second_max max vd from=$t_half_text to=$t_end_text
  meas tran second_min min vd from=$t_half_text to=$t_end_text
  let amp_first = (first_max-first_min)/2
  let amp_second = (second_max-second_min)/2
  let moving = abs(amp_first-amp_second) gt 0.0015*amp
  let extensions = 0
  let t_stop = t_end
  while moving
    let t_stop = t_stop+10n
    set t_stop_text = "$&t_stop"
    stop when time > $t_stop_text
    resume
    delete all
    let vd = v(xdut.tp)-v(xdut.tn)
    let t_from = t_stop-5.5n
    set t_from_text = "$&t_from"
    meas tran late_max max vd from=$t_from_text to=$t_stop_text
    meas tran late_min min vd from=$t_from_text to=$t_stop_text
    let amp_late = (late_max-late_min)/2
    let extensions = extensions+1
    let moving = (abs(amp_late-amp) gt 0.003*amp_late) and (extensions lt 6)
    let amp = amp_late
  end}

# Start-up from EN, where the fit reads it: the 1 mV start grows to 90% of the
# settled amplitude.
set startup_block {let threshold = 0.9*amp
  set threshold_text = "$&threshold"
  meas tran t_up when vd=$threshold_text rise=1
  meas tran t_down when vd=-$threshold_text fall=1
  if t_down lt t_up
    let start_ns = (t_down-1n)*1e9
  else
    let start_ns = (t_up-1n)*1e9
  end
  set start_text = "$&start_ns"}

# SUPPLY CURRENT
# The buffer, divider and rectifier biases take about 100 ns to settle after EN,
# so the current that the fit takes comes from the whole circuit started from
# its operating point with EN high, where they have settled. Without the kick
# the tank swings by 35 ns at every corner, and the current is read from 50 to
# 60 ns.
set current_block {
* CURRENT AT CODE @CODE@, @CONTROL@ V, EN HIGH
alterparam code = @CODE@
alterparam vc = @CONTROL@
alterparam en_start = 1
reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
destroy all
alterparam icm = $cmv
reset
save v(xdut.tp) v(xdut.tn) i(vsense)
tran 10p 60n 0 10p
let vd = v(xdut.tp)-v(xdut.tn)
meas tran vd_max max vd from=50n to=60n
meas tran vd_min min vd from=50n to=60n
meas tran idd avg i(vsense) from=50n to=60n
let amp = (vd_max-vd_min)/2
echo "@CODE@ @CONTROL@ $&amp $&idd" >> model_current.txt
destroy all
}

# VB's offset from vb_raw comes from the varactors' gate leakage, so it follows
# the control and not the code, and one operating point a control serves its runs.
set offset_block {
* VB OVER VB_RAW AT @CONTROL@ V, EN HIGH
alterparam code = 0
alterparam vc = @CONTROL@
alterparam en_start = 1
reset
save v(xdut.vb) v(xdut.xbias.vb_raw)
op
let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
set vb_offset_text = "$&vb_offset"
destroy all
}

foreach control [lsort -real -unique [lmap run [concat $fit_runs $check_runs] {lindex $run 1}]] {
    append deck(analog) [string map [list @CONTROL@ $control] $offset_block]
    foreach run [concat $fit_runs $check_runs] {
        lassign $run code run_control
        if {$run_control != $control} {
            continue
        }
        set amplitude $settle_block
        if {$code in {0 7} && $control == 0.6} {
            append amplitude \n $startup_block
            append deck(whole) [string map [list @CODE@ $code @CONTROL@ $control] $current_block]
        }
        append deck(analog) [string map [list @AMPLITUDE@ $amplitude] \
            [string map [list @CODE@ $code @CONTROL@ $control @DEAD@ $dead_amplitude] $run_block]]
    }
}
append deck(analog) {.endc
.end
}

# EN low: the current of the disabled block, from a short transient
append deck(whole) {
* DISABLED
alterparam en_on = 0
alterparam code = 0
alterparam vc = 0.6
@OFF_SETTLE@
save i(vsense)
tran 10p 5n 0 10p
meas tran idd_off avg i(vsense) from=2n to=5n
echo "off $&idd_off" > model_off.txt
destroy all
.endc
.end
}
# Every run starts 1 mV off the common mode of its own operating point with EN low.
set settle {alterparam en_start = 0
reset
save v(xdut.tp) v(xdut.tn) v(vdd)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
let half = v(vdd)/2
set cmv = "$&cm"
set half_text = "$&half"
destroy all
alterparam icm = $cmv
reset}
set off_settle {reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset}

# The run pauses once the one-shot has fired, again when it ends, and stops
# 9.5 ns later, or later where the amplitude still moves. The read takes 10
# periods from 4 ns after the bypass opens, as in the band bench.
set start {stop when time > 5n
tran 10p 200n 0 10p
delete all
let clamp_on = v(xdut.clamp)[length(time)-1]
if clamp_on < $half_text
  echo "Error: the one-shot did not fire"
  quit 1
end
stop when v(xdut.clamp) < $half_text
resume
delete all
let t_release = time[length(time)-1]
if t_release > 70n
  echo "Error: the one-shot did not end by 70 ns"
  quit 1
end
let t_read = t_release+4n
let t_end = t_read+5.5n
set t_read_text = "$&t_read"
set t_end_text = "$&t_end"
stop when time > $t_end_text
resume
delete all}
foreach name {analog whole} {
    write_file [file join $folder model_$name.sp] [string map [list @SETTLE@ $settle @OFF_SETTLE@ $off_settle @START@ $start] $deck($name)]
}

# TRANSISTOR RUNS
# The analog top's deck runs first and clears the run files.
foreach name {analog whole} {
    cd $folder
    set log [file join $folder model_$name.log]
    if {[catch {exec stdbuf -oL ngspice -b model_$name.sp > $log 2>@1} message]} {
        fail "ngspice failed: [string range $message 0 300]; see $log"
    }
    cd $root
    set log_text [read_text $log]
    foreach line [split $log_text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|failed!|no such (command|vector)|unable to open|undefined parameter|^warning(?: from checkvalid|: (?:upper|lower) limit| : ic on non-existent)} $line]} {
            fail "ngspice: [string trim $line]; see $log"
        }
    }
}

# TRANSISTOR TABLE
set amplitudes {}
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
    lappend amplitudes $amplitude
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

# GATES AT THE READ
set gates_path [file join $folder model_gates.txt]
set lines [split [string trim [read_text $gates_path]] \n]
if {[lindex $lines 0] ne "# code vctrl gate_offset_mv"} {
    fail "$gates_path: unexpected header \"[lindex $lines 0]\""
}
set gate_offsets {}
foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3 || ![finite_number [lindex $fields 2]]} {
        fail "$gates_path: cannot parse \"$line\""
    }
    lappend gate_offsets [lindex $fields 2]
}
if {[llength $gate_offsets] != [llength [concat $fit_runs $check_runs]]} {
    fail "$gates_path holds [llength $gate_offsets] runs"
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

# CURRENT OF THE FIT RUNS
# The fit takes the whole circuit's current at codes 0 and 7 at 0.6 V in place
# of the analog top's current over the read.
set current_lines [split [string trim [read_text [file join $folder model_current.txt]]] \n]
if {[llength $current_lines] != 2} {
    fail "model_current.txt holds [llength $current_lines] runs, 2 are needed"
}
foreach line $current_lines {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 4 || [lsearch -not [lmap field $fields {finite_number $field}] 1] >= 0} {
        fail "model_current.txt: cannot parse \"$line\""
    }
    lassign $fields code control amplitude current
    if {$amplitude <= $dead_amplitude} {
        fail "the tank does not swing at the current read, code $code (amplitude $amplitude V)"
    }
    set whole_current([list $code [format %.1f $control]]) [expr {1e3 * $current}]
}
set fit_lines {}
foreach line [split [string trim [read_text $runs_path]] \n] {
    if {[string index $line 0] eq "#"} {
        lappend fit_lines $line
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set key [list [lindex $fields 0] [format %.1f [lindex $fields 1]]]
    if {[info exists whole_current($key)]} {
        lset fields 4 $whole_current($key)
        set line [join $fields]
        unset whole_current($key)
    }
    lappend fit_lines $line
}
if {[array size whole_current] != 0} {
    fail "no transistor run for the current of [array names whole_current]"
}
set fit_runs_path [file join $folder model_fit_runs.txt]
write_file $fit_runs_path "[join $fit_lines \n]\n"

# FIT
if {[catch {exec git -C $root rev-parse --short HEAD 2>/dev/null} commit]} {
    set commit "outside a git checkout"
} elseif {![catch {exec git -C $root status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
    append commit " with local changes"
}
set params [file join $folder bt_vco.params]
set fit_command [list [info nameofexecutable] [file join $root scripts model_fit.tcl] $fit_runs_path $params \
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

# {code control} -> {frequency amplitude current} of the model on one parameter file
proc model_points {binary params compared} {
    if {[catch {exec vvp -n $binary +bt_vco_params=$params 2>@1} model_output]} {
        fail "vvp failed on $params: $model_output"
    }
    set point_count ""
    set points [dict create]
    foreach line [split [string trim $model_output] \n] {
        if {[regexp {^point (\d) (\S+) (\S+) (\S+) (\S+)$} $line -> code control period amplitude current]} {
            if {![finite_number $period] || $period <= 0 || ![finite_number $amplitude] || ![finite_number $current]} {
                fail "model point \"$line\" on $params"
            }
            set key [list $code [format %.1f $control]]
            if {[dict exists $points $key]} {
                fail "the model bench gave code $code at $control V twice on $params"
            }
            dict set points $key [list [expr {16e3 / $period}] $amplitude $current]
        } elseif {[regexp {^points (\d+)$} $line -> point_count]} {
        } elseif {![regexp {: \$finish called at \d+ \(1fs\)$} $line]} {
            fail "cannot parse the model's line \"$line\""
        }
    }
    if {$point_count ne [llength $compared] || [dict size $points] != [llength $compared]} {
        fail "the model bench gave [dict size $points] points on $params, [llength $compared] are needed"
    }
    return $points
}

set fitted [model_points $binary $params $compared]
foreach key [dict keys $fitted] {
    set model($key) [lindex [dict get $fitted $key] 0]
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

# COMMITTED PARAMETERS
# The counter bench runs the model on model/bt_vco_tt.params, so at tt the
# committed file is held to this fit on the same points.
set drift {}
if {$corner eq "tt"} {
    set committed [model_points $binary [file join $root model bt_vco_tt.params] $compared]
    foreach {index name} {0 freq 1 amp 2 current} {
        set largest 0.0
        foreach key [dict keys $fitted] {
            set fresh [lindex [dict get $fitted $key] $index]
            set held [lindex [dict get $committed $key] $index]
            set largest [expr {max($largest, abs(100.0 * ($held - $fresh) / $fresh))}]
        }
        lappend drift params_${name}_drift_pct $largest
    }
}

# FIGURES
puts [format "freq_error_pct = %.6g" $worst(0.6)]
puts [format "freq_error_04_pct = %.6g" $worst(0.4)]
puts [format "fit_error_max_pct = %.6g" $fit(fit_error_max_pct)]
puts [format "start_code0_ns = %.6g" $start_time(0)]
puts [format "start_code7_ns = %.6g" $start_time(7)]
puts [format "amp_min_v = %.6g" [tcl::mathfunc::min {*}$amplitudes]]
puts [format "amp_max_v = %.6g" [tcl::mathfunc::max {*}$amplitudes]]
puts [format "gate_offset_min_mv = %.6g" [tcl::mathfunc::min {*}$gate_offsets]]
puts [format "gate_offset_max_mv = %.6g" [tcl::mathfunc::max {*}$gate_offsets]]
foreach {name value} $drift {
    puts [format "%s = %.6g" $name $value]
}
foreach {name value} $records {
    puts [format "%s = %.8g" $name $value]
}
