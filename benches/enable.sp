Berg-Tank enable: varactor gates and VB 50 ns after EN against their settled levels
.include benches/bt_vco_analog.spice
.param code=4 vc=0.6 icm=0.6 en_hold=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns, falls at 60 ns and rises again at 160 ns, with 100 ps edges.
* en_hold = 1 holds EN high from the start.
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd} 60n {vdd} 60.1n {en_hold*vdd} 160n {en_hold*vdd} 160.1n {vdd})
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

.control
* VB OVER VB_RAW, EN HIGH
* VB's settled level is vb_raw's running mean plus this offset, which the
* precharge and the varactors' gate leakage drop across VB's filter.
alterparam en_hold = 1
reset
save v(xdut.vb) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
op
let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
set vb_offset_text = "$&vb_offset"

* gates' share, from the drop on the two returns scaled to the filter (680 of 100 um
* of the same rhigh); the rest is the precharge switch and the other switches on vb
let gate_offset_mv = 1e3*(v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n)-2*v(xdut.vb))*680/100
set gate_share_text = "$&gate_offset_mv"
destroy all

* START FROM EN LOW
alterparam en_hold = 0
reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset

* This run keeps a 5 ps ceiling. At 10 ps the switches' charge injection when the
* clamps open is not converged, and VB 50 ns after EN reads several mV off.
save v(xdut.tp) v(xdut.tn) v(xdut.vb) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
tran 5p 214n 0 5p
let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2

* LEVELS 50 NS AFTER EACH RISE OF EN
* means over 6 ns (about 15 tank periods) centred on the instant
meas tran gate_first avg gate_mean from=48n to=54n
meas tran vb_first avg v(xdut.vb) from=48n to=54n
meas tran raw_first avg v(xdut.xbias.vb_raw) from=48n to=54n
meas tran gate_second avg gate_mean from=208n to=214n
meas tran vb_second avg v(xdut.vb) from=208n to=214n
meas tran raw_second avg v(xdut.xbias.vb_raw) from=208n to=214n
let vb_offset_mv = 1e3*$vb_offset_text
let gate_offset_mv = $gate_share_text
let rest_offset_mv = vb_offset_mv-gate_offset_mv
let vb_settled_v = raw_first+$vb_offset_text
let settled_second = raw_second+$vb_offset_text
let gate_first_error_mv = 1e3*(gate_first-vb_settled_v)
let vb_first_error_mv = 1e3*(vb_first-vb_settled_v)
let gate_second_error_mv = 1e3*(gate_second-settled_second)
let vb_second_error_mv = 1e3*(vb_second-settled_second)
print vb_settled_v vb_offset_mv gate_offset_mv rest_offset_mv
print gate_first_error_mv vb_first_error_mv gate_second_error_mv vb_second_error_mv
.endc
.end
