.subckt bt_varactor tp tn vctrl vb vss clamp_gates

* COUPLING CAPACITORS
* Bottom plates face the tank, where their parasitic only adds to the fixed capacitance.
xcouple_p gate_p tp cap_cmim w=41u l=41u
xcouple_n gate_n tn cap_cmim w=41u l=41u

* GATE RETURN TO VB
xreturn_p gate_p vb vss rhigh w=0.5u l=100u
xreturn_n gate_n vb vss rhigh w=0.5u l=100u

* INVERSION-MODE VARACTORS
xvar_p vctrl gate_p vctrl vctrl sg13_lv_pmos w=144u l=0.5u ng=24 as=29.16p ad=27.36p ps=165.7u pd=153.1u
xvar_n vctrl gate_n vctrl vctrl sg13_lv_pmos w=144u l=0.5u ng=24 as=29.16p ad=27.36p ps=165.7u pd=153.1u

* ENABLE CLAMP
* On for the first 23 to 37 ns after EN, while the tank's common mode settles and the
* tank starts, so that the coupling capacitors take their running charge.
* The series rppd leaves the switch a small part of the gate swing. An NMOS conducts
* harder on the swing's low side, and without it the clamp pumps the gates up.
xseries_p gate_p switch_p vss rppd w=0.5u l=1.7u
xseries_n gate_n switch_n vss rppd w=0.5u l=1.7u
xclamp_p switch_p clamp_gates vb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclamp_n switch_n clamp_gates vb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bt_varactor
