.subckt bt_div4 in en test div divg vdd vss

* TOGGLE FLOPS
xtoggle1 half half_n in half_n en vdd vss sg13g2_dfrbp_1
xtoggle2 div quarter_n half_n quarter_n en vdd vss sg13g2_dfrbp_1

* TEST CLOCK GATE
xgate divg div test vdd vss sg13g2_lgcp_1
.ends bt_div4
