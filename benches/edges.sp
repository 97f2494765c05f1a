Berg-Tank band edges: code 0 at control 0.2 V and code 7 at 1.0 V, with their amplitudes
.include benches/bt_vco_analog.spice
.param code=0 vc=0.2 icm=0.6 en_hold=0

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

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

* Newton tolerance
* reltol 1e-3 against the configuration's 1e-4 takes about a tenth off the run
* and moves the frequency by under 0.1%, less than the 10 ps step does.
.options reltol=1e-3

.control
set edges = ( )
set amplitudes = ( )
set gate_offsets = ( )
foreach code 0 7
  set control = 0.2
  if $code = 7
    set control = 1.0
  end
  alterparam code = $code
  alterparam vc = $control

  * VB OVER VB_RAW, EN HIGH
  alterparam en_hold = 1
  reset
  save v(xdut.vb) v(xdut.xbias.vb_raw)
  op
  let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
  set vb_offset_text = "$&vb_offset"
  destroy all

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
  * as in the band bench, 10 periods from 4 ns after the one-shot ends
  save v(xdut.tp) v(xdut.tn) v(xdut.clamp) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
  stop when time > 5n
  tran 10p 80n 0 10p
  delete all
  let clamp_on = v(xdut.clamp)[length(time)-1]
  if clamp_on < $half_text
    echo "Error: the one-shot did not fire at code $code"
    quit 1
  end
  stop when v(xdut.clamp) < $half_text
  resume
  delete all
  let t_release = time[length(time)-1]
  if t_release > 70n
    echo "Error: the one-shot did not end by 70 ns at code $code"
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
  let gate_offset = 1e3*(gate_avg-vb_raw_avg-$vb_offset_text)
  let amp = (vd_max-vd_min)/2
  meas tran t_first when vd=0 rise=1 from=$t_read_text
  meas tran t_last when vd=0 rise=11 from=$t_read_text
  let freq = 10/(t_last-t_first)/1e6
  echo "code $code at $control V: $&freq MHz, $&amp V peak, gates $&gate_offset mV over VB's DC level"
  set edges = ( $edges "$&freq" )
  set amplitudes = ( $amplitudes "$&amp" )
  set gate_offsets = ( $gate_offsets "$&gate_offset" )
  destroy all
end
let f_high_mhz = $edges[1]
let f_low_mhz = $edges[2]
let amp_code0_v = $amplitudes[1]
let amp_code7_v = $amplitudes[2]
let gate_offset_code0_mv = $gate_offsets[1]
let gate_offset_code7_mv = $gate_offsets[2]
print f_high_mhz f_low_mhz amp_code0_v amp_code7_v gate_offset_code0_mv gate_offset_code7_mv
.endc
.end
