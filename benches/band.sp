Berg-Tank band: every code at control 0.2 and 1.0 V, started as the product is
.include benches/bt_vco_analog.spice
.param code=0 vc=0.6 icm=0.6 en_hold=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns from an operating point with EN low, or is high throughout with en_hold = 1
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd})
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
xdut vdd vss iref en vctrl b2 b1 b0 lop lon ampp ampn bt_vco_analog
clop lop 0 50f
clon lon 0 50f
campp ampp 0 1p
campn ampn 0 1p

* 1 mV differential start about the operating point
.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

* Newton tolerance
* reltol 1e-3 against the configuration's 1e-4 takes about a tenth off the run
* and moves the frequency by under 0.1%, less than the 10 ps step does.
.options reltol=1e-3

.control
set wr_singlescale
shell rm -f band.txt
echo "# code vctrl freq_mhz amp_v gate_offset_mv" > band.txt
foreach v 0.2 1.0
  alterparam vc = $v

  * VB OVER VB_RAW, EN HIGH
  * The offset comes from the varactors' gate leakage, so it follows the control
  * and not the code (0.2 uV apart between codes 0 and 7 at ff_hot, 1.0 V).
  alterparam code = 0
  alterparam en_hold = 1
  reset
  save v(xdut.vb) v(xdut.xbias.vb_raw)
  op
  let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
  set vb_offset_text = "$&vb_offset"
  destroy all

  foreach c 0 1 2 3 4 5 6 7
    alterparam code = $c

    * OPERATING POINT, EN LOW
    alterparam en_hold = 0
    reset
    save v(xdut.tp) v(xdut.tn) v(vdd)
    op
    let cm = (v(xdut.tp)+v(xdut.tn))/2
    let half = v(vdd)/2
    set cmv = "$&cm"
    set half_text = "$&half"
    destroy all
    alterparam icm = $cmv
    reset

    * START AND READ
    * The run pauses once the one-shot has fired, again when it ends, and stops
    * 9.5 ns later. The read takes 10 periods from 4 ns after the bypass opens,
    * when the frequency is within 0.04% of its value 50 ns later at every
    * corner. The amplitude of the slow corners can still ring there by up to 1%.
    save v(xdut.tp) v(xdut.tn) v(xdut.clamp) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
    * The end time leaves room for six amplitude steps after a release at 70 ns.
    stop when time > 5n
    tran 10p 140n 0 10p
    delete all
    let clamp_on = v(xdut.clamp)[length(time)-1]
    if clamp_on < $half_text
      echo "Error: the one-shot did not fire at code $c, vctrl $v"
      quit 1
    end
    stop when v(xdut.clamp) < $half_text
    resume
    delete all
    let t_release = time[length(time)-1]
    if t_release > 70n
      echo "Error: the one-shot did not end by 70 ns at code $c, vctrl $v"
      quit 1
    end
    let t_read = t_release+4n
    let t_end = t_read+5.5n
    set t_read_text = "$&t_read"
    set t_end_text = "$&t_end"
    stop when time > $t_end_text
    resume
    delete all

    let vd = v(xdut.tp)-v(xdut.tn)
    let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2
    meas tran vd_max max vd from=$t_read_text to=$t_end_text
    meas tran vd_min min vd from=$t_read_text to=$t_end_text
    meas tran gate_avg avg gate_mean from=$t_read_text to=$t_end_text
    meas tran vb_raw_avg avg v(xdut.xbias.vb_raw) from=$t_read_text to=$t_end_text
    let gate_offset_mv = 1e3*(gate_avg-vb_raw_avg-$vb_offset_text)
    let amp = (vd_max-vd_min)/2

    * AMPLITUDE WHERE SETTLED
    * At the slow corners the amplitude can still fall after the release. Where the
    * read's two halves differ by more than 0.15%, the run goes on in 10 ns steps,
    * up to six, until two reads 10 ns apart agree within 0.3%.
    let t_half = t_read+2.75n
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
    end
    let fmhz = 0
    if amp > 0.02
      meas tran t_first when vd=0 rise=1 from=$t_read_text
      meas tran t_last when vd=0 rise=11 from=$t_read_text
      let fmhz = 10/(t_last-t_first)/1e6
    else
      let amp = 0
    end
    echo "$c $v $&fmhz $&amp $&gate_offset_mv" >> band.txt
    destroy all
  end
end
.endc
.end
