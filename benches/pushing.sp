Berg-Tank pushing: frequency against supply at 1.08, 1.2 and 1.32 V, worst local slope
.include circuits/bt_vco.spice
.param code=4 vc=0.6 icm=0.6 vsupply=1.08

* SUPPLY AND REFERENCE
vdd vdd 0 {vsupply}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 {vsupply}
ren en_drive en 50
vtest test_drive 0 0
rtest test_drive test 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vsupply*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vsupply*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vsupply*(code-2*floor(code/2))}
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
set worst = 0
foreach v 0.2 0.6 1.0
  set freqs = ( )
  foreach s 1.08 1.2 1.32
    alterparam vc = $v
    alterparam vsupply = $s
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
    meas tran t_first when vd=0 rise=1 from=28n
    meas tran t_last when vd=0 rise=21 from=28n
    let freq = 20/(t_last-t_first)/1e6
    set freqs = ( $freqs "$&freq" )
    destroy all
  end
  echo "control $v V: $freqs[1] MHz at 1.08 V, $freqs[2] MHz at 1.2 V, $freqs[3] MHz at 1.32 V"

  * local slopes below and above 1.2 V
  let slope_low = abs($freqs[2]-$freqs[1])/(1.2-1.08)
  let slope_high = abs($freqs[3]-$freqs[2])/(1.32-1.2)
  echo "control $v V: $&slope_low MHz/V below 1.2 V, $&slope_high MHz/V above"
  if slope_low gt $worst
    set worst = "$&slope_low"
  end
  if slope_high gt $worst
    set worst = "$&slope_high"
  end
end
let mhz_per_v = $worst
print mhz_per_v
.endc
.end
