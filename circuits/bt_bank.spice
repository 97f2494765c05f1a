.subckt bt_bank tp tn b2 b1 b0 vdd vss

* CODE DRIVERS
xinv_b0 b0_n b0 vdd vss sg13g2_inv_1
xdrv_b0 b0_on b0_n vdd vss sg13g2_inv_2
xinv_b1 b1_n b1 vdd vss sg13g2_inv_1
xdrv_b1 b1_on b1_n vdd vss sg13g2_inv_2
xinv_b2 b2_n b2 vdd vss sg13g2_inv_1
xdrv_b2 b2_on b2_n vdd vss sg13g2_inv_2

* FIXED CAPACITANCE
* Two plates in opposite directions keep the bottom-plate parasitic symmetric.
xfixed_p tp tn cap_cmim w=17.2u l=17.2u
xfixed_n tn tp cap_cmim w=17.2u l=17.2u

* UNITS
* Each unit is a MIM pair around an NMOS switch. The bottom plates face the switch,
* where their parasitic is shorted when on. When off, the switch nodes are pulled to
* vdd, which reverse-biases the junctions and keeps the off-state capacitance small.
xcap_b0_1p tp left_b0_1 cap_cmim w=12.8u l=12.8u
xcap_b0_1n tn right_b0_1 cap_cmim w=12.8u l=12.8u
xswitch_b0_1 left_b0_1 b0_on right_b0_1 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b0_1p left_b0_1 b0_n vss rhigh w=0.5u l=17u
xbias_b0_1n right_b0_1 b0_n vss rhigh w=0.5u l=17u

xcap_b1_1p tp left_b1_1 cap_cmim w=12.8u l=12.8u
xcap_b1_1n tn right_b1_1 cap_cmim w=12.8u l=12.8u
xswitch_b1_1 left_b1_1 b1_on right_b1_1 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b1_1p left_b1_1 b1_n vss rhigh w=0.5u l=17u
xbias_b1_1n right_b1_1 b1_n vss rhigh w=0.5u l=17u

xcap_b1_2p tp left_b1_2 cap_cmim w=12.8u l=12.8u
xcap_b1_2n tn right_b1_2 cap_cmim w=12.8u l=12.8u
xswitch_b1_2 left_b1_2 b1_on right_b1_2 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b1_2p left_b1_2 b1_n vss rhigh w=0.5u l=17u
xbias_b1_2n right_b1_2 b1_n vss rhigh w=0.5u l=17u

xcap_b2_1p tp left_b2_1 cap_cmim w=12.8u l=12.8u
xcap_b2_1n tn right_b2_1 cap_cmim w=12.8u l=12.8u
xswitch_b2_1 left_b2_1 b2_on right_b2_1 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b2_1p left_b2_1 b2_n vss rhigh w=0.5u l=17u
xbias_b2_1n right_b2_1 b2_n vss rhigh w=0.5u l=17u

xcap_b2_2p tp left_b2_2 cap_cmim w=12.8u l=12.8u
xcap_b2_2n tn right_b2_2 cap_cmim w=12.8u l=12.8u
xswitch_b2_2 left_b2_2 b2_on right_b2_2 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b2_2p left_b2_2 b2_n vss rhigh w=0.5u l=17u
xbias_b2_2n right_b2_2 b2_n vss rhigh w=0.5u l=17u

xcap_b2_3p tp left_b2_3 cap_cmim w=12.8u l=12.8u
xcap_b2_3n tn right_b2_3 cap_cmim w=12.8u l=12.8u
xswitch_b2_3 left_b2_3 b2_on right_b2_3 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b2_3p left_b2_3 b2_n vss rhigh w=0.5u l=17u
xbias_b2_3n right_b2_3 b2_n vss rhigh w=0.5u l=17u

xcap_b2_4p tp left_b2_4 cap_cmim w=12.8u l=12.8u
xcap_b2_4n tn right_b2_4 cap_cmim w=12.8u l=12.8u
xswitch_b2_4 left_b2_4 b2_on right_b2_4 vss sg13_lv_nmos w=55u l=0.13u ng=11 as=12.35p ad=10.45p ps=73.36u pd=59.18u
xbias_b2_4p left_b2_4 b2_n vss rhigh w=0.5u l=17u
xbias_b2_4n right_b2_4 b2_n vss rhigh w=0.5u l=17u
.ends bt_bank
