Berg-Tank amplitude output: settled AMPP - AMPN against tank amplitude
.param amp=0 icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 50

* TANK SIGNAL
* differential sine of peak amplitude amp at 2.44 GHz through 20 Ohm a side
vtp tp_drive 0 sin({icm} {amp/2} 2.44g)
vtn tn_drive 0 sin({icm} {-amp/2} 2.44g)
rtp tp_drive tp 20
rtn tn_drive tn 20
xwire_tp tp vss cparasitic c=20f
xwire_tn tn vss cparasitic c=20f

* BIAS AND RECTIFIER
xbias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec clamp clamp_gates bt_bias
xrect tp tn ampp ampn irec vdd vss bt_rect

* LOADS
* the other bias outputs sink into diodes as in bt_vco
xbuf tp tn lop lon ibuf vdd vss bt_buf
clop lop 0 60f
clon lon 0 60f
xdiode1 idiv1 idiv1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode2 idiv2 idiv2 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
xdiode3 ic2c ic2c vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=1p ad=1p ps=5u pd=5u
campp ampp 0 1p
campn ampn 0 1p

.control
set outputs = ( )
foreach a 0 0.3 0.6
  alterparam amp = $a
  reset
  save v(ampp) v(ampn)
  tran 10p 60n 0 10p
  let out = v(ampp)-v(ampn)
  meas tran out_avg avg out from=40n to=60n
  meas tran out_early avg out from=20n to=40n
  echo "tank $a V peak: AMPP - AMPN = $&out_avg V, moved $&out_early V to $&out_avg V over the last 20 ns"
  set outputs = ( $outputs "$&out_avg" )
  destroy all
end
let offset_v = $outputs[1]
let slope = ($outputs[3]-$outputs[2])/0.3
let rise_v = $outputs[2]-$outputs[1]
print offset_v rise_v slope
.endc
.end
