.subckt bt_tank tp tn vctrl vb vbt b2 b1 b0 vdd vss clamp_gates
xcore tp tn vbt b2 b1 b0 vdd vss bt_core
xbank tp tn b2 b1 b0 vdd vss bt_bank
xvaractor tp tn vctrl vb vss clamp_gates bt_varactor
.ends bt_tank
