Berg-Tank power: total supply power, enabled, test mode off
.include circuits/bt_vco.spice
.param code=7 vc=0.6 icm=0.6

* SUPPLY AND REFERENCE
* IREF is drawn from the same supply, so it counts in the total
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
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset

save v(vdd) i(vdd)
tran 10p 60n 0 10p
let supply_power = -v(vdd)*i(vdd)
meas tran power_avg avg supply_power from=40n to=60n
let total_mw = power_avg*1e3
print total_mw
.endc
.end
