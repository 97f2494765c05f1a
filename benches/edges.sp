Berg-Tank band edges: code 0 at control 0.2 V and code 7 at 1.0 V, with their amplitudes
.include circuits/bt_vco.spice
.param code=0 vc=0.2 icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 {vdd}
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
xdut vdd vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.control
set edges = ( )
set amplitudes = ( )
foreach code 0 7
  set control = 0.2
  if $code = 7
    set control = 1.0
  end
  alterparam code = $code
  alterparam vc = $control
  reset
  save v(xdut.tp) v(xdut.tn)
  op
  let cm = (v(xdut.tp)+v(xdut.tn))/2
  set cmv = "$&cm"
  alterparam icm = $cmv
  reset
  save v(xdut.tp) v(xdut.tn)
  tran 5p 40n 0 5p
  let vd = v(xdut.tp)-v(xdut.tn)
  meas tran vd_max max vd from=28n to=40n
  meas tran vd_min min vd from=28n to=40n
  let amp = (vd_max-vd_min)/2
  meas tran t_first when vd=0 rise=1 from=28n
  meas tran t_last when vd=0 rise=21 from=28n
  let freq = 20/(t_last-t_first)/1e6
  echo "code $code at $control V: $&freq MHz, $&amp V peak"
  set edges = ( $edges "$&freq" )
  set amplitudes = ( $amplitudes "$&amp" )
  destroy all
end
let f_high_mhz = $edges[1]
let f_low_mhz = $edges[2]
let amp_code0_v = $amplitudes[1]
let amp_code7_v = $amplitudes[2]
print f_high_mhz f_low_mhz amp_code0_v amp_code7_v
.endc
.end
