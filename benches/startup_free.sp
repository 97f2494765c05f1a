Berg-Tank start-up without the kick, as when EN is high while the supply ramps: enable to 90% of final amplitude, starts of +1 and -1 mV
.include benches/bt_vco_analog.spice
.param code=4 vc=0.6 icm=0.6 start_sign=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns with a 100 ps edge
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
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
xdut vdd vss iref en vctrl b2 b1 b0 lop lon ampp ampn bt_vco_free
clop lop 0 50f
clon lon 0 50f
campp ampp 0 1p
campn ampn 0 1p

.ic v(xdut.tp)={icm+start_sign*0.0005} v(xdut.tn)={icm-start_sign*0.0005}

* Newton tolerance as in the band bench
.options reltol=1e-3

.control
* START FROM EN LOW
reset
save v(xdut.tp) v(xdut.tn) v(vdd)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
let half_supply = v(vdd)/2
set half_text = "$&half_supply"
destroy all

set settles = ( )
set phases = ( )
set periods = ( )
set amplitudes = ( )
foreach k 1 -1
  alterparam start_sign = $k
  reset
  save v(xdut.tp) v(xdut.tn) v(xdut.clamp)

  * run length
  * The first run pauses when the clamp opens (watched from 5 ns, as the clamp is low
  * before EN) and ends 30 ns later, once the amplitude has settled. The second run
  * ends at the same instant, so the phases compare directly.
  if $k = 1
    stop when time > 5n
    tran 10p 200n 0 10p
    delete all
    stop when v(xdut.clamp) < $half_text
    resume
    meas tran t_open when v(xdut.clamp)=$half_text fall=1
    let t_end = t_open+30n
    let t_window = t_end-10n
    set end_text = "$&t_end"
    set window_text = "$&t_window"
    delete all
    stop when time > $end_text
    resume
  else
    stop when time > $end_text
    tran 10p 200n 0 10p
  end
  delete all
  let vd = v(xdut.tp)-v(xdut.tn)
  if $k = 1
    wrdata startup_wave.txt vd
  end

  * settled amplitude over the last 10 ns
  meas tran vd_max max vd from=$window_text to=$end_text
  meas tran vd_min min vd from=$window_text to=$end_text
  let amplitude = (vd_max-vd_min)/2
  let threshold = 0.9*amplitude
  set threshold_text = "$&threshold"

  * 90% of the settled amplitude
  meas tran t_up when vd=$threshold_text rise=1
  meas tran t_down when vd=-$threshold_text fall=1
  if t_down lt t_up
    let settle = t_down-1n
  else
    let settle = t_up-1n
  end

  * tank phase in the settled window
  meas tran t_cross when vd=0 rise=1 from=$window_text
  meas tran t_next when vd=0 rise=2 from=$window_text
  let period = t_next-t_cross
  set settles = ( $settles "$&settle" )
  set phases = ( $phases "$&t_cross" )
  set periods = ( $periods "$&period" )
  set amplitudes = ( $amplitudes "$&amplitude" )
  destroy all
end

* lower amplitude of the two kicks
if $amplitudes[2] lt $amplitudes[1]
  let amp_settled_v = $amplitudes[2]
else
  let amp_settled_v = $amplitudes[1]
end
print amp_settled_v

* the two starts must leave the tank half a period apart
let shift = ($phases[2]-$phases[1])/$periods[1]
let shift = shift-floor(shift)
if $settles[2] gt $settles[1]
  let t_settle_ns = 1e9*$settles[2]
else
  let t_settle_ns = 1e9*$settles[1]
end
if (shift gt 0.25) and (shift lt 0.75)
  print shift t_settle_ns
else
  echo "starts of +1 and -1 mV gave the same phase (shift $&shift of a period), no figure"
end
.endc
.end
