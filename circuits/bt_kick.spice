.subckt bt_kick en vdd vss tp tn

* ENABLE BUFFER
xinv_en kick_en_n en vdd vss sg13g2_inv_1
xbuf_en kick_en kick_en_n vdd vss sg13g2_inv_1

* KICK DELAY
* The kick must come once the core has gain, about 5 to 8 ns after EN. Earlier, it
* dies in the unpumped tank within a few ns, and the tank grows from microvolts.
xkick_r kick_en kick_delay vss rppd w=0.5u l=50u
xkick_c kick_delay vss cap_cmim w=14u l=14u
xkick_clear kick_delay kick_en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVERS
* kick_p rises one inverter after kick_n falls, 60 ps (ff) to 160 ps (ss_cold) later, so
* at ss_cold the two steps add to about 40% of a kick made at one instant
xkick_inv kick_a kick_delay vdd vss sg13g2_inv_1
xkick_sharp kick_b kick_a vdd vss sg13g2_inv_1
xkick_drv_n kick_n kick_b vdd vss sg13g2_inv_1
xkick_drv_p kick_p kick_n vdd vss sg13g2_inv_1
xwire_kick_p kick_p vss cparasitic c=5f
xwire_kick_n kick_n vss cparasitic c=5f

* KICK CAPACITORS
* While running, kick_p rests at VDD and kick_n at VSS. The dummies give each tank
* node 10 fF to both rails, so supply noise reaches TP and TN alike.
xkick_cp tp kick_p cap_cmim w=2.6u l=2.6u
xkick_cn tn kick_n cap_cmim w=2.6u l=2.6u
xdummy_p tp vss cap_cmim w=2.6u l=2.6u
xdummy_n tn vdd cap_cmim w=2.6u l=2.6u
.ends bt_kick
