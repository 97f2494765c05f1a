Berg-Tank dead divider: a static tank must leave every divider still
.param icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg
ven en_drive 0 {vdd}
ren en_drive en 50
vtest test_drive 0 {vdd}
rtest test_drive test 50

* STATIC TANK
* both tank nodes sit at one level, as with a core that never started
vtank tank_level 0 {icm}
rtp tank_level tp 20
rtn tank_level tn 20
xwire_tp tp vss cparasitic c=20f
xwire_tn tn vss cparasitic c=20f

* BIAS AND LO CHAIN, wired as in bt_vco
xbias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec clamp clamp_gates bt_bias
xbuf tp tn lop lon ibuf vdd vss bt_buf
xdiv1 lop lon half_p half_n idiv1 vdd vss bt_div2
xdiv2 half_p half_n quarter_p quarter_n idiv2 vdd vss bt_div2
xc2c quarter_p quarter_n quarter ic2c vdd vss bt_c2c
xdiv4 quarter en test div divg vdd vss bt_div4
xrect tp tn ampp ampn irec vdd vss bt_rect
xwire_lop lop vss cparasitic c=10f
xwire_lon lon vss cparasitic c=10f
xwire_half_p half_p vss cparasitic c=8f
xwire_half_n half_n vss cparasitic c=8f
xwire_quarter_p quarter_p vss cparasitic c=8f
xwire_quarter_n quarter_n vss cparasitic c=8f
xwire_quarter quarter vss cparasitic c=5f

* LOADS
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

.options method=trap

.control
save v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(div)

* The tank is still, so a 100 ps ceiling is enough. Trap keeps a latch ring near
* 2 GHz alive at that step, where gear damps it away and a free-running divider
* would go unseen, so the method is set here and not left to the default.
tran 100p 150n 0 100p
linearize v(half_p) v(half_n) v(quarter_p) v(quarter_n) v(div)

* level changes after the bias has settled, counted as sign changes
let late = time gt 50n
let first = v(half_p) gt v(half_n)
let second = v(quarter_p) gt v(quarter_n)
let output = v(div) gt 0.5
let points = length(late)
let changes = abs(first[1,points-1]-first[0,points-2])*late[1,points-1]
let div1_edges = mean(changes)*length(changes)
let changes = abs(second[1,points-1]-second[0,points-2])*late[1,points-1]
let div2_edges = mean(changes)*length(changes)
let changes = abs(output[1,points-1]-output[0,points-2])*late[1,points-1]
let div_edges = mean(changes)*length(changes)

* held levels at the end, which carry the mismatch of each divider
let held_first = v(half_p)-v(half_n)
let held_second = v(quarter_p)-v(quarter_n)
meas tran div1_hold_v find held_first at=140n
meas tran div2_hold_v find held_second at=140n
print div1_edges div2_edges div_edges div1_hold_v div2_hold_v
.endc
.end
