Berg-Tank enable: varactor gates and VB 50 ns after EN against their settled levels
.include circuits/bt_vco.spice
.param code=4 vc=0.6 icm=0.6 en_hold=0 drift=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns, falls at 60 ns and rises again at 160 ns, with 100 ps edges.
* en_hold = 1 holds EN high from the start, and drift = 1 keeps it high after 60 ns.
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd} 60n {vdd} 60.1n {drift*vdd} 160n {drift*vdd} 160.1n {vdd})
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

* drift = 1 selects the long drift runs instead of the enable levels
vdrift drift_flag 0 {drift}
rdrift drift_flag 0 1meg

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
* RUN SELECTION
* drift = 1 selects the long drift runs instead of the enable levels
save v(drift_flag)
op
let drift_mode = v(drift_flag) gt 0.5
set drift_text = "$&drift_mode"
destroy all

* SETTLED LEVEL
* EN high from the operating point, tank kicked as in every run. With no DC current
* in the filter or the gate returns, VB and the gates' mean settle at the running
* mean of vb_raw (VB before its filter). It is taken from a running tank because the
* swing moves vbt, and the replica with it, by a few mV from the operating point.
alterparam en_hold = 1
reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset
save v(xdut.tp) v(xdut.tn) v(xdut.xbias.vb_raw)
tran 10p 54n 0 10p
meas tran vb_running avg v(xdut.xbias.vb_raw) from=48n to=54n
set settled_text = "$&vb_running"
destroy all

if $drift_text
  * DRIFT RUNS
  * Bias settled from the start. The gates relax through their returns once the
  * tank swings, read at 28 ns and 580 ns.
  reset
  save v(xdut.tp) v(xdut.tn) v(xdut.vb) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
  tran 5p 590n 0 5p
  let vd = v(xdut.tp)-v(xdut.tn)
  let gate_over_vb = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2-v(xdut.vb)
  meas tran early_gate avg gate_over_vb from=26n to=30n
  meas tran late_gate avg gate_over_vb from=578n to=582n
  meas tran early_first when vd=0 rise=1 from=26n
  meas tran early_last when vd=0 rise=11 from=26n
  meas tran late_first when vd=0 rise=1 from=576n
  meas tran late_last when vd=0 rise=11 from=576n
  let gate_over_vb_28ns_mv = 1e3*early_gate
  let gate_over_vb_580ns_mv = 1e3*late_gate
  let f_28ns_mhz = 10/(early_last-early_first)/1e6
  let f_580ns_mhz = 10/(late_last-late_first)/1e6
  let relax_drift_pct = 100*(f_580ns_mhz-f_28ns_mhz)/f_580ns_mhz
  set reference_text = "$&f_580ns_mhz"
  print gate_over_vb_28ns_mv gate_over_vb_580ns_mv f_28ns_mhz f_580ns_mhz relax_drift_pct
  destroy all

  * tank frequency 200 ns after EN, from an operating point with EN low
  alterparam en_hold = 0
  reset
  save v(xdut.tp) v(xdut.tn)
  op
  let cm = (v(xdut.tp)+v(xdut.tn))/2
  set cmv = "$&cm"
  alterparam icm = $cmv
  reset
  save v(xdut.tp) v(xdut.tn)
  tran 5p 211n 0 5p
  let vd = v(xdut.tp)-v(xdut.tn)
  meas tran enable_first when vd=0 rise=1 from=199n
  meas tran enable_last when vd=0 rise=11 from=199n
  let f_200ns_mhz = 10/(enable_last-enable_first)/1e6
  let enable_drift_pct = 100*(f_200ns_mhz-$reference_text)/$reference_text
  print f_200ns_mhz enable_drift_pct
  quit
end

* START FROM EN LOW
alterparam en_hold = 0
reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset

* This run keeps a 5 ps ceiling. At 10 ps the switches' charge injection when the clamp
* opens is not converged, and VB 50 ns after EN reads several mV off.
save v(xdut.tp) v(xdut.tn) v(xdut.vb) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
tran 5p 214n 0 5p
let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2

* LEVELS 50 NS AFTER EACH RISE OF EN
* means over 6 ns (about 15 tank periods) centred on the instant
meas tran gate_first avg gate_mean from=48n to=54n
meas tran vb_first avg v(xdut.vb) from=48n to=54n
meas tran gate_second avg gate_mean from=208n to=214n
meas tran vb_second avg v(xdut.vb) from=208n to=214n
let vb_settled_v = $settled_text
let gate_first_error_mv = 1e3*(gate_first-vb_settled_v)
let vb_first_error_mv = 1e3*(vb_first-vb_settled_v)
let gate_second_error_mv = 1e3*(gate_second-vb_settled_v)
let vb_second_error_mv = 1e3*(vb_second-vb_settled_v)
print vb_settled_v
print gate_first_error_mv vb_first_error_mv gate_second_error_mv vb_second_error_mv
.endc
.end
