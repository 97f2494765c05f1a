.subckt bt_core tp tn vbt b2 b1 b0 vdd vss

* CROSS-COUPLED PAIRS
xpair_pp tp tn vdd well sg13_lv_pmos w=240u l=0.15u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
xpair_pn tn tp vdd well sg13_lv_pmos w=240u l=0.15u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
xpair_np tp tn tail vss sg13_lv_nmos w=110u l=0.25u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u
xpair_nn tn tp tail vss sg13_lv_nmos w=110u l=0.25u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u

* PMOS WELL BIAS
* The pair well is held at 0.72 vdd (0.3 V of forward bias at 1.08 V), because
* Vsg + Vgs of the pair does not otherwise fit in 0.98 V at ss and -40 C.
xwell_top vdd well vss rhigh w=0.5u l=25u
xwell_bottom well vss vss rhigh w=0.5u l=65u
xwell_decap well vdd cap_cmim w=20u l=20u

* SECTION GATE SWITCHES
xinv_b0 b0_n b0 vdd vss sg13g2_inv_1
xpass_b0 vbt b0 gate_b0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_b0 gate_b0 b0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_b1 b1_n b1 vdd vss sg13g2_inv_1
xpass_b1 vbt b1 gate_b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_b1 gate_b1 b1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_b2 b2_n b2 vdd vss sg13g2_inv_1
xpass_b2 vbt b2 gate_b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_b2 gate_b2 b2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL
* Sections of 36, 3, 6 and 12 units against the 3 diode units in bt_bias. A unit
* is 12u/0.2u in 4 fingers at IREF / 3, near IC 0.5, which keeps the vbt line
* under 2 pF. A step of 3 units is a little more than the bank's share of the
* tank capacitance, because each bank unit that is on also adds its switch loss.
xtail_base tail vbt vss vss sg13_lv_nmos w=432u l=0.2u ng=144 as=114.5p ad=82.08p ps=724.3u pd=486.7u
xtail_b0 tail gate_b0 vss vss sg13_lv_nmos w=36u l=0.2u ng=12 as=9.54p ad=6.84p ps=60.36u pd=40.56u
xtail_b1 tail gate_b1 vss vss sg13_lv_nmos w=72u l=0.2u ng=24 as=19.08p ad=13.68p ps=120.7u pd=81.12u
xtail_b2 tail gate_b2 vss vss sg13_lv_nmos w=144u l=0.2u ng=48 as=38.16p ad=27.36p ps=241.4u pd=162.2u
.ends bt_core
