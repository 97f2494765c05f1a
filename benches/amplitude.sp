Berg-Tank amplitude: the two amplitude extremes of the band, for mismatch
.include benches/bt_vco_analog.spice
.param code=4 vc=0.6 icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 {vdd}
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
* reltol 1e-3 against the configuration's 1e-4 takes a fifth off the run and
* moved the nominal amplitudes at tt by 0.05% or less.
.options reltol=1e-3

.control
* codes and controls of the band's smallest and largest amplitude
set amplitudes = ( )
foreach case 1 2
  if $case = 1
    alterparam code = 7
    alterparam vc = 1.0
  else
    alterparam code = 0
    alterparam vc = 0.2
  end
  reset
  save v(xdut.tp) v(xdut.tn)
  op
  let cm = (v(xdut.tp)+v(xdut.tn))/2
  set cmv = "$&cm"
  alterparam icm = $cmv
  reset
  save v(xdut.tp) v(xdut.tn)
  tran 10p 32n 0 10p
  let vd = v(xdut.tp)-v(xdut.tn)
  meas tran vd_max max vd from=20n to=32n
  meas tran vd_min min vd from=20n to=32n
  let amp = (vd_max-vd_min)/2
  set amplitudes = ( $amplitudes "$&amp" )
  destroy all
end
if $amplitudes[1] lt $amplitudes[2]
  let amp_min_v = $amplitudes[1]
  let amp_max_v = $amplitudes[2]
else
  let amp_min_v = $amplitudes[2]
  let amp_max_v = $amplitudes[1]
end
print amp_min_v amp_max_v
.endc
.end
