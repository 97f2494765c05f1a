.subckt bt_vco vdd vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn

* TANK
xind tp tn vss bt_ind
xtank tp tn vctrl vb vbt b2 b1 b0 vdd vss clamp_gates bt_tank

* START-UP KICK
xkick en vdd vss tp tn bt_kick

* BIAS
xbias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec clamp clamp_gates bt_bias

* LO CHAIN
xbuf tp tn lop lon ibuf vdd vss bt_buf
xdiv1 lop lon half_p half_n idiv1 vdd vss bt_div2
xdiv2 half_p half_n quarter_p quarter_n idiv2 vdd vss bt_div2
xc2c quarter_p quarter_n quarter ic2c vdd vss bt_c2c
xdiv4 quarter en test div divg vdd vss bt_div4

* AMPLITUDE
xrect tp tn ampp ampn irec vdd vss bt_rect

* WIRING BETWEEN BLOCKS
* tank routes to the buffer and rectifier, about 150 um each side
xwire_tp tp vss cparasitic c=20f
xwire_tn tn vss cparasitic c=20f
xwire_lop lop vss cparasitic c=10f
xwire_lon lon vss cparasitic c=10f
xwire_half_p half_p vss cparasitic c=8f
xwire_half_n half_n vss cparasitic c=8f
xwire_quarter_p quarter_p vss cparasitic c=8f
xwire_quarter_n quarter_n vss cparasitic c=8f
xwire_quarter quarter vss cparasitic c=5f
.ends bt_vco
