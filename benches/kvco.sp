Berg-Tank Kvco at DC and its fast part: VCTRL stepped by 0.1 V around 0.6 V
.include circuits/bt_vco.spice
.param code=4 vc=0.55 icm=0.6 step=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* step = 1 raises VCTRL by 0.1 V at 40 ns with a 200 ps edge.
ven en_drive 0 {vdd}
ren en_drive en 50
vtest test_drive 0 0
rtest test_drive test 50
vctl ctl 0 pwl(0 {vc} 40n {vc} 40.2n {vc+0.1*step})
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* DEVICE AND ITS LOADS
xdut vdd vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.control
set wr_singlescale

* SETTLED RUNS AND THE STEP
* Each settled run starts at its own operating point; the step run starts
* settled at 0.55 V and reads the frequency 30 to 40 ns after the step.
let freqs = vector(3)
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
  reset
  save v(xdut.tp) v(xdut.tn)
  op
  let cm = (v(xdut.tp)+v(xdut.tn))/2
  set cmv = "$&cm"
  alterparam icm = $cmv
  reset
  save v(xdut.tp) v(xdut.tn)
  if index = 2
    tran 5p 80n 0 5p
    let vd = v(xdut.tp)-v(xdut.tn)
    meas tran t_first when vd=0 rise=1 from=70n
    meas tran t_last when vd=0 rise=21 from=70n
  else
    tran 5p 40n 0 5p
    let vd = v(xdut.tp)-v(xdut.tn)
    meas tran t_first when vd=0 rise=1 from=28n
    meas tran t_last when vd=0 rise=21 from=28n
  end
  let freqs[index] = 20/(t_last-t_first)
  let index = index + 1
  destroy all
end

let f_low_mhz = freqs[0]/1e6
let f_high_mhz = freqs[1]/1e6
let f_step_mhz = freqs[2]/1e6
let kvco_dc_mhz_per_v = (freqs[1]-freqs[0])/0.1/1e6
let kvco_fast_mhz_per_v = (freqs[2]-freqs[0])/0.1/1e6
let kvco_fast_share = kvco_fast_mhz_per_v/kvco_dc_mhz_per_v
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "f_step_mhz = $&f_step_mhz"
echo "kvco_dc_mhz_per_v = $&kvco_dc_mhz_per_v"
echo "kvco_fast_mhz_per_v = $&kvco_fast_mhz_per_v"
echo "kvco_fast_share = $&kvco_fast_share"
.endc
.end
