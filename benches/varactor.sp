Berg-Tank varactor: large-signal capacitance against VCTRL
.include circuits/bt_varactor.spice
.param vc=0.2 icm=0.6 amp=0.57

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k

* TANK SIGNAL
* differential sine of the typical tank amplitude, 2.44 GHz, 5 Ohm a side
vtp tp_drive 0 sin({icm} {amp/2} 2.44g)
vtn tn_drive 0 sin({icm} {-amp/2} 2.44g)
rtp tp_drive tp 5
rtn tn_drive tn 5

* BIAS AND VARACTOR
xbias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec clamp clamp_gates bt_bias
xvaractor tp tn vctrl vb vss clamp_gates bt_varactor

* bias outputs sink into diodes, as in the blocks
xdiode1 ibuf ibuf vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode2 idiv1 idiv1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode3 idiv2 idiv2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode4 ic2c ic2c vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode5 irec irec vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u

.control
* 0.05 V steps up to 0.4 V for the C-V minimum, then 0.1 V steps to 1.0 V
set capacitances = ( )
set least_ff = 1e6
set cv_min_text = -1
foreach v 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam vc = $v
  reset
  save v(tp) v(tn) i(vtp)
  tran 10p 27n 10n 10p
  linearize v(tp) v(tn) i(vtp)

  * fundamental of drive and current over 40 periods, C = Im(I/V)/w
  * C is read from 10 ns. Between VCTRL 0.25 and 0.5 V the gates' mean is then
  * still relaxing to VB through the returns (about 150 ns), which raises C by
  * about 1%, far less than the 0.1 V steps there.
  let omega = 2*pi*2.44e9
  let window = (time ge 10n) and (time lt 10n+40/2.44e9)
  let weight = mean(window)
  let vd = v(tp)-v(tn)
  let current = -i(vtp)
  let v_cos = 2*mean(vd*cos(omega*time)*window)/weight
  let v_sin = 2*mean(vd*sin(omega*time)*window)/weight
  let i_cos = 2*mean(current*cos(omega*time)*window)/weight
  let i_sin = 2*mean(current*sin(omega*time)*window)/weight
  let c_ff = 1e15*(i_cos*v_sin-i_sin*v_cos)/(v_cos^2+v_sin^2)/omega
  echo "vctrl $v V: C = $&c_ff fF"

  let control = $v
  let lower = (c_ff lt $least_ff) and (control lt 0.425)
  if lower
    set least_ff = "$&c_ff"
    set cv_min_text = $v
  end
  let on_grid = (control gt 0.175) and (abs(10*control-floor(10*control+0.5)) lt 1e-3)
  if on_grid
    set capacitances = ( $capacitances "$&c_ff" )
  end
  destroy all
end
let cv_min_v = $cv_min_text
print cv_min_v

* sign of every 0.1 V step
let dc_dv_sign = 1
let step_min_ff = 1e6
let index = 1
foreach c $capacitances
  let present = $c
  if index gt 1
    let step = present-previous
    if step lt step_min_ff
      let step_min_ff = step
    end
  end
  let previous = present
  let index = index+1
end
if step_min_ff le 0
  let dc_dv_sign = -1
end
let swing_ff = $capacitances[9]-$capacitances[1]
print dc_dv_sign step_min_ff swing_ff
.endc
.end
