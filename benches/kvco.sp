Berg-Tank Kvco at DC and its fast part: VCTRL stepped by 0.1 V around 0.6 V
.include benches/bt_vco_analog.spice
.param code=4 vc=0.55 icm=0.6 step=0 en_hold=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns from an operating point with EN low, or is high throughout
* with en_hold = 1. step = 1 raises VCTRL by 0.1 V at 60 ns with a 200 ps edge,
* after the one-shot has ended and its read is taken at every corner.
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd})
ren en_drive en 50
vctl ctl 0 pwl(0 {vc} 60n {vc} 60.2n {vc+0.1*step})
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
set wr_singlescale

* SETTLED RUNS AND THE STEP
* Every run starts from an operating point with EN low. The settled runs read
* 10 periods from 4 ns after the one-shot ends, the step run 30 ns after the
* step, and each prints the gates' mean over VB's DC level at its read.
let freqs = vector(3)
let gates = vector(3)
let index = 0
foreach run settled_low settled_high step
  alterparam vc = 0.55
  alterparam step = 0
  if index = 1
    alterparam vc = 0.65
  end
  if index = 2
    alterparam step = 1
  end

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

  save v(xdut.tp) v(xdut.tn) v(xdut.clamp) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
  if index = 2
    tran 10p 95.5n 0 10p
    set t_read_text = "90n"
    set t_end_text = "95.5n"
  else
    stop when time > 5n
    tran 10p 80n 0 10p
    delete all
    stop when v(xdut.clamp) < $half_text
    resume
    delete all
    let t_release = time[length(time)-1]
    if t_release > 45n
      echo "Error: the one-shot did not end by 45 ns"
      quit 1
    end
    let t_read = t_release+4n
    let t_end = t_read+5.5n
    set t_read_text = "$&t_read"
    set t_end_text = "$&t_end"
    stop when time > $t_end_text
    resume
    delete all
  end
  let vd = v(xdut.tp)-v(xdut.tn)
  let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2
  meas tran gate_avg avg gate_mean from=$t_read_text to=$t_end_text
  meas tran vb_raw_avg avg v(xdut.xbias.vb_raw) from=$t_read_text to=$t_end_text
  meas tran t_first when vd=0 rise=1 from=$t_read_text
  meas tran t_last when vd=0 rise=11 from=$t_read_text
  let freqs[index] = 10/(t_last-t_first)
  let gates[index] = 1e3*(gate_avg-vb_raw_avg-$vb_offset_text)
  let index = index + 1
  destroy all
end

let f_low_mhz = freqs[0]/1e6
let f_high_mhz = freqs[1]/1e6
let f_step_mhz = freqs[2]/1e6
let kvco_dc_mhz_per_v = (freqs[1]-freqs[0])/0.1/1e6
let kvco_fast_mhz_per_v = (freqs[2]-freqs[0])/0.1/1e6
let kvco_fast_share = kvco_fast_mhz_per_v/kvco_dc_mhz_per_v
let gate_offset_low_mv = gates[0]
let gate_offset_high_mv = gates[1]
let gate_offset_step_mv = gates[2]
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_step_mhz = $&f_step_mhz"
echo "kvco_dc_mhz_per_v = $&kvco_dc_mhz_per_v"
echo "kvco_fast_mhz_per_v = $&kvco_fast_mhz_per_v"
echo "kvco_fast_share = $&kvco_fast_share"
echo "gate_offset_low_mv = $&gate_offset_low_mv"
echo "gate_offset_high_mv = $&gate_offset_high_mv"
echo "gate_offset_step_mv = $&gate_offset_step_mv"
.endc
.end
